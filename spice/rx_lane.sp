* Receiver lane: package, die supply, analog front end, slicers, deserialiser

* PACKAGE
* Board supply to die through 0.1 ohm and 0.5 nH in each rail.
.subckt package vdd_board vss_board vdd vss
rvdd vdd_board vdd_l 0.1
lvdd vdd_l vdd 0.5n
rvss vss_board vss_l 0.1
lvss vss_l vss 0.5n
.ends package

.subckt rx_front rxp rxn ck0 ck180
+ dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 mute
+ t0w5 t0w4 t0w3 t0w2 t0w1 t0w0 t1w5 t1w4 t1w3 t1w2 t1w1 t1w0 t2w5 t2w4 t2w3 t2w2 t2w1 t2w0 t3w5 t3w4 t3w3 t3w2 t3w1 t3w0 t4w5 t4w4 t4w3 t4w2 t4w1 t4w0
+ strim5 strim4 strim3 strim2 strim1 strim0
+ etrim6 etrim5 etrim4 etrim3 etrim2 etrim1 etrim0
+ otrim6 otrim5 otrim4 otrim3 otrim2 otrim1 otrim0
+ rtrim6 rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0
+ d_even d_odd e_even slp sln vdd vss

* FRONT END
xterm rxp rxn inp inn vcm mute vdd vss term
xbias vbd vbf vdd vss bias
xffe inp inn slp sln vcm
+ dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vbf
+ t0w5 t0w4 t0w3 t0w2 t0w1 t0w0 t1w5 t1w4 t1w3 t1w2 t1w1 t1w0 t2w5 t2w4 t2w3 t2w2 t2w1 t2w0 t3w5 t3w4 t3w3 t3w2 t3w1 t3w0 t4w5 t4w4 t4w3 t4w2 t4w1 t4w0
+ strim5 strim4 strim3 strim2 strim1 strim0 vdd vss ffe

* SLICERS
xsa_even slp sln ck0 etrim6 etrim5 etrim4 etrim3 etrim2 etrim1 etrim0 d_even d_evenb vdd vss strongarm
xsa_odd slp sln ck180 otrim6 otrim5 otrim4 otrim3 otrim2 otrim1 otrim0 d_odd d_oddb vdd vss strongarm
xsa_error slp sln ck0 rtrim6 rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 e_even e_evenb vdd vss strongarm

.ends rx_front

.subckt rx_die rxp rxn ckp ckn
+ dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 mute
+ t0w5 t0w4 t0w3 t0w2 t0w1 t0w0 t1w5 t1w4 t1w3 t1w2 t1w1 t1w0 t2w5 t2w4 t2w3 t2w2 t2w1 t2w0 t3w5 t3w4 t3w3 t3w2 t3w1 t3w0 t4w5 t4w4 t4w3 t4w2 t4w1 t4w0
+ strim5 strim4 strim3 strim2 strim1 strim0
+ etrim6 etrim5 etrim4 etrim3 etrim2 etrim1 etrim0
+ otrim6 otrim5 otrim4 otrim3 otrim2 otrim1 otrim0
+ rtrim6 rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0
+ data7 data6 data5 data4 data3 data2 data1 data0 error3 error2 error1 error0 ck1g25 ck625 slp sln vdd vss

* DECAP
* The damped branch sets Q of the package resonance near 1; the bare one serves the clock edges.
cdecap vdd vss '50p*cscale'
cdamp vdd decap_mid '200p*cscale'
rdamp decap_mid vss '1.5*rscale'

xfront rxp rxn ck0 ck180
+ dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 mute
+ t0w5 t0w4 t0w3 t0w2 t0w1 t0w0 t1w5 t1w4 t1w3 t1w2 t1w1 t1w0 t2w5 t2w4 t2w3 t2w2 t2w1 t2w0 t3w5 t3w4 t3w3 t3w2 t3w1 t3w0 t4w5 t4w4 t4w3 t4w2 t4w1 t4w0
+ strim5 strim4 strim3 strim2 strim1 strim0
+ etrim6 etrim5 etrim4 etrim3 etrim2 etrim1 etrim0
+ otrim6 otrim5 otrim4 otrim3 otrim2 otrim1 otrim0
+ rtrim6 rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0
+ d_even d_odd e_even slp sln vdd vss rx_front

* CLOCKS AND DESERIALISER
xckbuf ckp ckn ck0 ck180 vdd vss ckbuf
xdeser d_even d_odd e_even ck0 ck180 data7 data6 data5 data4 data3 data2 data1 data0 error3 error2 error1 error0 ck1g25 ck625 vdd vss deser

.ends rx_die

.subckt rx_lane rxp rxn ckp ckn
+ dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 mute
+ t0w5 t0w4 t0w3 t0w2 t0w1 t0w0 t1w5 t1w4 t1w3 t1w2 t1w1 t1w0 t2w5 t2w4 t2w3 t2w2 t2w1 t2w0 t3w5 t3w4 t3w3 t3w2 t3w1 t3w0 t4w5 t4w4 t4w3 t4w2 t4w1 t4w0
+ strim5 strim4 strim3 strim2 strim1 strim0
+ etrim6 etrim5 etrim4 etrim3 etrim2 etrim1 etrim0
+ otrim6 otrim5 otrim4 otrim3 otrim2 otrim1 otrim0
+ rtrim6 rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0
+ data7 data6 data5 data4 data3 data2 data1 data0 error3 error2 error1 error0 ck1g25 ck625 slp sln vdd_board vss_board
xpackage vdd_board vss_board vdd vss package
xdie rxp rxn ckp ckn
+ dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 mute
+ t0w5 t0w4 t0w3 t0w2 t0w1 t0w0 t1w5 t1w4 t1w3 t1w2 t1w1 t1w0 t2w5 t2w4 t2w3 t2w2 t2w1 t2w0 t3w5 t3w4 t3w3 t3w2 t3w1 t3w0 t4w5 t4w4 t4w3 t4w2 t4w1 t4w0
+ strim5 strim4 strim3 strim2 strim1 strim0
+ etrim6 etrim5 etrim4 etrim3 etrim2 etrim1 etrim0
+ otrim6 otrim5 otrim4 otrim3 otrim2 otrim1 otrim0
+ rtrim6 rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0
+ data7 data6 data5 data4 data3 data2 data1 data0 error3 error2 error1 error0 ck1g25 ck625 slp sln vdd vss rx_die
.ends rx_lane
