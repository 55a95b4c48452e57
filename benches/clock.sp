* Clock path: bench clock through ckbuf to the slicers' sampling instant, and the deser launch

.param step=20m cm=0.40 data_edge=10p
.param offset1=0 offset2=0 offset3=0 offset4=0 offset5=0

* SUPPLY
vsupply vdd 0 {vdd}

* BENCH CLOCK
* Rising edges of ckp reach 50 % at 7.5 ps + k x 200 ps.
vckp ckp_src 0 pulse(0 {vdd} 0 15p 15p 85p 200p)
vckn ckn_src 0 pulse({vdd} 0 0 15p 15p 85p 200p)
rckp ckp_src ckp 50
rckn ckn_src ckn 50
vckbuf vdd vdd_ck 0
xckbuf ckp ckn ck0 ck180 vdd_ck 0 ckbuf

* DATA
* A reference step at 67.5 ps, away from every clock edge, then one step in each
* cycle at offset k after rising edge k, alternating in direction.
.param t0=67.5p t1={207.5p+offset1} t2={407.5p+offset2} t3={607.5p+offset3}
+ t4={807.5p+offset4} t5={1007.5p+offset5}
vdata data 0 pwl(0 {-step/2}
+ {t0-data_edge/2} {-step/2} {t0+data_edge/2} {step/2}
+ {t1-data_edge/2} {step/2} {t1+data_edge/2} {-step/2}
+ {t2-data_edge/2} {-step/2} {t2+data_edge/2} {step/2}
+ {t3-data_edge/2} {step/2} {t3+data_edge/2} {-step/2}
+ {t4-data_edge/2} {-step/2} {t4+data_edge/2} {step/2}
+ {t5-data_edge/2} {step/2} {t5+data_edge/2} {-step/2})
ep srcp 0 data 0 0.5
en srcn 0 data 0 -0.5
vcmp cmp srcp {cm}
vcmn cmn srcn {cm}
rinp cmp inp 1k
rinn cmn inn 1k

* SLICERS
* Data slicers at code 21 and the error slicer at code 61 (+75 mV), as in the lane.
vone one 0 {vdd}
xsa_even inp inn ck0 0 0 one 0 one 0 one d_even d_evenb vdd 0 strongarm
xsa_odd inp inn ck180 0 0 one 0 one 0 one d_odd d_oddb vdd 0 strongarm
xsa_error inp inn ck0 0 one one one one 0 one e_even e_evenb vdd 0 strongarm

* DESERIALISER
xdeser d_even d_odd e_even ck0 ck180 data7 data6 data5 data4 data3 data2 data1 data0
+ error3 error2 error1 error0 ck1g25 ck625 vdd 0 deser
cdata7 data7 0 0.5f
cdata6 data6 0 0.5f
cdata5 data5 0 0.5f
cdata4 data4 0 0.5f
cdata3 data3 0 0.5f
cdata2 data2 0 0.5f
cdata1 data1 0 0.5f
cdata0 data0 0 0.5f
cerror3 error3 0 0.5f
cerror2 error2 0 0.5f
cerror1 error1 0 0.5f
cerror0 error0 0 0.5f
cck1g25 ck1g25 0 0.5f
cck625 ck625 0 0.5f

* The dividers have no reset, so they start from a defined state.
.nodeset v(xdeser.div1_s_x)=0 v(xdeser.div2_s_x)=0 v(xdeser.div3_s_x)=0

.options klu abstol=1e-10 vntol=1e-5
.control
set wr_singlescale

* SAMPLING SEARCH
* Each run steps the data once after each of five rising edges of ckp, at five offsets spread
* over the window, and reads d_even 180 ps after the edge. A step that the edge decides came
* before the sampling instant. The first round spreads 15 offsets over -30 to 130 ps, the
* second 10 over the bracket that the first leaves. The five edges of one run sample about
* 1 ps apart, so early and late offsets may overlap by up to 3 ps.
let low = -30e-12
let high = 130e-12
let tried = vector(25) * 0
let early = vector(25) * 0
let used = vector(25) * 0
let count = 0
let failed = 0
let last_early = 0
let first_late = 0
let offset1 = 0
let offset2 = 0
let offset3 = 0
let offset4 = 0
let offset5 = 0
foreach runs 3 2
  let batch = 0
  while batch lt $runs
    let offset1 = low + (high - low) * (batch + 1) / ($runs * 5 + 1)
    let offset2 = low + (high - low) * (batch + $runs + 1) / ($runs * 5 + 1)
    let offset3 = low + (high - low) * (batch + 2 * $runs + 1) / ($runs * 5 + 1)
    let offset4 = low + (high - low) * (batch + 3 * $runs + 1) / ($runs * 5 + 1)
    let offset5 = low + (high - low) * (batch + 4 * $runs + 1) / ($runs * 5 + 1)
    alterparam offset1 = $&offset1
    alterparam offset2 = $&offset2
    alterparam offset3 = $&offset3
    alterparam offset4 = $&offset4
    alterparam offset5 = $&offset5
    reset
    * The run lasts the deserialiser's 400 ps of settling, one 800 ps period of ck1g25 and
    * 100 ps for a launch, so a fall of ck1g25 and its launch always lie inside it. At
    * 1.2 ns a divider that started late put its only late fall too near the end.
    tran 1p 1.3n 0 1p
    meas tran decision1 find v(d_even) at=387.5p
    meas tran decision2 find v(d_even) at=587.5p
    meas tran decision3 find v(d_even) at=787.5p
    meas tran decision4 find v(d_even) at=987.5p
    meas tran decision5 find v(d_even) at=1187.5p

    * the steps fall at edges 1, 3 and 5 and rise at edges 2 and 4
    let half = v(vdd)[0] / 2
    let tried[count] = offset1
    let early[count] = decision1 lt half
    let tried[count + 1] = offset2
    let early[count + 1] = decision2 gt half
    let tried[count + 2] = offset3
    let early[count + 2] = decision3 lt half
    let tried[count + 3] = offset4
    let early[count + 3] = decision4 gt half
    let tried[count + 4] = offset5
    let early[count + 4] = decision5 lt half
    let used[count] = 1
    let used[count + 1] = 1
    let used[count + 2] = 1
    let used[count + 3] = 1
    let used[count + 4] = 1
    let count = count + 5
    let batch = batch + 1
  end

  * bracket of every offset tried so far
  let last_early = vecmax(tried * early * used - (1 - early * used))
  let first_late = vecmin(tried * (1 - early) * used + (1 - (1 - early) * used))
  if last_early lt -0.5
    echo "Error: clock: no step came before the sampling instant"
    let failed = 1
  end
  if first_late gt 0.5
    echo "Error: clock: every step came before the sampling instant"
    let failed = 1
  end
  if last_early - first_late gt 3e-12
    echo "Error: clock: decisions switch over more than 3 ps"
    let failed = 1
  end
  if last_early lt first_late
    let low = last_early
    let high = first_late
  else
    let low = first_late
    let high = last_early
  end
  echo "BRACKET $&low $&high"
end

* PIN DELAY
* The reference step at 67.5 ps lies between clock edges, clear of kickback.
let pins = v(inp) - v(inn)
meas tran pin_crossing when pins=0 rise=1 from=57.5p
if failed eq 0
  let path = ((low + high) / 2 + pin_crossing - 67.5e-12) * 1e12
  let resolution = (high - low) / 2 * 1e12
  let pin = (pin_crossing - 67.5e-12) * 1e12
  echo "clock_path_ps = $&path"
  echo "clock_resolution_ps = $&resolution"
  echo "pin_delay_ps = $&pin"
end
wrdata clock.txt v(vdd) v(ckp_src) v(ckn_src) v(ck0) v(ck180) v(inp,inn) v(d_even) v(ck1g25)
+ v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(error3) v(error2) v(error1) v(error0) i(vckbuf)
.endc
.end
