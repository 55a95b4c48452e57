* Bias: the cell alone on its supply, its two output branches and its supply current

* SUPPLY
vsupply vdd 0 {vdd}

* BIAS CELL
xbias vbd vbf vdd 0 bias

* The bias cell's start-up can stall an operating point. A 1 Gohm shunt on every node
* frees it and draws under 1 nA.
.options abstol=1e-10 vntol=1e-5 rshunt=1e9
.control
op

* Ndd is the vbd diode and Nfd the vbf diode, so their drain currents are the branch
* currents that the delay cells and the taps mirror.
let vbd = @n.xbias.ndd[ids]
let vbf = @n.xbias.nfd[ids]
let supply = -i(vsupply)
echo "vbd_current = $&vbd"
echo "vbf_current = $&vbf"
echo "supply_current = $&supply"
.endc
.end
