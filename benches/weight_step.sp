* Weight step under signal: the cursor tap moves by one code while PRBS7 crosses the front end

.include channel.sub
.include codes.inc
.include stimulus.inc
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.func magnitude(code, k) {bit(abs(code), k)}
.func negative(code) {code < 0 ? 1 : 0}
.param edge=15p

* SUPPLY
* The package and die decap of the lane, with the front end as the only load.
vsupply vdd_board 0 {vdd}
xpackage vdd_board 0 vdd vss package
cdecap vdd vss '50p*cscale'
cdamp vdd decap_mid '200p*cscale'
rdamp decap_mid vss '1.5*rscale'

* BENCH DRIVER AND CHANNEL
* stimulus.inc holds vtxp and vtxn, 600 mVppd into 100 ohm with 15 ps edges.
rtxp txp_src txp 50
rtxn txn_src txn 50
xchannel txp txn chp chn channel
ccp chp rxp 1n
ccn chn rxn 1n

* CODES
* Delay codes, trims and the other four weights are held. Tap 2's bits move from code_from to
* code_to in one 15 ps edge at step_time, all at once.
vdcode4 dcode4 0 {vdd*bit(dcode,4)}
vdcode3 dcode3 0 {vdd*bit(dcode,3)}
vdcode2 dcode2 0 {vdd*bit(dcode,2)}
vdcode1 dcode1 0 {vdd*bit(dcode,1)}
vdcode0 dcode0 0 {vdd*bit(dcode,0)}
vgcode2 gcode2 0 {vdd*bit(gcode,2)}
vgcode1 gcode1 0 {vdd*bit(gcode,1)}
vgcode0 gcode0 0 {vdd*bit(gcode,0)}
vmute mute 0 0

vt0w5 t0w5 0 {vdd*negative(w0)}
vt0w4 t0w4 0 {vdd*magnitude(w0,4)}
vt0w3 t0w3 0 {vdd*magnitude(w0,3)}
vt0w2 t0w2 0 {vdd*magnitude(w0,2)}
vt0w1 t0w1 0 {vdd*magnitude(w0,1)}
vt0w0 t0w0 0 {vdd*magnitude(w0,0)}
vt1w5 t1w5 0 {vdd*negative(w1)}
vt1w4 t1w4 0 {vdd*magnitude(w1,4)}
vt1w3 t1w3 0 {vdd*magnitude(w1,3)}
vt1w2 t1w2 0 {vdd*magnitude(w1,2)}
vt1w1 t1w1 0 {vdd*magnitude(w1,1)}
vt1w0 t1w0 0 {vdd*magnitude(w1,0)}
vt2w5 t2w5 0 pwl(0 {vdd*negative(code_from)} {step_time} {vdd*negative(code_from)} {step_time+edge} {vdd*negative(code_to)})
vt2w4 t2w4 0 pwl(0 {vdd*magnitude(code_from,4)} {step_time} {vdd*magnitude(code_from,4)} {step_time+edge} {vdd*magnitude(code_to,4)})
vt2w3 t2w3 0 pwl(0 {vdd*magnitude(code_from,3)} {step_time} {vdd*magnitude(code_from,3)} {step_time+edge} {vdd*magnitude(code_to,3)})
vt2w2 t2w2 0 pwl(0 {vdd*magnitude(code_from,2)} {step_time} {vdd*magnitude(code_from,2)} {step_time+edge} {vdd*magnitude(code_to,2)})
vt2w1 t2w1 0 pwl(0 {vdd*magnitude(code_from,1)} {step_time} {vdd*magnitude(code_from,1)} {step_time+edge} {vdd*magnitude(code_to,1)})
vt2w0 t2w0 0 pwl(0 {vdd*magnitude(code_from,0)} {step_time} {vdd*magnitude(code_from,0)} {step_time+edge} {vdd*magnitude(code_to,0)})
vt3w5 t3w5 0 {vdd*negative(w3)}
vt3w4 t3w4 0 {vdd*magnitude(w3,4)}
vt3w3 t3w3 0 {vdd*magnitude(w3,3)}
vt3w2 t3w2 0 {vdd*magnitude(w3,2)}
vt3w1 t3w1 0 {vdd*magnitude(w3,1)}
vt3w0 t3w0 0 {vdd*magnitude(w3,0)}
vt4w5 t4w5 0 {vdd*negative(w4)}
vt4w4 t4w4 0 {vdd*magnitude(w4,4)}
vt4w3 t4w3 0 {vdd*magnitude(w4,3)}
vt4w2 t4w2 0 {vdd*magnitude(w4,2)}
vt4w1 t4w1 0 {vdd*magnitude(w4,1)}
vt4w0 t4w0 0 {vdd*magnitude(w4,0)}

vstrim5 strim5 0 {vdd*bit(strim,5)}
vstrim4 strim4 0 {vdd*bit(strim,4)}
vstrim3 strim3 0 {vdd*bit(strim,3)}
vstrim2 strim2 0 {vdd*bit(strim,2)}
vstrim1 strim1 0 {vdd*bit(strim,1)}
vstrim0 strim0 0 {vdd*bit(strim,0)}
vetrim6 etrim6 0 {vdd*bit(slicer_trim,6)}
vetrim5 etrim5 0 {vdd*bit(slicer_trim,5)}
vetrim4 etrim4 0 {vdd*bit(slicer_trim,4)}
vetrim3 etrim3 0 {vdd*bit(slicer_trim,3)}
vetrim2 etrim2 0 {vdd*bit(slicer_trim,2)}
vetrim1 etrim1 0 {vdd*bit(slicer_trim,1)}
vetrim0 etrim0 0 {vdd*bit(slicer_trim,0)}
votrim6 otrim6 0 {vdd*bit(slicer_trim,6)}
votrim5 otrim5 0 {vdd*bit(slicer_trim,5)}
votrim4 otrim4 0 {vdd*bit(slicer_trim,4)}
votrim3 otrim3 0 {vdd*bit(slicer_trim,3)}
votrim2 otrim2 0 {vdd*bit(slicer_trim,2)}
votrim1 otrim1 0 {vdd*bit(slicer_trim,1)}
votrim0 otrim0 0 {vdd*bit(slicer_trim,0)}
vrtrim6 rtrim6 0 {vdd*bit(slicer_trim,6)}
vrtrim5 rtrim5 0 {vdd*bit(slicer_trim,5)}
vrtrim4 rtrim4 0 {vdd*bit(slicer_trim,4)}
vrtrim3 rtrim3 0 {vdd*bit(slicer_trim,3)}
vrtrim2 rtrim2 0 {vdd*bit(slicer_trim,2)}
vrtrim1 rtrim1 0 {vdd*bit(slicer_trim,1)}
vrtrim0 rtrim0 0 {vdd*bit(slicer_trim,0)}

* FRONT END
* Slicers held in reset with their clocks low through 50 ohm, as the summing node's load. Their
* kickback would be the same with and without the step, so the difference leaves it out anyway.
vck0 ck0_src 0 0
vck180 ck180_src 0 0
rck0 ck0_src ck0 50
rck180 ck180_src ck180 50
xfront rxp rxn ck0 ck180
+ dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 mute
+ t0w5 t0w4 t0w3 t0w2 t0w1 t0w0 t1w5 t1w4 t1w3 t1w2 t1w1 t1w0 t2w5 t2w4 t2w3 t2w2 t2w1 t2w0 t3w5 t3w4 t3w3 t3w2 t3w1 t3w0 t4w5 t4w4 t4w3 t4w2 t4w1 t4w0
+ strim5 strim4 strim3 strim2 strim1 strim0
+ etrim6 etrim5 etrim4 etrim3 etrim2 etrim1 etrim0
+ otrim6 otrim5 otrim4 otrim3 otrim2 otrim1 otrim0
+ rtrim6 rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0
+ d_even d_odd e_even slp sln vdd vss rx_front

* Solver settings of the lane. Every run of a corner takes the same fixed largest step, so the
* runs with and without the step sample the same grid until the step's breakpoint.
.options method=gear klu reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e9
.tran 2p {stop_time} 0 2p
.control
save v(slp) v(sln) v(vdd) v(vss) v(xfront.vbf) v(xfront.vbd) v(xfront.xbias.vpg) v(xfront.vcm) v(xfront.xffe.sump) v(xfront.xffe.sumn) v(xfront.xffe.xtap2.ga16) v(xfront.xffe.xtap2.ga8)
run
set wr_singlescale
option numdgt=7

* Bias nodes are read against the die's own rails, which move on the package.
wrdata result.txt v(slp)-v(sln) v(xfront.vbf)-v(vss) v(xfront.vbd)-v(vss) v(vdd)-v(xfront.xbias.vpg) v(xfront.vcm)-v(vss) v(vdd)-v(vss) (v(xfront.xffe.sump)+v(xfront.xffe.sumn))/2-v(vss) v(xfront.xffe.xtap2.ga16)-v(vss) v(xfront.xffe.xtap2.ga8)-v(vss)
.endc
.end
