* Front at rest: termination, bias, delay line, taps, summing node, slicers and clock buffer

.include codes.inc
.include ffe.sp
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* SUPPLY AND CODES
* Every tap at code 0 and the summing-node trim at 32, as after reset. The slicers sit in
* reset with their clocks low and their trims at the midpoint.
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
* The line and its coupling capacitors carry no DC, so the pads are left to the termination.
xterm rxp rxn inp inn vcm 0 vdd 0 term
xbias vbd vbf vdd 0 bias

* FFE
xf inp inn slp sln vcm dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vbf
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ one 0 0 0 0 0 vdd 0 ffe

* SLICERS AND CLOCK BUFFER
vckp ckp 0 0
vckn ckn 0 {vdd}
xckbuf ckp ckn ck0 ck180 vdd 0 ckbuf
xsa_even slp sln ck0 one 0 0 0 0 0 0 d_even d_evenb vdd 0 strongarm
xsa_odd slp sln ck180 one 0 0 0 0 0 0 d_odd d_oddb vdd 0 strongarm
xsa_error slp sln ck0 one 0 0 0 0 0 0 e_even e_evenb vdd 0 strongarm

* The bias cell's start-up can stall an operating point. A 1 Gohm shunt on every node
* frees it and draws under 1 nA.
.options sparse abstol=1e-10 vntol=1e-5 rshunt=1e9
.control
set filetype=ascii
op
write front_op.raw
show all : ids vdssat gm gds cgg cgd cgs cdg cdd cds csg csd css > front_show.txt
let current = -i(vsupply)
echo "supply_current = $&current"
.endc
.end
