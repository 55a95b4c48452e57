* Saturation margin read back against ngspice's own vectors
* The files beside this deck are its output: with the .spiceinit that loctapline.spice writes
* (one thread, the kit's OSDI), `ngspice -b run.sp | grep '^CHECK' > checks.txt` in this
* folder writes checks.txt, and the run itself writes the raw and show files.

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
set filetype=ascii
op
write sat_nodes_0.txt
show all : vdssat ids > sat_show_0.txt
let vdssat = @n.xdut.nq1[vdssat]
let margin = v(xdut.drain) - vdssat
echo "CHECK 0 xdut.nq1 $&vdssat $&margin"
let vdssat = @n.xsum.nl1[vdssat]
let margin = v(vdd) - v(xsum.drain) - vdssat
echo "CHECK 0 xsum.nl1 $&vdssat $&margin"

* a state read at the end of a DC sweep, whose first point is far from its last
dc vbp 0.1 0.2 0.05
write sat_nodes_all31.txt
show all : vdssat ids > sat_show_all31.txt
let last = length(v(vdd)) - 1
let vdssat = @n.xdut.nq1[vdssat]
let margin = v(xdut.drain)[$&last] - vdssat
echo "CHECK all31 xdut.nq1 $&vdssat $&margin"
let vdssat = @n.xsum.nl1[vdssat]
let margin = v(vdd)[$&last] - v(xsum.drain)[$&last] - vdssat
echo "CHECK all31 xsum.nl1 $&vdssat $&margin"
.endc
.end
