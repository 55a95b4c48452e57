v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} 100 -400 0 0 {name=p2 lab=inn}
C {iopin.sym} 200 -400 0 0 {name=p3 lab=outp}
C {iopin.sym} 300 -400 0 0 {name=p4 lab=outn}
C {iopin.sym} 400 -400 0 0 {name=p5 lab=vcm}
C {iopin.sym} 500 -400 0 0 {name=p6 lab=mute}
C {iopin.sym} 600 -400 0 0 {name=p7 lab=vbd}
C {iopin.sym} 700 -400 0 0 {name=p8 lab=vbg}
C {iopin.sym} 800 -400 0 0 {name=p9 lab=vdd}
C {iopin.sym} 900 -400 0 0 {name=p10 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Ngm0p model=nmos_slvt l=20n nfin=38}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=n1n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=sgm0p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {gm0: Gm 2.07 mS, tail 0.68 mA} 60 -20 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=Ngm0n model=nmos_slvt l=20n nfin=38}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=n1p}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=sgm0n}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
C {res.sym} 0 400 0 0 {name=Rgm0 value='360*rscale'}
C {lab_pin.sym} 0 370 0 0 {name=l9 lab=sgm0p}
C {lab_pin.sym} 0 430 0 0 {name=l10 lab=sgm0n}
T {degeneration} 40 380 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=Ngm0tp model=nmos_lvt l=20n nfin=150}
C {lab_pin.sym} 20 570 0 0 {name=l11 lab=sgm0p}
C {lab_pin.sym} -20 600 0 0 {name=l12 lab=vb0}
C {lab_pin.sym} 20 630 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l14 lab=vss}
T {tail, 150/10 of the vbd diode current} 60 580 0 0 0.15 0.15 {}
C {nfet.sym} 0 800 0 0 {name=Ngm0tn model=nmos_lvt l=20n nfin=150}
C {lab_pin.sym} 20 770 0 0 {name=l15 lab=sgm0n}
C {lab_pin.sym} -20 800 0 0 {name=l16 lab=vb0}
C {lab_pin.sym} 20 830 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l18 lab=vss}
C {nfet.sym} 300 0 0 0 {name=Ngm1ap model=nmos_slvt l=20n nfin=19}
C {lab_pin.sym} 320 -30 0 0 {name=l19 lab=n2n}
C {lab_pin.sym} 280 0 0 0 {name=l20 lab=n1p}
C {lab_pin.sym} 320 30 0 0 {name=l21 lab=sgm1ap}
C {lab_pin.sym} 320 0 0 0 {name=l22 lab=vss}
T {gm1a: Gm 1.0 mS, tail 0.34 mA} 360 -20 0 0 0.15 0.15 {}
C {nfet.sym} 300 200 0 0 {name=Ngm1an model=nmos_slvt l=20n nfin=19}
C {lab_pin.sym} 320 170 0 0 {name=l23 lab=n2p}
C {lab_pin.sym} 280 200 0 0 {name=l24 lab=n1n}
C {lab_pin.sym} 320 230 0 0 {name=l25 lab=sgm1an}
C {lab_pin.sym} 320 200 0 0 {name=l26 lab=vss}
C {res.sym} 300 400 0 0 {name=Rgm1a value='800*rscale'}
C {lab_pin.sym} 300 370 0 0 {name=l27 lab=sgm1ap}
C {lab_pin.sym} 300 430 0 0 {name=l28 lab=sgm1an}
T {degeneration} 340 380 0 0 0.15 0.15 {}
C {nfet.sym} 300 600 0 0 {name=Ngm1atp model=nmos_lvt l=20n nfin=76}
C {lab_pin.sym} 320 570 0 0 {name=l29 lab=sgm1ap}
C {lab_pin.sym} 280 600 0 0 {name=l30 lab=vbd}
C {lab_pin.sym} 320 630 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l32 lab=vss}
T {tail, 76/10 of the vbd diode current} 360 580 0 0 0.15 0.15 {}
C {nfet.sym} 300 800 0 0 {name=Ngm1atn model=nmos_lvt l=20n nfin=76}
C {lab_pin.sym} 320 770 0 0 {name=l33 lab=sgm1an}
C {lab_pin.sym} 280 800 0 0 {name=l34 lab=vbd}
C {lab_pin.sym} 320 830 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l36 lab=vss}
C {nfet.sym} 600 0 0 0 {name=Ngm1bp model=nmos_slvt l=20n nfin=19}
C {lab_pin.sym} 620 -30 0 0 {name=l37 lab=n2p}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 620 30 0 0 {name=l39 lab=sgm1bp}
C {lab_pin.sym} 620 0 0 0 {name=l40 lab=vss}
T {gm1b: Gm 1.0 mS, tail 0.34 mA} 660 -20 0 0 0.15 0.15 {}
C {nfet.sym} 600 200 0 0 {name=Ngm1bn model=nmos_slvt l=20n nfin=19}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=n2n}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=sgm1bn}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vss}
C {res.sym} 600 400 0 0 {name=Rgm1b value='800*rscale'}
C {lab_pin.sym} 600 370 0 0 {name=l45 lab=sgm1bp}
C {lab_pin.sym} 600 430 0 0 {name=l46 lab=sgm1bn}
T {degeneration} 640 380 0 0 0.15 0.15 {}
C {nfet.sym} 600 600 0 0 {name=Ngm1btp model=nmos_lvt l=20n nfin=76}
C {lab_pin.sym} 620 570 0 0 {name=l47 lab=sgm1bp}
C {lab_pin.sym} 580 600 0 0 {name=l48 lab=vbd}
C {lab_pin.sym} 620 630 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l50 lab=vss}
T {tail, 76/10 of the vbd diode current} 660 580 0 0 0.15 0.15 {}
C {nfet.sym} 600 800 0 0 {name=Ngm1btn model=nmos_lvt l=20n nfin=76}
C {lab_pin.sym} 620 770 0 0 {name=l51 lab=sgm1bn}
C {lab_pin.sym} 580 800 0 0 {name=l52 lab=vbd}
C {lab_pin.sym} 620 830 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l54 lab=vss}
C {nfet.sym} 900 0 0 0 {name=Ngm2ap model=nmos_slvt l=20n nfin=19}
C {lab_pin.sym} 920 -30 0 0 {name=l55 lab=outn}
C {lab_pin.sym} 880 0 0 0 {name=l56 lab=n2p}
C {lab_pin.sym} 920 30 0 0 {name=l57 lab=sgm2ap}
C {lab_pin.sym} 920 0 0 0 {name=l58 lab=vss}
T {gm2a: Gm 1.0 mS, tail 0.34 mA} 960 -20 0 0 0.15 0.15 {}
C {nfet.sym} 900 200 0 0 {name=Ngm2an model=nmos_slvt l=20n nfin=19}
C {lab_pin.sym} 920 170 0 0 {name=l59 lab=outp}
C {lab_pin.sym} 880 200 0 0 {name=l60 lab=n2n}
C {lab_pin.sym} 920 230 0 0 {name=l61 lab=sgm2an}
C {lab_pin.sym} 920 200 0 0 {name=l62 lab=vss}
C {res.sym} 900 400 0 0 {name=Rgm2a value='800*rscale'}
C {lab_pin.sym} 900 370 0 0 {name=l63 lab=sgm2ap}
C {lab_pin.sym} 900 430 0 0 {name=l64 lab=sgm2an}
T {degeneration} 940 380 0 0 0.15 0.15 {}
C {nfet.sym} 900 600 0 0 {name=Ngm2atp model=nmos_lvt l=20n nfin=76}
C {lab_pin.sym} 920 570 0 0 {name=l65 lab=sgm2ap}
C {lab_pin.sym} 880 600 0 0 {name=l66 lab=vbd}
C {lab_pin.sym} 920 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l68 lab=vss}
T {tail, 76/10 of the vbd diode current} 960 580 0 0 0.15 0.15 {}
C {nfet.sym} 900 800 0 0 {name=Ngm2atn model=nmos_lvt l=20n nfin=76}
C {lab_pin.sym} 920 770 0 0 {name=l69 lab=sgm2an}
C {lab_pin.sym} 880 800 0 0 {name=l70 lab=vbd}
C {lab_pin.sym} 920 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l72 lab=vss}
C {nfet.sym} 1200 0 0 0 {name=Ngm2bp model=nmos_slvt l=20n nfin=19}
C {lab_pin.sym} 1220 -30 0 0 {name=l73 lab=n1p}
C {lab_pin.sym} 1180 0 0 0 {name=l74 lab=n2p}
C {lab_pin.sym} 1220 30 0 0 {name=l75 lab=sgm2bp}
C {lab_pin.sym} 1220 0 0 0 {name=l76 lab=vss}
T {gm2b: Gm 1.0 mS, tail 0.34 mA} 1260 -20 0 0 0.15 0.15 {}
C {nfet.sym} 1200 200 0 0 {name=Ngm2bn model=nmos_slvt l=20n nfin=19}
C {lab_pin.sym} 1220 170 0 0 {name=l77 lab=n1n}
C {lab_pin.sym} 1180 200 0 0 {name=l78 lab=n2n}
C {lab_pin.sym} 1220 230 0 0 {name=l79 lab=sgm2bn}
C {lab_pin.sym} 1220 200 0 0 {name=l80 lab=vss}
C {res.sym} 1200 400 0 0 {name=Rgm2b value='800*rscale'}
C {lab_pin.sym} 1200 370 0 0 {name=l81 lab=sgm2bp}
C {lab_pin.sym} 1200 430 0 0 {name=l82 lab=sgm2bn}
T {degeneration} 1240 380 0 0 0.15 0.15 {}
C {nfet.sym} 1200 600 0 0 {name=Ngm2btp model=nmos_lvt l=20n nfin=76}
C {lab_pin.sym} 1220 570 0 0 {name=l83 lab=sgm2bp}
C {lab_pin.sym} 1180 600 0 0 {name=l84 lab=vbd}
C {lab_pin.sym} 1220 630 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l86 lab=vss}
T {tail, 76/10 of the vbd diode current} 1260 580 0 0 0.15 0.15 {}
C {nfet.sym} 1200 800 0 0 {name=Ngm2btn model=nmos_lvt l=20n nfin=76}
C {lab_pin.sym} 1220 770 0 0 {name=l87 lab=sgm2bn}
C {lab_pin.sym} 1180 800 0 0 {name=l88 lab=vbd}
C {lab_pin.sym} 1220 830 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l90 lab=vss}
C {nfet.sym} 1500 0 0 0 {name=Ngm3sp model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 1520 -30 0 0 {name=l91 lab=n1p}
C {lab_pin.sym} 1480 0 0 0 {name=l92 lab=n1p}
C {lab_pin.sym} 1520 30 0 0 {name=l93 lab=sgm3sp}
C {lab_pin.sym} 1520 0 0 0 {name=l94 lab=vss}
T {gm3s: 0.62 mS, Rs with the node 1 drains} 1560 -20 0 0 0.15 0.15 {}
C {nfet.sym} 1500 200 0 0 {name=Ngm3sn model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 1520 170 0 0 {name=l95 lab=n1n}
C {lab_pin.sym} 1480 200 0 0 {name=l96 lab=n1n}
C {lab_pin.sym} 1520 230 0 0 {name=l97 lab=sgm3sn}
C {lab_pin.sym} 1520 200 0 0 {name=l98 lab=vss}
C {res.sym} 1500 400 0 0 {name=Rgm3s value='1000*rscale'}
C {lab_pin.sym} 1500 370 0 0 {name=l99 lab=sgm3sp}
C {lab_pin.sym} 1500 430 0 0 {name=l100 lab=sgm3sn}
T {degeneration} 1540 380 0 0 0.15 0.15 {}
C {nfet.sym} 1500 600 0 0 {name=Ngm3stp model=nmos_lvt l=20n nfin=38}
C {lab_pin.sym} 1520 570 0 0 {name=l101 lab=sgm3sp}
C {lab_pin.sym} 1480 600 0 0 {name=l102 lab=vbg}
C {lab_pin.sym} 1520 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l104 lab=vss}
T {tail, 38/10 of the vbg diode current} 1560 580 0 0 0.15 0.15 {}
C {nfet.sym} 1500 800 0 0 {name=Ngm3stn model=nmos_lvt l=20n nfin=38}
C {lab_pin.sym} 1520 770 0 0 {name=l105 lab=sgm3sn}
C {lab_pin.sym} 1480 800 0 0 {name=l106 lab=vbg}
C {lab_pin.sym} 1520 830 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l108 lab=vss}
C {nfet.sym} 1800 0 0 0 {name=Ngm3lp model=nmos_slvt l=20n nfin=13}
C {lab_pin.sym} 1820 -30 0 0 {name=l109 lab=outp}
C {lab_pin.sym} 1780 0 0 0 {name=l110 lab=outp}
C {lab_pin.sym} 1820 30 0 0 {name=l111 lab=sgm3lp}
C {lab_pin.sym} 1820 0 0 0 {name=l112 lab=vss}
T {gm3l: 0.83 mS, RL with the node 3 drains} 1860 -20 0 0 0.15 0.15 {}
C {nfet.sym} 1800 200 0 0 {name=Ngm3ln model=nmos_slvt l=20n nfin=13}
C {lab_pin.sym} 1820 170 0 0 {name=l113 lab=outn}
C {lab_pin.sym} 1780 200 0 0 {name=l114 lab=outn}
C {lab_pin.sym} 1820 230 0 0 {name=l115 lab=sgm3ln}
C {lab_pin.sym} 1820 200 0 0 {name=l116 lab=vss}
C {res.sym} 1800 400 0 0 {name=Rgm3l value='716*rscale'}
C {lab_pin.sym} 1800 370 0 0 {name=l117 lab=sgm3lp}
C {lab_pin.sym} 1800 430 0 0 {name=l118 lab=sgm3ln}
T {degeneration} 1840 380 0 0 0.15 0.15 {}
C {nfet.sym} 1800 600 0 0 {name=Ngm3ltp model=nmos_lvt l=20n nfin=52}
C {lab_pin.sym} 1820 570 0 0 {name=l119 lab=sgm3lp}
C {lab_pin.sym} 1780 600 0 0 {name=l120 lab=vbg}
C {lab_pin.sym} 1820 630 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l122 lab=vss}
T {tail, 52/10 of the vbg diode current} 1860 580 0 0 0.15 0.15 {}
C {nfet.sym} 1800 800 0 0 {name=Ngm3ltn model=nmos_lvt l=20n nfin=52}
C {lab_pin.sym} 1820 770 0 0 {name=l123 lab=sgm3ln}
C {lab_pin.sym} 1780 800 0 0 {name=l124 lab=vbg}
C {lab_pin.sym} 1820 830 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l126 lab=vss}
C {nfet.sym} 2100 0 0 0 {name=Nxcp model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2120 -30 0 0 {name=l127 lab=n2n}
C {lab_pin.sym} 2080 0 0 0 {name=l128 lab=n2p}
C {lab_pin.sym} 2120 30 0 0 {name=l129 lab=sxcp}
C {lab_pin.sym} 2120 0 0 0 {name=l130 lab=vss}
T {xc: -0.18 mS at C2, 2x its peak current} 2160 -20 0 0 0.15 0.15 {}
C {nfet.sym} 2100 200 0 0 {name=Nxcn model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2120 170 0 0 {name=l131 lab=n2p}
C {lab_pin.sym} 2080 200 0 0 {name=l132 lab=n2n}
C {lab_pin.sym} 2120 230 0 0 {name=l133 lab=sxcn}
C {lab_pin.sym} 2120 200 0 0 {name=l134 lab=vss}
C {res.sym} 2100 400 0 0 {name=Rxc value='5000*rscale'}
C {lab_pin.sym} 2100 370 0 0 {name=l135 lab=sxcp}
C {lab_pin.sym} 2100 430 0 0 {name=l136 lab=sxcn}
T {degeneration} 2140 380 0 0 0.15 0.15 {}
C {nfet.sym} 2100 600 0 0 {name=Nxctp model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2120 570 0 0 {name=l137 lab=sxcp}
C {lab_pin.sym} 2080 600 0 0 {name=l138 lab=vbd}
C {lab_pin.sym} 2120 630 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 2120 600 0 0 {name=l140 lab=vss}
T {tail, 12/10 of the vbd diode current} 2160 580 0 0 0.15 0.15 {}
C {nfet.sym} 2100 800 0 0 {name=Nxctn model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2120 770 0 0 {name=l141 lab=sxcn}
C {lab_pin.sym} 2080 800 0 0 {name=l142 lab=vbd}
C {lab_pin.sym} 2120 830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2120 800 0 0 {name=l144 lab=vss}
C {pfet.sym} 2400 0 0 0 {name=Nln1p model=pmos_rvt l=80n nfin=600}
C {lab_pin.sym} 2420 -30 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l146 lab=vcmfbn1}
C {lab_pin.sym} 2420 30 0 0 {name=l147 lab=n1p}
C {lab_pin.sym} 2420 0 0 0 {name=l148 lab=vdd}
T {long rvt at 0.5 uA a fin for low gds} 2460 -20 0 0 0.15 0.15 {}
C {pfet.sym} 2400 200 0 0 {name=Nln1n model=pmos_rvt l=80n nfin=600}
C {lab_pin.sym} 2420 170 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 2380 200 0 0 {name=l150 lab=vcmfbn1}
C {lab_pin.sym} 2420 230 0 0 {name=l151 lab=n1n}
C {lab_pin.sym} 2420 200 0 0 {name=l152 lab=vdd}
C {pfet.sym} 2700 0 0 0 {name=Nln2p model=pmos_rvt l=80n nfin=660}
C {lab_pin.sym} 2720 -30 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l154 lab=vcmfbn2}
C {lab_pin.sym} 2720 30 0 0 {name=l155 lab=n2p}
C {lab_pin.sym} 2720 0 0 0 {name=l156 lab=vdd}
T {long rvt at 0.5 uA a fin for low gds} 2760 -20 0 0 0.15 0.15 {}
C {pfet.sym} 2700 200 0 0 {name=Nln2n model=pmos_rvt l=80n nfin=660}
C {lab_pin.sym} 2720 170 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 2680 200 0 0 {name=l158 lab=vcmfbn2}
C {lab_pin.sym} 2720 230 0 0 {name=l159 lab=n2n}
C {lab_pin.sym} 2720 200 0 0 {name=l160 lab=vdd}
C {pfet.sym} 3000 0 0 0 {name=Nloutp model=pmos_rvt l=80n nfin=600}
C {lab_pin.sym} 3020 -30 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l162 lab=vcmfbout}
C {lab_pin.sym} 3020 30 0 0 {name=l163 lab=outp}
C {lab_pin.sym} 3020 0 0 0 {name=l164 lab=vdd}
T {long rvt at 0.5 uA a fin for low gds} 3060 -20 0 0 0.15 0.15 {}
C {pfet.sym} 3000 200 0 0 {name=Nloutn model=pmos_rvt l=80n nfin=600}
C {lab_pin.sym} 3020 170 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 2980 200 0 0 {name=l166 lab=vcmfbout}
C {lab_pin.sym} 3020 230 0 0 {name=l167 lab=outn}
C {lab_pin.sym} 3020 200 0 0 {name=l168 lab=vdd}
C {nfet.sym} 3300 0 0 0 {name=Ncsn1p model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 3320 -30 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 3280 0 0 0 {name=l170 lab=n1p}
C {lab_pin.sym} 3320 30 0 0 {name=l171 lab=scn1p}
C {lab_pin.sym} 3320 0 0 0 {name=l172 lab=vss}
T {senses n1p} 3360 -20 0 0 0.15 0.15 {}
C {nfet.sym} 3300 200 0 0 {name=Ncrn1p model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 3320 170 0 0 {name=l173 lab=vcmfbn1}
C {lab_pin.sym} 3280 200 0 0 {name=l174 lab=vcm}
C {lab_pin.sym} 3320 230 0 0 {name=l175 lab=scn1p}
C {lab_pin.sym} 3320 200 0 0 {name=l176 lab=vss}
C {nfet.sym} 3300 400 0 0 {name=Nctn1p model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 3320 370 0 0 {name=l177 lab=scn1p}
C {lab_pin.sym} 3280 400 0 0 {name=l178 lab=vbd}
C {lab_pin.sym} 3320 430 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 3320 400 0 0 {name=l180 lab=vss}
T {tail} 3360 380 0 0 0.15 0.15 {}
C {nfet.sym} 3600 0 0 0 {name=Ncsn1n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 3620 -30 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l182 lab=n1n}
C {lab_pin.sym} 3620 30 0 0 {name=l183 lab=scn1n}
C {lab_pin.sym} 3620 0 0 0 {name=l184 lab=vss}
T {senses n1n} 3660 -20 0 0 0.15 0.15 {}
C {nfet.sym} 3600 200 0 0 {name=Ncrn1n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 3620 170 0 0 {name=l185 lab=vcmfbn1}
C {lab_pin.sym} 3580 200 0 0 {name=l186 lab=vcm}
C {lab_pin.sym} 3620 230 0 0 {name=l187 lab=scn1n}
C {lab_pin.sym} 3620 200 0 0 {name=l188 lab=vss}
C {nfet.sym} 3600 400 0 0 {name=Nctn1n model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 3620 370 0 0 {name=l189 lab=scn1n}
C {lab_pin.sym} 3580 400 0 0 {name=l190 lab=vbd}
C {lab_pin.sym} 3620 430 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 3620 400 0 0 {name=l192 lab=vss}
C {pfet.sym} 3600 600 0 0 {name=Ncdn1 model=pmos_rvt l=80n nfin=14}
C {lab_pin.sym} 3620 570 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 3580 600 0 0 {name=l194 lab=vcmfbn1}
C {lab_pin.sym} 3620 630 0 0 {name=l195 lab=vcmfbn1}
C {lab_pin.sym} 3620 600 0 0 {name=l196 lab=vdd}
T {diode for the load currents} 3660 580 0 0 0.15 0.15 {}
C {nfet.sym} 3900 0 0 0 {name=Ncsn2p model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 3920 -30 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 3880 0 0 0 {name=l198 lab=n2p}
C {lab_pin.sym} 3920 30 0 0 {name=l199 lab=scn2p}
C {lab_pin.sym} 3920 0 0 0 {name=l200 lab=vss}
T {senses n2p} 3960 -20 0 0 0.15 0.15 {}
C {nfet.sym} 3900 200 0 0 {name=Ncrn2p model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 3920 170 0 0 {name=l201 lab=vcmfbn2}
C {lab_pin.sym} 3880 200 0 0 {name=l202 lab=vcm}
C {lab_pin.sym} 3920 230 0 0 {name=l203 lab=scn2p}
C {lab_pin.sym} 3920 200 0 0 {name=l204 lab=vss}
C {nfet.sym} 3900 400 0 0 {name=Nctn2p model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 3920 370 0 0 {name=l205 lab=scn2p}
C {lab_pin.sym} 3880 400 0 0 {name=l206 lab=vbd}
C {lab_pin.sym} 3920 430 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 3920 400 0 0 {name=l208 lab=vss}
T {tail} 3960 380 0 0 0.15 0.15 {}
C {nfet.sym} 4200 0 0 0 {name=Ncsn2n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 4220 -30 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 4180 0 0 0 {name=l210 lab=n2n}
C {lab_pin.sym} 4220 30 0 0 {name=l211 lab=scn2n}
C {lab_pin.sym} 4220 0 0 0 {name=l212 lab=vss}
T {senses n2n} 4260 -20 0 0 0.15 0.15 {}
C {nfet.sym} 4200 200 0 0 {name=Ncrn2n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 4220 170 0 0 {name=l213 lab=vcmfbn2}
C {lab_pin.sym} 4180 200 0 0 {name=l214 lab=vcm}
C {lab_pin.sym} 4220 230 0 0 {name=l215 lab=scn2n}
C {lab_pin.sym} 4220 200 0 0 {name=l216 lab=vss}
C {nfet.sym} 4200 400 0 0 {name=Nctn2n model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 4220 370 0 0 {name=l217 lab=scn2n}
C {lab_pin.sym} 4180 400 0 0 {name=l218 lab=vbd}
C {lab_pin.sym} 4220 430 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 4220 400 0 0 {name=l220 lab=vss}
C {pfet.sym} 4200 600 0 0 {name=Ncdn2 model=pmos_rvt l=80n nfin=27}
C {lab_pin.sym} 4220 570 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 4180 600 0 0 {name=l222 lab=vcmfbn2}
C {lab_pin.sym} 4220 630 0 0 {name=l223 lab=vcmfbn2}
C {lab_pin.sym} 4220 600 0 0 {name=l224 lab=vdd}
T {diode for the load currents} 4260 580 0 0 0.15 0.15 {}
C {nfet.sym} 4500 0 0 0 {name=Ncsoutp model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 4520 -30 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 4480 0 0 0 {name=l226 lab=outp}
C {lab_pin.sym} 4520 30 0 0 {name=l227 lab=scoutp}
C {lab_pin.sym} 4520 0 0 0 {name=l228 lab=vss}
T {senses outp} 4560 -20 0 0 0.15 0.15 {}
C {nfet.sym} 4500 200 0 0 {name=Ncroutp model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 4520 170 0 0 {name=l229 lab=vcmfbout}
C {lab_pin.sym} 4480 200 0 0 {name=l230 lab=vcm}
C {lab_pin.sym} 4520 230 0 0 {name=l231 lab=scoutp}
C {lab_pin.sym} 4520 200 0 0 {name=l232 lab=vss}
C {nfet.sym} 4500 400 0 0 {name=Nctoutp model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 4520 370 0 0 {name=l233 lab=scoutp}
C {lab_pin.sym} 4480 400 0 0 {name=l234 lab=vbd}
C {lab_pin.sym} 4520 430 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 4520 400 0 0 {name=l236 lab=vss}
T {tail} 4560 380 0 0 0.15 0.15 {}
C {nfet.sym} 4800 0 0 0 {name=Ncsoutn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 4820 -30 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 4780 0 0 0 {name=l238 lab=outn}
C {lab_pin.sym} 4820 30 0 0 {name=l239 lab=scoutn}
C {lab_pin.sym} 4820 0 0 0 {name=l240 lab=vss}
T {senses outn} 4860 -20 0 0 0.15 0.15 {}
C {nfet.sym} 4800 200 0 0 {name=Ncroutn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 4820 170 0 0 {name=l241 lab=vcmfbout}
C {lab_pin.sym} 4780 200 0 0 {name=l242 lab=vcm}
C {lab_pin.sym} 4820 230 0 0 {name=l243 lab=scoutn}
C {lab_pin.sym} 4820 200 0 0 {name=l244 lab=vss}
C {nfet.sym} 4800 400 0 0 {name=Nctoutn model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 4820 370 0 0 {name=l245 lab=scoutn}
C {lab_pin.sym} 4780 400 0 0 {name=l246 lab=vbd}
C {lab_pin.sym} 4820 430 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 4820 400 0 0 {name=l248 lab=vss}
C {pfet.sym} 4800 600 0 0 {name=Ncdout model=pmos_rvt l=80n nfin=28}
C {lab_pin.sym} 4820 570 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 4780 600 0 0 {name=l250 lab=vcmfbout}
C {lab_pin.sym} 4820 630 0 0 {name=l251 lab=vcmfbout}
C {lab_pin.sym} 4820 600 0 0 {name=l252 lab=vdd}
T {diode for the load currents} 4860 580 0 0 0.15 0.15 {}
C {pfet.sym} 5100 0 0 0 {name=Nmip model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5120 -30 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 5080 0 0 0 {name=l254 lab=mute}
C {lab_pin.sym} 5120 30 0 0 {name=l255 lab=muteb}
C {lab_pin.sym} 5120 0 0 0 {name=l256 lab=vdd}
T {mute inverter} 5160 -20 0 0 0.15 0.15 {}
C {nfet.sym} 5100 200 0 0 {name=Nmi model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5120 170 0 0 {name=l257 lab=muteb}
C {lab_pin.sym} 5080 200 0 0 {name=l258 lab=mute}
C {lab_pin.sym} 5120 230 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 5120 200 0 0 {name=l260 lab=vss}
C {pfet.sym} 5100 400 0 0 {name=Nm0p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5120 370 0 0 {name=l261 lab=vbd}
C {lab_pin.sym} 5080 400 0 0 {name=l262 lab=mute}
C {lab_pin.sym} 5120 430 0 0 {name=l263 lab=vb0}
C {lab_pin.sym} 5120 400 0 0 {name=l264 lab=vdd}
T {gm0 tail bias passes while unmuted} 5160 380 0 0 0.15 0.15 {}
C {nfet.sym} 5100 600 0 0 {name=Nm0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5120 570 0 0 {name=l265 lab=vbd}
C {lab_pin.sym} 5080 600 0 0 {name=l266 lab=muteb}
C {lab_pin.sym} 5120 630 0 0 {name=l267 lab=vb0}
C {lab_pin.sym} 5120 600 0 0 {name=l268 lab=vss}
C {nfet.sym} 5100 800 0 0 {name=Nm1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5120 770 0 0 {name=l269 lab=vb0}
C {lab_pin.sym} 5080 800 0 0 {name=l270 lab=mute}
C {lab_pin.sym} 5120 830 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 5120 800 0 0 {name=l272 lab=vss}
C {pfet.sym} 5400 400 0 0 {name=Nm2p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5420 370 0 0 {name=l273 lab=vbd}
C {lab_pin.sym} 5380 400 0 0 {name=l274 lab=muteb}
C {lab_pin.sym} 5420 430 0 0 {name=l275 lab=vbk}
C {lab_pin.sym} 5420 400 0 0 {name=l276 lab=vdd}
T {keeper bias passes while muted} 5460 380 0 0 0.15 0.15 {}
C {nfet.sym} 5400 600 0 0 {name=Nm2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5420 570 0 0 {name=l277 lab=vbd}
C {lab_pin.sym} 5380 600 0 0 {name=l278 lab=mute}
C {lab_pin.sym} 5420 630 0 0 {name=l279 lab=vbk}
C {lab_pin.sym} 5420 600 0 0 {name=l280 lab=vss}
C {nfet.sym} 5400 800 0 0 {name=Nm3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5420 770 0 0 {name=l281 lab=vbk}
C {lab_pin.sym} 5380 800 0 0 {name=l282 lab=muteb}
C {lab_pin.sym} 5420 830 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 5420 800 0 0 {name=l284 lab=vss}
C {nfet.sym} 5700 0 0 0 {name=Nkp model=nmos_lvt l=20n nfin=150}
C {lab_pin.sym} 5720 -30 0 0 {name=l285 lab=n1p}
C {lab_pin.sym} 5680 0 0 0 {name=l286 lab=vbk}
C {lab_pin.sym} 5720 30 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 5720 0 0 0 {name=l288 lab=vss}
T {keeps node 1 biased while muted} 5760 -20 0 0 0.15 0.15 {}
C {nfet.sym} 5700 200 0 0 {name=Nkn model=nmos_lvt l=20n nfin=150}
C {lab_pin.sym} 5720 170 0 0 {name=l289 lab=n1n}
C {lab_pin.sym} 5680 200 0 0 {name=l290 lab=vbk}
C {lab_pin.sym} 5720 230 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 5720 200 0 0 {name=l292 lab=vss}
C {capa.sym} 6000 0 0 0 {name=C1p value='0.5f*cscale'}
C {lab_pin.sym} 6000 -30 0 0 {name=l293 lab=n1p}
C {lab_pin.sym} 6000 30 0 0 {name=l294 lab=vss}
T {C1} 6040 -20 0 0 0.15 0.15 {}
C {capa.sym} 6000 200 0 0 {name=C1n value='0.5f*cscale'}
C {lab_pin.sym} 6000 170 0 0 {name=l295 lab=n1n}
C {lab_pin.sym} 6000 230 0 0 {name=l296 lab=vss}
C {capa.sym} 6000 400 0 0 {name=C2p value='18f*cscale'}
C {lab_pin.sym} 6000 370 0 0 {name=l297 lab=n2p}
C {lab_pin.sym} 6000 430 0 0 {name=l298 lab=vss}
T {C2} 6040 380 0 0 0.15 0.15 {}
C {capa.sym} 6000 600 0 0 {name=C2n value='18f*cscale'}
C {lab_pin.sym} 6000 570 0 0 {name=l299 lab=n2n}
C {lab_pin.sym} 6000 630 0 0 {name=l300 lab=vss}
C {capa.sym} 6000 800 0 0 {name=C3p value='46f*cscale'}
C {lab_pin.sym} 6000 770 0 0 {name=l301 lab=outp}
C {lab_pin.sym} 6000 830 0 0 {name=l302 lab=vss}
T {C3} 6040 780 0 0 0.15 0.15 {}
C {capa.sym} 6000 1000 0 0 {name=C3n value='46f*cscale'}
C {lab_pin.sym} 6000 970 0 0 {name=l303 lab=outn}
C {lab_pin.sym} 6000 1030 0 0 {name=l304 lab=vss}
T {INPUT STAGE} 0 -200 0 0 0.3 0.3 {}
T {GYRATOR} 300 -200 0 0 0.3 0.3 {}
T {LOADS} 1500 -200 0 0 0.3 0.3 {}
T {C2 LOSS} 2100 -200 0 0 0.3 0.3 {}
T {LOAD CURRENTS} 2400 -200 0 0 0.3 0.3 {}
T {COMMON-MODE FEEDBACK} 3300 -200 0 0 0.3 0.3 {}
T {MUTE} 5100 -200 0 0 0.3 0.3 {}
T {LADDER CAPACITORS} 6000 -200 0 0 0.3 0.3 {}
T {WIRE LOADS} 6300 -200 0 0 0.3 0.3 {}
T {Bias ports
vbd is the gate of the diode-connected nmos_lvt l=20n nfin=10 in bias (24.6 uA at dcode 12, tt).
It gates every nmos_lvt l=20n tail here except those of gm3, so a tail of n fins carries about
n/10 of that current: gm0 (through the mute pass gates), gm1a, gm1b, gm2a, gm2b, xc, the CMFB tails
and, while muted, the node 1 keepers.
vbg is the gate of the diode-connected nmos_lvt l=20n nfin=10 in bias that carries the vbd current
times (16 + gcode)/20. It gates only the four gm3 tails (Ngm3stp, Ngm3stn, Ngm3ltp, Ngm3ltn).} 6000 -300 0 0 0.15 0.15 {}
T {Nodes at tt, dcode 12, gcode 4 (capacitance per side)
node 1: C1 0.5 fF + devices 11.3 fF + wire 0.15 fF = 12 fF, drain conductance 0.54 mS + gm3s 0.62 mS
node 2: C2 18 fF + devices 10.3 fF + wire 0.15 fF = 28.5 fF, drain conductance 0.28 mS - xc 0.18 mS
node 3: C3 46 fF + devices 9.0 fF + wire 1 fF + next-stage inputs, drain conductance 0.23 mS + gm3l 0.83 mS
The drain conductance is mostly the load PMOS, which sit at only 0.2 V Vsd. They are long rvt devices
at low current density to keep it down, and their capacitance is the bulk of node 1.
Each pair is degenerated so that its tail carries at least twice its peak current at 300 mVppd.} 6000 1300 0 0 0.15 0.15 {}
C {capa.sym} 6300 0 0 0 {name=Cw_inp value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6300 -30 0 0 {name=l305 lab=inp}
C {lab_pin.sym} 6300 30 0 0 {name=l306 lab=vss}
C {capa.sym} 6300 200 0 0 {name=Cw_inn value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6300 170 0 0 {name=l307 lab=inn}
C {lab_pin.sym} 6300 230 0 0 {name=l308 lab=vss}
C {capa.sym} 6300 400 0 0 {name=Cw_outp value='1f*cscale*wire_scale'}
C {lab_pin.sym} 6300 370 0 0 {name=l309 lab=outp}
C {lab_pin.sym} 6300 430 0 0 {name=l310 lab=vss}
C {capa.sym} 6300 600 0 0 {name=Cw_outn value='1f*cscale*wire_scale'}
C {lab_pin.sym} 6300 570 0 0 {name=l311 lab=outn}
C {lab_pin.sym} 6300 630 0 0 {name=l312 lab=vss}
C {capa.sym} 6300 800 0 0 {name=Cw_vcm value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6300 770 0 0 {name=l313 lab=vcm}
C {lab_pin.sym} 6300 830 0 0 {name=l314 lab=vss}
C {capa.sym} 6300 1000 0 0 {name=Cw_mute value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6300 970 0 0 {name=l315 lab=mute}
C {lab_pin.sym} 6300 1030 0 0 {name=l316 lab=vss}
C {capa.sym} 6300 1200 0 0 {name=Cw_vbd value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6300 1170 0 0 {name=l317 lab=vbd}
C {lab_pin.sym} 6300 1230 0 0 {name=l318 lab=vss}
C {capa.sym} 6300 1400 0 0 {name=Cw_vbg value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6300 1370 0 0 {name=l319 lab=vbg}
C {lab_pin.sym} 6300 1430 0 0 {name=l320 lab=vss}
C {capa.sym} 6600 0 0 0 {name=Cw_vdd value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6600 -30 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 6600 30 0 0 {name=l322 lab=vss}
C {capa.sym} 6600 200 0 0 {name=Cw_sgm0p value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6600 170 0 0 {name=l323 lab=sgm0p}
C {lab_pin.sym} 6600 230 0 0 {name=l324 lab=vss}
C {capa.sym} 6600 400 0 0 {name=Cw_sgm0n value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6600 370 0 0 {name=l325 lab=sgm0n}
C {lab_pin.sym} 6600 430 0 0 {name=l326 lab=vss}
C {capa.sym} 6600 600 0 0 {name=Cw_sgm1ap value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6600 570 0 0 {name=l327 lab=sgm1ap}
C {lab_pin.sym} 6600 630 0 0 {name=l328 lab=vss}
C {capa.sym} 6600 800 0 0 {name=Cw_sgm1an value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6600 770 0 0 {name=l329 lab=sgm1an}
C {lab_pin.sym} 6600 830 0 0 {name=l330 lab=vss}
C {capa.sym} 6600 1000 0 0 {name=Cw_sgm1bp value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6600 970 0 0 {name=l331 lab=sgm1bp}
C {lab_pin.sym} 6600 1030 0 0 {name=l332 lab=vss}
C {capa.sym} 6600 1200 0 0 {name=Cw_sgm1bn value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6600 1170 0 0 {name=l333 lab=sgm1bn}
C {lab_pin.sym} 6600 1230 0 0 {name=l334 lab=vss}
C {capa.sym} 6600 1400 0 0 {name=Cw_sgm2ap value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6600 1370 0 0 {name=l335 lab=sgm2ap}
C {lab_pin.sym} 6600 1430 0 0 {name=l336 lab=vss}
C {capa.sym} 6900 0 0 0 {name=Cw_sgm2an value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6900 -30 0 0 {name=l337 lab=sgm2an}
C {lab_pin.sym} 6900 30 0 0 {name=l338 lab=vss}
C {capa.sym} 6900 200 0 0 {name=Cw_sgm2bp value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6900 170 0 0 {name=l339 lab=sgm2bp}
C {lab_pin.sym} 6900 230 0 0 {name=l340 lab=vss}
C {capa.sym} 6900 400 0 0 {name=Cw_sgm2bn value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6900 370 0 0 {name=l341 lab=sgm2bn}
C {lab_pin.sym} 6900 430 0 0 {name=l342 lab=vss}
C {capa.sym} 6900 600 0 0 {name=Cw_sgm3sp value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6900 570 0 0 {name=l343 lab=sgm3sp}
C {lab_pin.sym} 6900 630 0 0 {name=l344 lab=vss}
C {capa.sym} 6900 800 0 0 {name=Cw_sgm3sn value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6900 770 0 0 {name=l345 lab=sgm3sn}
C {lab_pin.sym} 6900 830 0 0 {name=l346 lab=vss}
C {capa.sym} 6900 1000 0 0 {name=Cw_sgm3lp value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6900 970 0 0 {name=l347 lab=sgm3lp}
C {lab_pin.sym} 6900 1030 0 0 {name=l348 lab=vss}
C {capa.sym} 6900 1200 0 0 {name=Cw_sgm3ln value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6900 1170 0 0 {name=l349 lab=sgm3ln}
C {lab_pin.sym} 6900 1230 0 0 {name=l350 lab=vss}
C {capa.sym} 6900 1400 0 0 {name=Cw_sxcp value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 6900 1370 0 0 {name=l351 lab=sxcp}
C {lab_pin.sym} 6900 1430 0 0 {name=l352 lab=vss}
C {capa.sym} 7200 0 0 0 {name=Cw_sxcn value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 7200 -30 0 0 {name=l353 lab=sxcn}
C {lab_pin.sym} 7200 30 0 0 {name=l354 lab=vss}
C {capa.sym} 7200 200 0 0 {name=Cw_scn1p value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 7200 170 0 0 {name=l355 lab=scn1p}
C {lab_pin.sym} 7200 230 0 0 {name=l356 lab=vss}
C {capa.sym} 7200 400 0 0 {name=Cw_scn1n value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 7200 370 0 0 {name=l357 lab=scn1n}
C {lab_pin.sym} 7200 430 0 0 {name=l358 lab=vss}
C {capa.sym} 7200 600 0 0 {name=Cw_vcmfbn1 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 7200 570 0 0 {name=l359 lab=vcmfbn1}
C {lab_pin.sym} 7200 630 0 0 {name=l360 lab=vss}
C {capa.sym} 7200 800 0 0 {name=Cw_scn2p value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 7200 770 0 0 {name=l361 lab=scn2p}
C {lab_pin.sym} 7200 830 0 0 {name=l362 lab=vss}
C {capa.sym} 7200 1000 0 0 {name=Cw_scn2n value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 7200 970 0 0 {name=l363 lab=scn2n}
C {lab_pin.sym} 7200 1030 0 0 {name=l364 lab=vss}
C {capa.sym} 7200 1200 0 0 {name=Cw_vcmfbn2 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 7200 1170 0 0 {name=l365 lab=vcmfbn2}
C {lab_pin.sym} 7200 1230 0 0 {name=l366 lab=vss}
C {capa.sym} 7200 1400 0 0 {name=Cw_scoutp value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 7200 1370 0 0 {name=l367 lab=scoutp}
C {lab_pin.sym} 7200 1430 0 0 {name=l368 lab=vss}
C {capa.sym} 7500 0 0 0 {name=Cw_scoutn value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 7500 -30 0 0 {name=l369 lab=scoutn}
C {lab_pin.sym} 7500 30 0 0 {name=l370 lab=vss}
C {capa.sym} 7500 200 0 0 {name=Cw_vcmfbout value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 7500 170 0 0 {name=l371 lab=vcmfbout}
C {lab_pin.sym} 7500 230 0 0 {name=l372 lab=vss}
C {capa.sym} 7500 400 0 0 {name=Cw_muteb value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 7500 370 0 0 {name=l373 lab=muteb}
C {lab_pin.sym} 7500 430 0 0 {name=l374 lab=vss}
C {capa.sym} 7500 600 0 0 {name=Cw_vb0 value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 7500 570 0 0 {name=l375 lab=vb0}
C {lab_pin.sym} 7500 630 0 0 {name=l376 lab=vss}
C {capa.sym} 7500 800 0 0 {name=Cw_vbk value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 7500 770 0 0 {name=l377 lab=vbk}
C {lab_pin.sym} 7500 830 0 0 {name=l378 lab=vss}
C {capa.sym} 7500 1000 0 0 {name=Cw_n1p value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 7500 970 0 0 {name=l379 lab=n1p}
C {lab_pin.sym} 7500 1030 0 0 {name=l380 lab=vss}
C {capa.sym} 7500 1200 0 0 {name=Cw_n1n value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 7500 1170 0 0 {name=l381 lab=n1n}
C {lab_pin.sym} 7500 1230 0 0 {name=l382 lab=vss}
C {capa.sym} 7500 1400 0 0 {name=Cw_n2p value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 7500 1370 0 0 {name=l383 lab=n2p}
C {lab_pin.sym} 7500 1430 0 0 {name=l384 lab=vss}
C {capa.sym} 7800 0 0 0 {name=Cw_n2n value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 7800 -30 0 0 {name=l385 lab=n2n}
C {lab_pin.sym} 7800 30 0 0 {name=l386 lab=vss}
