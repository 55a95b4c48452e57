* Summing node: five taps at code 0 on its input, three slicers on its output

.param dvdd=0 supply={vdd+dvdd}

* SUPPLY AND BIAS
vsupply vdd 0 {supply}
vvcm vcm 0 {0.71*supply}
xbias vbd vbf vdd 0 bias

* TAPS AT CODE 0, INPUT MUTED
rinp vcm tinp 25
rinn vcm tinn 25
xtap0 tinp tinn busp busn 0 0 0 0 0 0 vbf vdd 0 gilbert
xtap1 tinp tinn busp busn 0 0 0 0 0 0 vbf vdd 0 gilbert
xtap2 tinp tinn busp busn 0 0 0 0 0 0 vbf vdd 0 gilbert
xtap3 tinp tinn busp busn 0 0 0 0 0 0 vbf vdd 0 gilbert
xtap4 tinp tinn busp busn 0 0 0 0 0 0 vbf vdd 0 gilbert

* TEST CURRENT
* Drawn out of busn and into busp: one ampere of differential current at AC, none at DC.
itest busn busp dc 0 ac 0.5

* SUMMING NODE
vtrim5 trim5 0 {supply}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xsum busp busn outp outn trim5 trim4 trim3 trim2 trim1 trim0 vbf vdd 0 sumnode

* SLICER LOADS
* Code 21, clock low. Their SR latches are bistable in reset, so each starts from a set
* state to keep the operating point short.
vone one 0 {supply}
xsa_even outp outn 0 0 0 one 0 one 0 one qe qeb vdd 0 strongarm
xsa_odd outp outn 0 0 0 one 0 one 0 one qo qob vdd 0 strongarm
xsa_error outp outn 0 0 0 one 0 one 0 one qr qrb vdd 0 strongarm
.nodeset v(qe)=0 v(qeb)=0.7 v(qo)=0 v(qob)=0.7 v(qr)=0 v(qrb)=0.7

* KLU breaks .noise, so this deck keeps the default solver. The bias cell's start-up can
* stall an operating point. A 1 Gohm shunt on every node frees it and draws under 1 nA.
.options abstol=1e-10 vntol=1e-5 rshunt=1e9
.control
set wr_singlescale

* output common mode, transresistance and poles at trim code 32
op
let cm = (v(outp) + v(outn)) / 2
echo "output_cm = $&cm"
ac dec 40 10meg 100g
wrdata ac.txt v(outp)-v(outn)

* output noise of the summing node and taps to 20 GHz
noise v(outp,outn) itest dec 20 1meg 20g
setplot noise2
echo "output_noise = $&onoise_total"

* offset at zero, at each trim bit, at full scale and at two codes that check the
* superposition
foreach code 0 1 2 4 8 16 32 63 21 42
  alter vtrim5 dc = @vsupply[dc] * (floor($code / 32) % 2)
  alter vtrim4 dc = @vsupply[dc] * (floor($code / 16) % 2)
  alter vtrim3 dc = @vsupply[dc] * (floor($code / 8) % 2)
  alter vtrim2 dc = @vsupply[dc] * (floor($code / 4) % 2)
  alter vtrim1 dc = @vsupply[dc] * (floor($code / 2) % 2)
  alter vtrim0 dc = @vsupply[dc] * ($code % 2)
  op
  let offset = v(outp) - v(outn)
  echo "TRIM $code $&offset"
end

* offset at code 32, 35 mV either side of the supply
alterparam dvdd=0.035
reset
op
let offset = v(outp) - v(outn)
echo "offset_high = $&offset"
alterparam dvdd=-0.035
reset
op
let offset = v(outp) - v(outn)
echo "offset_low = $&offset"
.endc
.end
