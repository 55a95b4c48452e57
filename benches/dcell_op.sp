* Delay cell at rest: one cell behind a 25 ohm source, loaded as in the delay-cell bench

.include codes.inc
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* SUPPLY AND CODES
* VCM is an ideal source here, as in benches/dcell.sp, where the front deck takes it from the
* termination's divider under the load of every cell.
vsupply vdd 0 {vdd}
vvcm vcm 0 {0.71*vdd}
vdcode4 dcode4 0 {vdd*bit(dcode,4)}
vdcode3 dcode3 0 {vdd*bit(dcode,3)}
vdcode2 dcode2 0 {vdd*bit(dcode,2)}
vdcode1 dcode1 0 {vdd*bit(dcode,1)}
vdcode0 dcode0 0 {vdd*bit(dcode,0)}
vgcode2 gcode2 0 {vdd*bit(gcode,2)}
vgcode1 gcode1 0 {vdd*bit(gcode,1)}
vgcode0 gcode0 0 {vdd*bit(gcode,0)}
xbias vbd vbf vdd 0 bias

* SOURCE
rsp vcm inp 25
rsn vcm inn 25

* CELL UNDER TEST AND ITS LOADS
xdut inp inn outp outn vcm 0 dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vdd 0 dcell
xnext outp outn nextp nextn vcm 0 dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vdd 0 dcell
xdummy nextp nextn vcm vbd vdd 0 dload
xtap outp outn sump sumn 0 0 0 0 0 0 vbf vdd 0 gilbert
xsum sump sumn sp sn vdd 0 0 0 0 0 vbf vdd 0 sumnode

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
