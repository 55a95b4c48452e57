* Termination: pad impedance and output against a bare L-pad, mute leak and closing, loaded as in the lane

.include codes.inc
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.param source_ohm=1e12 mute_level=0 hold_current=0

* SUPPLY AND MUTE
* In the AC runs mute sits at mute_level. In the transient it rises at 1 ns.
vsupply vdd 0 {vdd}
vmute mute 0 dc {mute_level*vdd} pulse(0 {vdd} 1n 15p 15p 1 2)

* DRIVE
* One ampere of differential current at AC into each pair of pads, none at DC unless
* hold_current is set. source_ohm across the pads is the line's 100 ohm for a live input and
* an open circuit for the impedance.
itest rxn rxp dc {hold_current} ac 1
rsource rxp rxn {source_ohm}
ibare bxn bxp dc 0 ac 1
rsource_bare bxp bxn {source_ohm}

* TERMINATION
xterm rxp rxn inp inn vcm mute vdd 0 term

* BARE L-PAD
* The cell's L-pad, VCM divider, pads and wire loads without the mute switch and its buffer.
rseries_p bxp bop '25*rscale'
rshunt_p bop bvcm '25*rscale'
rseries_n bxn bon '25*rscale'
rshunt_n bon bvcm '25*rscale'
rup vdd bvcm '704*rscale'
rdown bvcm 0 '1724*rscale'
cdecap bvcm 0 '20p*cscale'
cpad_p bxp 0 '150f*cscale'
cpad_n bxn 0 '150f*cscale'
cw_bxp bxp 0 '0.15f*cscale'
cw_bxn bxn 0 '0.15f*cscale'
cw_bop bop 0 '1f*cscale'
cw_bon bon 0 '1f*cscale'
cw_bvcm bvcm 0 '1f*cscale'

* LOADS
* DCELL1, with gm0 on, and its next stage and tap 0 into the summing node, as in front.sp, on
* each L-pad.
vdcode4 dcode4 0 {vdd*bit(dcode,4)}
vdcode3 dcode3 0 {vdd*bit(dcode,3)}
vdcode2 dcode2 0 {vdd*bit(dcode,2)}
vdcode1 dcode1 0 {vdd*bit(dcode,1)}
vdcode0 dcode0 0 {vdd*bit(dcode,0)}
vgcode2 gcode2 0 {vdd*bit(gcode,2)}
vgcode1 gcode1 0 {vdd*bit(gcode,1)}
vgcode0 gcode0 0 {vdd*bit(gcode,0)}
xbias vbd vbf vdd 0 bias
xdcell1 inp inn d1p d1n vcm 0 dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vdd 0 dcell
xdcell2 d1p d1n d2p d2n vcm 0 dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vdd 0 dcell
xdummy d2p d2n vcm vbd vdd 0 dload
xtap0 inp inn sump sumn 0 0 0 0 0 0 vbf vdd 0 gilbert
xsum sump sumn outp outn vdd 0 0 0 0 0 vbf vdd 0 sumnode
xdcell1_bare bop bon b1p b1n bvcm 0 dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vdd 0 dcell
xdcell2_bare b1p b1n b2p b2n bvcm 0 dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vdd 0 dcell
xdummy_bare b2p b2n bvcm vbd vdd 0 dload
xtap0_bare bop bon bsump bsumn 0 0 0 0 0 0 vbf vdd 0 gilbert
xsum_bare bsump bsumn boutp boutn vdd 0 0 0 0 0 vbf vdd 0 sumnode

* The bias cell's start-up can stall an operating point. A 1 Gohm shunt on every node
* frees it and draws under 1 nA. The solver is the one front.sp takes on the same loads.
.options sparse abstol=1e-10 vntol=1e-5 rshunt=1e9
.control
set wr_singlescale
op
echo "vcm_op = $&v(vcm)"

* pads' impedance with the switch off, and both outputs at 1 MHz for its off conductance
ac dec 50 10meg 20g
wrdata impedance.txt v(rxp)-v(rxn)
ac lin 3 2.5g 5g
wrdata pads.txt v(rxp)-v(rxn) v(bxp)-v(bxn)
ac lin 1 1meg 1meg
wrdata slow.txt v(inp)-v(inn) v(bop)-v(bon)

* live input through the line, switch off and then closed
alterparam source_ohm=100
reset
ac lin 3 2.5g 5g
wrdata open.txt v(inp)-v(inn) v(bop)-v(bon)
alterparam mute_level=1
reset
ac lin 3 2.5g 5g
wrdata muted.txt v(inp)-v(inn) v(bop)-v(bon)

* closing on 100 mV of DC differential input at the outputs
alterparam hold_current=4m
alterparam mute_level=0
reset
tran 5p 21n 0 10p
wrdata close.txt v(mute) v(inp)-v(inn)
.endc
.end
