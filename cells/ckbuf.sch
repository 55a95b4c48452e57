v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=ckp}
C {iopin.sym} -400 100 0 0 {name=p2 lab=ckn}
C {iopin.sym} -400 200 0 0 {name=p3 lab=ck0}
C {iopin.sym} -400 300 0 0 {name=p4 lab=ck180}
C {iopin.sym} -400 400 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 500 0 0 {name=p6 lab=vss}
T {INPUT INVERTERS} 0 -160 0 0 0.15 0.15 {}
C {pfet.sym} 100 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 30 0 0 {name=l2 lab=ca}
C {lab_pin.sym} 80 0 0 0 {name=l3 lab=ckp}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vdd}
C {nfet.sym} 100 200 0 0 {name=N2 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 120 170 0 0 {name=l5 lab=ca}
C {lab_pin.sym} 120 230 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 80 200 0 0 {name=l7 lab=ckp}
C {lab_pin.sym} 120 200 0 0 {name=l8 lab=vss}
C {pfet.sym} 700 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 720 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 720 30 0 0 {name=l10 lab=cb}
C {lab_pin.sym} 680 0 0 0 {name=l11 lab=ckn}
C {lab_pin.sym} 720 0 0 0 {name=l12 lab=vdd}
C {nfet.sym} 700 200 0 0 {name=N4 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 720 170 0 0 {name=l13 lab=cb}
C {lab_pin.sym} 720 230 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 680 200 0 0 {name=l15 lab=ckn}
C {lab_pin.sym} 720 200 0 0 {name=l16 lab=vss}
T {CROSS-COUPLING} 300 -160 0 0 0.15 0.15 {}
C {pfet.sym} 350 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 370 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 370 30 0 0 {name=l18 lab=cb}
C {lab_pin.sym} 330 0 0 0 {name=l19 lab=ca}
C {lab_pin.sym} 370 0 0 0 {name=l20 lab=vdd}
T {weak against the input inverters: halves a skew between ckp and ckn} 390 10 0 0 0.15 0.15 {}
C {nfet.sym} 350 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 370 170 0 0 {name=l21 lab=cb}
C {lab_pin.sym} 370 230 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 330 200 0 0 {name=l23 lab=ca}
C {lab_pin.sym} 370 200 0 0 {name=l24 lab=vss}
C {pfet.sym} 500 0 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 520 30 0 0 {name=l26 lab=ca}
C {lab_pin.sym} 480 0 0 0 {name=l27 lab=cb}
C {lab_pin.sym} 520 0 0 0 {name=l28 lab=vdd}
C {nfet.sym} 500 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 170 0 0 {name=l29 lab=ca}
C {lab_pin.sym} 520 230 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 480 200 0 0 {name=l31 lab=cb}
C {lab_pin.sym} 520 200 0 0 {name=l32 lab=vss}
T {DRIVERS} 0 340 0 0 0.15 0.15 {}
C {pfet.sym} 100 400 0 0 {name=N9 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 120 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 120 430 0 0 {name=l34 lab=ck0}
C {lab_pin.sym} 80 400 0 0 {name=l35 lab=ca}
C {lab_pin.sym} 120 400 0 0 {name=l36 lab=vdd}
T {drives two slicers, the deserialiser and 3 fF} 140 410 0 0 0.15 0.15 {}
C {nfet.sym} 100 600 0 0 {name=N10 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 120 570 0 0 {name=l37 lab=ck0}
C {lab_pin.sym} 120 630 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 80 600 0 0 {name=l39 lab=ca}
C {lab_pin.sym} 120 600 0 0 {name=l40 lab=vss}
C {pfet.sym} 700 400 0 0 {name=N11 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 720 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 720 430 0 0 {name=l42 lab=ck180}
C {lab_pin.sym} 680 400 0 0 {name=l43 lab=cb}
C {lab_pin.sym} 720 400 0 0 {name=l44 lab=vdd}
C {nfet.sym} 700 600 0 0 {name=N12 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 720 570 0 0 {name=l45 lab=ck180}
C {lab_pin.sym} 720 630 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 680 600 0 0 {name=l47 lab=cb}
C {lab_pin.sym} 720 600 0 0 {name=l48 lab=vss}
C {pfet.sym} 350 400 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 370 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 370 430 0 0 {name=l50 lab=ck180}
C {lab_pin.sym} 330 400 0 0 {name=l51 lab=ck0}
C {lab_pin.sym} 370 400 0 0 {name=l52 lab=vdd}
T {output cross-coupling} 390 410 0 0 0.15 0.15 {}
C {nfet.sym} 350 600 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 370 570 0 0 {name=l53 lab=ck180}
C {lab_pin.sym} 370 630 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 330 600 0 0 {name=l55 lab=ck0}
C {lab_pin.sym} 370 600 0 0 {name=l56 lab=vss}
C {pfet.sym} 500 400 0 0 {name=N19 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 520 430 0 0 {name=l58 lab=ck0}
C {lab_pin.sym} 480 400 0 0 {name=l59 lab=ck180}
C {lab_pin.sym} 520 400 0 0 {name=l60 lab=vdd}
C {nfet.sym} 500 600 0 0 {name=N20 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 570 0 0 {name=l61 lab=ck0}
C {lab_pin.sym} 520 630 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 480 600 0 0 {name=l63 lab=ck180}
C {lab_pin.sym} 520 600 0 0 {name=l64 lab=vss}
T {DUMMY SLICER CLOCK LOAD ON CK180} 1000 340 0 0 0.15 0.15 {}
C {nfet.sym} 1100 400 0 0 {name=N13 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1120 370 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1120 430 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1080 400 0 0 {name=l67 lab=ck180}
C {lab_pin.sym} 1120 400 0 0 {name=l68 lab=vss}
T {tail gate of the slicer that ck180 lacks (ck0 clocks two)} 1140 410 0 0 0.15 0.15 {}
C {pfet.sym} 1100 600 0 0 {name=N14 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1120 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1120 630 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1080 600 0 0 {name=l71 lab=ck180}
C {lab_pin.sym} 1120 600 0 0 {name=l72 lab=vdd}
T {reset gates} 1140 610 0 0 0.15 0.15 {}
C {pfet.sym} 1300 600 0 0 {name=N15 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1320 570 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1320 630 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1280 600 0 0 {name=l75 lab=ck180}
C {lab_pin.sym} 1320 600 0 0 {name=l76 lab=vdd}
T {WIRE LOADS} 0 760 0 0 0.15 0.15 {}
C {capa.sym} 0 860 0 0 {name=Cw_ckp value='0.15f*cscale'}
C {lab_pin.sym} 0 830 0 0 {name=l77 lab=ckp}
C {lab_pin.sym} 0 890 0 0 {name=l78 lab=vss}
C {capa.sym} 120 860 0 0 {name=Cw_ckn value='0.15f*cscale'}
C {lab_pin.sym} 120 830 0 0 {name=l79 lab=ckn}
C {lab_pin.sym} 120 890 0 0 {name=l80 lab=vss}
C {capa.sym} 240 860 0 0 {name=Cw_ck0 value='3f*cscale'}
C {lab_pin.sym} 240 830 0 0 {name=l81 lab=ck0}
C {lab_pin.sym} 240 890 0 0 {name=l82 lab=vss}
C {capa.sym} 360 860 0 0 {name=Cw_ck180 value='3f*cscale'}
C {lab_pin.sym} 360 830 0 0 {name=l83 lab=ck180}
C {lab_pin.sym} 360 890 0 0 {name=l84 lab=vss}
C {capa.sym} 480 860 0 0 {name=Cw_vdd value='0.15f*cscale'}
C {lab_pin.sym} 480 830 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 480 890 0 0 {name=l86 lab=vss}
C {capa.sym} 600 860 0 0 {name=Cw_ca value='0.15f*cscale'}
C {lab_pin.sym} 600 830 0 0 {name=l87 lab=ca}
C {lab_pin.sym} 600 890 0 0 {name=l88 lab=vss}
C {capa.sym} 720 860 0 0 {name=Cw_cb value='0.15f*cscale'}
C {lab_pin.sym} 720 830 0 0 {name=l89 lab=cb}
C {lab_pin.sym} 720 890 0 0 {name=l90 lab=vss}
