* Saturation margin read back against ngspice's own vectors

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.include cells.spice

vsupply vdd 0 0.7
vbn bn 0 0.4
vbp bp 0 0.3
vn outn 0 0.45
vp outp 0 0.25
xdut outn bn 0 gilbert
xsum outp bp vdd sumnode

.control
op
print all > sat_nodes_0.txt
show all : vdssat ids > sat_show_0.txt
let vdssat = @n.xdut.nq1[vdssat]
let margin = v(xdut.drain) - vdssat
echo "CHECK xdut.nq1 $&vdssat $&margin"
let vdssat = @n.xsum.nl1[vdssat]
let margin = v(vdd) - v(xsum.drain) - vdssat
echo "CHECK xsum.nl1 $&vdssat $&margin"
.endc
.end
