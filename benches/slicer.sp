* StrongARM threshold against its trim code

.include probes.inc
.param clock_delay=50p loop_step=100m loop_decay=0.35n source_ohms=1k
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* PROBE
* One slicer with its own supply, bench clock and input loop. The loop moves the input
* against each decision with a step that decays every cycle, so the input settles on the
* threshold within about fifteen clock cycles.
.subckt probe level code=21 start=0 supply=0.7
vsupply vdd 0 {supply}
vck ck_src 0 pulse(0 {supply} {clock_delay} 15p 15p 85p 200p)
rck ck_src ck 50

vt6 t6 0 {supply*bit(code,6)}
vt5 t5 0 {supply*bit(code,5)}
vt4 t4 0 {supply*bit(code,4)}
vt3 t3 0 {supply*bit(code,3)}
vt2 t2 0 {supply*bit(code,2)}
vt1 t1 0 {supply*bit(code,1)}
vt0 t0 0 {supply*bit(code,0)}

* 5e-3 is 1 pF over one 200 ps cycle, so the first step is loop_step.
blevel 0 level i = {loop_step*5e-3} * exp(-time/{loop_decay}) * (time > {clock_delay})
+ * (v(q) > {supply/2} ? -1 : 1)
clevel level 0 1p
rstart level start_node 1e9
vstart start_node 0 {start}

ep srcp 0 level 0 0.5
en srcn 0 level 0 -0.5
vcmp cmp srcp {sa_cm}
vcmn cmn srcn {sa_cm}
rinp cmp inp {source_ohms}
rinn cmn inn {source_ohms}

xsa inp inn ck t6 t5 t4 t3 t2 t1 t0 q qb vdd 0 strongarm
.ends probe

xprobe1 level1 probe code={code1} start={start1} supply={supply1}
xprobe2 level2 probe code={code2} start={start2} supply={supply2}
xprobe3 level3 probe code={code3} start={start3} supply={supply3}
xprobe4 level4 probe code={code4} start={start4} supply={supply4}
xprobe5 level5 probe code={code5} start={start5} supply={supply5}
xprobe6 level6 probe code={code6} start={start6} supply={supply6}
xprobe7 level7 probe code={code7} start={start7} supply={supply7}

.options klu abstol=1e-10 vntol=1e-5
.control
save v(level1) v(level2) v(level3) v(level4) v(level5) v(level6) v(level7)
tran 1p 3.6n 0 1p
set wr_singlescale
wrdata levels.txt v(level1) v(level2) v(level3) v(level4) v(level5) v(level6) v(level7)
.endc
.end
