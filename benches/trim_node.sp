* Summing node on the measured tap currents, swept over its trim code

.include seed.inc
.include node.inc

* SUPPLY AND BIAS
* vbf is held at the level the bias cell gave in the whole front.
vsupply vdd 0 {vdd}
vvbf vbf 0 {bias_level}

* TAPS
* Each side draws its measured current and follows its measured 2 x 2 output conductance,
* taken against the taps' output voltages of the same run.
btaps_p bus_p 0 i = {draw_p} + {g_pp}*(v(bus_p) - {taps_p}) + {g_pn}*(v(bus_n) - {taps_n})
btaps_n bus_n 0 i = {draw_n} + {g_np}*(v(bus_p) - {taps_p}) + {g_nn}*(v(bus_n) - {taps_n})

* SUMMING NODE
xsum bus_p bus_n slp sln strim5 strim4 strim3 strim2 strim1 strim0 vbf vdd 0 sumnode

* TRIM CODE
* node.inc drives the trim bits from x, which walks the codes in Gray order from code 32 so that
* one bit moves between neighbouring points. Newton fails on a whole step of a trim switch's
* gate, and on some sixteenths, and converges on every thirty-second. The sweep starts from the
* front's nodes at code 32, which node.inc sets, because the measured taps also admit a
* solution far from the front's. KLU finds the trim inverters' outputs singular at the rails
* and stops the sweep, which Sparse does not.
vx x 0 0

.options abstol=1e-10 vntol=1e-5 rshunt=1e9
.control
set wr_singlescale
dc vx 0 63 $&code_step
wrdata node.txt v(x) v(slp)-v(sln)
set filetype=ascii
write node.raw all
.endc
.end
