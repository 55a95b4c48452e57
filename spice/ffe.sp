* FFE: four delay cells, dummy input stage, five taps, summing node

.subckt ffe inp inn outp outn vcm
+ dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vbf
+ t0w5 t0w4 t0w3 t0w2 t0w1 t0w0 t1w5 t1w4 t1w3 t1w2 t1w1 t1w0 t2w5 t2w4 t2w3 t2w2 t2w1 t2w0 t3w5 t3w4 t3w3 t3w2 t3w1 t3w0 t4w5 t4w4 t4w3 t4w2 t4w1 t4w0
+ strim5 strim4 strim3 strim2 strim1 strim0 vdd vss

* DELAY LINE
* gm0 runs while muted, because the mute switch shorts the input ahead of DCELL1.
xdcell1 inp inn d1p d1n vcm vss dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vdd vss dcell
xdcell2 d1p d1n d2p d2n vcm vss dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vdd vss dcell
xdcell3 d2p d2n d3p d3n vcm vss dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vdd vss dcell
xdcell4 d3p d3n d4p d4n vcm vss dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vdd vss dcell
xdummy d4p d4n vcm vbd vdd vss dload

* TAPS
xtap0 inp inn sump sumn t0w5 t0w4 t0w3 t0w2 t0w1 t0w0 vbf vdd vss gilbert
xtap1 d1p d1n sump sumn t1w5 t1w4 t1w3 t1w2 t1w1 t1w0 vbf vdd vss gilbert
xtap2 d2p d2n sump sumn t2w5 t2w4 t2w3 t2w2 t2w1 t2w0 vbf vdd vss gilbert
xtap3 d3p d3n sump sumn t3w5 t3w4 t3w3 t3w2 t3w1 t3w0 vbf vdd vss gilbert
xtap4 d4p d4n sump sumn t4w5 t4w4 t4w3 t4w2 t4w1 t4w0 vbf vdd vss gilbert

* SUMMING NODE
xsum sump sumn outp outn strim5 strim4 strim3 strim2 strim1 strim0 vbf vdd vss sumnode

.ends ffe
