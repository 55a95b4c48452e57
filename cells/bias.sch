v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=dcode4}
C {iopin.sym} 100 -400 0 0 {name=p2 lab=dcode3}
C {iopin.sym} 200 -400 0 0 {name=p3 lab=dcode2}
C {iopin.sym} 300 -400 0 0 {name=p4 lab=dcode1}
C {iopin.sym} 400 -400 0 0 {name=p5 lab=dcode0}
C {iopin.sym} 500 -400 0 0 {name=p6 lab=gcode2}
C {iopin.sym} 600 -400 0 0 {name=p7 lab=gcode1}
C {iopin.sym} 700 -400 0 0 {name=p8 lab=gcode0}
C {iopin.sym} 800 -400 0 0 {name=p9 lab=vbd}
C {iopin.sym} 900 -400 0 0 {name=p10 lab=vbg}
C {iopin.sym} 1000 -400 0 0 {name=p11 lab=vbf}
C {iopin.sym} 1100 -400 0 0 {name=p12 lab=vdd}
C {iopin.sym} 1200 -400 0 0 {name=p13 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Nr1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {10 uA reference diode} 60 -20 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=Nr2 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vrs}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {8 times Nr1} 60 180 0 0 0.15 0.15 {}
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
C {nfet.sym} 600 400 0 0 {name=Nst2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 370 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 580 400 0 0 {name=l26 lab=vst}
C {lab_pin.sym} 620 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l28 lab=vss}
T {pulls vbp low from the zero-current state} 660 380 0 0 0.15 0.15 {}
C {pfet.sym} 900 0 0 0 {name=Nfp model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 920 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 920 30 0 0 {name=l31 lab=vbf}
C {lab_pin.sym} 920 0 0 0 {name=l32 lab=vdd}
T {20 uA} 960 -20 0 0 0.15 0.15 {}
C {nfet.sym} 900 200 0 0 {name=Nfd model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 170 0 0 {name=l33 lab=vbf}
C {lab_pin.sym} 880 200 0 0 {name=l34 lab=vbf}
C {lab_pin.sym} 920 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l36 lab=vss}
T {vbf diode} 960 180 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=Nqn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l37 lab=vbq}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 1220 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l40 lab=vss}
T {5 uA} 1260 -20 0 0 0.15 0.15 {}
C {pfet.sym} 1200 200 0 0 {name=Nqp model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1220 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=vbq}
C {lab_pin.sym} 1220 230 0 0 {name=l43 lab=vbq}
C {lab_pin.sym} 1220 200 0 0 {name=l44 lab=vdd}
T {0.31 uA a fin for the DAC} 1260 180 0 0 0.15 0.15 {}
C {pfet.sym} 1500 0 0 0 {name=Ndf model=pmos_lvt l=20n nfin=37}
C {lab_pin.sym} 1520 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l46 lab=vbq}
C {lab_pin.sym} 1520 30 0 0 {name=l47 lab=vbd}
C {lab_pin.sym} 1520 0 0 0 {name=l48 lab=vdd}
T {fixed part, 0.6 of nominal} 1560 -20 0 0 0.15 0.15 {}
C {pfet.sym} 1800 0 0 0 {name=Nd0p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l50 lab=vbq}
C {lab_pin.sym} 1820 30 0 0 {name=l51 lab=vdac0}
C {lab_pin.sym} 1820 0 0 0 {name=l52 lab=vdd}
T {dcode0} 1860 -20 0 0 0.15 0.15 {}
C {nfet.sym} 1800 200 0 0 {name=Nd0s model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 170 0 0 {name=l53 lab=vdac0}
C {lab_pin.sym} 1780 200 0 0 {name=l54 lab=dcode0}
C {lab_pin.sym} 1820 230 0 0 {name=l55 lab=vbd}
C {lab_pin.sym} 1820 200 0 0 {name=l56 lab=vss}
C {pfet.sym} 2100 0 0 0 {name=Nd1p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 -30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l58 lab=vbq}
C {lab_pin.sym} 2120 30 0 0 {name=l59 lab=vdac1}
C {lab_pin.sym} 2120 0 0 0 {name=l60 lab=vdd}
T {dcode1} 2160 -20 0 0 0.15 0.15 {}
C {nfet.sym} 2100 200 0 0 {name=Nd1s model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=vdac1}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=dcode1}
C {lab_pin.sym} 2120 230 0 0 {name=l63 lab=vbd}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=vss}
C {pfet.sym} 2400 0 0 0 {name=Nd2p model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2420 -30 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l66 lab=vbq}
C {lab_pin.sym} 2420 30 0 0 {name=l67 lab=vdac2}
C {lab_pin.sym} 2420 0 0 0 {name=l68 lab=vdd}
T {dcode2} 2460 -20 0 0 0.15 0.15 {}
C {nfet.sym} 2400 200 0 0 {name=Nd2s model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 170 0 0 {name=l69 lab=vdac2}
C {lab_pin.sym} 2380 200 0 0 {name=l70 lab=dcode2}
C {lab_pin.sym} 2420 230 0 0 {name=l71 lab=vbd}
C {lab_pin.sym} 2420 200 0 0 {name=l72 lab=vss}
C {pfet.sym} 2700 0 0 0 {name=Nd3p model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2720 -30 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l74 lab=vbq}
C {lab_pin.sym} 2720 30 0 0 {name=l75 lab=vdac3}
C {lab_pin.sym} 2720 0 0 0 {name=l76 lab=vdd}
T {dcode3} 2760 -20 0 0 0.15 0.15 {}
C {nfet.sym} 2700 200 0 0 {name=Nd3s model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2720 170 0 0 {name=l77 lab=vdac3}
C {lab_pin.sym} 2680 200 0 0 {name=l78 lab=dcode3}
C {lab_pin.sym} 2720 230 0 0 {name=l79 lab=vbd}
C {lab_pin.sym} 2720 200 0 0 {name=l80 lab=vss}
C {pfet.sym} 3000 0 0 0 {name=Nd4p model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 3020 -30 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l82 lab=vbq}
C {lab_pin.sym} 3020 30 0 0 {name=l83 lab=vdac4}
C {lab_pin.sym} 3020 0 0 0 {name=l84 lab=vdd}
T {dcode4} 3060 -20 0 0 0.15 0.15 {}
C {nfet.sym} 3000 200 0 0 {name=Nd4s model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3020 170 0 0 {name=l85 lab=vdac4}
C {lab_pin.sym} 2980 200 0 0 {name=l86 lab=dcode4}
C {lab_pin.sym} 3020 230 0 0 {name=l87 lab=vbd}
C {lab_pin.sym} 3020 200 0 0 {name=l88 lab=vss}
C {nfet.sym} 3300 0 0 0 {name=Ndd model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 3320 -30 0 0 {name=l89 lab=vbd}
C {lab_pin.sym} 3280 0 0 0 {name=l90 lab=vbd}
C {lab_pin.sym} 3320 30 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 3320 0 0 0 {name=l92 lab=vss}
T {vbd diode, 19.4 uA at nominal} 3360 -20 0 0 0.15 0.15 {}
C {nfet.sym} 3600 0 0 0 {name=Ngn model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 3620 -30 0 0 {name=l93 lab=vbgq}
C {lab_pin.sym} 3580 0 0 0 {name=l94 lab=vbd}
C {lab_pin.sym} 3620 30 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 3620 0 0 0 {name=l96 lab=vss}
T {copy of the vbd current} 3660 -20 0 0 0.15 0.15 {}
C {pfet.sym} 3600 200 0 0 {name=Ngq model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 3620 170 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 3580 200 0 0 {name=l98 lab=vbgq}
C {lab_pin.sym} 3620 230 0 0 {name=l99 lab=vbgq}
C {lab_pin.sym} 3620 200 0 0 {name=l100 lab=vdd}
T {20 units} 3660 180 0 0 0.15 0.15 {}
C {pfet.sym} 3900 0 0 0 {name=Ngf model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 3920 -30 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 3880 0 0 0 {name=l102 lab=vbgq}
C {lab_pin.sym} 3920 30 0 0 {name=l103 lab=vbg}
C {lab_pin.sym} 3920 0 0 0 {name=l104 lab=vdd}
T {fixed part, 0.8} 3960 -20 0 0 0.15 0.15 {}
C {pfet.sym} 4200 0 0 0 {name=Ng0p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4220 -30 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 4180 0 0 0 {name=l106 lab=vbgq}
C {lab_pin.sym} 4220 30 0 0 {name=l107 lab=vgdac0}
C {lab_pin.sym} 4220 0 0 0 {name=l108 lab=vdd}
T {gcode0, 0.05 a step} 4260 -20 0 0 0.15 0.15 {}
C {nfet.sym} 4200 200 0 0 {name=Ng0s model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4220 170 0 0 {name=l109 lab=vgdac0}
C {lab_pin.sym} 4180 200 0 0 {name=l110 lab=gcode0}
C {lab_pin.sym} 4220 230 0 0 {name=l111 lab=vbg}
C {lab_pin.sym} 4220 200 0 0 {name=l112 lab=vss}
C {pfet.sym} 4500 0 0 0 {name=Ng1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4520 -30 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 4480 0 0 0 {name=l114 lab=vbgq}
C {lab_pin.sym} 4520 30 0 0 {name=l115 lab=vgdac1}
C {lab_pin.sym} 4520 0 0 0 {name=l116 lab=vdd}
T {gcode1, 0.05 a step} 4560 -20 0 0 0.15 0.15 {}
C {nfet.sym} 4500 200 0 0 {name=Ng1s model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4520 170 0 0 {name=l117 lab=vgdac1}
C {lab_pin.sym} 4480 200 0 0 {name=l118 lab=gcode1}
C {lab_pin.sym} 4520 230 0 0 {name=l119 lab=vbg}
C {lab_pin.sym} 4520 200 0 0 {name=l120 lab=vss}
C {pfet.sym} 4800 0 0 0 {name=Ng2p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 4820 -30 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 4780 0 0 0 {name=l122 lab=vbgq}
C {lab_pin.sym} 4820 30 0 0 {name=l123 lab=vgdac2}
C {lab_pin.sym} 4820 0 0 0 {name=l124 lab=vdd}
T {gcode2, 0.05 a step} 4860 -20 0 0 0.15 0.15 {}
C {nfet.sym} 4800 200 0 0 {name=Ng2s model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4820 170 0 0 {name=l125 lab=vgdac2}
C {lab_pin.sym} 4780 200 0 0 {name=l126 lab=gcode2}
C {lab_pin.sym} 4820 230 0 0 {name=l127 lab=vbg}
C {lab_pin.sym} 4820 200 0 0 {name=l128 lab=vss}
C {nfet.sym} 5100 0 0 0 {name=Ngd model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 5120 -30 0 0 {name=l129 lab=vbg}
C {lab_pin.sym} 5080 0 0 0 {name=l130 lab=vbg}
C {lab_pin.sym} 5120 30 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 5120 0 0 0 {name=l132 lab=vss}
T {vbg diode} 5160 -20 0 0 0.15 0.15 {}
T {CONSTANT-GM REFERENCE} 0 -200 0 0 0.3 0.3 {}
T {START-UP} 600 -200 0 0 0.3 0.3 {}
T {VBF} 900 -200 0 0 0.3 0.3 {}
T {DCODE DAC AND VBD} 1200 -200 0 0 0.3 0.3 {}
T {GCODE DAC AND VBG} 3600 -200 0 0 0.3 0.3 {}
T {WIRE LOADS} 5400 -200 0 0 0.3 0.3 {}
T {The vbd diode carries 0.625 uA x (18.5 + dcode) by design, 0.6 + dcode/31 of nominal.
In simulation at tt it carries 15.3, 24.6 and 38.2 uA at dcode 0, 12 and 31, because the DAC drains sit above
the reference diode. The vbg diode carries the vbd current times (16 + gcode)/20, so gcode 4 is nominal and a
step is 5 %. vbf is 20 uA in Nfd, fixed over the codes.} 0 900 0 0 0.15 0.15 {}
C {capa.sym} 5400 0 0 0 {name=Cw_dcode4 value='0.15f*cscale'}
C {lab_pin.sym} 5400 -30 0 0 {name=l133 lab=dcode4}
C {lab_pin.sym} 5400 30 0 0 {name=l134 lab=vss}
C {capa.sym} 5400 200 0 0 {name=Cw_dcode3 value='0.15f*cscale'}
C {lab_pin.sym} 5400 170 0 0 {name=l135 lab=dcode3}
C {lab_pin.sym} 5400 230 0 0 {name=l136 lab=vss}
C {capa.sym} 5400 400 0 0 {name=Cw_dcode2 value='0.15f*cscale'}
C {lab_pin.sym} 5400 370 0 0 {name=l137 lab=dcode2}
C {lab_pin.sym} 5400 430 0 0 {name=l138 lab=vss}
C {capa.sym} 5400 600 0 0 {name=Cw_dcode1 value='0.15f*cscale'}
C {lab_pin.sym} 5400 570 0 0 {name=l139 lab=dcode1}
C {lab_pin.sym} 5400 630 0 0 {name=l140 lab=vss}
C {capa.sym} 5400 800 0 0 {name=Cw_dcode0 value='0.15f*cscale'}
C {lab_pin.sym} 5400 770 0 0 {name=l141 lab=dcode0}
C {lab_pin.sym} 5400 830 0 0 {name=l142 lab=vss}
C {capa.sym} 5400 1000 0 0 {name=Cw_gcode2 value='0.15f*cscale'}
C {lab_pin.sym} 5400 970 0 0 {name=l143 lab=gcode2}
C {lab_pin.sym} 5400 1030 0 0 {name=l144 lab=vss}
C {capa.sym} 5400 1200 0 0 {name=Cw_gcode1 value='0.15f*cscale'}
C {lab_pin.sym} 5400 1170 0 0 {name=l145 lab=gcode1}
C {lab_pin.sym} 5400 1230 0 0 {name=l146 lab=vss}
C {capa.sym} 5400 1400 0 0 {name=Cw_gcode0 value='0.15f*cscale'}
C {lab_pin.sym} 5400 1370 0 0 {name=l147 lab=gcode0}
C {lab_pin.sym} 5400 1430 0 0 {name=l148 lab=vss}
C {capa.sym} 5700 0 0 0 {name=Cw_vbd value='1f*cscale'}
C {lab_pin.sym} 5700 -30 0 0 {name=l149 lab=vbd}
C {lab_pin.sym} 5700 30 0 0 {name=l150 lab=vss}
C {capa.sym} 5700 200 0 0 {name=Cw_vbg value='1f*cscale'}
C {lab_pin.sym} 5700 170 0 0 {name=l151 lab=vbg}
C {lab_pin.sym} 5700 230 0 0 {name=l152 lab=vss}
C {capa.sym} 5700 400 0 0 {name=Cw_vbf value='1f*cscale'}
C {lab_pin.sym} 5700 370 0 0 {name=l153 lab=vbf}
C {lab_pin.sym} 5700 430 0 0 {name=l154 lab=vss}
C {capa.sym} 5700 600 0 0 {name=Cw_vdd value='0.15f*cscale'}
C {lab_pin.sym} 5700 570 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 5700 630 0 0 {name=l156 lab=vss}
C {capa.sym} 5700 800 0 0 {name=Cw_vbn value='0.15f*cscale'}
C {lab_pin.sym} 5700 770 0 0 {name=l157 lab=vbn}
C {lab_pin.sym} 5700 830 0 0 {name=l158 lab=vss}
C {capa.sym} 5700 1000 0 0 {name=Cw_vbp value='0.15f*cscale'}
C {lab_pin.sym} 5700 970 0 0 {name=l159 lab=vbp}
C {lab_pin.sym} 5700 1030 0 0 {name=l160 lab=vss}
C {capa.sym} 5700 1200 0 0 {name=Cw_vrs value='0.15f*cscale'}
C {lab_pin.sym} 5700 1170 0 0 {name=l161 lab=vrs}
C {lab_pin.sym} 5700 1230 0 0 {name=l162 lab=vss}
C {capa.sym} 5700 1400 0 0 {name=Cw_vst value='0.15f*cscale'}
C {lab_pin.sym} 5700 1370 0 0 {name=l163 lab=vst}
C {lab_pin.sym} 5700 1430 0 0 {name=l164 lab=vss}
C {capa.sym} 6000 0 0 0 {name=Cw_vdac0 value='0.15f*cscale'}
C {lab_pin.sym} 6000 -30 0 0 {name=l165 lab=vdac0}
C {lab_pin.sym} 6000 30 0 0 {name=l166 lab=vss}
C {capa.sym} 6000 200 0 0 {name=Cw_vdac1 value='0.15f*cscale'}
C {lab_pin.sym} 6000 170 0 0 {name=l167 lab=vdac1}
C {lab_pin.sym} 6000 230 0 0 {name=l168 lab=vss}
C {capa.sym} 6000 400 0 0 {name=Cw_vdac2 value='0.15f*cscale'}
C {lab_pin.sym} 6000 370 0 0 {name=l169 lab=vdac2}
C {lab_pin.sym} 6000 430 0 0 {name=l170 lab=vss}
C {capa.sym} 6000 600 0 0 {name=Cw_vdac3 value='0.15f*cscale'}
C {lab_pin.sym} 6000 570 0 0 {name=l171 lab=vdac3}
C {lab_pin.sym} 6000 630 0 0 {name=l172 lab=vss}
C {capa.sym} 6000 800 0 0 {name=Cw_vdac4 value='0.15f*cscale'}
C {lab_pin.sym} 6000 770 0 0 {name=l173 lab=vdac4}
C {lab_pin.sym} 6000 830 0 0 {name=l174 lab=vss}
C {capa.sym} 6000 1000 0 0 {name=Cw_vbq value='0.15f*cscale'}
C {lab_pin.sym} 6000 970 0 0 {name=l175 lab=vbq}
C {lab_pin.sym} 6000 1030 0 0 {name=l176 lab=vss}
C {capa.sym} 6000 1200 0 0 {name=Cw_vgdac0 value='0.15f*cscale'}
C {lab_pin.sym} 6000 1170 0 0 {name=l177 lab=vgdac0}
C {lab_pin.sym} 6000 1230 0 0 {name=l178 lab=vss}
C {capa.sym} 6000 1400 0 0 {name=Cw_vgdac1 value='0.15f*cscale'}
C {lab_pin.sym} 6000 1370 0 0 {name=l179 lab=vgdac1}
C {lab_pin.sym} 6000 1430 0 0 {name=l180 lab=vss}
C {capa.sym} 6300 0 0 0 {name=Cw_vgdac2 value='0.15f*cscale'}
C {lab_pin.sym} 6300 -30 0 0 {name=l181 lab=vgdac2}
C {lab_pin.sym} 6300 30 0 0 {name=l182 lab=vss}
C {capa.sym} 6300 200 0 0 {name=Cw_vbgq value='0.15f*cscale'}
C {lab_pin.sym} 6300 170 0 0 {name=l183 lab=vbgq}
C {lab_pin.sym} 6300 230 0 0 {name=l184 lab=vss}
