* Taps: one gilbert among five into the summing node

.param dvdd=0 supply={vdd+dvdd}

* SUPPLY AND BIAS
vsupply vdd 0 {supply}
vvcm vcm 0 {0.71*supply}
xbias vbd vbf vdd 0 bias

* SOURCE
* The L-pad's 25 ohm shunt leg a side, as tap 0 sees it.
vdiff diff 0 dc 0 ac 1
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

* OTHER TAPS AT CODE 0
xtap1 vcm vcm busp busn 0 0 0 0 0 0 vbf vdd 0 gilbert
xtap2 vcm vcm busp busn 0 0 0 0 0 0 vbf vdd 0 gilbert
xtap3 vcm vcm busp busn 0 0 0 0 0 0 vbf vdd 0 gilbert
xtap4 vcm vcm busp busn 0 0 0 0 0 0 vbf vdd 0 gilbert

* SUMMING NODE
* Trim at code 32. Every analysis here is DC, where the slicers draw nothing, so they are
* left out: in reset their SR latches are bistable and make each operating point fragile.
vone one 0 {supply}
xsum busp busn outp outn one 0 0 0 0 0 vbf vdd 0 sumnode

* The bias cell's start-up can stall an operating point. A 1 Tohm shunt on every node
* frees it and draws under 1 pA. KLU lost the operating point after the supply-step reset at
* ss_hot, where the sparse solver's own pivoting finds it, so this short deck takes the latter.
.options sparse abstol=1e-10 vntol=1e-5 rshunt=1e12
.control
set wr_singlescale

* bus and output common mode at +31
op
let bus = (v(busp) + v(busn)) / 2
let cm = (v(outp) + v(outn)) / 2
echo "bus_v = $&bus"
echo "output_cm_v = $&cm"

* full-scale curves at +31, tap current and summing-node output
dc vdiff -0.3 0.3 0.01
wrdata curve.txt i(vsensep)-i(vsensen)
wrdata path.txt v(outp)-v(outn)

* small-signal gm, tap current and path gain at zero, at each magnitude bit of either sign,
* at full scale and at two codes that check the superposition
foreach code 0 1 2 4 8 16 31 21 -1 -2 -4 -8 -16 -31 -11
  alter vcode dc = $code
  dc vdiff -5m 5m 5m
  let gm = (i(vsensep)[2] - i(vsensen)[2] - i(vsensep)[0] + i(vsensen)[0]) / 0.01
  echo "GM $code $&gm"
  let drawn = -(i(vsensep)[1] + i(vsensen)[1])
  echo "CURRENT $code $&drawn"
  let gain = (v(outp)[2] - v(outn)[2] - v(outp)[0] + v(outn)[0]) / 0.01
  echo "PATH $code $&gain"
end

* input capacitance a side at 5 GHz, at full scale and at zero
foreach code 31 0
  alter vcode dc = $code
  ac lin 1 5e9 5e9
  let cap = imag((v(srcp) - v(inp)) / 25 / v(inp)) / (2 * pi * 5e9)
  echo "CAP $code $&cap"
end

* full-scale gm 35 mV either side of the supply
alterparam dvdd=0.035
reset
dc vdiff -0.005 0.005 0.005
let gm = (i(vsensep)[2] - i(vsensen)[2] - i(vsensep)[0] + i(vsensen)[0]) / 0.01
echo "gm_high = $&gm"
alterparam dvdd=-0.035
reset
dc vdiff -0.005 0.005 0.005
let gm = (i(vsensep)[2] - i(vsensen)[2] - i(vsensep)[0] + i(vsensen)[0]) / 0.01
echo "gm_low = $&gm"
.endc
.end
