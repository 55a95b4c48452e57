* Loop gain: the front at rest with one loop broken by a Middlebrook probe

* probe.sp holds a copy of the broken cell whose loads take their gates from the probe, and
* the instance under test is switched to it. PROBE_FORWARD, PROBE_RETURN and PROBE_SOURCE
* are the probe's gate-side node, its driven node and its voltage source, named in the
* flat netlist by the script that writes the run.
.include codes.inc
.include ffe.sp
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.param loopv=1 loopi=0

* SUPPLY AND CODES
vsupply vdd 0 {vdd}
vone one 0 {vdd}
vdcode4 dcode4 0 {vdd*bit(dcode,4)}
vdcode3 dcode3 0 {vdd*bit(dcode,3)}
vdcode2 dcode2 0 {vdd*bit(dcode,2)}
vdcode1 dcode1 0 {vdd*bit(dcode,1)}
vdcode0 dcode0 0 {vdd*bit(dcode,0)}
vgcode2 gcode2 0 {vdd*bit(gcode,2)}
vgcode1 gcode1 0 {vdd*bit(gcode,1)}
vgcode0 gcode0 0 {vdd*bit(gcode,0)}

* INPUT
xterm rxp rxn inp inn vcm 0 vdd 0 term
xbias vbd vbf vdd 0 bias

* FFE
* Taps at code 0 and the summing-node trim at 32, as in front_op.sp.
xf inp inn slp sln vcm dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vbf
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ one 0 0 0 0 0 vdd 0 ffe

* SLICERS
* In reset, as in front_op.sp, so that they load the summing node with their gates.
vckp ckp 0 0
vckn ckn 0 {vdd}
xckbuf ckp ckn ck0 ck180 vdd 0 ckbuf
xsa_even slp sln ck0 one 0 0 0 0 0 0 d_even d_evenb vdd 0 strongarm
xsa_odd slp sln ck180 one 0 0 0 0 0 0 d_odd d_oddb vdd 0 strongarm
xsa_error slp sln ck0 one 0 0 0 0 0 0 e_even e_evenb vdd 0 strongarm

.options sparse abstol=1e-10 vntol=1e-5 rshunt=1e9
.control
set wr_singlescale

* voltage injection, then current injection
ac dec 20 1k 200g
wrdata loop_v.txt real(v(PROBE_FORWARD)) imag(v(PROBE_FORWARD)) real(v(PROBE_RETURN)) imag(v(PROBE_RETURN)) real(i(PROBE_SOURCE)) imag(i(PROBE_SOURCE))
alterparam loopv=0
alterparam loopi=1
reset
ac dec 20 1k 200g
wrdata loop_i.txt real(v(PROBE_FORWARD)) imag(v(PROBE_FORWARD)) real(v(PROBE_RETURN)) imag(v(PROBE_RETURN)) real(i(PROBE_SOURCE)) imag(i(PROBE_SOURCE))
.endc
.end
