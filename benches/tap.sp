* Taps: one gilbert among five into the summing node

.param dvdd=0 supply={vdd+dvdd}

* SUPPLY AND BIAS
* Supply and input common mode rise with vpower from 0 to 1 and hold above it, so that a DC
* sweep of vpower powers the slice up and every point starts from the last one.
vpower power 0 dc 1
bsupply vdd 0 v = {supply} * min(v(power), 1)
bvcm vcm 0 v = {0.71*supply} * min(v(power), 1)
xbias vbd vbf vdd 0 bias

* SOURCE
* The L-pad's 25 ohm shunt leg a side, as tap 0 sees it. vdiff sets the differential input of
* the full-scale curve and of the AC analysis. Above vpower = 1.0125 bstep adds 5 mV for each
* 0.025 of vpower, so a sweep of vpower from 0 to 1.075 ends at -5, 0 and +5 mV at full supply.
vdiff diff0 0 dc 0 ac 1
bstep diff diff0 v = v(power) > 1.0125 ? 0.2 * (v(power) - 1.05) : 0
ep srcp vcm diff 0 0.5
en srcn vcm diff 0 -0.5
rsp srcp inp 25
rsn srcn inn 25

* TAP UNDER TEST
* The signed code is the voltage of vcode; the sense sources carry the current that
* the tap draws from the bus.
vcode code 0 dc 31
bw5 w5 0 v = {supply} * (v(code) < 0 ? 1 : 0)
bw4 w4 0 v = {supply} * (floor(abs(v(code)) / 16 + 1e-3) - 2 * floor(abs(v(code)) / 32 + 1e-3))
bw3 w3 0 v = {supply} * (floor(abs(v(code)) / 8 + 1e-3) - 2 * floor(abs(v(code)) / 16 + 1e-3))
bw2 w2 0 v = {supply} * (floor(abs(v(code)) / 4 + 1e-3) - 2 * floor(abs(v(code)) / 8 + 1e-3))
bw1 w1 0 v = {supply} * (floor(abs(v(code)) / 2 + 1e-3) - 2 * floor(abs(v(code)) / 4 + 1e-3))
bw0 w0 0 v = {supply} * (floor(abs(v(code)) + 1e-3) - 2 * floor(abs(v(code)) / 2 + 1e-3))
xdut inp inn tapp tapn w5 w4 w3 w2 w1 w0 vbf vdd 0 gilbert
vsensep tapp busp 0
vsensen tapn busn 0

* OTHER TAPS
* At code 0 but for the saturation margin, which sets them to full scale as well.
vrest rest 0 dc 0
brest5 rest5 0 v = {supply} * (v(rest) < 0 ? 1 : 0)
brest4 rest4 0 v = {supply} * (floor(abs(v(rest)) / 16 + 1e-3) - 2 * floor(abs(v(rest)) / 32 + 1e-3))
brest3 rest3 0 v = {supply} * (floor(abs(v(rest)) / 8 + 1e-3) - 2 * floor(abs(v(rest)) / 16 + 1e-3))
brest2 rest2 0 v = {supply} * (floor(abs(v(rest)) / 4 + 1e-3) - 2 * floor(abs(v(rest)) / 8 + 1e-3))
brest1 rest1 0 v = {supply} * (floor(abs(v(rest)) / 2 + 1e-3) - 2 * floor(abs(v(rest)) / 4 + 1e-3))
brest0 rest0 0 v = {supply} * (floor(abs(v(rest)) + 1e-3) - 2 * floor(abs(v(rest)) / 2 + 1e-3))
xtap1 vcm vcm busp busn rest5 rest4 rest3 rest2 rest1 rest0 vbf vdd 0 gilbert
xtap2 vcm vcm busp busn rest5 rest4 rest3 rest2 rest1 rest0 vbf vdd 0 gilbert
xtap3 vcm vcm busp busn rest5 rest4 rest3 rest2 rest1 rest0 vbf vdd 0 gilbert
xtap4 vcm vcm busp busn rest5 rest4 rest3 rest2 rest1 rest0 vbf vdd 0 gilbert

* SUMMING NODE
* Trim at code 32. Every analysis here is DC, where the slicers draw nothing, so they are
* left out: in reset their SR latches are bistable and make each operating point fragile.
vone one 0 {supply}
xsum busp busn outp outn one 0 0 0 0 0 vbf vdd 0 sumnode

* The sources of a segment switched off, and the inner nodes of its gate's NAND, are held by
* leakage alone, and a fresh operating point of this deck converged or ended in NaN after every
* fallback depending on the code and on the order of the matrix (code -1 at X1, the first point
* at +31 and then the supply step at ss_hot). So every DC figure is read at the end of a power-up
* sweep, and only the full-scale curve and the two AC points solve afresh. A 1 Gohm shunt on
* every node draws under 1 nA. KLU lost the operating point after the supply-step reset at
* ss_hot, where the sparse solver's own pivoting finds it, so this short deck takes the latter.
.options sparse abstol=1e-10 vntol=1e-5 rshunt=1e9
* At ss_cold a fresh operating point at code 31 ran out of iterations at the bias start-up
* node with reltol 1e-4. These DC figures need three digits, so the deck solves to 1e-3.
.options reltol=1e-3
.control
set wr_singlescale

* The operating points that the saturation margin reads are the last points of power-up
* sweeps at their codes (vpower from 0 to 1 in steps of 0.025), written as ASCII raw files
* (sat_nodes_*.txt) beside the show of their devices.
set filetype=ascii

* +31 on the tap under test, with the bus and output common mode
dc vpower 0 1 0.025
write sat_nodes_31.txt
show all : vdssat ids > sat_show_31.txt
let last = length(v(busp)) - 1
let bus = (v(busp)[last] + v(busn)[last]) / 2
let cm = (v(outp)[last] + v(outn)[last]) / 2
echo "bus_v = $&bus"
echo "output_cm_v = $&cm"

* the same at -31 and 0
* ngspice reads $code.txt as one variable's name, so the file names take {$code}.
foreach code -31 0
  alter vcode dc = $code
  dc vpower 0 1 0.025
  write sat_nodes_{$code}.txt
  show all : vdssat ids > sat_show_{$code}.txt
end

* every tap at full scale, the tap supply's largest current
foreach code -31 31
  alter vcode dc = $code
  alter vrest dc = $code
  dc vpower 0 1 0.025
  write sat_nodes_all{$code}.txt
  show all : vdssat ids > sat_show_all{$code}.txt
end
alter vrest dc = 0
alter vcode dc = 31

* full-scale curves at +31, tap current and summing-node output
dc vdiff -0.3 0.3 0.01
wrdata curve.txt i(vsensep)-i(vsensen)
wrdata path.txt v(outp)-v(outn)

* small-signal gm, tap current and path gain at zero, at each magnitude bit of either sign,
* at full scale and at two codes that check the superposition; each from the last three points
* of a power-up sweep, at -5, 0 and +5 mV
foreach code 0 1 2 4 8 16 31 21 -1 -2 -4 -8 -16 -31 -11
  alter vcode dc = $code
  dc vpower 0 1.075 0.025
  let hi = length(v(power)) - 1
  let mid = hi - 1
  let lo = hi - 2
  let gm = (i(vsensep)[hi] - i(vsensen)[hi] - i(vsensep)[lo] + i(vsensen)[lo]) / 0.01
  echo "GM $code $&gm"
  let drawn = -(i(vsensep)[mid] + i(vsensen)[mid])
  echo "CURRENT $code $&drawn"
  let gain = (v(outp)[hi] - v(outn)[hi] - v(outp)[lo] + v(outn)[lo]) / 0.01
  echo "PATH $code $&gain"
end

* input capacitance a side at 5 GHz, at full scale and at zero
foreach code 31 0
  alter vcode dc = $code
  ac lin 1 5e9 5e9
  let cap = imag((v(srcp) - v(inp)) / 25 / v(inp)) / (2 * pi * 5e9)
  echo "CAP $code $&cap"
end

* full-scale gm 35 mV either side of the supply, at +31 as the deck states it
alterparam dvdd=0.035
reset
dc vpower 0 1.075 0.025
let hi = length(v(power)) - 1
let lo = hi - 2
let gm = (i(vsensep)[hi] - i(vsensen)[hi] - i(vsensep)[lo] + i(vsensen)[lo]) / 0.01
echo "gm_high = $&gm"
alterparam dvdd=-0.035
reset
dc vpower 0 1.075 0.025
let hi = length(v(power)) - 1
let lo = hi - 2
let gm = (i(vsensep)[hi] - i(vsensen)[hi] - i(vsensep)[lo] + i(vsensen)[lo]) / 0.01
echo "gm_low = $&gm"
.endc
.end
