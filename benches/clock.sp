* Clock path: bench clock through ckbuf to the slicers' sampling instant, and the deser launch

.include clock.inc
.param step=20m cm=0.40 data_edge=10p

* SUPPLY
vsupply vdd 0 {vdd}

* BENCH CLOCK
* Rising edges of ckp reach 50 % at 7.5 ps + k x 200 ps.
vckp ckp_src 0 pulse(0 {vdd} 0 15p 15p 85p 200p)
vckn ckn_src 0 pulse({vdd} 0 0 15p 15p 85p 200p)
rckp ckp_src ckp 50
rckn ckn_src ckn 50
xckbuf ckp ckn ck0 ck180 vdd 0 ckbuf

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
tran 1p 1.2n 0 1p
set wr_singlescale
wrdata clock.txt v(ckp_src) v(inp,inn) v(d_even) v(ck1g25) v(data7) v(data6) v(data5) v(data4)
+ v(data3) v(data2) v(data1) v(data0) v(error3) v(error2) v(error1) v(error0)
.endc
.end
