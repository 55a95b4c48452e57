* Delay cell: one cell behind a 25 ohm source, loaded by the next cell and a tap

.include codes.inc
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.param dvdd=0 supply={vdd+dvdd}

* SUPPLY AND CODES
vsupply vdd 0 {supply}
vvcm vcm 0 {0.71*supply}
vdcode4 dcode4 0 {supply*bit(dcode,4)}
vdcode3 dcode3 0 {supply*bit(dcode,3)}
vdcode2 dcode2 0 {supply*bit(dcode,2)}
vdcode1 dcode1 0 {supply*bit(dcode,1)}
vdcode0 dcode0 0 {supply*bit(dcode,0)}
vgcode2 gcode2 0 {supply*bit(gcode,2)}
vgcode1 gcode1 0 {supply*bit(gcode,1)}
vgcode0 gcode0 0 {supply*bit(gcode,0)}
xbias vbd vbf vdd 0 bias

* SOURCE
vdiff diff 0 dc 0 ac 1
ep srcp vcm diff 0 0.5
en srcn vcm diff 0 -0.5
rsp srcp inp 25
rsn srcn inn 25

* CELL UNDER TEST AND ITS LOADS
vdut vdd vdd_dut 0
xdut inp inn outp outn vcm 0 dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vdd_dut 0 dcell
xnext outp outn nextp nextn vcm 0 dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vdd 0 dcell
xdummy nextp nextn vcm vbd vdd 0 dload
xtap outp outn sump sumn 0 0 0 0 0 0 vbf vdd 0 gilbert
xsum sump sumn sp sn vdd 0 0 0 0 0 vbf vdd 0 sumnode

* The bias cell's start-up can stall an operating point. A 1 Gohm shunt on every node
* frees it and draws under 1 nA. KLU lost the operating point of the cell with its node 2
* pair drawn uncrossed, which the sparse solver's own pivoting finds.
.options sparse abstol=1e-10 vntol=1e-5 rshunt=1e9
.control
set wr_singlescale
op
let current = i(vdut)
echo "dut_current = $&current"
ac dec 50 10meg 40g
wrdata ac.txt (v(outp)-v(outn))/(v(inp)-v(inn))
dc vdiff -0.3 0.3 0.01
wrdata dc.txt v(inp)-v(inn) v(outp)-v(outn)

* small-signal gain 35 mV either side of the supply
alterparam dvdd=0.035
reset
ac lin 1 10meg 10meg
let gain = real((v(outp)-v(outn))/(v(inp)-v(inn)))
echo "gain_high = $&gain"
alterparam dvdd=-0.035
reset
ac lin 1 10meg 10meg
let gain = real((v(outp)-v(outn))/(v(inp)-v(inn)))
echo "gain_low = $&gain"
.endc
.end
