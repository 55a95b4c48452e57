* Termination: differential impedance at the pads, loaded by DCELL1, DCELL2 and tap 0

.include codes.inc
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* SUPPLY
vsupply vdd 0 {vdd}

* TEST CURRENT
* One ampere of differential current at AC into rxp and out of rxn, none at DC, so the
* voltage across the pads is the impedance.
itest rxn rxp dc 0 ac 1

* TERMINATION
xterm rxp rxn inp inn vcm vdd 0 term

* LOADS
* DCELL1 with its next stage and tap 0 into the summing node, as in front.sp.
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

* The bias cell's start-up can stall an operating point. A 1 Gohm shunt on every node
* frees it and draws under 1 nA. The solver is the one front.sp takes on the same loads.
.options sparse abstol=1e-10 vntol=1e-5 rshunt=1e9
.control
op
echo "vcm_op = $&v(vcm)"
ac dec 50 10meg 20g
set wr_singlescale
wrdata impedance.txt v(rxp)-v(rxn)
.endc
.end
