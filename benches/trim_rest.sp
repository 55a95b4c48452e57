* Rest level of the muted front, the taps' conductance and capacitance, the output impedance

.include seed.inc
.include codes.inc

* SUPPLY AND MUTE
* The mute switch shorts the termination's output, and DCELL1's gm0 runs as in DATA.
vsupply vdd 0 {vdd}
vmute mute 0 {vdd}

* INPUT AT REST
vtxp txp_src 0 0.35
vtxn txn_src 0 0.35
rtxp txp_src txp 50
rtxn txn_src txn 50
ccp txp rxp 1n
ccn txn rxn 1n

* CLOCKS LOW
vck0 ck0_src 0 0
vck180 ck180_src 0 0
rck0 ck0_src ck0 50
rck180 ck180_src ck180 50

* STEPS
* x = 0 is the rest level. x = 1 and x = 2 raise the taps' outputs on one side against the
* bus by sense_step, and x = 3 drives test_current into slp and out of sln. A run stops at
* x = last. The probes move the taps' outputs in the AC runs.
vx x 0 0
vprobe_p probe_p 0 dc 0 ac 1
vprobe_n probe_n 0 dc 0 ac 0
bstep_p sense_p 0 v = {sense_step} * (abs(v(x) - 1) < 0.5) + v(probe_p)
bstep_n sense_n 0 v = {sense_step} * (abs(v(x) - 2) < 0.5) + v(probe_n)
btest_p 0 slp i = {test_current} * (abs(v(x) - 3) < 0.5)
btest_n sln 0 i = {test_current} * (abs(v(x) - 3) < 0.5)

.include front.inc
.nodeset v(qe)=0 v(qeb)={vdd} v(qo)=0 v(qob)={vdd} v(qr)=0 v(qrb)={vdd}

* The bias cell's start-up can stall an operating point. A 1 Gohm shunt on every node
* frees it and draws under 1 nA. solver.inc asks for KLU, unless a first run found a node
* singular.
.include solver.inc
.options abstol=1e-10 vntol=1e-5 rshunt=1e9
.control
set wr_singlescale
dc vx 0 $&last 1
wrdata rest.txt v(slp)-v(sln) (v(slp)+v(sln))/2 v(bus_p) v(bus_n) v(taps_p) v(taps_n) i(bsense_p) i(bsense_n) v(vbf)
set filetype=ascii
write rest.raw all

* the taps' admittance at the probe frequency, one side probed at a time
if last > 0
  ac lin 1 $&probe_hz $&probe_hz
  wrdata probe_p.txt i(bsense_p) i(bsense_n) v(taps_p) v(taps_n)
  alter vprobe_p ac = 0
  alter vprobe_n ac = 1
  ac lin 1 $&probe_hz $&probe_hz
  wrdata probe_n.txt i(bsense_p) i(bsense_n) v(taps_p) v(taps_n)
end
.endc
.end
