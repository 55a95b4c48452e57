v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 100 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 200 0 0 {name=p3 lab=clk}
C {iopin.sym} -400 300 0 0 {name=p4 lab=trim6}
C {iopin.sym} -400 400 0 0 {name=p5 lab=trim5}
C {iopin.sym} -400 500 0 0 {name=p6 lab=trim4}
C {iopin.sym} -400 600 0 0 {name=p7 lab=trim3}
C {iopin.sym} -400 700 0 0 {name=p8 lab=trim2}
C {iopin.sym} -400 800 0 0 {name=p9 lab=trim1}
C {iopin.sym} -400 900 0 0 {name=p10 lab=trim0}
C {iopin.sym} -400 1000 0 0 {name=p11 lab=q}
C {iopin.sym} -400 1100 0 0 {name=p12 lab=qb}
C {iopin.sym} -400 1200 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 1300 0 0 {name=p14 lab=vss}
T {LATCH} 0 -260 0 0 0.15 0.15 {}
C {pfet.sym} 100 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 30 0 0 {name=l2 lab=xn}
C {lab_pin.sym} 80 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vdd}
T {reset} 140 10 0 0 0.15 0.15 {}
C {pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=xn}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=xp}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {pfet.sym} 500 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=xp}
C {lab_pin.sym} 480 0 0 0 {name=l11 lab=xn}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=vdd}
T {4 fins: regeneration to vdd} 540 10 0 0 0.15 0.15 {}
C {pfet.sym} 800 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l14 lab=xp}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=vdd}
T {reset} 840 10 0 0 0.15 0.15 {}
C {nfet.sym} 300 200 0 0 {name=N5 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 170 0 0 {name=l17 lab=xn}
C {lab_pin.sym} 320 230 0 0 {name=l18 lab=ap}
C {lab_pin.sym} 280 200 0 0 {name=l19 lab=xp}
C {lab_pin.sym} 320 200 0 0 {name=l20 lab=vss}
C {nfet.sym} 500 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 520 170 0 0 {name=l21 lab=xp}
C {lab_pin.sym} 520 230 0 0 {name=l22 lab=an}
C {lab_pin.sym} 480 200 0 0 {name=l23 lab=xn}
C {lab_pin.sym} 520 200 0 0 {name=l24 lab=vss}
T {4 fins: regeneration gm} 540 210 0 0 0.15 0.15 {}
C {pfet.sym} 100 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 120 230 0 0 {name=l26 lab=ap}
C {lab_pin.sym} 80 200 0 0 {name=l27 lab=clk}
C {lab_pin.sym} 120 200 0 0 {name=l28 lab=vdd}
T {reset} 140 210 0 0 0.15 0.15 {}
C {pfet.sym} 800 200 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 820 230 0 0 {name=l30 lab=an}
C {lab_pin.sym} 780 200 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 820 200 0 0 {name=l32 lab=vdd}
T {reset} 840 210 0 0 0.15 0.15 {}
T {INPUT PAIR AND TAIL} 0 320 0 0 0.15 0.15 {}
C {nfet.sym} 300 400 0 0 {name=N9 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 320 370 0 0 {name=l33 lab=ap}
C {lab_pin.sym} 320 430 0 0 {name=l34 lab=tail}
C {lab_pin.sym} 280 400 0 0 {name=l35 lab=inp}
C {lab_pin.sym} 320 400 0 0 {name=l36 lab=vss}
T {slvt 8 fins: about 11 mV sigma, runs at 0.40 V common mode} 340 410 0 0 0.15 0.15 {}
C {nfet.sym} 500 400 0 0 {name=N10 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 520 370 0 0 {name=l37 lab=an}
C {lab_pin.sym} 520 430 0 0 {name=l38 lab=tail}
C {lab_pin.sym} 480 400 0 0 {name=l39 lab=inn}
C {lab_pin.sym} 520 400 0 0 {name=l40 lab=vss}
C {nfet.sym} 400 600 0 0 {name=N11 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 420 570 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 420 630 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 420 600 0 0 {name=l44 lab=vss}
T {12 fins: low drop under a 0.40 V input common mode} 440 610 0 0 0.15 0.15 {}
T {TRIM PAIR} 0 720 0 0 0.15 0.15 {}
C {nfet.sym} 300 800 0 0 {name=N12 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 320 770 0 0 {name=l45 lab=ap}
C {lab_pin.sym} 320 830 0 0 {name=l46 lab=tail}
C {lab_pin.sym} 280 800 0 0 {name=l47 lab=vref}
C {lab_pin.sym} 320 800 0 0 {name=l48 lab=vss}
T {4 fins: 1.9 mV a code at tt and a 0.40 V input common mode} 340 810 0 0 0.15 0.15 {}
C {nfet.sym} 500 800 0 0 {name=N13 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 520 770 0 0 {name=l49 lab=an}
C {lab_pin.sym} 520 830 0 0 {name=l50 lab=tail}
C {lab_pin.sym} 480 800 0 0 {name=l51 lab=vdac}
C {lab_pin.sym} 520 800 0 0 {name=l52 lab=vss}
T {TRIM DAC} 900 720 0 0 0.15 0.15 {}
C {res.sym} 1000 800 0 0 {name=R1 value='1.024e+07*rscale'}
C {lab_pin.sym} 1000 770 0 0 {name=l53 lab=trim0}
C {lab_pin.sym} 1000 830 0 0 {name=l54 lab=vdac}
C {res.sym} 1000 1000 0 0 {name=R8 value='1.024e+07*rscale'}
C {lab_pin.sym} 1000 970 0 0 {name=l55 lab=trimb0}
C {lab_pin.sym} 1000 1030 0 0 {name=l56 lab=vref}
C {res.sym} 1120 800 0 0 {name=R2 value='5.12e+06*rscale'}
C {lab_pin.sym} 1120 770 0 0 {name=l57 lab=trim1}
C {lab_pin.sym} 1120 830 0 0 {name=l58 lab=vdac}
C {res.sym} 1120 1000 0 0 {name=R9 value='5.12e+06*rscale'}
C {lab_pin.sym} 1120 970 0 0 {name=l59 lab=trimb1}
C {lab_pin.sym} 1120 1030 0 0 {name=l60 lab=vref}
C {res.sym} 1240 800 0 0 {name=R3 value='2.56e+06*rscale'}
C {lab_pin.sym} 1240 770 0 0 {name=l61 lab=trim2}
C {lab_pin.sym} 1240 830 0 0 {name=l62 lab=vdac}
C {res.sym} 1240 1000 0 0 {name=R10 value='2.56e+06*rscale'}
C {lab_pin.sym} 1240 970 0 0 {name=l63 lab=trimb2}
C {lab_pin.sym} 1240 1030 0 0 {name=l64 lab=vref}
C {res.sym} 1360 800 0 0 {name=R4 value='1.28e+06*rscale'}
C {lab_pin.sym} 1360 770 0 0 {name=l65 lab=trim3}
C {lab_pin.sym} 1360 830 0 0 {name=l66 lab=vdac}
C {res.sym} 1360 1000 0 0 {name=R11 value='1.28e+06*rscale'}
C {lab_pin.sym} 1360 970 0 0 {name=l67 lab=trimb3}
C {lab_pin.sym} 1360 1030 0 0 {name=l68 lab=vref}
C {res.sym} 1480 800 0 0 {name=R5 value='640000*rscale'}
C {lab_pin.sym} 1480 770 0 0 {name=l69 lab=trim4}
C {lab_pin.sym} 1480 830 0 0 {name=l70 lab=vdac}
C {res.sym} 1480 1000 0 0 {name=R12 value='640000*rscale'}
C {lab_pin.sym} 1480 970 0 0 {name=l71 lab=trimb4}
C {lab_pin.sym} 1480 1030 0 0 {name=l72 lab=vref}
C {res.sym} 1600 800 0 0 {name=R6 value='320000*rscale'}
C {lab_pin.sym} 1600 770 0 0 {name=l73 lab=trim5}
C {lab_pin.sym} 1600 830 0 0 {name=l74 lab=vdac}
C {res.sym} 1600 1000 0 0 {name=R13 value='320000*rscale'}
C {lab_pin.sym} 1600 970 0 0 {name=l75 lab=trimb5}
C {lab_pin.sym} 1600 1030 0 0 {name=l76 lab=vref}
C {res.sym} 1720 800 0 0 {name=R7 value='160000*rscale'}
C {lab_pin.sym} 1720 770 0 0 {name=l77 lab=trim6}
C {lab_pin.sym} 1720 830 0 0 {name=l78 lab=vdac}
C {res.sym} 1720 1000 0 0 {name=R14 value='160000*rscale'}
C {lab_pin.sym} 1720 970 0 0 {name=l79 lab=trimb6}
C {lab_pin.sym} 1720 1030 0 0 {name=l80 lab=vref}
C {res.sym} 1000 1200 0 0 {name=R15 value='57206.7*rscale'}
C {lab_pin.sym} 1000 1170 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1000 1230 0 0 {name=l82 lab=vdac}
T {vdac = vdd (code + 179) / 350} 1020 1210 0 0 0.15 0.15 {}
C {res.sym} 1000 1360 0 0 {name=R16 value='232727*rscale'}
C {lab_pin.sym} 1000 1330 0 0 {name=l83 lab=vdac}
C {lab_pin.sym} 1000 1390 0 0 {name=l84 lab=vss}
C {res.sym} 1300 1200 0 0 {name=R17 value='108936*rscale'}
C {lab_pin.sym} 1300 1170 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1300 1230 0 0 {name=l86 lab=vref}
T {vref = vdd (221 - code) / 350, equal to vdac at code 21} 1320 1210 0 0 0.15 0.15 {}
C {res.sym} 1300 1360 0 0 {name=R18 value='79379.8*rscale'}
C {lab_pin.sym} 1300 1330 0 0 {name=l87 lab=vref}
C {lab_pin.sym} 1300 1390 0 0 {name=l88 lab=vss}
T {the sum vdac + vref stays fixed, so the trim pair current is linear in the code} 1320 1370 0 0 0.15 0.15 {}
C {pfet.sym} 1900 800 0 0 {name=N26 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1920 770 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1920 830 0 0 {name=l90 lab=trimb0}
C {lab_pin.sym} 1880 800 0 0 {name=l91 lab=trim0}
C {lab_pin.sym} 1920 800 0 0 {name=l92 lab=vdd}
C {nfet.sym} 1900 1000 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1920 970 0 0 {name=l93 lab=trimb0}
C {lab_pin.sym} 1920 1030 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1880 1000 0 0 {name=l95 lab=trim0}
C {lab_pin.sym} 1920 1000 0 0 {name=l96 lab=vss}
C {pfet.sym} 2060 800 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2080 770 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2080 830 0 0 {name=l98 lab=trimb1}
C {lab_pin.sym} 2040 800 0 0 {name=l99 lab=trim1}
C {lab_pin.sym} 2080 800 0 0 {name=l100 lab=vdd}
C {nfet.sym} 2060 1000 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2080 970 0 0 {name=l101 lab=trimb1}
C {lab_pin.sym} 2080 1030 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 2040 1000 0 0 {name=l103 lab=trim1}
C {lab_pin.sym} 2080 1000 0 0 {name=l104 lab=vss}
C {pfet.sym} 2220 800 0 0 {name=N30 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2240 770 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2240 830 0 0 {name=l106 lab=trimb2}
C {lab_pin.sym} 2200 800 0 0 {name=l107 lab=trim2}
C {lab_pin.sym} 2240 800 0 0 {name=l108 lab=vdd}
C {nfet.sym} 2220 1000 0 0 {name=N31 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2240 970 0 0 {name=l109 lab=trimb2}
C {lab_pin.sym} 2240 1030 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 2200 1000 0 0 {name=l111 lab=trim2}
C {lab_pin.sym} 2240 1000 0 0 {name=l112 lab=vss}
C {pfet.sym} 2380 800 0 0 {name=N32 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2400 770 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2400 830 0 0 {name=l114 lab=trimb3}
C {lab_pin.sym} 2360 800 0 0 {name=l115 lab=trim3}
C {lab_pin.sym} 2400 800 0 0 {name=l116 lab=vdd}
C {nfet.sym} 2380 1000 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2400 970 0 0 {name=l117 lab=trimb3}
C {lab_pin.sym} 2400 1030 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 2360 1000 0 0 {name=l119 lab=trim3}
C {lab_pin.sym} 2400 1000 0 0 {name=l120 lab=vss}
C {pfet.sym} 2540 800 0 0 {name=N34 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2560 770 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2560 830 0 0 {name=l122 lab=trimb4}
C {lab_pin.sym} 2520 800 0 0 {name=l123 lab=trim4}
C {lab_pin.sym} 2560 800 0 0 {name=l124 lab=vdd}
C {nfet.sym} 2540 1000 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2560 970 0 0 {name=l125 lab=trimb4}
C {lab_pin.sym} 2560 1030 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 2520 1000 0 0 {name=l127 lab=trim4}
C {lab_pin.sym} 2560 1000 0 0 {name=l128 lab=vss}
C {pfet.sym} 2700 800 0 0 {name=N36 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2720 770 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 2720 830 0 0 {name=l130 lab=trimb5}
C {lab_pin.sym} 2680 800 0 0 {name=l131 lab=trim5}
C {lab_pin.sym} 2720 800 0 0 {name=l132 lab=vdd}
C {nfet.sym} 2700 1000 0 0 {name=N37 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2720 970 0 0 {name=l133 lab=trimb5}
C {lab_pin.sym} 2720 1030 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 2680 1000 0 0 {name=l135 lab=trim5}
C {lab_pin.sym} 2720 1000 0 0 {name=l136 lab=vss}
C {pfet.sym} 2860 800 0 0 {name=N38 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2880 770 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 2880 830 0 0 {name=l138 lab=trimb6}
C {lab_pin.sym} 2840 800 0 0 {name=l139 lab=trim6}
C {lab_pin.sym} 2880 800 0 0 {name=l140 lab=vdd}
C {nfet.sym} 2860 1000 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2880 970 0 0 {name=l141 lab=trimb6}
C {lab_pin.sym} 2880 1030 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 2840 1000 0 0 {name=l143 lab=trim6}
C {lab_pin.sym} 2880 1000 0 0 {name=l144 lab=vss}
C {capa.sym} 1600 1200 0 0 {name=C1 value='20f*cscale'}
C {lab_pin.sym} 1600 1170 0 0 {name=l145 lab=vdac}
C {lab_pin.sym} 1600 1230 0 0 {name=l146 lab=vss}
T {holds vdac against kickback} 1620 1210 0 0 0.15 0.15 {}
C {capa.sym} 1750 1200 0 0 {name=C2 value='20f*cscale'}
C {lab_pin.sym} 1750 1170 0 0 {name=l147 lab=vref}
C {lab_pin.sym} 1750 1230 0 0 {name=l148 lab=vss}
T {BUFFERS} 900 -260 0 0 0.15 0.15 {}
C {pfet.sym} 1000 0 0 0 {name=N14 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 -30 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l150 lab=sn}
C {lab_pin.sym} 980 0 0 0 {name=l151 lab=xn}
C {lab_pin.sym} 1020 0 0 0 {name=l152 lab=vdd}
T {keeps the latch state off xn and xp: a NAND latch on them held its last decision against 10 mV inputs} 1040 10 0 0 0.15 0.15 {}
C {nfet.sym} 1000 200 0 0 {name=N15 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 170 0 0 {name=l153 lab=sn}
C {lab_pin.sym} 1020 230 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l155 lab=xn}
C {lab_pin.sym} 1020 200 0 0 {name=l156 lab=vss}
C {pfet.sym} 1200 0 0 0 {name=N16 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 -30 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l158 lab=sp}
C {lab_pin.sym} 1180 0 0 0 {name=l159 lab=xp}
C {lab_pin.sym} 1220 0 0 0 {name=l160 lab=vdd}
C {nfet.sym} 1200 200 0 0 {name=N17 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 170 0 0 {name=l161 lab=sp}
C {lab_pin.sym} 1220 230 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l163 lab=xp}
C {lab_pin.sym} 1220 200 0 0 {name=l164 lab=vss}
T {SR LATCH} 1400 -260 0 0 0.15 0.15 {}
C {pfet.sym} 1500 0 0 0 {name=N18 model=pmos_lvt l=20n nfin=8 inner=d}
C {lab_pin.sym} 1520 -30 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l166 lab=mq}
C {lab_pin.sym} 1480 0 0 0 {name=l167 lab=sp}
C {lab_pin.sym} 1520 0 0 0 {name=l168 lab=vdd}
C {pfet.sym} 1500 200 0 0 {name=N19 model=pmos_lvt l=20n nfin=8 inner=s}
C {lab_pin.sym} 1520 170 0 0 {name=l169 lab=mq}
C {lab_pin.sym} 1520 230 0 0 {name=l170 lab=q}
C {lab_pin.sym} 1480 200 0 0 {name=l171 lab=qb}
C {lab_pin.sym} 1520 200 0 0 {name=l172 lab=vdd}
C {nfet.sym} 1500 400 0 0 {name=N20 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 370 0 0 {name=l173 lab=q}
C {lab_pin.sym} 1520 430 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1480 400 0 0 {name=l175 lab=sp}
C {lab_pin.sym} 1520 400 0 0 {name=l176 lab=vss}
C {nfet.sym} 1700 400 0 0 {name=N21 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1720 370 0 0 {name=l177 lab=q}
C {lab_pin.sym} 1720 430 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 1680 400 0 0 {name=l179 lab=qb}
C {lab_pin.sym} 1720 400 0 0 {name=l180 lab=vss}
C {pfet.sym} 2000 0 0 0 {name=N22 model=pmos_lvt l=20n nfin=8 inner=d}
C {lab_pin.sym} 2020 -30 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 2020 30 0 0 {name=l182 lab=mqb}
C {lab_pin.sym} 1980 0 0 0 {name=l183 lab=sn}
C {lab_pin.sym} 2020 0 0 0 {name=l184 lab=vdd}
C {pfet.sym} 2000 200 0 0 {name=N23 model=pmos_lvt l=20n nfin=8 inner=s}
C {lab_pin.sym} 2020 170 0 0 {name=l185 lab=mqb}
C {lab_pin.sym} 2020 230 0 0 {name=l186 lab=qb}
C {lab_pin.sym} 1980 200 0 0 {name=l187 lab=q}
C {lab_pin.sym} 2020 200 0 0 {name=l188 lab=vdd}
C {nfet.sym} 2000 400 0 0 {name=N24 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2020 370 0 0 {name=l189 lab=qb}
C {lab_pin.sym} 2020 430 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 1980 400 0 0 {name=l191 lab=sn}
C {lab_pin.sym} 2020 400 0 0 {name=l192 lab=vss}
C {nfet.sym} 2200 400 0 0 {name=N25 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2220 370 0 0 {name=l193 lab=qb}
C {lab_pin.sym} 2220 430 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 2180 400 0 0 {name=l195 lab=q}
C {lab_pin.sym} 2220 400 0 0 {name=l196 lab=vss}
T {WIRE LOADS} 0 1500 0 0 0.15 0.15 {}
C {capa.sym} 0 1600 0 0 {name=Cw_clk value='0.15f*cscale'}
C {lab_pin.sym} 0 1570 0 0 {name=l197 lab=clk}
C {lab_pin.sym} 0 1630 0 0 {name=l198 lab=vss}
C {capa.sym} 120 1600 0 0 {name=Cw_inp value='0.15f*cscale'}
C {lab_pin.sym} 120 1570 0 0 {name=l199 lab=inp}
C {lab_pin.sym} 120 1630 0 0 {name=l200 lab=vss}
C {capa.sym} 240 1600 0 0 {name=Cw_inn value='0.15f*cscale'}
C {lab_pin.sym} 240 1570 0 0 {name=l201 lab=inn}
C {lab_pin.sym} 240 1630 0 0 {name=l202 lab=vss}
C {capa.sym} 360 1600 0 0 {name=Cw_trim6 value='0.15f*cscale'}
C {lab_pin.sym} 360 1570 0 0 {name=l203 lab=trim6}
C {lab_pin.sym} 360 1630 0 0 {name=l204 lab=vss}
C {capa.sym} 480 1600 0 0 {name=Cw_trim5 value='0.15f*cscale'}
C {lab_pin.sym} 480 1570 0 0 {name=l205 lab=trim5}
C {lab_pin.sym} 480 1630 0 0 {name=l206 lab=vss}
C {capa.sym} 600 1600 0 0 {name=Cw_trim4 value='0.15f*cscale'}
C {lab_pin.sym} 600 1570 0 0 {name=l207 lab=trim4}
C {lab_pin.sym} 600 1630 0 0 {name=l208 lab=vss}
C {capa.sym} 720 1600 0 0 {name=Cw_trim3 value='0.15f*cscale'}
C {lab_pin.sym} 720 1570 0 0 {name=l209 lab=trim3}
C {lab_pin.sym} 720 1630 0 0 {name=l210 lab=vss}
C {capa.sym} 840 1600 0 0 {name=Cw_trim2 value='0.15f*cscale'}
C {lab_pin.sym} 840 1570 0 0 {name=l211 lab=trim2}
C {lab_pin.sym} 840 1630 0 0 {name=l212 lab=vss}
C {capa.sym} 0 1720 0 0 {name=Cw_trim1 value='0.15f*cscale'}
C {lab_pin.sym} 0 1690 0 0 {name=l213 lab=trim1}
C {lab_pin.sym} 0 1750 0 0 {name=l214 lab=vss}
C {capa.sym} 120 1720 0 0 {name=Cw_trim0 value='0.15f*cscale'}
C {lab_pin.sym} 120 1690 0 0 {name=l215 lab=trim0}
C {lab_pin.sym} 120 1750 0 0 {name=l216 lab=vss}
C {capa.sym} 240 1720 0 0 {name=Cw_vdd value='0.15f*cscale'}
C {lab_pin.sym} 240 1690 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 240 1750 0 0 {name=l218 lab=vss}
C {capa.sym} 360 1720 0 0 {name=Cw_xn value='0.15f*cscale'}
C {lab_pin.sym} 360 1690 0 0 {name=l219 lab=xn}
C {lab_pin.sym} 360 1750 0 0 {name=l220 lab=vss}
C {capa.sym} 480 1720 0 0 {name=Cw_xp value='0.15f*cscale'}
C {lab_pin.sym} 480 1690 0 0 {name=l221 lab=xp}
C {lab_pin.sym} 480 1750 0 0 {name=l222 lab=vss}
C {capa.sym} 600 1720 0 0 {name=Cw_ap value='0.15f*cscale'}
C {lab_pin.sym} 600 1690 0 0 {name=l223 lab=ap}
C {lab_pin.sym} 600 1750 0 0 {name=l224 lab=vss}
C {capa.sym} 720 1720 0 0 {name=Cw_an value='0.15f*cscale'}
C {lab_pin.sym} 720 1690 0 0 {name=l225 lab=an}
C {lab_pin.sym} 720 1750 0 0 {name=l226 lab=vss}
C {capa.sym} 840 1720 0 0 {name=Cw_tail value='0.15f*cscale'}
C {lab_pin.sym} 840 1690 0 0 {name=l227 lab=tail}
C {lab_pin.sym} 840 1750 0 0 {name=l228 lab=vss}
C {capa.sym} 0 1840 0 0 {name=Cw_vdac value='0.15f*cscale'}
C {lab_pin.sym} 0 1810 0 0 {name=l229 lab=vdac}
C {lab_pin.sym} 0 1870 0 0 {name=l230 lab=vss}
C {capa.sym} 120 1840 0 0 {name=Cw_vref value='0.15f*cscale'}
C {lab_pin.sym} 120 1810 0 0 {name=l231 lab=vref}
C {lab_pin.sym} 120 1870 0 0 {name=l232 lab=vss}
C {capa.sym} 240 1840 0 0 {name=Cw_sn value='0.15f*cscale'}
C {lab_pin.sym} 240 1810 0 0 {name=l233 lab=sn}
C {lab_pin.sym} 240 1870 0 0 {name=l234 lab=vss}
C {capa.sym} 360 1840 0 0 {name=Cw_sp value='0.15f*cscale'}
C {lab_pin.sym} 360 1810 0 0 {name=l235 lab=sp}
C {lab_pin.sym} 360 1870 0 0 {name=l236 lab=vss}
C {capa.sym} 480 1840 0 0 {name=Cw_mq value='0.15f*cscale'}
C {lab_pin.sym} 480 1810 0 0 {name=l237 lab=mq}
C {lab_pin.sym} 480 1870 0 0 {name=l238 lab=vss}
C {capa.sym} 600 1840 0 0 {name=Cw_mqb value='0.15f*cscale'}
C {lab_pin.sym} 600 1810 0 0 {name=l239 lab=mqb}
C {lab_pin.sym} 600 1870 0 0 {name=l240 lab=vss}
C {capa.sym} 720 1840 0 0 {name=Cw_trimb6 value='0.15f*cscale'}
C {lab_pin.sym} 720 1810 0 0 {name=l241 lab=trimb6}
C {lab_pin.sym} 720 1870 0 0 {name=l242 lab=vss}
C {capa.sym} 840 1840 0 0 {name=Cw_trimb5 value='0.15f*cscale'}
C {lab_pin.sym} 840 1810 0 0 {name=l243 lab=trimb5}
C {lab_pin.sym} 840 1870 0 0 {name=l244 lab=vss}
C {capa.sym} 0 1960 0 0 {name=Cw_trimb4 value='0.15f*cscale'}
C {lab_pin.sym} 0 1930 0 0 {name=l245 lab=trimb4}
C {lab_pin.sym} 0 1990 0 0 {name=l246 lab=vss}
C {capa.sym} 120 1960 0 0 {name=Cw_trimb3 value='0.15f*cscale'}
C {lab_pin.sym} 120 1930 0 0 {name=l247 lab=trimb3}
C {lab_pin.sym} 120 1990 0 0 {name=l248 lab=vss}
C {capa.sym} 240 1960 0 0 {name=Cw_trimb2 value='0.15f*cscale'}
C {lab_pin.sym} 240 1930 0 0 {name=l249 lab=trimb2}
C {lab_pin.sym} 240 1990 0 0 {name=l250 lab=vss}
C {capa.sym} 360 1960 0 0 {name=Cw_trimb1 value='0.15f*cscale'}
C {lab_pin.sym} 360 1930 0 0 {name=l251 lab=trimb1}
C {lab_pin.sym} 360 1990 0 0 {name=l252 lab=vss}
C {capa.sym} 480 1960 0 0 {name=Cw_trimb0 value='0.15f*cscale'}
C {lab_pin.sym} 480 1930 0 0 {name=l253 lab=trimb0}
C {lab_pin.sym} 480 1990 0 0 {name=l254 lab=vss}
C {capa.sym} 600 1960 0 0 {name=Cw_q value='1f*cscale'}
C {lab_pin.sym} 600 1930 0 0 {name=l255 lab=q}
C {lab_pin.sym} 600 1990 0 0 {name=l256 lab=vss}
C {capa.sym} 720 1960 0 0 {name=Cw_qb value='1f*cscale'}
C {lab_pin.sym} 720 1930 0 0 {name=l257 lab=qb}
C {lab_pin.sym} 720 1990 0 0 {name=l258 lab=vss}
