v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vbd}
C {iopin.sym} 100 -400 0 0 {name=p2 lab=vbf}
C {iopin.sym} 200 -400 0 0 {name=p3 lab=vdd}
C {iopin.sym} 300 -400 0 0 {name=p4 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Nr1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {10 uA reference diode} 60 -20 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=Nr2 model=nmos_lvt l=20n nfin=8 nf=2}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vrs}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {8 times Nr1, 2 x 8 fins} 60 180 0 0 0.15 0.15 {}
C {res.sym} 0 400 0 0 {name=Rref value='9.6k*rscale'}
C {lab_pin.sym} 0 370 0 0 {name=l9 lab=vrs}
C {lab_pin.sym} 0 430 0 0 {name=l10 lab=vss}
T {sets 10 uA} 40 380 0 0 0.15 0.15 {}
C {pfet.sym} 300 0 0 0 {name=Nrp1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=vdd}
C {pfet.sym} 300 200 0 0 {name=Nrp2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 170 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 320 230 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 320 200 0 0 {name=l18 lab=vdd}
C {res.sym} 600 0 0 0 {name=Rst value='200k*rscale'}
C {lab_pin.sym} 600 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l20 lab=vst}
T {weak pull-up} 640 -20 0 0 0.15 0.15 {}
C {nfet.sym} 600 200 0 0 {name=Nst1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=vst}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=vss}
T {releases vst once current flows} 660 180 0 0 0.15 0.15 {}
C {res.sym} 600 600 0 0 {name=Rsu value='2Meg*rscale'}
C {lab_pin.sym} 600 570 0 0 {name=lsu1 lab=vdd}
C {lab_pin.sym} 600 630 0 0 {name=lsu2 lab=vbn}
T {Rsu: 0.2 uA into the reference diode, so the core never rests at zero current and every operating point finds the same state} 640 580 0 0 0.15 0.15 {}
C {nfet.sym} 600 400 0 0 {name=Nst2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 370 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 580 400 0 0 {name=l26 lab=vst}
C {lab_pin.sym} 620 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l28 lab=vss}
T {pulls vbp low from the zero-current state, 2 fins so that it still wins against the stacked mirrors} 660 380 0 0 0.15 0.15 {}
C {pfet.sym} 900 0 0 0 {name=Nfpa model=pmos_lvt l=20n nfin=8 inner=s}
C {lab_pin.sym} 920 -30 0 0 {name=l29 lab=fp_s1}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=vpg}
C {lab_pin.sym} 920 30 0 0 {name=l31 lab=vbf}
C {lab_pin.sym} 920 0 0 0 {name=l32 lab=vdd}
T {copy of the vbd mirror, so vbf carries 0.25 VDD / (7.0 kohm rscale), 24.5 uA at tt} 960 -20 0 0 0.15 0.15 {}
C {pfet.sym} 900 -160 0 0 {name=Nfpb model=pmos_lvt l=20n nfin=8 inner=sd}
C {lab_pin.sym} 920 -190 0 0 {name=nfpbt lab=fp_s2}
C {lab_pin.sym} 880 -160 0 0 {name=nfpbg lab=vpg}
C {lab_pin.sym} 920 -130 0 0 {name=nfpbu lab=fp_s1}
C {lab_pin.sym} 920 -160 0 0 {name=nfpbb lab=vdd}
T {as Nfpa, in series} 960 -180 0 0 0.15 0.15 {}
C {pfet.sym} 900 -320 0 0 {name=Nfpc model=pmos_lvt l=20n nfin=8 inner=sd}
C {lab_pin.sym} 920 -350 0 0 {name=nfpct lab=fp_s3}
C {lab_pin.sym} 880 -320 0 0 {name=nfpcg lab=vpg}
C {lab_pin.sym} 920 -290 0 0 {name=nfpcu lab=fp_s2}
C {lab_pin.sym} 920 -320 0 0 {name=nfpcb lab=vdd}
T {as Nfpa, in series} 960 -340 0 0 0.15 0.15 {}
C {pfet.sym} 900 -480 0 0 {name=Nfpd model=pmos_lvt l=20n nfin=8 inner=d}
C {lab_pin.sym} 920 -510 0 0 {name=nfpdt lab=vdd}
C {lab_pin.sym} 880 -480 0 0 {name=nfpdg lab=vpg}
C {lab_pin.sym} 920 -450 0 0 {name=nfpdu lab=fp_s3}
C {lab_pin.sym} 920 -480 0 0 {name=nfpdb lab=vdd}
T {as Nfpa, in series} 960 -500 0 0 0.15 0.15 {}
C {capa.sym} 1100 -160 0 0 {name=Cw_fp_s1 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 1100 -190 0 0 {name=lwfp_s1a lab=fp_s1}
C {lab_pin.sym} 1100 -130 0 0 {name=lwfp_s1b lab=vss}
C {capa.sym} 1100 -320 0 0 {name=Cw_fp_s2 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 1100 -350 0 0 {name=lwfp_s2a lab=fp_s2}
C {lab_pin.sym} 1100 -290 0 0 {name=lwfp_s2b lab=vss}
C {capa.sym} 1100 -480 0 0 {name=Cw_fp_s3 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 1100 -510 0 0 {name=lwfp_s3a lab=fp_s3}
C {lab_pin.sym} 1100 -450 0 0 {name=lwfp_s3b lab=vss}
C {nfet.sym} 900 200 0 0 {name=Nfd model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 920 170 0 0 {name=l33 lab=vbf}
C {lab_pin.sym} 880 200 0 0 {name=l34 lab=vbf}
C {lab_pin.sym} 920 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l36 lab=vss}
T {vbf diode, 12 fins at 2 uA a fin, so the tap and summing-node mirrors run at low density and keep their headroom} 960 180 0 0 0.15 0.15 {}
T {mirror of the 10 uA reference} 360 -20 0 0 0.15 0.15 {}
T {as Nrp1, diode side} 360 180 0 0 0.15 0.15 {}
C {res.sym} 1200 0 0 0 {name=Rk1 value='150k*rscale'}
C {lab_pin.sym} 1200 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1200 30 0 0 {name=l38 lab=vk}
T {with Rk2 sets vk = VDD / 4 at 3.5 uA} 1240 -20 0 0 0.15 0.15 {}
C {res.sym} 1200 200 0 0 {name=Rk2 value='50k*rscale'}
C {lab_pin.sym} 1200 170 0 0 {name=l39 lab=vk}
C {lab_pin.sym} 1200 230 0 0 {name=l40 lab=vss}
T {as Rk1} 1240 180 0 0 0.15 0.15 {}
C {pfet.sym} 1500 0 0 0 {name=Nat model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 1520 30 0 0 {name=l43 lab=vat}
C {lab_pin.sym} 1520 0 0 0 {name=l44 lab=vdd}
T {amplifier tail, 10 uA as Nrp1} 1560 -20 0 0 0.15 0.15 {}
C {pfet.sym} 1500 3280 0 0 {name=Nap1a model=pmos_lvt l=20n nfin=8 inner=s}
C {lab_pin.sym} 1520 3250 0 0 {name=nap1at lab=ap1_s1}
C {lab_pin.sym} 1480 3280 0 0 {name=nap1ag lab=vr}
C {lab_pin.sym} 1520 3310 0 0 {name=nap1au lab=vao}
C {lab_pin.sym} 1520 3280 0 0 {name=nap1ab lab=vdd}
C {pfet.sym} 1500 3120 0 0 {name=Nap1b model=pmos_lvt l=20n nfin=8 inner=sd}
C {lab_pin.sym} 1520 3090 0 0 {name=nap1bt lab=ap1_s2}
C {lab_pin.sym} 1480 3120 0 0 {name=nap1bg lab=vr}
C {lab_pin.sym} 1520 3150 0 0 {name=nap1bu lab=ap1_s1}
C {lab_pin.sym} 1520 3120 0 0 {name=nap1bb lab=vdd}
T {as Nap1a, in series} 1560 3100 0 0 0.15 0.15 {}
C {pfet.sym} 1500 2960 0 0 {name=Nap1c model=pmos_lvt l=20n nfin=8 inner=sd}
C {lab_pin.sym} 1520 2930 0 0 {name=nap1ct lab=ap1_s3}
C {lab_pin.sym} 1480 2960 0 0 {name=nap1cg lab=vr}
C {lab_pin.sym} 1520 2990 0 0 {name=nap1cu lab=ap1_s2}
C {lab_pin.sym} 1520 2960 0 0 {name=nap1cb lab=vdd}
T {as Nap1a, in series} 1560 2940 0 0 0.15 0.15 {}
C {pfet.sym} 1500 2800 0 0 {name=Nap1d model=pmos_lvt l=20n nfin=8 inner=d}
C {lab_pin.sym} 1520 2770 0 0 {name=nap1dt lab=vat}
C {lab_pin.sym} 1480 2800 0 0 {name=nap1dg lab=vr}
C {lab_pin.sym} 1520 2830 0 0 {name=nap1du lab=ap1_s3}
C {lab_pin.sym} 1520 2800 0 0 {name=nap1db lab=vdd}
T {as Nap1a, in series} 1560 2780 0 0 0.15 0.15 {}
C {capa.sym} 1740 2880 0 0 {name=Cw_ap1_s1 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 1740 2850 0 0 {name=lwap1_s1a lab=ap1_s1}
C {lab_pin.sym} 1740 2910 0 0 {name=lwap1_s1b lab=vss}
C {capa.sym} 1740 3040 0 0 {name=Cw_ap1_s2 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 1740 3010 0 0 {name=lwap1_s2a lab=ap1_s2}
C {lab_pin.sym} 1740 3070 0 0 {name=lwap1_s2b lab=vss}
C {capa.sym} 1740 3200 0 0 {name=Cw_ap1_s3 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 1740 3170 0 0 {name=lwap1_s3a lab=ap1_s3}
C {lab_pin.sym} 1740 3230 0 0 {name=lwap1_s3b lab=vss}
T {four 20 nm gates in series for gain, lvt for headroom at vk = 0.17 V} 1560 2780 0 0 0.15 0.15 {}
C {pfet.sym} 1800 3280 0 0 {name=Nap2a model=pmos_lvt l=20n nfin=8 inner=s}
C {lab_pin.sym} 1820 3250 0 0 {name=nap2at lab=ap2_s1}
C {lab_pin.sym} 1780 3280 0 0 {name=nap2ag lab=vk}
C {lab_pin.sym} 1820 3310 0 0 {name=nap2au lab=vam}
C {lab_pin.sym} 1820 3280 0 0 {name=nap2ab lab=vdd}
C {pfet.sym} 1800 3120 0 0 {name=Nap2b model=pmos_lvt l=20n nfin=8 inner=sd}
C {lab_pin.sym} 1820 3090 0 0 {name=nap2bt lab=ap2_s2}
C {lab_pin.sym} 1780 3120 0 0 {name=nap2bg lab=vk}
C {lab_pin.sym} 1820 3150 0 0 {name=nap2bu lab=ap2_s1}
C {lab_pin.sym} 1820 3120 0 0 {name=nap2bb lab=vdd}
T {as Nap2a, in series} 1860 3100 0 0 0.15 0.15 {}
C {pfet.sym} 1800 2960 0 0 {name=Nap2c model=pmos_lvt l=20n nfin=8 inner=sd}
C {lab_pin.sym} 1820 2930 0 0 {name=nap2ct lab=ap2_s3}
C {lab_pin.sym} 1780 2960 0 0 {name=nap2cg lab=vk}
C {lab_pin.sym} 1820 2990 0 0 {name=nap2cu lab=ap2_s2}
C {lab_pin.sym} 1820 2960 0 0 {name=nap2cb lab=vdd}
T {as Nap2a, in series} 1860 2940 0 0 0.15 0.15 {}
C {pfet.sym} 1800 2800 0 0 {name=Nap2d model=pmos_lvt l=20n nfin=8 inner=d}
C {lab_pin.sym} 1820 2770 0 0 {name=nap2dt lab=vat}
C {lab_pin.sym} 1780 2800 0 0 {name=nap2dg lab=vk}
C {lab_pin.sym} 1820 2830 0 0 {name=nap2du lab=ap2_s3}
C {lab_pin.sym} 1820 2800 0 0 {name=nap2db lab=vdd}
T {as Nap2a, in series} 1860 2780 0 0 0.15 0.15 {}
C {capa.sym} 2040 2880 0 0 {name=Cw_ap2_s1 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 2040 2850 0 0 {name=lwap2_s1a lab=ap2_s1}
C {lab_pin.sym} 2040 2910 0 0 {name=lwap2_s1b lab=vss}
C {capa.sym} 2040 3040 0 0 {name=Cw_ap2_s2 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 2040 3010 0 0 {name=lwap2_s2a lab=ap2_s2}
C {lab_pin.sym} 2040 3070 0 0 {name=lwap2_s2b lab=vss}
C {capa.sym} 2040 3200 0 0 {name=Cw_ap2_s3 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 2040 3170 0 0 {name=lwap2_s3a lab=ap2_s3}
C {lab_pin.sym} 2040 3230 0 0 {name=lwap2_s3b lab=vss}
T {as Nap1} 1860 2780 0 0 0.15 0.15 {}
C {nfet.sym} 1500 3600 0 0 {name=Nam2a model=nmos_lvt l=20n nfin=4 inner=s}
C {lab_pin.sym} 1520 3570 0 0 {name=nam2at lab=vao}
C {lab_pin.sym} 1480 3600 0 0 {name=nam2ag lab=vam}
C {lab_pin.sym} 1520 3630 0 0 {name=nam2au lab=am2_s1}
C {lab_pin.sym} 1520 3600 0 0 {name=nam2ab lab=vss}
C {nfet.sym} 1500 3760 0 0 {name=Nam2b model=nmos_lvt l=20n nfin=4 inner=sd}
C {lab_pin.sym} 1520 3730 0 0 {name=nam2bt lab=am2_s1}
C {lab_pin.sym} 1480 3760 0 0 {name=nam2bg lab=vam}
C {lab_pin.sym} 1520 3790 0 0 {name=nam2bu lab=am2_s2}
C {lab_pin.sym} 1520 3760 0 0 {name=nam2bb lab=vss}
T {as Nam2a, in series} 1560 3740 0 0 0.15 0.15 {}
C {nfet.sym} 1500 3920 0 0 {name=Nam2c model=nmos_lvt l=20n nfin=4 inner=sd}
C {lab_pin.sym} 1520 3890 0 0 {name=nam2ct lab=am2_s2}
C {lab_pin.sym} 1480 3920 0 0 {name=nam2cg lab=vam}
C {lab_pin.sym} 1520 3950 0 0 {name=nam2cu lab=am2_s3}
C {lab_pin.sym} 1520 3920 0 0 {name=nam2cb lab=vss}
T {as Nam2a, in series} 1560 3900 0 0 0.15 0.15 {}
C {nfet.sym} 1500 4080 0 0 {name=Nam2d model=nmos_lvt l=20n nfin=4 inner=d}
C {lab_pin.sym} 1520 4050 0 0 {name=nam2dt lab=am2_s3}
C {lab_pin.sym} 1480 4080 0 0 {name=nam2dg lab=vam}
C {lab_pin.sym} 1520 4110 0 0 {name=nam2du lab=vss}
C {lab_pin.sym} 1520 4080 0 0 {name=nam2db lab=vss}
T {as Nam2a, in series} 1560 4060 0 0 0.15 0.15 {}
C {capa.sym} 1740 3680 0 0 {name=Cw_am2_s1 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 1740 3650 0 0 {name=lwam2_s1a lab=am2_s1}
C {lab_pin.sym} 1740 3710 0 0 {name=lwam2_s1b lab=vss}
C {capa.sym} 1740 3840 0 0 {name=Cw_am2_s2 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 1740 3810 0 0 {name=lwam2_s2a lab=am2_s2}
C {lab_pin.sym} 1740 3870 0 0 {name=lwam2_s2b lab=vss}
C {capa.sym} 1740 4000 0 0 {name=Cw_am2_s3 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 1740 3970 0 0 {name=lwam2_s3a lab=am2_s3}
C {lab_pin.sym} 1740 4030 0 0 {name=lwam2_s3b lab=vss}
T {as Nam1} 1560 3580 0 0 0.15 0.15 {}
C {nfet.sym} 1800 3600 0 0 {name=Nam1a model=nmos_lvt l=20n nfin=4 inner=s}
C {lab_pin.sym} 1820 3570 0 0 {name=nam1at lab=vam}
C {lab_pin.sym} 1780 3600 0 0 {name=nam1ag lab=vam}
C {lab_pin.sym} 1820 3630 0 0 {name=nam1au lab=am1_s1}
C {lab_pin.sym} 1820 3600 0 0 {name=nam1ab lab=vss}
C {nfet.sym} 1800 3760 0 0 {name=Nam1b model=nmos_lvt l=20n nfin=4 inner=sd}
C {lab_pin.sym} 1820 3730 0 0 {name=nam1bt lab=am1_s1}
C {lab_pin.sym} 1780 3760 0 0 {name=nam1bg lab=vam}
C {lab_pin.sym} 1820 3790 0 0 {name=nam1bu lab=am1_s2}
C {lab_pin.sym} 1820 3760 0 0 {name=nam1bb lab=vss}
T {as Nam1a, in series} 1860 3740 0 0 0.15 0.15 {}
C {nfet.sym} 1800 3920 0 0 {name=Nam1c model=nmos_lvt l=20n nfin=4 inner=sd}
C {lab_pin.sym} 1820 3890 0 0 {name=nam1ct lab=am1_s2}
C {lab_pin.sym} 1780 3920 0 0 {name=nam1cg lab=vam}
C {lab_pin.sym} 1820 3950 0 0 {name=nam1cu lab=am1_s3}
C {lab_pin.sym} 1820 3920 0 0 {name=nam1cb lab=vss}
T {as Nam1a, in series} 1860 3900 0 0 0.15 0.15 {}
C {nfet.sym} 1800 4080 0 0 {name=Nam1d model=nmos_lvt l=20n nfin=4 inner=d}
C {lab_pin.sym} 1820 4050 0 0 {name=nam1dt lab=am1_s3}
C {lab_pin.sym} 1780 4080 0 0 {name=nam1dg lab=vam}
C {lab_pin.sym} 1820 4110 0 0 {name=nam1du lab=vss}
C {lab_pin.sym} 1820 4080 0 0 {name=nam1db lab=vss}
T {as Nam1a, in series} 1860 4060 0 0 0.15 0.15 {}
C {capa.sym} 2040 3680 0 0 {name=Cw_am1_s1 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 2040 3650 0 0 {name=lwam1_s1a lab=am1_s1}
C {lab_pin.sym} 2040 3710 0 0 {name=lwam1_s1b lab=vss}
C {capa.sym} 2040 3840 0 0 {name=Cw_am1_s2 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 2040 3810 0 0 {name=lwam1_s2a lab=am1_s2}
C {lab_pin.sym} 2040 3870 0 0 {name=lwam1_s2b lab=vss}
C {capa.sym} 2040 4000 0 0 {name=Cw_am1_s3 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 2040 3970 0 0 {name=lwam1_s3a lab=am1_s3}
C {lab_pin.sym} 2040 4030 0 0 {name=lwam1_s3b lab=vss}
T {mirror load, four 20 nm gates in series for gain, 5 uA} 1860 3580 0 0 0.15 0.15 {}
C {capa.sym} 2100 0 0 0 {name=Cc value='50f*cscale'}
C {lab_pin.sym} 2100 -30 0 0 {name=l61 lab=vao}
C {lab_pin.sym} 2100 30 0 0 {name=l62 lab=vss}
T {dominant pole of the loop} 2140 -20 0 0 0.15 0.15 {}
C {nfet.sym} 2100 3600 0 0 {name=Nvna model=nmos_lvt l=20n nfin=10 nf=2 inner=s}
C {lab_pin.sym} 2120 3570 0 0 {name=nvnat lab=vpg}
C {lab_pin.sym} 2080 3600 0 0 {name=nvnag lab=vao}
C {lab_pin.sym} 2120 3630 0 0 {name=nvnau lab=vn_s1}
C {lab_pin.sym} 2120 3600 0 0 {name=nvnab lab=vss}
C {nfet.sym} 2100 3760 0 0 {name=Nvnb model=nmos_lvt l=20n nfin=10 nf=2 inner=sd}
C {lab_pin.sym} 2120 3730 0 0 {name=nvnbt lab=vn_s1}
C {lab_pin.sym} 2080 3760 0 0 {name=nvnbg lab=vao}
C {lab_pin.sym} 2120 3790 0 0 {name=nvnbu lab=vn_s2}
C {lab_pin.sym} 2120 3760 0 0 {name=nvnbb lab=vss}
T {as Nvna, in series} 2160 3740 0 0 0.15 0.15 {}
C {nfet.sym} 2100 3920 0 0 {name=Nvnc model=nmos_lvt l=20n nfin=10 nf=2 inner=sd}
C {lab_pin.sym} 2120 3890 0 0 {name=nvnct lab=vn_s2}
C {lab_pin.sym} 2080 3920 0 0 {name=nvncg lab=vao}
C {lab_pin.sym} 2120 3950 0 0 {name=nvncu lab=vn_s3}
C {lab_pin.sym} 2120 3920 0 0 {name=nvncb lab=vss}
T {as Nvna, in series} 2160 3900 0 0 0.15 0.15 {}
C {nfet.sym} 2100 4080 0 0 {name=Nvnd model=nmos_lvt l=20n nfin=10 nf=2 inner=d}
C {lab_pin.sym} 2120 4050 0 0 {name=nvndt lab=vn_s3}
C {lab_pin.sym} 2080 4080 0 0 {name=nvndg lab=vao}
C {lab_pin.sym} 2120 4110 0 0 {name=nvndu lab=vss}
C {lab_pin.sym} 2120 4080 0 0 {name=nvndb lab=vss}
T {as Nvna, in series} 2160 4060 0 0 0.15 0.15 {}
C {capa.sym} 2340 3680 0 0 {name=Cw_vn_s1 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 2340 3650 0 0 {name=lwvn_s1a lab=vn_s1}
C {lab_pin.sym} 2340 3710 0 0 {name=lwvn_s1b lab=vss}
C {capa.sym} 2340 3840 0 0 {name=Cw_vn_s2 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 2340 3810 0 0 {name=lwvn_s2a lab=vn_s2}
C {lab_pin.sym} 2340 3870 0 0 {name=lwvn_s2b lab=vss}
C {capa.sym} 2340 4000 0 0 {name=Cw_vn_s3 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 2340 3970 0 0 {name=lwvn_s3a lab=vn_s3}
C {lab_pin.sym} 2340 4030 0 0 {name=lwvn_s3b lab=vss}
T {Nam1 density at 25 uA, stack of four, 20 fins (2 x 10) a gate} 2160 3580 0 0 0.15 0.15 {}
C {pfet.sym} 2400 2480 0 0 {name=Nvpda model=pmos_lvt l=20n nfin=8 inner=s}
C {lab_pin.sym} 2420 2450 0 0 {name=nvpdat lab=vpd_s1}
C {lab_pin.sym} 2380 2480 0 0 {name=nvpdag lab=vpg}
C {lab_pin.sym} 2420 2510 0 0 {name=nvpdau lab=vpg}
C {lab_pin.sym} 2420 2480 0 0 {name=nvpdab lab=vdd}
C {pfet.sym} 2400 2320 0 0 {name=Nvpdb model=pmos_lvt l=20n nfin=8 inner=sd}
C {lab_pin.sym} 2420 2290 0 0 {name=nvpdbt lab=vpd_s2}
C {lab_pin.sym} 2380 2320 0 0 {name=nvpdbg lab=vpg}
C {lab_pin.sym} 2420 2350 0 0 {name=nvpdbu lab=vpd_s1}
C {lab_pin.sym} 2420 2320 0 0 {name=nvpdbb lab=vdd}
T {as Nvpda, in series} 2460 2300 0 0 0.15 0.15 {}
C {pfet.sym} 2400 2160 0 0 {name=Nvpdc model=pmos_lvt l=20n nfin=8 inner=sd}
C {lab_pin.sym} 2420 2130 0 0 {name=nvpdct lab=vpd_s3}
C {lab_pin.sym} 2380 2160 0 0 {name=nvpdcg lab=vpg}
C {lab_pin.sym} 2420 2190 0 0 {name=nvpdcu lab=vpd_s2}
C {lab_pin.sym} 2420 2160 0 0 {name=nvpdcb lab=vdd}
T {as Nvpda, in series} 2460 2140 0 0 0.15 0.15 {}
C {pfet.sym} 2400 2000 0 0 {name=Nvpdd model=pmos_lvt l=20n nfin=8 inner=d}
C {lab_pin.sym} 2420 1970 0 0 {name=nvpddt lab=vdd}
C {lab_pin.sym} 2380 2000 0 0 {name=nvpddg lab=vpg}
C {lab_pin.sym} 2420 2030 0 0 {name=nvpddu lab=vpd_s3}
C {lab_pin.sym} 2420 2000 0 0 {name=nvpddb lab=vdd}
T {as Nvpda, in series} 2460 1980 0 0 0.15 0.15 {}
C {capa.sym} 2640 2080 0 0 {name=Cw_vpd_s1 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 2640 2050 0 0 {name=lwvpd_s1a lab=vpd_s1}
C {lab_pin.sym} 2640 2110 0 0 {name=lwvpd_s1b lab=vss}
C {capa.sym} 2640 2240 0 0 {name=Cw_vpd_s2 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 2640 2210 0 0 {name=lwvpd_s2a lab=vpd_s2}
C {lab_pin.sym} 2640 2270 0 0 {name=lwvpd_s2b lab=vss}
C {capa.sym} 2640 2400 0 0 {name=Cw_vpd_s3 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 2640 2370 0 0 {name=lwvpd_s3a lab=vpd_s3}
C {lab_pin.sym} 2640 2430 0 0 {name=lwvpd_s3b lab=vss}
T {four 20 nm gates in series for mirror accuracy} 2460 1980 0 0 0.15 0.15 {}
C {pfet.sym} 2700 2480 0 0 {name=Nvpa model=pmos_lvt l=20n nfin=8 inner=s}
C {lab_pin.sym} 2720 2450 0 0 {name=nvpat lab=vp_s1}
C {lab_pin.sym} 2680 2480 0 0 {name=nvpag lab=vpg}
C {lab_pin.sym} 2720 2510 0 0 {name=nvpau lab=vr}
C {lab_pin.sym} 2720 2480 0 0 {name=nvpab lab=vdd}
C {pfet.sym} 2700 2320 0 0 {name=Nvpb model=pmos_lvt l=20n nfin=8 inner=sd}
C {lab_pin.sym} 2720 2290 0 0 {name=nvpbt lab=vp_s2}
C {lab_pin.sym} 2680 2320 0 0 {name=nvpbg lab=vpg}
C {lab_pin.sym} 2720 2350 0 0 {name=nvpbu lab=vp_s1}
C {lab_pin.sym} 2720 2320 0 0 {name=nvpbb lab=vdd}
T {as Nvpa, in series} 2760 2300 0 0 0.15 0.15 {}
C {pfet.sym} 2700 2160 0 0 {name=Nvpc model=pmos_lvt l=20n nfin=8 inner=sd}
C {lab_pin.sym} 2720 2130 0 0 {name=nvpct lab=vp_s3}
C {lab_pin.sym} 2680 2160 0 0 {name=nvpcg lab=vpg}
C {lab_pin.sym} 2720 2190 0 0 {name=nvpcu lab=vp_s2}
C {lab_pin.sym} 2720 2160 0 0 {name=nvpcb lab=vdd}
T {as Nvpa, in series} 2760 2140 0 0 0.15 0.15 {}
C {pfet.sym} 2700 2000 0 0 {name=Nvpd model=pmos_lvt l=20n nfin=8 inner=d}
C {lab_pin.sym} 2720 1970 0 0 {name=nvpdt lab=vdd}
C {lab_pin.sym} 2680 2000 0 0 {name=nvpdg lab=vpg}
C {lab_pin.sym} 2720 2030 0 0 {name=nvpdu lab=vp_s3}
C {lab_pin.sym} 2720 2000 0 0 {name=nvpdb lab=vdd}
T {as Nvpa, in series} 2760 1980 0 0 0.15 0.15 {}
C {capa.sym} 2940 2080 0 0 {name=Cw_vp_s1 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 2940 2050 0 0 {name=lwvp_s1a lab=vp_s1}
C {lab_pin.sym} 2940 2110 0 0 {name=lwvp_s1b lab=vss}
C {capa.sym} 2940 2240 0 0 {name=Cw_vp_s2 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 2940 2210 0 0 {name=lwvp_s2a lab=vp_s2}
C {lab_pin.sym} 2940 2270 0 0 {name=lwvp_s2b lab=vss}
C {capa.sym} 2940 2400 0 0 {name=Cw_vp_s3 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 2940 2370 0 0 {name=lwvp_s3a lab=vp_s3}
C {lab_pin.sym} 2940 2430 0 0 {name=lwvp_s3b lab=vss}
T {as Nvpd, into Rv} 2760 1980 0 0 0.15 0.15 {}
C {res.sym} 2700 200 0 0 {name=Rv value='7.0k*rscale'}
C {lab_pin.sym} 2700 170 0 0 {name=l75 lab=vr}
C {lab_pin.sym} 2700 230 0 0 {name=l76 lab=vss}
T {VDD / 4 across it gives 24.5 uA at tt} 2740 180 0 0 0.15 0.15 {}
C {pfet.sym} 3000 2480 0 0 {name=Nvma model=pmos_lvt l=20n nfin=8 inner=s}
C {lab_pin.sym} 3020 2450 0 0 {name=nvmat lab=vm_s1}
C {lab_pin.sym} 2980 2480 0 0 {name=nvmag lab=vpg}
C {lab_pin.sym} 3020 2510 0 0 {name=nvmau lab=vbd}
C {lab_pin.sym} 3020 2480 0 0 {name=nvmab lab=vdd}
C {pfet.sym} 3000 2320 0 0 {name=Nvmb model=pmos_lvt l=20n nfin=8 inner=sd}
C {lab_pin.sym} 3020 2290 0 0 {name=nvmbt lab=vm_s2}
C {lab_pin.sym} 2980 2320 0 0 {name=nvmbg lab=vpg}
C {lab_pin.sym} 3020 2350 0 0 {name=nvmbu lab=vm_s1}
C {lab_pin.sym} 3020 2320 0 0 {name=nvmbb lab=vdd}
T {as Nvma, in series} 3060 2300 0 0 0.15 0.15 {}
C {pfet.sym} 3000 2160 0 0 {name=Nvmc model=pmos_lvt l=20n nfin=8 inner=sd}
C {lab_pin.sym} 3020 2130 0 0 {name=nvmct lab=vm_s3}
C {lab_pin.sym} 2980 2160 0 0 {name=nvmcg lab=vpg}
C {lab_pin.sym} 3020 2190 0 0 {name=nvmcu lab=vm_s2}
C {lab_pin.sym} 3020 2160 0 0 {name=nvmcb lab=vdd}
T {as Nvma, in series} 3060 2140 0 0 0.15 0.15 {}
C {pfet.sym} 3000 2000 0 0 {name=Nvmd model=pmos_lvt l=20n nfin=8 inner=d}
C {lab_pin.sym} 3020 1970 0 0 {name=nvmdt lab=vdd}
C {lab_pin.sym} 2980 2000 0 0 {name=nvmdg lab=vpg}
C {lab_pin.sym} 3020 2030 0 0 {name=nvmdu lab=vm_s3}
C {lab_pin.sym} 3020 2000 0 0 {name=nvmdb lab=vdd}
T {as Nvma, in series} 3060 1980 0 0 0.15 0.15 {}
C {capa.sym} 3240 2080 0 0 {name=Cw_vm_s1 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 3240 2050 0 0 {name=lwvm_s1a lab=vm_s1}
C {lab_pin.sym} 3240 2110 0 0 {name=lwvm_s1b lab=vss}
C {capa.sym} 3240 2240 0 0 {name=Cw_vm_s2 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 3240 2210 0 0 {name=lwvm_s2a lab=vm_s2}
C {lab_pin.sym} 3240 2270 0 0 {name=lwvm_s2b lab=vss}
C {capa.sym} 3240 2400 0 0 {name=Cw_vm_s3 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 3240 2370 0 0 {name=lwvm_s3a lab=vm_s3}
C {lab_pin.sym} 3240 2430 0 0 {name=lwvm_s3b lab=vss}
T {as Nvpd, into the vbd diode} 3060 1980 0 0 0.15 0.15 {}
C {nfet.sym} 3000 200 0 0 {name=Ndd model=nmos_lvt l=20n nfin=10 nf=2}
C {lab_pin.sym} 3020 170 0 0 {name=l81 lab=vbd}
C {lab_pin.sym} 2980 200 0 0 {name=l82 lab=vbd}
C {lab_pin.sym} 3020 230 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 3020 200 0 0 {name=l84 lab=vss}
T {vbd diode, 2 x 10 fins, a dcell tail of n fins carries n/20 of its current} 3060 180 0 0 0.15 0.15 {}
T {CONSTANT-GM REFERENCE} 0 -200 0 0 0.3 0.3 {}
T {START-UP} 600 -200 0 0 0.3 0.3 {}
T {VBF} 900 -640 0 0 0.3 0.3 {}
T {V/R REFERENCE FOR VBD AND VBF} 1200 -200 0 0 0.3 0.3 {}
T {WIRE LOADS} 3600 -200 0 0 0.3 0.3 {}
T {The vbd diode carries 0.25 VDD / (7.0 kohm rscale), 24.5 uA at tt, so the delay-cell currents follow
the supply and 1/R and not the corner of the transistors. vbf is a second copy of the same mirror.
The amplifier takes its tail from the constant-gm reference, whose start-up acts first. With vr at 0 V
the pair pulls vao up and Nvn on, so the loop itself has no zero-current state.
Nvn works at the density of Nam1, so vao rests where the mirror load balances and the loop keeps
no systematic offset over the corners.} 0 700 0 0 0.15 0.15 {}
C {capa.sym} 3600 0 0 0 {name=Cw_vbd value='1f*cscale*wire_scale'}
C {lab_pin.sym} 3600 -30 0 0 {name=l85 lab=vbd}
C {lab_pin.sym} 3600 30 0 0 {name=l86 lab=vss}
C {capa.sym} 3600 200 0 0 {name=Cw_vbf value='1f*cscale*wire_scale'}
C {lab_pin.sym} 3600 170 0 0 {name=l87 lab=vbf}
C {lab_pin.sym} 3600 230 0 0 {name=l88 lab=vss}
C {capa.sym} 3600 400 0 0 {name=Cw_vdd value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 3600 370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 3600 430 0 0 {name=l90 lab=vss}
C {capa.sym} 3600 600 0 0 {name=Cw_vbn value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 3600 570 0 0 {name=l91 lab=vbn}
C {lab_pin.sym} 3600 630 0 0 {name=l92 lab=vss}
C {capa.sym} 3600 800 0 0 {name=Cw_vbp value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 3600 770 0 0 {name=l93 lab=vbp}
C {lab_pin.sym} 3600 830 0 0 {name=l94 lab=vss}
C {capa.sym} 3600 1000 0 0 {name=Cw_vrs value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 3600 970 0 0 {name=l95 lab=vrs}
C {lab_pin.sym} 3600 1030 0 0 {name=l96 lab=vss}
C {capa.sym} 3600 1200 0 0 {name=Cw_vst value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 3600 1170 0 0 {name=l97 lab=vst}
C {lab_pin.sym} 3600 1230 0 0 {name=l98 lab=vss}
C {capa.sym} 3900 0 0 0 {name=Cw_vk value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 3900 -30 0 0 {name=l99 lab=vk}
C {lab_pin.sym} 3900 30 0 0 {name=l100 lab=vss}
C {capa.sym} 3900 200 0 0 {name=Cw_vat value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 3900 170 0 0 {name=l101 lab=vat}
C {lab_pin.sym} 3900 230 0 0 {name=l102 lab=vss}
C {capa.sym} 3900 400 0 0 {name=Cw_vam value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 3900 370 0 0 {name=l103 lab=vam}
C {lab_pin.sym} 3900 430 0 0 {name=l104 lab=vss}
C {capa.sym} 3900 600 0 0 {name=Cw_vao value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 3900 570 0 0 {name=l105 lab=vao}
C {lab_pin.sym} 3900 630 0 0 {name=l106 lab=vss}
C {capa.sym} 3900 800 0 0 {name=Cw_vpg value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 3900 770 0 0 {name=l107 lab=vpg}
C {lab_pin.sym} 3900 830 0 0 {name=l108 lab=vss}
C {capa.sym} 3900 1000 0 0 {name=Cw_vr value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 3900 970 0 0 {name=l109 lab=vr}
C {lab_pin.sym} 3900 1030 0 0 {name=l110 lab=vss}
T {SUPPLY DECOUPLING} 4300 -200 0 0 0.3 0.3 {}
C {capa.sym} 4300 0 0 0 {name=Cdec_vbf value='2p*cscale'}
C {lab_pin.sym} 4300 -30 0 0 {name=l111 lab=vbf}
C {lab_pin.sym} 4300 30 0 0 {name=l112 lab=vss}
T {holds the tap and summing-node tails on vss when vdd ripples (32 ohm at 2.5 GHz)} 4340 -20 0 0 0.15 0.15 {}
C {capa.sym} 4300 200 0 0 {name=Cdec_vbd value='2p*cscale'}
C {lab_pin.sym} 4300 170 0 0 {name=l113 lab=vbd}
C {lab_pin.sym} 4300 230 0 0 {name=l114 lab=vss}
T {same for the delay-line tails, sized like vbf} 4340 180 0 0 0.15 0.15 {}
C {code_shown.sym} 3200 -400 0 0 {name=nodeset only_toplevel=false value=".nodeset v(vbn)=0.35 v(vbp)=0.37 v(vao)=0.34 v(vam)=0.34 v(vat)=0.50 v(vpg)=0.22 v(vr)=0.17 v(vrs)=0.10 v(vbd)=0.27 v(vbf)=0.30"}
T {Starting guesses for the two references at their mid-corner operating point. Without them a Newton solve from zero, as at the first point of a DC sweep or after a supply change, can stall in the references' feedback loops.} 3200 -500 0 0 0.15 0.15 {}
