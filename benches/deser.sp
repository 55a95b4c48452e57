* Deserialiser: PRBS7 at 10 Gb/s from slicer-like sources into 1:8 data and 1:4 error words

* SUPPLY
vsupply vdd 0 {vdd}

* CLOCKS
* ck0 rises through 50 % at 100 ps + k x 200 ps, ck180 one UI later.
vck0 ck0_src 0 pulse(0 {vdd} 92.5p 15p 15p 85p 200p)
vck180 ck180_src 0 pulse(0 {vdd} 192.5p 15p 15p 85p 200p)
rck0 ck0_src ck0 50
rck180 ck180_src ck180 50

* SLICER OUTPUTS
* 140 bits of PRBS7, even bits on d_even and odd bits on d_odd, and a random error flag with
* each even bit. Each bit changes 20 to 40 ps after its clock edge, as a slicer's output does,
* with 15 ps edges behind 1 kohm. The cards are written by python3 -m loctapline.benches.deser_stimulus.
* PWL CARDS
vd_even d_even_src 0 pwl(
+ 0 0 729.1p 0 744.1p {vdd} 915.6p {vdd} 930.6p 0 1330.1p 0
+ 1345.1p {vdd} 1522.7p {vdd} 1537.7p 0 1925.3p 0 1940.3p {vdd} 2314.3p {vdd}
+ 2329.3p 0 2523.3p 0 2538.3p {vdd} 2929.9p {vdd} 2944.9p 0 3119.7p 0
+ 3134.7p {vdd} 3324.5p {vdd} 3339.5p 0 3513.7p 0 3528.7p {vdd} 3919.0p {vdd}
+ 3934.0p 0 4115.5p 0 4130.5p {vdd} 4924.3p {vdd} 4939.3p 0 5124.6p 0
+ 5139.6p {vdd} 5526.0p {vdd} 5541.0p 0 6117.3p 0 6132.3p {vdd} 6514.4p {vdd}
+ 6529.4p 0 6731.9p 0 6746.9p {vdd} 6916.8p {vdd} 6931.8p 0 7318.5p 0
+ 7333.5p {vdd} 7530.0p {vdd} 7545.0p 0 7725.7p 0 7740.7p {vdd} 8331.4p {vdd}
+ 8346.4p 0 8530.6p 0 8545.6p {vdd} 9116.3p {vdd} 9131.3p 0 9523.5p 0
+ 9538.5p {vdd} 9930.2p {vdd} 9945.2p 0 10323.9p 0 10338.9p {vdd} 10520.0p {vdd}
+ 10535.0p 0 10720.7p 0 10735.7p {vdd} 10917.3p {vdd} 10932.3p 0 11113.3p 0
+ 11128.3p {vdd} 11330.0p {vdd} 11345.0p 0 11521.9p 0 11536.9p {vdd} 12915.0p {vdd}
+ 12930.0p 0)
vd_odd d_odd_src 0 pwl(
+ 0 0 1430.7p 0 1445.7p {vdd} 1615.5p {vdd} 1630.5p 0 2615.2p 0
+ 2630.2p {vdd} 3028.8p {vdd} 3043.8p 0 3822.8p 0 3837.8p {vdd} 4027.0p {vdd}
+ 4042.0p 0 4217.0p 0 4232.0p {vdd} 4416.5p {vdd} 4431.5p 0 5019.4p 0
+ 5034.4p {vdd} 5817.9p {vdd} 5832.9p 0 6221.4p 0 6236.4p {vdd} 6432.1p {vdd}
+ 6447.1p 0 7030.4p 0 7045.4p {vdd} 7227.4p {vdd} 7242.4p 0 7424.1p 0
+ 7439.1p {vdd} 7830.1p {vdd} 7845.1p 0 8231.0p 0 8246.0p {vdd} 8822.9p {vdd}
+ 8837.9p 0 9031.5p 0 9046.5p {vdd} 9217.5p {vdd} 9232.5p 0 9428.6p 0
+ 9443.6p {vdd} 9626.0p {vdd} 9641.0p 0 10025.1p 0 10040.1p {vdd} 11013.5p {vdd}
+ 11028.5p 0 11216.8p 0 11231.8p {vdd} 11430.8p {vdd} 11445.8p 0 12222.1p 0
+ 12237.1p {vdd} 12818.6p {vdd} 12833.6p 0 13425.1p 0 13440.1p {vdd} 13625.2p {vdd}
+ 13640.2p 0 14013.7p 0 14028.7p {vdd})
ve_even e_even_src 0 pwl(
+ 0 0 116.5p 0 131.5p {vdd} 1522.7p {vdd} 1537.7p 0 2314.3p 0
+ 2329.3p {vdd} 2722.7p {vdd} 2737.7p 0 3119.7p 0 3134.7p {vdd} 3324.5p {vdd}
+ 3339.5p 0 3513.7p 0 3528.7p {vdd} 3720.3p {vdd} 3735.3p 0 4115.5p 0
+ 4130.5p {vdd} 4328.8p {vdd} 4343.8p 0 4924.3p 0 4939.3p {vdd} 5124.6p {vdd}
+ 5139.6p 0 5325.3p 0 5340.3p {vdd} 5526.0p {vdd} 5541.0p 0 5921.3p 0
+ 5936.3p {vdd} 7725.7p {vdd} 7740.7p 0 7915.1p 0 7930.1p {vdd} 8129.4p {vdd}
+ 8144.4p 0 8530.6p 0 8545.6p {vdd} 8723.9p {vdd} 8738.9p 0 8915.4p 0
+ 8930.4p {vdd} 9331.1p {vdd} 9346.1p 0 10323.9p 0 10338.9p {vdd} 10720.7p {vdd}
+ 10735.7p 0 10917.3p 0 10932.3p {vdd} 11723.5p {vdd} 11738.5p 0 11918.9p 0
+ 11933.9p {vdd} 12127.5p {vdd} 12142.5p 0 12915.0p 0 12930.0p {vdd} 13131.8p {vdd}
+ 13146.8p 0 13723.0p 0 13738.0p {vdd})
* END OF PWL CARDS
rd_even d_even_src d_even 1k
rd_odd d_odd_src d_odd 1k
re_even e_even_src e_even 1k

* DESERIALISER AND ITS LOADS
xdut d_even d_odd e_even ck0 ck180 data7 data6 data5 data4 data3 data2 data1 data0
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
.nodeset v(xdut.div1_s_x)=0 v(xdut.div2_s_x)=0 v(xdut.div3_s_x)=0

* The lane's solver settings: KLU, looser abstol and vntol, and reltol at ngspice's default
* rather than the header's 1e-4. They take a quarter off the run and move the launch delays
* by 0.01 ps.
.options noinit klu reltol=1e-3 abstol=1e-10 vntol=1e-5
.control
save v(vdd) v(d_even_src) v(d_odd_src) v(e_even_src) v(ck1g25) v(ck625) v(data0) v(data1)
+ v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(error0) v(error1) v(error2) v(error3)
+ i(vsupply)
tran 1p 14.1n 0 2p
set wr_singlescale
wrdata outputs.txt v(vdd) v(d_even_src) v(d_odd_src) v(e_even_src) v(ck1g25) v(ck625)
+ v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7)
+ v(error0) v(error1) v(error2) v(error3) i(vsupply)
.endc
.end
