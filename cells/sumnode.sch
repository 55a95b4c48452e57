v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 80 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 160 0 0 {name=p5 lab=trim5}
C {iopin.sym} -300 200 0 0 {name=p6 lab=trim4}
C {iopin.sym} -300 240 0 0 {name=p7 lab=trim3}
C {iopin.sym} -300 280 0 0 {name=p8 lab=trim2}
C {iopin.sym} -300 320 0 0 {name=p9 lab=trim1}
C {iopin.sym} -300 360 0 0 {name=p10 lab=trim0}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vbf}
C {iopin.sym} -300 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -300 480 0 0 {name=p13 lab=vss}
T {TAP SUPPLY} 0 -140 0 0 0.3 0.3 {}
T {supplies the taps' DC current, up to 0.75 mA a side with every tap at full scale} 0 -105 0 0 0.15 0.15 {}
C {pfet.sym} 80 0 0 0 {name=Nbp model=pmos_slvt l=20n nfin=12 nf=48}
C {lab_pin.sym} 100 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 100 30 0 1 {name=l2 lab=inp}
C {lab_pin.sym} 60 0 0 0 {name=l3 lab=supply_gate}
C {lab_pin.sym} 100 0 0 1 {name=l4 lab=vdd}
T {one device, 48 fingers of 12 fins: vdd - bus is about 0.24 V at 0.665 V, so a cascode has no room, and at 1.3 uA a fin it keeps 30 mV beyond vdssat at X3 with every tap at full scale} 60 48 0 0 0.15 0.15 {}
C {pfet.sym} 600 0 0 0 {name=Nbn model=pmos_slvt l=20n nfin=12 nf=48}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=inn}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=supply_gate}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {TRANSIMPEDANCE STAGES} 1160 -140 0 0 0.3 0.3 {}
T {inp drives outn, so current drawn out of inn raises outp - outn} 1160 -105 0 0 0.15 0.15 {}
C {nfet.sym} 1240 0 0 0 {name=Nap model=nmos_rvt l=20n nfin=10 nf=7}
C {lab_pin.sym} 1260 -30 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 1260 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 1260 0 0 1 {name=l20 lab=vss}
T {rvt at 6 uA a fin sets the bus near 0.42 V, between the quads' headroom at X4 and the tap supply's at X3, 7 fingers of 10 fins} 1220 48 0 0 0.15 0.15 {}
C {nfet.sym} 1500 0 0 0 {name=Nan model=nmos_rvt l=20n nfin=10 nf=7}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
C {pfet.sym} 1760 0 0 0 {name=Nlp model=pmos_lvt l=20n nfin=12 nf=14}
C {lab_pin.sym} 1780 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1780 30 0 1 {name=l26 lab=outn}
C {lab_pin.sym} 1740 0 0 0 {name=l27 lab=load_bias}
C {lab_pin.sym} 1780 0 0 1 {name=l28 lab=vdd}
T {14 fingers of 12 fins, which with the 24 fins of its trim load keep the 192 fins and 0.4 mA a side of load that the output had} 1740 48 0 0 0.15 0.15 {}
C {pfet.sym} 2020 0 0 0 {name=Nln model=pmos_lvt l=20n nfin=12 nf=14}
C {lab_pin.sym} 2040 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2040 30 0 1 {name=l30 lab=outp}
C {lab_pin.sym} 2000 0 0 0 {name=l31 lab=load_bias}
C {lab_pin.sym} 2040 0 0 1 {name=l32 lab=vdd}
C {res.sym} 1240 190 0 0 {name=R1 value='1800*rscale'}
C {lab_pin.sym} 1240 160 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 1240 220 0 0 {name=l34 lab=inp}
T {1.8k gives 1 kohm differential with five taps on the bus} 1220 238 0 0 0.15 0.15 {}
C {res.sym} 1500 190 0 0 {name=R2 value='1800*rscale'}
C {lab_pin.sym} 1500 160 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 1500 220 0 0 {name=l36 lab=inn}
T {COMMON-MODE FEEDBACK} 2320 -140 0 0 0.3 0.3 {}
T {holds the output common mode at 0.57 vdd through the tap supply} 2320 -105 0 0 0.15 0.15 {}
C {res.sym} 2400 0 0 0 {name=R3 value='10000*rscale'}
C {lab_pin.sym} 2400 -30 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 2400 30 0 0 {name=l38 lab=cm_sense}
C {res.sym} 2660 0 0 0 {name=R4 value='10000*rscale'}
C {lab_pin.sym} 2660 -30 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 2660 30 0 0 {name=l40 lab=cm_sense}
C {res.sym} 2920 0 0 0 {name=R5 value='30000*rscale'}
C {lab_pin.sym} 2920 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 2920 30 0 0 {name=l42 lab=cm_ref}
C {res.sym} 3180 0 0 0 {name=R6 value='40000*rscale'}
C {lab_pin.sym} 3180 -30 0 0 {name=l43 lab=cm_ref}
C {lab_pin.sym} 3180 30 0 0 {name=l44 lab=vss}
C {nfet.sym} 2400 190 0 0 {name=N9 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2420 160 0 1 {name=l45 lab=supply_gate}
C {lab_pin.sym} 2420 220 0 1 {name=l46 lab=cm_tail}
C {lab_pin.sym} 2380 190 0 0 {name=l47 lab=cm_sense}
C {lab_pin.sym} 2420 190 0 1 {name=l48 lab=vss}
C {nfet.sym} 2660 190 0 0 {name=N10 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2680 160 0 1 {name=l49 lab=cm_mirror}
C {lab_pin.sym} 2680 220 0 1 {name=l50 lab=cm_tail}
C {lab_pin.sym} 2640 190 0 0 {name=l51 lab=cm_ref}
C {lab_pin.sym} 2680 190 0 1 {name=l52 lab=vss}
C {nfet.sym} 2920 190 0 0 {name=N11 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2940 160 0 1 {name=l53 lab=cm_tail}
C {lab_pin.sym} 2940 220 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 2900 190 0 0 {name=l55 lab=vbf}
C {lab_pin.sym} 2940 190 0 1 {name=l56 lab=vss}
C {pfet.sym} 3180 190 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3200 160 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 3200 220 0 1 {name=l58 lab=cm_mirror}
C {lab_pin.sym} 3160 190 0 0 {name=l59 lab=cm_mirror}
C {lab_pin.sym} 3200 190 0 1 {name=l60 lab=vdd}
C {pfet.sym} 2400 380 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 350 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2420 410 0 1 {name=l62 lab=supply_gate}
C {lab_pin.sym} 2380 380 0 0 {name=l63 lab=cm_mirror}
C {lab_pin.sym} 2420 380 0 1 {name=l64 lab=vdd}
C {capa.sym} 2660 380 0 0 {name=C1 value='2p*cscale'}
C {lab_pin.sym} 2660 350 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2660 410 0 0 {name=l66 lab=supply_gate}
T {dominant pole of the loop, and holds the supply Vgs against vdd noise, 2 pF for 2.5 GHz ripple} 2640 428 0 0 0.15 0.15 {}
T {BIAS} 3480 -140 0 0 0.3 0.3 {}
C {nfet.sym} 3560 0 0 0 {name=N14 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3580 -30 0 1 {name=l67 lab=load_bias}
C {lab_pin.sym} 3580 30 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 3540 0 0 0 {name=l69 lab=vbf}
C {lab_pin.sym} 3580 0 0 1 {name=l70 lab=vss}
C {pfet.sym} 3820 0 0 0 {name=N15 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3840 -30 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 3840 30 0 1 {name=l72 lab=load_bias}
C {lab_pin.sym} 3800 0 0 0 {name=l73 lab=load_bias}
C {lab_pin.sym} 3840 0 0 1 {name=l74 lab=vdd}
C {pfet.sym} 4080 0 0 0 {name=N16 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 4100 -30 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 4100 30 0 1 {name=l76 lab=trim_bias}
C {lab_pin.sym} 4060 0 0 0 {name=l77 lab=load_bias}
C {lab_pin.sym} 4100 0 0 1 {name=l78 lab=vdd}
C {nfet.sym} 4340 0 0 0 {name=N17 model=nmos_lvt l=20n nfin=10 nf=2}
C {lab_pin.sym} 4360 -30 0 1 {name=l79 lab=trim_bias}
C {lab_pin.sym} 4360 30 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 4320 0 0 0 {name=l81 lab=trim_bias}
C {lab_pin.sym} 4360 0 0 1 {name=l82 lab=vss}
T {20 fins as 2 fingers of 10, 1.16 uA a fin, and 1.24 uA a unit in the trim tails at tt because they sit at higher vds; the unit is smaller than the bus trim alone needs, because the load trim makes it move the output 1.3 times as far} 4320 48 0 0 0.15 0.15 {}
T {OFFSET TRIM} 4640 -140 0 0 0.3 0.3 {}
T {code 63 draws 63 units from inn, and code 32 sits one unit above zero. The inverters run from vdrv so that no switch gate carries the supply ripple} 4640 -105 0 0 0.15 0.15 {}
C {pfet.sym} 4720 0 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4740 -30 0 1 {name=l83 lab=vdrv}
C {lab_pin.sym} 4740 30 0 1 {name=l84 lab=trim0b}
C {lab_pin.sym} 4700 0 0 0 {name=l85 lab=trim0}
C {lab_pin.sym} 4740 0 0 1 {name=l86 lab=vdrv}
C {nfet.sym} 4980 0 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5000 -30 0 1 {name=l87 lab=trim0b}
C {lab_pin.sym} 5000 30 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 4960 0 0 0 {name=l89 lab=trim0}
C {lab_pin.sym} 5000 0 0 1 {name=l90 lab=vss}
C {nfet.sym} 5240 0 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5260 -30 0 1 {name=l91 lab=inn}
C {lab_pin.sym} 5260 30 0 1 {name=l92 lab=trim_tail0}
C {lab_pin.sym} 5220 0 0 0 {name=l93 lab=trim0d}
C {lab_pin.sym} 5260 0 0 1 {name=l94 lab=vss}
C {nfet.sym} 5500 0 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5520 -30 0 1 {name=l95 lab=inp}
C {lab_pin.sym} 5520 30 0 1 {name=l96 lab=trim_tail0}
C {lab_pin.sym} 5480 0 0 0 {name=l97 lab=trim0b}
C {lab_pin.sym} 5520 0 0 1 {name=l98 lab=vss}
C {nfet.sym} 5760 0 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5780 -30 0 1 {name=l99 lab=trim_tail0}
C {lab_pin.sym} 5780 30 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 5740 0 0 0 {name=l101 lab=trim_bias}
C {lab_pin.sym} 5780 0 0 1 {name=l102 lab=vss}
C {pfet.sym} 4720 190 0 0 {name=N23 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4740 160 0 1 {name=l103 lab=vdrv}
C {lab_pin.sym} 4740 220 0 1 {name=l104 lab=trim1b}
C {lab_pin.sym} 4700 190 0 0 {name=l105 lab=trim1}
C {lab_pin.sym} 4740 190 0 1 {name=l106 lab=vdrv}
C {nfet.sym} 4980 190 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5000 160 0 1 {name=l107 lab=trim1b}
C {lab_pin.sym} 5000 220 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 4960 190 0 0 {name=l109 lab=trim1}
C {lab_pin.sym} 5000 190 0 1 {name=l110 lab=vss}
C {nfet.sym} 5240 190 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5260 160 0 1 {name=l111 lab=inn}
C {lab_pin.sym} 5260 220 0 1 {name=l112 lab=trim_tail1}
C {lab_pin.sym} 5220 190 0 0 {name=l113 lab=trim1d}
C {lab_pin.sym} 5260 190 0 1 {name=l114 lab=vss}
C {nfet.sym} 5500 190 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5520 160 0 1 {name=l115 lab=inp}
C {lab_pin.sym} 5520 220 0 1 {name=l116 lab=trim_tail1}
C {lab_pin.sym} 5480 190 0 0 {name=l117 lab=trim1b}
C {lab_pin.sym} 5520 190 0 1 {name=l118 lab=vss}
C {nfet.sym} 5760 190 0 0 {name=N27 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5780 160 0 1 {name=l119 lab=trim_tail1}
C {lab_pin.sym} 5780 220 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 5740 190 0 0 {name=l121 lab=trim_bias}
C {lab_pin.sym} 5780 190 0 1 {name=l122 lab=vss}
C {pfet.sym} 4720 380 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4740 350 0 1 {name=l123 lab=vdrv}
C {lab_pin.sym} 4740 410 0 1 {name=l124 lab=trim2b}
C {lab_pin.sym} 4700 380 0 0 {name=l125 lab=trim2}
C {lab_pin.sym} 4740 380 0 1 {name=l126 lab=vdrv}
C {nfet.sym} 4980 380 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5000 350 0 1 {name=l127 lab=trim2b}
C {lab_pin.sym} 5000 410 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 4960 380 0 0 {name=l129 lab=trim2}
C {lab_pin.sym} 5000 380 0 1 {name=l130 lab=vss}
C {nfet.sym} 5240 380 0 0 {name=N30 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5260 350 0 1 {name=l131 lab=inn}
C {lab_pin.sym} 5260 410 0 1 {name=l132 lab=trim_tail2}
C {lab_pin.sym} 5220 380 0 0 {name=l133 lab=trim2d}
C {lab_pin.sym} 5260 380 0 1 {name=l134 lab=vss}
C {nfet.sym} 5500 380 0 0 {name=N31 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5520 350 0 1 {name=l135 lab=inp}
C {lab_pin.sym} 5520 410 0 1 {name=l136 lab=trim_tail2}
C {lab_pin.sym} 5480 380 0 0 {name=l137 lab=trim2b}
C {lab_pin.sym} 5520 380 0 1 {name=l138 lab=vss}
C {nfet.sym} 5760 380 0 0 {name=N32 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 5780 350 0 1 {name=l139 lab=trim_tail2}
C {lab_pin.sym} 5780 410 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 5740 380 0 0 {name=l141 lab=trim_bias}
C {lab_pin.sym} 5780 380 0 1 {name=l142 lab=vss}
C {pfet.sym} 4720 570 0 0 {name=N33 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4740 540 0 1 {name=l143 lab=vdrv}
C {lab_pin.sym} 4740 600 0 1 {name=l144 lab=trim3b}
C {lab_pin.sym} 4700 570 0 0 {name=l145 lab=trim3}
C {lab_pin.sym} 4740 570 0 1 {name=l146 lab=vdrv}
C {nfet.sym} 4980 570 0 0 {name=N34 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5000 540 0 1 {name=l147 lab=trim3b}
C {lab_pin.sym} 5000 600 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 4960 570 0 0 {name=l149 lab=trim3}
C {lab_pin.sym} 5000 570 0 1 {name=l150 lab=vss}
C {nfet.sym} 5240 570 0 0 {name=N35 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5260 540 0 1 {name=l151 lab=inn}
C {lab_pin.sym} 5260 600 0 1 {name=l152 lab=trim_tail3}
C {lab_pin.sym} 5220 570 0 0 {name=l153 lab=trim3d}
C {lab_pin.sym} 5260 570 0 1 {name=l154 lab=vss}
C {nfet.sym} 5500 570 0 0 {name=N36 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5520 540 0 1 {name=l155 lab=inp}
C {lab_pin.sym} 5520 600 0 1 {name=l156 lab=trim_tail3}
C {lab_pin.sym} 5480 570 0 0 {name=l157 lab=trim3b}
C {lab_pin.sym} 5520 570 0 1 {name=l158 lab=vss}
C {nfet.sym} 5760 570 0 0 {name=N37 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 5780 540 0 1 {name=l159 lab=trim_tail3}
C {lab_pin.sym} 5780 600 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 5740 570 0 0 {name=l161 lab=trim_bias}
C {lab_pin.sym} 5780 570 0 1 {name=l162 lab=vss}
C {pfet.sym} 4720 760 0 0 {name=N38 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4740 730 0 1 {name=l163 lab=vdrv}
C {lab_pin.sym} 4740 790 0 1 {name=l164 lab=trim4b}
C {lab_pin.sym} 4700 760 0 0 {name=l165 lab=trim4}
C {lab_pin.sym} 4740 760 0 1 {name=l166 lab=vdrv}
C {nfet.sym} 4980 760 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5000 730 0 1 {name=l167 lab=trim4b}
C {lab_pin.sym} 5000 790 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 4960 760 0 0 {name=l169 lab=trim4}
C {lab_pin.sym} 5000 760 0 1 {name=l170 lab=vss}
C {nfet.sym} 5240 760 0 0 {name=N40 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 5260 730 0 1 {name=l171 lab=inn}
C {lab_pin.sym} 5260 790 0 1 {name=l172 lab=trim_tail4}
C {lab_pin.sym} 5220 760 0 0 {name=l173 lab=trim4d}
C {lab_pin.sym} 5260 760 0 1 {name=l174 lab=vss}
C {nfet.sym} 5500 760 0 0 {name=N41 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 5520 730 0 1 {name=l175 lab=inp}
C {lab_pin.sym} 5520 790 0 1 {name=l176 lab=trim_tail4}
C {lab_pin.sym} 5480 760 0 0 {name=l177 lab=trim4b}
C {lab_pin.sym} 5520 760 0 1 {name=l178 lab=vss}
C {nfet.sym} 5760 760 0 0 {name=N42 model=nmos_lvt l=20n nfin=8 nf=2}
C {lab_pin.sym} 5780 730 0 1 {name=l179 lab=trim_tail4}
C {lab_pin.sym} 5780 790 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 5740 760 0 0 {name=l181 lab=trim_bias}
C {lab_pin.sym} 5780 760 0 1 {name=l182 lab=vss}
C {pfet.sym} 4720 950 0 0 {name=N43 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4740 920 0 1 {name=l183 lab=vdrv}
C {lab_pin.sym} 4740 980 0 1 {name=l184 lab=trim5b}
C {lab_pin.sym} 4700 950 0 0 {name=l185 lab=trim5}
C {lab_pin.sym} 4740 950 0 1 {name=l186 lab=vdrv}
C {nfet.sym} 4980 950 0 0 {name=N44 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5000 920 0 1 {name=l187 lab=trim5b}
C {lab_pin.sym} 5000 980 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 4960 950 0 0 {name=l189 lab=trim5}
C {lab_pin.sym} 5000 950 0 1 {name=l190 lab=vss}
C {nfet.sym} 5240 950 0 0 {name=N45 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 5260 920 0 1 {name=l191 lab=inn}
C {lab_pin.sym} 5260 980 0 1 {name=l192 lab=trim_tail5}
C {lab_pin.sym} 5220 950 0 0 {name=l193 lab=trim5d}
C {lab_pin.sym} 5260 950 0 1 {name=l194 lab=vss}
C {nfet.sym} 5500 950 0 0 {name=N46 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 5520 920 0 1 {name=l195 lab=inp}
C {lab_pin.sym} 5520 980 0 1 {name=l196 lab=trim_tail5}
C {lab_pin.sym} 5480 950 0 0 {name=l197 lab=trim5b}
C {lab_pin.sym} 5520 950 0 1 {name=l198 lab=vss}
C {nfet.sym} 5760 950 0 0 {name=N47 model=nmos_lvt l=20n nfin=8 nf=4}
C {lab_pin.sym} 5780 920 0 1 {name=l199 lab=trim_tail5}
C {lab_pin.sym} 5780 980 0 1 {name=l200 lab=vss}
C {lab_pin.sym} 5740 950 0 0 {name=l201 lab=trim_bias}
C {lab_pin.sym} 5780 950 0 1 {name=l202 lab=vss}
T {WIRE LOADS} 6060 -140 0 0 0.3 0.3 {}
C {capa.sym} 6140 0 0 0 {name=Cw_inp value='3f*cscale*wire_scale'}
C {lab_pin.sym} 6140 -30 0 0 {name=l203 lab=inp}
C {lab_pin.sym} 6140 30 0 0 {name=l204 lab=vss}
C {capa.sym} 6300 0 0 0 {name=Cw_inn value='3f*cscale*wire_scale'}
C {lab_pin.sym} 6300 -30 0 0 {name=l205 lab=inn}
C {lab_pin.sym} 6300 30 0 0 {name=l206 lab=vss}
C {capa.sym} 6460 0 0 0 {name=Cw_outp value='1f*cscale*wire_scale'}
C {lab_pin.sym} 6460 -30 0 0 {name=l207 lab=outp}
C {lab_pin.sym} 6460 30 0 0 {name=l208 lab=vss}
C {capa.sym} 6620 0 0 0 {name=Cw_outn value='1f*cscale*wire_scale'}
C {lab_pin.sym} 6620 -30 0 0 {name=l209 lab=outn}
C {lab_pin.sym} 6620 30 0 0 {name=l210 lab=vss}
C {capa.sym} 6780 0 0 0 {name=Cw_trim5 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6780 -30 0 0 {name=l211 lab=trim5}
C {lab_pin.sym} 6780 30 0 0 {name=l212 lab=vss}
C {capa.sym} 6940 0 0 0 {name=Cw_trim4 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6940 -30 0 0 {name=l213 lab=trim4}
C {lab_pin.sym} 6940 30 0 0 {name=l214 lab=vss}
C {capa.sym} 6140 120 0 0 {name=Cw_trim3 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6140 90 0 0 {name=l215 lab=trim3}
C {lab_pin.sym} 6140 150 0 0 {name=l216 lab=vss}
C {capa.sym} 6300 120 0 0 {name=Cw_trim2 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6300 90 0 0 {name=l217 lab=trim2}
C {lab_pin.sym} 6300 150 0 0 {name=l218 lab=vss}
C {capa.sym} 6460 120 0 0 {name=Cw_trim1 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6460 90 0 0 {name=l219 lab=trim1}
C {lab_pin.sym} 6460 150 0 0 {name=l220 lab=vss}
C {capa.sym} 6620 120 0 0 {name=Cw_trim0 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6620 90 0 0 {name=l221 lab=trim0}
C {lab_pin.sym} 6620 150 0 0 {name=l222 lab=vss}
C {capa.sym} 6780 120 0 0 {name=Cw_vbf value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6780 90 0 0 {name=l223 lab=vbf}
C {lab_pin.sym} 6780 150 0 0 {name=l224 lab=vss}
C {capa.sym} 6940 120 0 0 {name=Cw_vdd value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6940 90 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 6940 150 0 0 {name=l226 lab=vss}
C {capa.sym} 6300 240 0 0 {name=Cw_supply_gate value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6300 210 0 0 {name=l229 lab=supply_gate}
C {lab_pin.sym} 6300 270 0 0 {name=l230 lab=vss}
C {capa.sym} 6620 240 0 0 {name=Cw_load_bias value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6620 210 0 0 {name=l233 lab=load_bias}
C {lab_pin.sym} 6620 270 0 0 {name=l234 lab=vss}
C {capa.sym} 6780 240 0 0 {name=Cw_cm_sense value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6780 210 0 0 {name=l235 lab=cm_sense}
C {lab_pin.sym} 6780 270 0 0 {name=l236 lab=vss}
C {capa.sym} 6940 240 0 0 {name=Cw_cm_ref value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6940 210 0 0 {name=l237 lab=cm_ref}
C {lab_pin.sym} 6940 270 0 0 {name=l238 lab=vss}
C {capa.sym} 6140 360 0 0 {name=Cw_cm_tail value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6140 330 0 0 {name=l239 lab=cm_tail}
C {lab_pin.sym} 6140 390 0 0 {name=l240 lab=vss}
C {capa.sym} 6300 360 0 0 {name=Cw_cm_mirror value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6300 330 0 0 {name=l241 lab=cm_mirror}
C {lab_pin.sym} 6300 390 0 0 {name=l242 lab=vss}
C {capa.sym} 6460 360 0 0 {name=Cw_trim_bias value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6460 330 0 0 {name=l243 lab=trim_bias}
C {lab_pin.sym} 6460 390 0 0 {name=l244 lab=vss}
C {capa.sym} 6620 360 0 0 {name=Cw_trim0b value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6620 330 0 0 {name=l245 lab=trim0b}
C {lab_pin.sym} 6620 390 0 0 {name=l246 lab=vss}
C {capa.sym} 6780 360 0 0 {name=Cw_trim_tail0 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6780 330 0 0 {name=l247 lab=trim_tail0}
C {lab_pin.sym} 6780 390 0 0 {name=l248 lab=vss}
C {capa.sym} 6940 360 0 0 {name=Cw_trim1b value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6940 330 0 0 {name=l249 lab=trim1b}
C {lab_pin.sym} 6940 390 0 0 {name=l250 lab=vss}
C {capa.sym} 6140 480 0 0 {name=Cw_trim_tail1 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6140 450 0 0 {name=l251 lab=trim_tail1}
C {lab_pin.sym} 6140 510 0 0 {name=l252 lab=vss}
C {capa.sym} 6300 480 0 0 {name=Cw_trim2b value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6300 450 0 0 {name=l253 lab=trim2b}
C {lab_pin.sym} 6300 510 0 0 {name=l254 lab=vss}
C {capa.sym} 6460 480 0 0 {name=Cw_trim_tail2 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6460 450 0 0 {name=l255 lab=trim_tail2}
C {lab_pin.sym} 6460 510 0 0 {name=l256 lab=vss}
C {capa.sym} 6620 480 0 0 {name=Cw_trim3b value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6620 450 0 0 {name=l257 lab=trim3b}
C {lab_pin.sym} 6620 510 0 0 {name=l258 lab=vss}
C {capa.sym} 6780 480 0 0 {name=Cw_trim_tail3 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6780 450 0 0 {name=l259 lab=trim_tail3}
C {lab_pin.sym} 6780 510 0 0 {name=l260 lab=vss}
C {capa.sym} 6940 480 0 0 {name=Cw_trim4b value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6940 450 0 0 {name=l261 lab=trim4b}
C {lab_pin.sym} 6940 510 0 0 {name=l262 lab=vss}
C {capa.sym} 6140 600 0 0 {name=Cw_trim_tail4 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6140 570 0 0 {name=l263 lab=trim_tail4}
C {lab_pin.sym} 6140 630 0 0 {name=l264 lab=vss}
C {capa.sym} 6300 600 0 0 {name=Cw_trim5b value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6300 570 0 0 {name=l265 lab=trim5b}
C {lab_pin.sym} 6300 630 0 0 {name=l266 lab=vss}
C {capa.sym} 6460 600 0 0 {name=Cw_trim_tail5 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6460 570 0 0 {name=l267 lab=trim_tail5}
C {lab_pin.sym} 6460 630 0 0 {name=l268 lab=vss}
T {SUPPLY DECOUPLING} 7300 -140 0 0 0.3 0.3 {}
C {capa.sym} 7300 0 0 0 {name=Cdec_load value='1p*cscale'}
C {lab_pin.sym} 7300 -30 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 7300 30 0 0 {name=l270 lab=load_bias}
T {holds load_bias within 0.2 % of vdd at 2.5 GHz, so the load current stays fixed} 7340 -20 0 0 0.15 0.15 {}
C {capa.sym} 7300 200 0 0 {name=Cdec_trim value='1p*cscale'}
C {lab_pin.sym} 7300 170 0 0 {name=l271 lab=trim_bias}
C {lab_pin.sym} 7300 230 0 0 {name=l272 lab=vss}
T {to vss and never vdd, because trim_bias ripple steers into the output at an unbalanced code} 7340 180 0 0 0.15 0.15 {}
T {TRIM DRIVERS} 7800 -140 0 0 0.3 0.3 {}
T {each bit is driven again from vdrv, so the switches of both trims see the same quiet levels} 7800 -105 0 0 0.15 0.15 {}
C {pfet.sym} 7880 0 0 0 {name=N48 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7900 -30 0 1 {name=l273 lab=vdrv}
C {lab_pin.sym} 7900 30 0 1 {name=l274 lab=trim0d}
C {lab_pin.sym} 7860 0 0 0 {name=l275 lab=trim0b}
C {lab_pin.sym} 7900 0 0 1 {name=l276 lab=vdrv}
C {nfet.sym} 8140 0 0 0 {name=N49 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8160 -30 0 1 {name=l277 lab=trim0d}
C {lab_pin.sym} 8160 30 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 8120 0 0 0 {name=l279 lab=trim0b}
C {lab_pin.sym} 8160 0 0 1 {name=l280 lab=vss}
C {pfet.sym} 7880 190 0 0 {name=N50 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7900 160 0 1 {name=l281 lab=vdrv}
C {lab_pin.sym} 7900 220 0 1 {name=l282 lab=trim1d}
C {lab_pin.sym} 7860 190 0 0 {name=l283 lab=trim1b}
C {lab_pin.sym} 7900 190 0 1 {name=l284 lab=vdrv}
C {nfet.sym} 8140 190 0 0 {name=N51 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8160 160 0 1 {name=l285 lab=trim1d}
C {lab_pin.sym} 8160 220 0 1 {name=l286 lab=vss}
C {lab_pin.sym} 8120 190 0 0 {name=l287 lab=trim1b}
C {lab_pin.sym} 8160 190 0 1 {name=l288 lab=vss}
C {pfet.sym} 7880 380 0 0 {name=N52 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7900 350 0 1 {name=l289 lab=vdrv}
C {lab_pin.sym} 7900 410 0 1 {name=l290 lab=trim2d}
C {lab_pin.sym} 7860 380 0 0 {name=l291 lab=trim2b}
C {lab_pin.sym} 7900 380 0 1 {name=l292 lab=vdrv}
C {nfet.sym} 8140 380 0 0 {name=N53 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8160 350 0 1 {name=l293 lab=trim2d}
C {lab_pin.sym} 8160 410 0 1 {name=l294 lab=vss}
C {lab_pin.sym} 8120 380 0 0 {name=l295 lab=trim2b}
C {lab_pin.sym} 8160 380 0 1 {name=l296 lab=vss}
C {pfet.sym} 7880 570 0 0 {name=N54 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7900 540 0 1 {name=l297 lab=vdrv}
C {lab_pin.sym} 7900 600 0 1 {name=l298 lab=trim3d}
C {lab_pin.sym} 7860 570 0 0 {name=l299 lab=trim3b}
C {lab_pin.sym} 7900 570 0 1 {name=l300 lab=vdrv}
C {nfet.sym} 8140 570 0 0 {name=N55 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8160 540 0 1 {name=l301 lab=trim3d}
C {lab_pin.sym} 8160 600 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 8120 570 0 0 {name=l303 lab=trim3b}
C {lab_pin.sym} 8160 570 0 1 {name=l304 lab=vss}
C {pfet.sym} 7880 760 0 0 {name=N56 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7900 730 0 1 {name=l305 lab=vdrv}
C {lab_pin.sym} 7900 790 0 1 {name=l306 lab=trim4d}
C {lab_pin.sym} 7860 760 0 0 {name=l307 lab=trim4b}
C {lab_pin.sym} 7900 760 0 1 {name=l308 lab=vdrv}
C {nfet.sym} 8140 760 0 0 {name=N57 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8160 730 0 1 {name=l309 lab=trim4d}
C {lab_pin.sym} 8160 790 0 1 {name=l310 lab=vss}
C {lab_pin.sym} 8120 760 0 0 {name=l311 lab=trim4b}
C {lab_pin.sym} 8160 760 0 1 {name=l312 lab=vss}
C {pfet.sym} 7880 950 0 0 {name=N58 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7900 920 0 1 {name=l313 lab=vdrv}
C {lab_pin.sym} 7900 980 0 1 {name=l314 lab=trim5d}
C {lab_pin.sym} 7860 950 0 0 {name=l315 lab=trim5b}
C {lab_pin.sym} 7900 950 0 1 {name=l316 lab=vdrv}
C {nfet.sym} 8140 950 0 0 {name=N59 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8160 920 0 1 {name=l317 lab=trim5d}
C {lab_pin.sym} 8160 980 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 8120 950 0 0 {name=l319 lab=trim5b}
C {lab_pin.sym} 8160 950 0 1 {name=l320 lab=vss}
C {res.sym} 7880 1200 0 0 {name=R7 value='1000*rscale'}
C {lab_pin.sym} 7880 1170 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 7880 1230 0 0 {name=l322 lab=vdrv}
C {capa.sym} 8140 1200 0 0 {name=C2 value='1p*cscale'}
C {lab_pin.sym} 8140 1170 0 0 {name=l323 lab=vdrv}
C {lab_pin.sym} 8140 1230 0 0 {name=l324 lab=vss}
T {vdrv filter, 160 MHz, 24 dB down at 2.5 GHz; it carries only leakage and gate charge, and 10 kohm stalled the trim transients} 7880 1248 0 0 0.15 0.15 {}
T {LOAD TRIM DAC} 8500 -140 0 0 0.3 0.3 {}
T {a copy of the bus trim, which gives lbn the units taken from inn and lbp those taken from inp} 8500 -105 0 0 0.15 0.15 {}
C {nfet.sym} 8580 0 0 0 {name=N60 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8600 -30 0 1 {name=l325 lab=ctail0}
C {lab_pin.sym} 8600 30 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 8560 0 0 0 {name=l327 lab=trim_bias}
C {lab_pin.sym} 8600 0 0 1 {name=l328 lab=vss}
T {sized as N22, and so on down the column} 8560 48 0 0 0.15 0.15 {}
C {nfet.sym} 8840 0 0 0 {name=N61 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8860 -30 0 1 {name=l329 lab=lbn}
C {lab_pin.sym} 8860 30 0 1 {name=l330 lab=ctail0}
C {lab_pin.sym} 8820 0 0 0 {name=l331 lab=trim0d}
C {lab_pin.sym} 8860 0 0 1 {name=l332 lab=vss}
T {on with N20} 8820 48 0 0 0.15 0.15 {}
C {nfet.sym} 9100 0 0 0 {name=N62 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 9120 -30 0 1 {name=l333 lab=lbp}
C {lab_pin.sym} 9120 30 0 1 {name=l334 lab=ctail0}
C {lab_pin.sym} 9080 0 0 0 {name=l335 lab=trim0b}
C {lab_pin.sym} 9120 0 0 1 {name=l336 lab=vss}
T {on with N21} 9080 48 0 0 0.15 0.15 {}
C {nfet.sym} 8580 190 0 0 {name=N63 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 8600 160 0 1 {name=l337 lab=ctail1}
C {lab_pin.sym} 8600 220 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 8560 190 0 0 {name=l339 lab=trim_bias}
C {lab_pin.sym} 8600 190 0 1 {name=l340 lab=vss}
C {nfet.sym} 8840 190 0 0 {name=N64 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8860 160 0 1 {name=l341 lab=lbn}
C {lab_pin.sym} 8860 220 0 1 {name=l342 lab=ctail1}
C {lab_pin.sym} 8820 190 0 0 {name=l343 lab=trim1d}
C {lab_pin.sym} 8860 190 0 1 {name=l344 lab=vss}
C {nfet.sym} 9100 190 0 0 {name=N65 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 9120 160 0 1 {name=l345 lab=lbp}
C {lab_pin.sym} 9120 220 0 1 {name=l346 lab=ctail1}
C {lab_pin.sym} 9080 190 0 0 {name=l347 lab=trim1b}
C {lab_pin.sym} 9120 190 0 1 {name=l348 lab=vss}
C {nfet.sym} 8580 380 0 0 {name=N66 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 8600 350 0 1 {name=l349 lab=ctail2}
C {lab_pin.sym} 8600 410 0 1 {name=l350 lab=vss}
C {lab_pin.sym} 8560 380 0 0 {name=l351 lab=trim_bias}
C {lab_pin.sym} 8600 380 0 1 {name=l352 lab=vss}
C {nfet.sym} 8840 380 0 0 {name=N67 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8860 350 0 1 {name=l353 lab=lbn}
C {lab_pin.sym} 8860 410 0 1 {name=l354 lab=ctail2}
C {lab_pin.sym} 8820 380 0 0 {name=l355 lab=trim2d}
C {lab_pin.sym} 8860 380 0 1 {name=l356 lab=vss}
C {nfet.sym} 9100 380 0 0 {name=N68 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 9120 350 0 1 {name=l357 lab=lbp}
C {lab_pin.sym} 9120 410 0 1 {name=l358 lab=ctail2}
C {lab_pin.sym} 9080 380 0 0 {name=l359 lab=trim2b}
C {lab_pin.sym} 9120 380 0 1 {name=l360 lab=vss}
C {nfet.sym} 8580 570 0 0 {name=N69 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 8600 540 0 1 {name=l361 lab=ctail3}
C {lab_pin.sym} 8600 600 0 1 {name=l362 lab=vss}
C {lab_pin.sym} 8560 570 0 0 {name=l363 lab=trim_bias}
C {lab_pin.sym} 8600 570 0 1 {name=l364 lab=vss}
C {nfet.sym} 8840 570 0 0 {name=N70 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 8860 540 0 1 {name=l365 lab=lbn}
C {lab_pin.sym} 8860 600 0 1 {name=l366 lab=ctail3}
C {lab_pin.sym} 8820 570 0 0 {name=l367 lab=trim3d}
C {lab_pin.sym} 8860 570 0 1 {name=l368 lab=vss}
C {nfet.sym} 9100 570 0 0 {name=N71 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 9120 540 0 1 {name=l369 lab=lbp}
C {lab_pin.sym} 9120 600 0 1 {name=l370 lab=ctail3}
C {lab_pin.sym} 9080 570 0 0 {name=l371 lab=trim3b}
C {lab_pin.sym} 9120 570 0 1 {name=l372 lab=vss}
C {nfet.sym} 8580 760 0 0 {name=N72 model=nmos_lvt l=20n nfin=8 nf=2}
C {lab_pin.sym} 8600 730 0 1 {name=l373 lab=ctail4}
C {lab_pin.sym} 8600 790 0 1 {name=l374 lab=vss}
C {lab_pin.sym} 8560 760 0 0 {name=l375 lab=trim_bias}
C {lab_pin.sym} 8600 760 0 1 {name=l376 lab=vss}
C {nfet.sym} 8840 760 0 0 {name=N73 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 8860 730 0 1 {name=l377 lab=lbn}
C {lab_pin.sym} 8860 790 0 1 {name=l378 lab=ctail4}
C {lab_pin.sym} 8820 760 0 0 {name=l379 lab=trim4d}
C {lab_pin.sym} 8860 760 0 1 {name=l380 lab=vss}
C {nfet.sym} 9100 760 0 0 {name=N74 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 9120 730 0 1 {name=l381 lab=lbp}
C {lab_pin.sym} 9120 790 0 1 {name=l382 lab=ctail4}
C {lab_pin.sym} 9080 760 0 0 {name=l383 lab=trim4b}
C {lab_pin.sym} 9120 760 0 1 {name=l384 lab=vss}
C {nfet.sym} 8580 950 0 0 {name=N75 model=nmos_lvt l=20n nfin=8 nf=4}
C {lab_pin.sym} 8600 920 0 1 {name=l385 lab=ctail5}
C {lab_pin.sym} 8600 980 0 1 {name=l386 lab=vss}
C {lab_pin.sym} 8560 950 0 0 {name=l387 lab=trim_bias}
C {lab_pin.sym} 8600 950 0 1 {name=l388 lab=vss}
C {nfet.sym} 8840 950 0 0 {name=N76 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 8860 920 0 1 {name=l389 lab=lbn}
C {lab_pin.sym} 8860 980 0 1 {name=l390 lab=ctail5}
C {lab_pin.sym} 8820 950 0 0 {name=l391 lab=trim5d}
C {lab_pin.sym} 8860 950 0 1 {name=l392 lab=vss}
C {nfet.sym} 9100 950 0 0 {name=N77 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 9120 920 0 1 {name=l393 lab=lbp}
C {lab_pin.sym} 9120 980 0 1 {name=l394 lab=ctail5}
C {lab_pin.sym} 9080 950 0 0 {name=l395 lab=trim5b}
C {lab_pin.sym} 9120 950 0 1 {name=l396 lab=vss}
T {LOAD TRIM} 9500 -140 0 0 0.3 0.3 {}
T {each trim load carries its diode's current, so Nap and Nan carry equal currents at every code} 9500 -105 0 0 0.15 0.15 {}
C {pfet.sym} 9580 0 0 0 {name=Nlbp model=pmos_lvt l=20n nfin=12 nf=2}
C {lab_pin.sym} 9600 -30 0 1 {name=l397 lab=vdd}
C {lab_pin.sym} 9600 30 0 1 {name=l398 lab=lbp}
C {lab_pin.sym} 9560 0 0 0 {name=l399 lab=lbp}
C {lab_pin.sym} 9600 0 0 1 {name=l400 lab=vdd}
T {diode, sized as its trim load} 9560 48 0 0 0.15 0.15 {}
C {pfet.sym} 9840 0 0 0 {name=Nlqp model=pmos_lvt l=20n nfin=12 nf=2}
C {lab_pin.sym} 9860 -30 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} 9860 30 0 1 {name=l402 lab=outn}
C {lab_pin.sym} 9820 0 0 0 {name=l403 lab=lbp}
C {lab_pin.sym} 9860 0 0 1 {name=l404 lab=vdd}
T {2 fingers of 12, so that with Nlp the output keeps the 192 fins of load it had, at 2.1 uA a fin at mid-code} 9820 48 0 0 0.15 0.15 {}
C {pfet.sym} 9580 190 0 0 {name=Nlbn model=pmos_lvt l=20n nfin=12 nf=2}
C {lab_pin.sym} 9600 160 0 1 {name=l405 lab=vdd}
C {lab_pin.sym} 9600 220 0 1 {name=l406 lab=lbn}
C {lab_pin.sym} 9560 190 0 0 {name=l407 lab=lbn}
C {lab_pin.sym} 9600 190 0 1 {name=l408 lab=vdd}
C {pfet.sym} 9840 190 0 0 {name=Nlqn model=pmos_lvt l=20n nfin=12 nf=2}
C {lab_pin.sym} 9860 160 0 1 {name=l409 lab=vdd}
C {lab_pin.sym} 9860 220 0 1 {name=l410 lab=outp}
C {lab_pin.sym} 9820 190 0 0 {name=l411 lab=lbn}
C {lab_pin.sym} 9860 190 0 1 {name=l412 lab=vdd}
C {nfet.sym} 10100 0 0 0 {name=N78 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 10120 -30 0 1 {name=l413 lab=lbp}
C {lab_pin.sym} 10120 30 0 1 {name=l414 lab=vss}
C {lab_pin.sym} 10080 0 0 0 {name=l415 lab=trim_bias}
C {lab_pin.sym} 10120 0 0 1 {name=l416 lab=vss}
T {ten units of base, which bring the two loads to the current of the 192 fins they replace and keep the diode awake at the code that gives it no unit} 10080 48 0 0 0.15 0.15 {}
C {nfet.sym} 10100 190 0 0 {name=N79 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 10120 160 0 1 {name=l417 lab=lbn}
C {lab_pin.sym} 10120 220 0 1 {name=l418 lab=vss}
C {lab_pin.sym} 10080 190 0 0 {name=l419 lab=trim_bias}
C {lab_pin.sym} 10120 190 0 1 {name=l420 lab=vss}
C {capa.sym} 10360 0 0 0 {name=Cdec_lbp value='0.3p*cscale'}
C {lab_pin.sym} 10360 -30 0 0 {name=l421 lab=vdd}
C {lab_pin.sym} 10360 30 0 0 {name=l422 lab=lbp}
T {to vdd, as load_bias; 0.3 pF so that lbp settles within a few ns of a code change} 10400 -20 0 0 0.15 0.15 {}
C {capa.sym} 10360 190 0 0 {name=Cdec_lbn value='0.3p*cscale'}
C {lab_pin.sym} 10360 160 0 0 {name=l423 lab=vdd}
C {lab_pin.sym} 10360 220 0 0 {name=l424 lab=lbn}
T {WIRE LOADS, TRIM} 10800 -140 0 0 0.3 0.3 {}
C {capa.sym} 10880 0 0 0 {name=Cw_vdrv value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 10880 -30 0 0 {name=l425 lab=vdrv}
C {lab_pin.sym} 10880 30 0 0 {name=l426 lab=vss}
C {capa.sym} 11040 0 0 0 {name=Cw_lbp value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 11040 -30 0 0 {name=l427 lab=lbp}
C {lab_pin.sym} 11040 30 0 0 {name=l428 lab=vss}
C {capa.sym} 11200 0 0 0 {name=Cw_lbn value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 11200 -30 0 0 {name=l429 lab=lbn}
C {lab_pin.sym} 11200 30 0 0 {name=l430 lab=vss}
C {capa.sym} 11360 0 0 0 {name=Cw_ctail0 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 11360 -30 0 0 {name=l431 lab=ctail0}
C {lab_pin.sym} 11360 30 0 0 {name=l432 lab=vss}
C {capa.sym} 11520 0 0 0 {name=Cw_ctail1 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 11520 -30 0 0 {name=l433 lab=ctail1}
C {lab_pin.sym} 11520 30 0 0 {name=l434 lab=vss}
C {capa.sym} 11680 0 0 0 {name=Cw_ctail2 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 11680 -30 0 0 {name=l435 lab=ctail2}
C {lab_pin.sym} 11680 30 0 0 {name=l436 lab=vss}
C {capa.sym} 10880 120 0 0 {name=Cw_ctail3 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 10880 90 0 0 {name=l437 lab=ctail3}
C {lab_pin.sym} 10880 150 0 0 {name=l438 lab=vss}
C {capa.sym} 11040 120 0 0 {name=Cw_ctail4 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 11040 90 0 0 {name=l439 lab=ctail4}
C {lab_pin.sym} 11040 150 0 0 {name=l440 lab=vss}
C {capa.sym} 11200 120 0 0 {name=Cw_ctail5 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 11200 90 0 0 {name=l441 lab=ctail5}
C {lab_pin.sym} 11200 150 0 0 {name=l442 lab=vss}
C {capa.sym} 11360 120 0 0 {name=Cw_trim0d value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 11360 90 0 0 {name=l443 lab=trim0d}
C {lab_pin.sym} 11360 150 0 0 {name=l444 lab=vss}
C {capa.sym} 11520 120 0 0 {name=Cw_trim1d value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 11520 90 0 0 {name=l445 lab=trim1d}
C {lab_pin.sym} 11520 150 0 0 {name=l446 lab=vss}
C {capa.sym} 11680 120 0 0 {name=Cw_trim2d value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 11680 90 0 0 {name=l447 lab=trim2d}
C {lab_pin.sym} 11680 150 0 0 {name=l448 lab=vss}
C {capa.sym} 10880 240 0 0 {name=Cw_trim3d value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 10880 210 0 0 {name=l449 lab=trim3d}
C {lab_pin.sym} 10880 270 0 0 {name=l450 lab=vss}
C {capa.sym} 11040 240 0 0 {name=Cw_trim4d value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 11040 210 0 0 {name=l451 lab=trim4d}
C {lab_pin.sym} 11040 270 0 0 {name=l452 lab=vss}
C {capa.sym} 11200 240 0 0 {name=Cw_trim5d value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 11200 210 0 0 {name=l453 lab=trim5d}
C {lab_pin.sym} 11200 270 0 0 {name=l454 lab=vss}
