* Lane front end for the trim benches: termination, bias, delay line, taps, summing node, slicers

* TERMINATION AND BIAS
xterm rxp rxn inp inn vcm mute vdd 0 term
xbias vbd vbf vdd 0 bias

* DELAY LINE
xdcell1 inp inn d1p d1n vcm 0 dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vdd 0 dcell
xdcell2 d1p d1n d2p d2n vcm 0 dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vdd 0 dcell
xdcell3 d2p d2n d3p d3n vcm 0 dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vdd 0 dcell
xdcell4 d3p d3n d4p d4n vcm 0 dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vdd 0 dcell
xdummy d4p d4n vcm vbd vdd 0 dload

* TAPS
* The five tap outputs meet ahead of the bus, so that the sense sources carry their whole
* current and can move their output voltage against the bus.
xtap0 inp inn taps_p taps_n t0w5 t0w4 t0w3 t0w2 t0w1 t0w0 vbf vdd 0 gilbert
xtap1 d1p d1n taps_p taps_n t1w5 t1w4 t1w3 t1w2 t1w1 t1w0 vbf vdd 0 gilbert
xtap2 d2p d2n taps_p taps_n t2w5 t2w4 t2w3 t2w2 t2w1 t2w0 vbf vdd 0 gilbert
xtap3 d3p d3n taps_p taps_n t3w5 t3w4 t3w3 t3w2 t3w1 t3w0 vbf vdd 0 gilbert
xtap4 d4p d4n taps_p taps_n t4w5 t4w4 t4w3 t4w2 t4w1 t4w0 vbf vdd 0 gilbert
bsense_p taps_p bus_p v = v(sense_p)
bsense_n taps_n bus_n v = v(sense_n)

* SUMMING NODE
xsum bus_p bus_n slp sln strim5 strim4 strim3 strim2 strim1 strim0 vbf vdd 0 sumnode

* SLICERS
xsa_even slp sln ck0 etrim6 etrim5 etrim4 etrim3 etrim2 etrim1 etrim0 qe qeb vdd 0 strongarm
xsa_odd slp sln ck180 otrim6 otrim5 otrim4 otrim3 otrim2 otrim1 otrim0 qo qob vdd 0 strongarm
xsa_error slp sln ck0 rtrim6 rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 qr qrb vdd 0 strongarm
