* Front end: bench driver, channel, coupling capacitors, termination, delay-line input

.include channel.sub
.include codes.inc
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.param ccouple=1n

* SUPPLY
* The supply steps by 35 mV at 20 ns for the VCM run, long after the pulse has passed.
vsupply vdd 0 dc {vdd} pwl(0 {vdd} 20n {vdd} 20.1n {vdd+0.035})

* BENCH DRIVER
* 600 mVppd into 100 ohm: one +1 symbol from 100 ps, 15 ps edges at the UI boundaries.
vtxp txp_src 0 dc 0.35 ac 0.5 pulse(0.35 0.65 100p 15p 15p 85p 1)
vtxn txn_src 0 dc 0.35 ac -0.5 pulse(0.35 0.05 100p 15p 15p 85p 1)
rtxp txp_src txp 50
rtxn txn_src txn 50
xchannel txp txn chp chn channel
ccp chp rxp {ccouple}
ccn chn rxn {ccouple}

* TERMINATION
* Mute low, so the switch is open as in DATA.
xterm rxp rxn inp inn vcm 0 vdd 0 term

* LOADS
* DCELL1 with its next stage and tap 0 into the summing node, as in the lane.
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
* frees it and draws under 1 nA. KLU lost the operating point with the summing-node trim
* reversed, which the sparse solver finds; the pulse moves by 11 uV of 61.5 mV against KLU.
.options sparse abstol=1e-10 vntol=1e-5 rshunt=1e9
.control
save v(inp) v(inn) v(vcm)
op
echo "vcm_op = $&v(vcm)"

* coupling high-pass and the VCM pole with the capacitors in place
ac dec 20 10k 100meg
set wr_singlescale
wrdata coupled.txt v(inp)-v(inn)
tran 10n 8u 0 50n
wrdata vcm.txt v(vcm)

* the pulse with the capacitors shorted
* 1 mF is a short above 10 kHz. At 1 F the matrix was so ill-conditioned that the pulse's tail
* carried 0.5 mV of step noise and the run took seven times as long.
alterparam ccouple=1m
reset
ac dec 20 10k 100meg
wrdata shorted.txt v(inp)-v(inn)
tran 1p 8.2n 0 2p
wrdata pulse.txt v(inp)-v(inn)
.endc
.end
