* StrongARM thresholds on the summing node, each replica following one of its three slicers

.include seed.inc
.include threshold.inc
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* REPLICA
* The summing node on the taps' measured currents, conductance and capacitance, with all three
* slicers on its output. A loop moves a differential current into the slicer input against
* the decisions of the slicer that follow selects (0 even, 1 odd, 2 error). It steps once a
* cycle, 105 ps after that slicer's clock edge, by half the step before.
.subckt replica ck0 ck180 step0 step180 start vdd vbf
+ strim=32 ecode=21 ocode=21 rcode=21 follow=0 offset=0
vs5 s5 0 {vdd*bit(strim,5)}
vs4 s4 0 {vdd*bit(strim,4)}
vs3 s3 0 {vdd*bit(strim,3)}
vs2 s2 0 {vdd*bit(strim,2)}
vs1 s1 0 {vdd*bit(strim,1)}
vs0 s0 0 {vdd*bit(strim,0)}
ve6 e6 0 {vdd*bit(ecode,6)}
ve5 e5 0 {vdd*bit(ecode,5)}
ve4 e4 0 {vdd*bit(ecode,4)}
ve3 e3 0 {vdd*bit(ecode,3)}
ve2 e2 0 {vdd*bit(ecode,2)}
ve1 e1 0 {vdd*bit(ecode,1)}
ve0 e0 0 {vdd*bit(ecode,0)}
vo6 o6 0 {vdd*bit(ocode,6)}
vo5 o5 0 {vdd*bit(ocode,5)}
vo4 o4 0 {vdd*bit(ocode,4)}
vo3 o3 0 {vdd*bit(ocode,3)}
vo2 o2 0 {vdd*bit(ocode,2)}
vo1 o1 0 {vdd*bit(ocode,1)}
vo0 o0 0 {vdd*bit(ocode,0)}
vr6 r6 0 {vdd*bit(rcode,6)}
vr5 r5 0 {vdd*bit(rcode,5)}
vr4 r4 0 {vdd*bit(rcode,4)}
vr3 r3 0 {vdd*bit(rcode,3)}
vr2 r2 0 {vdd*bit(rcode,2)}
vr1 r1 0 {vdd*bit(rcode,1)}
vr0 r0 0 {vdd*bit(rcode,0)}

btaps_p bus_p 0 i = {draw_p} + {g_pp}*(v(bus_p) - {taps_p}) + {g_pn}*(v(bus_n) - {taps_n})
btaps_n bus_n 0 i = {draw_n} + {g_np}*(v(bus_p) - {taps_p}) + {g_nn}*(v(bus_n) - {taps_n})
ctaps_p bus_p 0 {c_pp}
ctaps_n bus_n 0 {c_nn}
xsum bus_p bus_n slp sln s5 s4 s3 s2 s1 s0 vbf vdd 0 sumnode
xsa_even slp sln ck0 e6 e5 e4 e3 e2 e1 e0 qe qeb vdd 0 strongarm
xsa_odd slp sln ck180 o6 o5 o4 o3 o2 o1 o0 qo qob vdd 0 strongarm
xsa_error slp sln ck0 r6 r5 r4 r3 r2 r1 r0 qr qrb vdd 0 strongarm

* LOOP
* A decision of one means the input is above the threshold, so the level steps down. The
* level starts at zero and the offset, the expected distance to the threshold, is added
* once the operating point is taken, so that the rest level is seen first.
bdecision decision 0 v = {follow} == 0 ? v(qe) : ({follow} == 1 ? v(qo) : v(qr))
bstep 0 level i = ({follow} == 1 ? v(step180) : v(step0)) * (v(decision) > {vdd/2} ? -1 : 1)
clevel level 0 1p
rlevel level 0 1e12
binp 0 slp i = {injection} * (v(level) + {offset} * v(start))
binn sln 0 i = {injection} * (v(level) + {offset} * v(start))
.ends replica

vsupply vdd 0 {vdd}
vvbf vbf 0 {bias_level}

* threshold.inc places one to three replicas, xr1 to xr3, with their codes and clocks.

* A 1 ps step: at 2 ps the loop's decisions near the threshold differ from those at 1 and
* 0.5 ps, which agree. solver.inc asks for KLU, unless a first run found a node singular.
.include solver.inc
.options abstol=1e-10 vntol=1e-5 rshunt=1e9
.control
set wr_singlescale
tran 1p $&stop 0 1p
let last = length(time) - 1
let rest = v(xr1.slp)[0] - v(xr1.sln)[0]
let settled = v(xr1.slp)[last] - v(xr1.sln)[last]
let travel = v(xr1.level)[last]
echo "REPLICA 1 $&rest $&settled $&travel"
if replicas > 1
  let rest = v(xr2.slp)[0] - v(xr2.sln)[0]
  let settled = v(xr2.slp)[last] - v(xr2.sln)[last]
  let travel = v(xr2.level)[last]
  echo "REPLICA 2 $&rest $&settled $&travel"
end
if replicas > 2
  let rest = v(xr3.slp)[0] - v(xr3.sln)[0]
  let settled = v(xr3.slp)[last] - v(xr3.sln)[last]
  let travel = v(xr3.level)[last]
  echo "REPLICA 3 $&rest $&settled $&travel"
end
.endc
.end
