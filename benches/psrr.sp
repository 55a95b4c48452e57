* Supply rejection: termination, bias and FFE at the trained weights, three slicers as load

.include codes.inc

* start.inc holds nodesets from a nearby operating point. From scratch every operating point
* falls back to gmin stepping, about 700 Newton steps, and from the nodesets it takes under 10.
.include start.inc

* SUPPLY
* The ripple is applied straight to the on-chip supply of term, bias, delay line, taps and
* summing node, with no package or decap in front of it, because that is the worst case the
* die can see. Each block group has its own source so a single group can be rippled alone.
* The slicers and the code bits stay quiet: they are outside the path under test.
vsup_term vdd_term 0 dc {vdd} ac 1
vsup_bias vdd_bias 0 dc {vdd} ac 1
vsup_line vdd_line 0 dc {vdd} ac 1
vsup_taps vdd_taps 0 dc {vdd} ac 1
vsup_sum vdd_sum 0 dc {vdd} ac 1
vsup_slicer vdd_slicer 0 dc {vdd} ac 0

* INPUT AT REST
vtxp txp_src 0 dc 0.35 ac 0
vtxn txn_src 0 dc 0.35 ac 0 180
rtxp txp_src txp 50
rtxn txn_src txn 50
ccp txp rxp 1n
ccn txn rxn 1n

* TERMINATION AND BIAS
xterm rxp rxn inp inn vcm mute vdd_term 0 term
xbias vbd vbf vdd_bias 0 bias

* DELAY LINE
xdcell1 inp inn d1p d1n vcm 0 dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vdd_line 0 dcell
xdcell2 d1p d1n d2p d2n vcm 0 dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vdd_line 0 dcell
xdcell3 d2p d2n d3p d3n vcm 0 dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vdd_line 0 dcell
xdcell4 d3p d3n d4p d4n vcm 0 dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vdd_line 0 dcell
xdummy d4p d4n vcm vbd vdd_line 0 dload

* TAPS
xtap0 inp inn sump sumn t0w5 t0w4 t0w3 t0w2 t0w1 t0w0 vbf vdd_taps 0 gilbert
xtap1 d1p d1n sump sumn t1w5 t1w4 t1w3 t1w2 t1w1 t1w0 vbf vdd_taps 0 gilbert
xtap2 d2p d2n sump sumn t2w5 t2w4 t2w3 t2w2 t2w1 t2w0 vbf vdd_taps 0 gilbert
xtap3 d3p d3n sump sumn t3w5 t3w4 t3w3 t3w2 t3w1 t3w0 vbf vdd_taps 0 gilbert
xtap4 d4p d4n sump sumn t4w5 t4w4 t4w3 t4w2 t4w1 t4w0 vbf vdd_taps 0 gilbert

* SUMMING NODE
xsum sump sumn slp sln strim5 strim4 strim3 strim2 strim1 strim0 vbf vdd_sum 0 sumnode

* SLICERS
* Clocks held low through their 50 ohm sources. The SR latches are bistable in reset, so
* each starts from a set state to keep the operating point short.
vck0 ck0_src 0 0
vck180 ck180_src 0 0
rck0 ck0_src ck0 50
rck180 ck180_src ck180 50
xsa_even slp sln ck0 etrim6 etrim5 etrim4 etrim3 etrim2 etrim1 etrim0 d_even d_evenb vdd_slicer 0 strongarm
xsa_odd slp sln ck180 otrim6 otrim5 otrim4 otrim3 otrim2 otrim1 otrim0 d_odd d_oddb vdd_slicer 0 strongarm
xsa_error slp sln ck0 rtrim6 rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 e_even e_evenb vdd_slicer 0 strongarm
.nodeset v(d_even)=0 v(d_evenb)={vdd} v(d_odd)=0 v(d_oddb)={vdd} v(e_even)=0 v(e_evenb)={vdd}

* The bias cell's start-up can stall an operating point. A 1 Gohm shunt on every node
* frees it and draws under 1 nA. KLU lost the operating point of one mismatch seed at ss_cold
* that the sparse solver's own pivoting finds, so this deck takes the latter.
.options sparse abstol=1e-10 vntol=1e-5 rshunt=1e9
.control
set wr_singlescale
set filetype=ascii

* operating point
op
write point.raw

* supply ripple alone
ac lin 1 2.5g 2.5g
wrdata supply.txt v(vdd_line) v(slp)-v(sln)

* differential input alone
alter @vsup_term[acmag] = 0
alter @vsup_bias[acmag] = 0
alter @vsup_line[acmag] = 0
alter @vsup_taps[acmag] = 0
alter @vsup_sum[acmag] = 0
alter @vtxp[acmag] = 0.5
alter @vtxn[acmag] = 0.5
ac lin 1 2.5g 2.5g
wrdata input.txt v(slp)-v(sln) v(rxp)-v(rxn)
.endc
.end
