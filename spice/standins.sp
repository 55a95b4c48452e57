* Behavioural stand-ins of the leaf cells, for closing the lane before the transistors
* Same names and ports as the leaves. Never part of the IP netlist.

.subckt term rxp rxn outp outn vcm mute vdd vss
cpadp rxp vss '150f*cscale'
cpadn rxn vss '150f*cscale'
rsp rxp outp '25*rscale'
rsn rxn outn '25*rscale'
rhp outp vcm '25*rscale'
rhn outn vcm '25*rscale'
rtop vdd vcm '704*rscale'
rbot vcm vss '1724*rscale'
cvcm vcm vss '20p*cscale'
* mute switch: 0.8 ohm while mute is high; a sw element would stay open in AC analysis
bsw outp outn i = 1.25 * (v(outp) - v(outn)) / (1 + exp(-(v(mute, vss) - 0.35) / 0.01))
.ends term

.subckt bias vbd vbf vdd vss
ebd vbd vss vdd vss 0.5
ebf vbf vss vdd vss 0.5
.ends bias

* LC ladder of the reference's third-order linear-phase delay, 50 ps at 1 kohm, a side
.subckt dcell inp inn outp outn vcm mute
+ dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0 vbd vdd vss
bgm0p vcm n1p i = (1 - v(mute, vss)/0.7) * 1m * (v(inp) - v(inn))
bgm0n vcm n1n i = -(1 - v(mute, vss)/0.7) * 1m * (v(inp) - v(inn))
rsp n1p vcm 1k
rsn n1n vcm 1k
c1p n1p vcm 12f
c1n n1n vcm 12f
l2p n1p outp 29n
l2n n1n outn 29n
c3p outp vcm 62.5f
c3n outn vcm 62.5f
rlp outp vcm 1k
rln outn vcm 1k
.ends dcell

.subckt dload inp inn vcm vbd vdd vss
cp inp vss 5f
cn inn vss 5f
.ends dload

* Sign-magnitude tap, 2 mS differential at magnitude 31
.subckt gilbert inp inn outp outn w5 w4 w3 w2 w1 w0 vbf vdd vss
bgm outn outp i = 0.5 * 2m / 31 * (1 - 2 * (v(w5) > 0.35)) *
+ (16 * (v(w4) > 0.35) + 8 * (v(w3) > 0.35) + 4 * (v(w2) > 0.35) + 2 * (v(w1) > 0.35) + (v(w0) > 0.35))
+ * (v(inp) - v(inn))
cip inp vss 3f
cin inn vss 3f
.ends gilbert

* Transimpedance node: 1 kohm differential, inputs held near 0.4 V, 15 GHz pole
.subckt sumnode inp inn outp outn trim5 trim4 trim3 trim2 trim1 trim0 vbf vdd vss
vinp inp_s vss 0.4
vinn inn_s vss 0.4
rinp inp inp_s 20
rinn inn inn_s 20
bop outp_i vss v = 0.4 + 0.5k * (i(vinp) - i(vinn))
bon outn_i vss v = 0.4 - 0.5k * (i(vinp) - i(vinn))
rop outp_i outp 100
ron outn_i outn 100
cop outp vss 100f
con outn vss 100f
.ends sumnode

* Sampler: tracks while clk is low, holds on the rising edge; the second stage keeps the cycle
.subckt strongarm inp inn clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss
bthr thr vss v = 1.9m * (64 * (v(trim6) > 0.35) + 32 * (v(trim5) > 0.35) + 16 * (v(trim4) > 0.35)
+ + 8 * (v(trim3) > 0.35) + 4 * (v(trim2) > 0.35) + 2 * (v(trim1) > 0.35) + (v(trim0) > 0.35) - 21)
bin din vss v = v(inp) - v(inn) - v(thr)
s1 din hold vss clk swlow
ch hold vss 10f
bdec dec vss v = v(hold) > 0 ? 0.7 : 0
s2 dec qi clk vss swhigh
cq qi vss 10f
* clock-to-q of about 25 ps, so the deserialiser holds the previous bit at the same edge
bq qd vss v = v(qi) > 0.35 ? 0.7 : 0
bqb qbd vss v = v(qi) > 0.35 ? 0 : 0.7
rq qd q 1k
rqb qbd qb 1k
cqo q vss 35f
cqbo qb vss 35f
.model swlow sw vt=-0.35 vh=0.01 ron=100 roff=1e12
.model swhigh sw vt=0.35 vh=0.01 ron=100 roff=1e12
.ends strongarm

.subckt ckbuf ckp ckn ck0 ck180 vdd vss
b0 ck0i vss v = v(ckp) > 0.35 ? 0.7 : 0
b1 ck180i vss v = v(ckn) > 0.35 ? 0.7 : 0
r0 ck0i ck0 100
r1 ck180i ck180 100
c0 ck0 vss 20f
c1 ck180 vss 20f
.ends ckbuf

* XSPICE deserialiser: retime, 1:2 stages, dividers, launch on the falling edge of ck1g25
.subckt deser d_even d_odd e_even ck0 ck180 data7 data6 data5 data4 data3 data2 data1 data0
+ error3 error2 error1 error0 ck1g25 ck625 vdd vss
aadc [d_even d_odd e_even ck0 ck180] [de do ee c0 c180] adc
* odd bit into the ck0 domain
aodd do c0 NULL NULL od odb dff
aeven de c0 NULL NULL ev evb dff
aerr ee c0 NULL NULL er erb dff
adiv2 c0 c2g5 div
adiv4 c2g5 c1g25 div
adiv8 c1g25 c625i div
* shift registers on ck0: four even, four odd, four error
ash_e0 ev c0 NULL NULL e0 e0b dff
ash_e1 e0 c0 NULL NULL e1 e1b dff
ash_e2 e1 c0 NULL NULL e2 e2b dff
ash_e3 e2 c0 NULL NULL e3 e3b dff
ash_o0 od c0 NULL NULL o0 o0b dff
ash_o1 o0 c0 NULL NULL o1 o1b dff
ash_o2 o1 c0 NULL NULL o2 o2b dff
ash_o3 o2 c0 NULL NULL o3 o3b dff
ash_r0 er c0 NULL NULL r0 r0b dff
ash_r1 r0 c0 NULL NULL r1 r1b dff
ash_r2 r1 c0 NULL NULL r2 r2b dff
ash_r3 r2 c0 NULL NULL r3 r3b dff
ainv c1g25 c1g25b inv
* word register on the falling edge of ck1g25
aw0 e3 c1g25b NULL NULL w0 w0b dff
aw1 o3 c1g25b NULL NULL w1 w1b dff
aw2 e2 c1g25b NULL NULL w2 w2b dff
aw3 o2 c1g25b NULL NULL w3 w3b dff
aw4 e1 c1g25b NULL NULL w4 w4b dff
aw5 o1 c1g25b NULL NULL w5 w5b dff
aw6 e0 c1g25b NULL NULL w6 w6b dff
aw7 o0 c1g25b NULL NULL w7 w7b dff
ax0 r3 c1g25b NULL NULL x0 x0b dff
ax1 r2 c1g25b NULL NULL x1 x1b dff
ax2 r1 c1g25b NULL NULL x2 x2b dff
ax3 r0 c1g25b NULL NULL x3 x3b dff
a625 c625i c1g25b NULL NULL c625 c625b dff
adac [w7 w6 w5 w4 w3 w2 w1 w0 x3 x2 x1 x0 c1g25 c625]
+ [data7 data6 data5 data4 data3 data2 data1 data0 error3 error2 error1 error0 ck1g25 ck625] dac
.model adc adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model dac dac_bridge out_low=0 out_high=0.7 t_rise=5p t_fall=5p
.model dff d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p
.model div d_fdiv div_factor=2 high_cycles=1 i_count=0 rise_delay=5p fall_delay=5p
.model inv d_inverter rise_delay=1p fall_delay=1p
.ends deser
