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
C {iopin.sym} -300 160 0 0 {name=p5 lab=w5}
C {iopin.sym} -300 200 0 0 {name=p6 lab=w4}
C {iopin.sym} -300 240 0 0 {name=p7 lab=w3}
C {iopin.sym} -300 280 0 0 {name=p8 lab=w2}
C {iopin.sym} -300 320 0 0 {name=p9 lab=w1}
C {iopin.sym} -300 360 0 0 {name=p10 lab=w0}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vbf}
C {iopin.sym} -300 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -300 480 0 0 {name=p13 lab=vss}
T {SIGN AND MAGNITUDE DECODE} 0 -140 0 0 0.3 0.3 {}
T {sel_aK = wK xor w5 steers the variable half of slice K to the A pairs} 0 -105 0 0 0.15 0.15 {}
C {pfet.sym} 80 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 100 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 100 30 0 1 {name=l2 lab=w5b}
C {lab_pin.sym} 60 0 0 0 {name=l3 lab=w5}
C {lab_pin.sym} 100 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} 340 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 360 -30 0 1 {name=l5 lab=w5b}
C {lab_pin.sym} 360 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l7 lab=w5}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=vss}
C {pfet.sym} 80 190 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 100 160 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 100 220 0 1 {name=l10 lab=w0b}
C {lab_pin.sym} 60 190 0 0 {name=l11 lab=w0}
C {lab_pin.sym} 100 190 0 1 {name=l12 lab=vdd}
C {nfet.sym} 340 190 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 360 160 0 1 {name=l13 lab=w0b}
C {lab_pin.sym} 360 220 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 320 190 0 0 {name=l15 lab=w0}
C {lab_pin.sym} 360 190 0 1 {name=l16 lab=vss}
C {nfet.sym} 600 190 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 160 0 1 {name=l17 lab=sel_a1}
C {lab_pin.sym} 620 220 0 1 {name=l18 lab=w0}
C {lab_pin.sym} 580 190 0 0 {name=l19 lab=w5b}
C {lab_pin.sym} 620 190 0 1 {name=l20 lab=vss}
C {pfet.sym} 860 190 0 0 {name=N6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 880 160 0 1 {name=l21 lab=w0}
C {lab_pin.sym} 880 220 0 1 {name=l22 lab=sel_a1}
C {lab_pin.sym} 840 190 0 0 {name=l23 lab=w5}
C {lab_pin.sym} 880 190 0 1 {name=l24 lab=vdd}
C {nfet.sym} 1120 190 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 160 0 1 {name=l25 lab=sel_a1}
C {lab_pin.sym} 1140 220 0 1 {name=l26 lab=w0b}
C {lab_pin.sym} 1100 190 0 0 {name=l27 lab=w5}
C {lab_pin.sym} 1140 190 0 1 {name=l28 lab=vss}
C {pfet.sym} 1380 190 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 160 0 1 {name=l29 lab=w0b}
C {lab_pin.sym} 1400 220 0 1 {name=l30 lab=sel_a1}
C {lab_pin.sym} 1360 190 0 0 {name=l31 lab=w5b}
C {lab_pin.sym} 1400 190 0 1 {name=l32 lab=vdd}
C {nfet.sym} 1640 190 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1660 160 0 1 {name=l33 lab=sel_b1}
C {lab_pin.sym} 1660 220 0 1 {name=l34 lab=w0b}
C {lab_pin.sym} 1620 190 0 0 {name=l35 lab=w5b}
C {lab_pin.sym} 1660 190 0 1 {name=l36 lab=vss}
C {pfet.sym} 1900 190 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1920 160 0 1 {name=l37 lab=w0b}
C {lab_pin.sym} 1920 220 0 1 {name=l38 lab=sel_b1}
C {lab_pin.sym} 1880 190 0 0 {name=l39 lab=w5}
C {lab_pin.sym} 1920 190 0 1 {name=l40 lab=vdd}
C {nfet.sym} 2160 190 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2180 160 0 1 {name=l41 lab=sel_b1}
C {lab_pin.sym} 2180 220 0 1 {name=l42 lab=w0}
C {lab_pin.sym} 2140 190 0 0 {name=l43 lab=w5}
C {lab_pin.sym} 2180 190 0 1 {name=l44 lab=vss}
C {pfet.sym} 2420 190 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2440 160 0 1 {name=l45 lab=w0}
C {lab_pin.sym} 2440 220 0 1 {name=l46 lab=sel_b1}
C {lab_pin.sym} 2400 190 0 0 {name=l47 lab=w5b}
C {lab_pin.sym} 2440 190 0 1 {name=l48 lab=vdd}
C {pfet.sym} 80 380 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 100 350 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 100 410 0 1 {name=l50 lab=w1b}
C {lab_pin.sym} 60 380 0 0 {name=l51 lab=w1}
C {lab_pin.sym} 100 380 0 1 {name=l52 lab=vdd}
C {nfet.sym} 340 380 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 360 350 0 1 {name=l53 lab=w1b}
C {lab_pin.sym} 360 410 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 320 380 0 0 {name=l55 lab=w1}
C {lab_pin.sym} 360 380 0 1 {name=l56 lab=vss}
C {nfet.sym} 600 380 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 350 0 1 {name=l57 lab=sel_a2}
C {lab_pin.sym} 620 410 0 1 {name=l58 lab=w1}
C {lab_pin.sym} 580 380 0 0 {name=l59 lab=w5b}
C {lab_pin.sym} 620 380 0 1 {name=l60 lab=vss}
C {pfet.sym} 860 380 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 880 350 0 1 {name=l61 lab=w1}
C {lab_pin.sym} 880 410 0 1 {name=l62 lab=sel_a2}
C {lab_pin.sym} 840 380 0 0 {name=l63 lab=w5}
C {lab_pin.sym} 880 380 0 1 {name=l64 lab=vdd}
C {nfet.sym} 1120 380 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 350 0 1 {name=l65 lab=sel_a2}
C {lab_pin.sym} 1140 410 0 1 {name=l66 lab=w1b}
C {lab_pin.sym} 1100 380 0 0 {name=l67 lab=w5}
C {lab_pin.sym} 1140 380 0 1 {name=l68 lab=vss}
C {pfet.sym} 1380 380 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 350 0 1 {name=l69 lab=w1b}
C {lab_pin.sym} 1400 410 0 1 {name=l70 lab=sel_a2}
C {lab_pin.sym} 1360 380 0 0 {name=l71 lab=w5b}
C {lab_pin.sym} 1400 380 0 1 {name=l72 lab=vdd}
C {nfet.sym} 1640 380 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1660 350 0 1 {name=l73 lab=sel_b2}
C {lab_pin.sym} 1660 410 0 1 {name=l74 lab=w1b}
C {lab_pin.sym} 1620 380 0 0 {name=l75 lab=w5b}
C {lab_pin.sym} 1660 380 0 1 {name=l76 lab=vss}
C {pfet.sym} 1900 380 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1920 350 0 1 {name=l77 lab=w1b}
C {lab_pin.sym} 1920 410 0 1 {name=l78 lab=sel_b2}
C {lab_pin.sym} 1880 380 0 0 {name=l79 lab=w5}
C {lab_pin.sym} 1920 380 0 1 {name=l80 lab=vdd}
C {nfet.sym} 2160 380 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2180 350 0 1 {name=l81 lab=sel_b2}
C {lab_pin.sym} 2180 410 0 1 {name=l82 lab=w1}
C {lab_pin.sym} 2140 380 0 0 {name=l83 lab=w5}
C {lab_pin.sym} 2180 380 0 1 {name=l84 lab=vss}
C {pfet.sym} 2420 380 0 0 {name=N22 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2440 350 0 1 {name=l85 lab=w1}
C {lab_pin.sym} 2440 410 0 1 {name=l86 lab=sel_b2}
C {lab_pin.sym} 2400 380 0 0 {name=l87 lab=w5b}
C {lab_pin.sym} 2440 380 0 1 {name=l88 lab=vdd}
C {pfet.sym} 80 570 0 0 {name=N23 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 100 540 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 100 600 0 1 {name=l90 lab=w2b}
C {lab_pin.sym} 60 570 0 0 {name=l91 lab=w2}
C {lab_pin.sym} 100 570 0 1 {name=l92 lab=vdd}
C {nfet.sym} 340 570 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 360 540 0 1 {name=l93 lab=w2b}
C {lab_pin.sym} 360 600 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 320 570 0 0 {name=l95 lab=w2}
C {lab_pin.sym} 360 570 0 1 {name=l96 lab=vss}
C {nfet.sym} 600 570 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 540 0 1 {name=l97 lab=sel_a4}
C {lab_pin.sym} 620 600 0 1 {name=l98 lab=w2}
C {lab_pin.sym} 580 570 0 0 {name=l99 lab=w5b}
C {lab_pin.sym} 620 570 0 1 {name=l100 lab=vss}
C {pfet.sym} 860 570 0 0 {name=N26 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 880 540 0 1 {name=l101 lab=w2}
C {lab_pin.sym} 880 600 0 1 {name=l102 lab=sel_a4}
C {lab_pin.sym} 840 570 0 0 {name=l103 lab=w5}
C {lab_pin.sym} 880 570 0 1 {name=l104 lab=vdd}
C {nfet.sym} 1120 570 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 540 0 1 {name=l105 lab=sel_a4}
C {lab_pin.sym} 1140 600 0 1 {name=l106 lab=w2b}
C {lab_pin.sym} 1100 570 0 0 {name=l107 lab=w5}
C {lab_pin.sym} 1140 570 0 1 {name=l108 lab=vss}
C {pfet.sym} 1380 570 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 540 0 1 {name=l109 lab=w2b}
C {lab_pin.sym} 1400 600 0 1 {name=l110 lab=sel_a4}
C {lab_pin.sym} 1360 570 0 0 {name=l111 lab=w5b}
C {lab_pin.sym} 1400 570 0 1 {name=l112 lab=vdd}
C {nfet.sym} 1640 570 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1660 540 0 1 {name=l113 lab=sel_b4}
C {lab_pin.sym} 1660 600 0 1 {name=l114 lab=w2b}
C {lab_pin.sym} 1620 570 0 0 {name=l115 lab=w5b}
C {lab_pin.sym} 1660 570 0 1 {name=l116 lab=vss}
C {pfet.sym} 1900 570 0 0 {name=N30 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1920 540 0 1 {name=l117 lab=w2b}
C {lab_pin.sym} 1920 600 0 1 {name=l118 lab=sel_b4}
C {lab_pin.sym} 1880 570 0 0 {name=l119 lab=w5}
C {lab_pin.sym} 1920 570 0 1 {name=l120 lab=vdd}
C {nfet.sym} 2160 570 0 0 {name=N31 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2180 540 0 1 {name=l121 lab=sel_b4}
C {lab_pin.sym} 2180 600 0 1 {name=l122 lab=w2}
C {lab_pin.sym} 2140 570 0 0 {name=l123 lab=w5}
C {lab_pin.sym} 2180 570 0 1 {name=l124 lab=vss}
C {pfet.sym} 2420 570 0 0 {name=N32 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2440 540 0 1 {name=l125 lab=w2}
C {lab_pin.sym} 2440 600 0 1 {name=l126 lab=sel_b4}
C {lab_pin.sym} 2400 570 0 0 {name=l127 lab=w5b}
C {lab_pin.sym} 2440 570 0 1 {name=l128 lab=vdd}
C {pfet.sym} 80 760 0 0 {name=N33 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 100 730 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 100 790 0 1 {name=l130 lab=w3b}
C {lab_pin.sym} 60 760 0 0 {name=l131 lab=w3}
C {lab_pin.sym} 100 760 0 1 {name=l132 lab=vdd}
C {nfet.sym} 340 760 0 0 {name=N34 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 360 730 0 1 {name=l133 lab=w3b}
C {lab_pin.sym} 360 790 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 320 760 0 0 {name=l135 lab=w3}
C {lab_pin.sym} 360 760 0 1 {name=l136 lab=vss}
C {nfet.sym} 600 760 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 730 0 1 {name=l137 lab=sel_a8}
C {lab_pin.sym} 620 790 0 1 {name=l138 lab=w3}
C {lab_pin.sym} 580 760 0 0 {name=l139 lab=w5b}
C {lab_pin.sym} 620 760 0 1 {name=l140 lab=vss}
C {pfet.sym} 860 760 0 0 {name=N36 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 880 730 0 1 {name=l141 lab=w3}
C {lab_pin.sym} 880 790 0 1 {name=l142 lab=sel_a8}
C {lab_pin.sym} 840 760 0 0 {name=l143 lab=w5}
C {lab_pin.sym} 880 760 0 1 {name=l144 lab=vdd}
C {nfet.sym} 1120 760 0 0 {name=N37 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 730 0 1 {name=l145 lab=sel_a8}
C {lab_pin.sym} 1140 790 0 1 {name=l146 lab=w3b}
C {lab_pin.sym} 1100 760 0 0 {name=l147 lab=w5}
C {lab_pin.sym} 1140 760 0 1 {name=l148 lab=vss}
C {pfet.sym} 1380 760 0 0 {name=N38 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 730 0 1 {name=l149 lab=w3b}
C {lab_pin.sym} 1400 790 0 1 {name=l150 lab=sel_a8}
C {lab_pin.sym} 1360 760 0 0 {name=l151 lab=w5b}
C {lab_pin.sym} 1400 760 0 1 {name=l152 lab=vdd}
C {nfet.sym} 1640 760 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1660 730 0 1 {name=l153 lab=sel_b8}
C {lab_pin.sym} 1660 790 0 1 {name=l154 lab=w3b}
C {lab_pin.sym} 1620 760 0 0 {name=l155 lab=w5b}
C {lab_pin.sym} 1660 760 0 1 {name=l156 lab=vss}
C {pfet.sym} 1900 760 0 0 {name=N40 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1920 730 0 1 {name=l157 lab=w3b}
C {lab_pin.sym} 1920 790 0 1 {name=l158 lab=sel_b8}
C {lab_pin.sym} 1880 760 0 0 {name=l159 lab=w5}
C {lab_pin.sym} 1920 760 0 1 {name=l160 lab=vdd}
C {nfet.sym} 2160 760 0 0 {name=N41 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2180 730 0 1 {name=l161 lab=sel_b8}
C {lab_pin.sym} 2180 790 0 1 {name=l162 lab=w3}
C {lab_pin.sym} 2140 760 0 0 {name=l163 lab=w5}
C {lab_pin.sym} 2180 760 0 1 {name=l164 lab=vss}
C {pfet.sym} 2420 760 0 0 {name=N42 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2440 730 0 1 {name=l165 lab=w3}
C {lab_pin.sym} 2440 790 0 1 {name=l166 lab=sel_b8}
C {lab_pin.sym} 2400 760 0 0 {name=l167 lab=w5b}
C {lab_pin.sym} 2440 760 0 1 {name=l168 lab=vdd}
C {pfet.sym} 80 950 0 0 {name=N43 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 100 920 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 100 980 0 1 {name=l170 lab=w4b}
C {lab_pin.sym} 60 950 0 0 {name=l171 lab=w4}
C {lab_pin.sym} 100 950 0 1 {name=l172 lab=vdd}
C {nfet.sym} 340 950 0 0 {name=N44 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 360 920 0 1 {name=l173 lab=w4b}
C {lab_pin.sym} 360 980 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 320 950 0 0 {name=l175 lab=w4}
C {lab_pin.sym} 360 950 0 1 {name=l176 lab=vss}
C {nfet.sym} 600 950 0 0 {name=N45 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 920 0 1 {name=l177 lab=sel_a16}
C {lab_pin.sym} 620 980 0 1 {name=l178 lab=w4}
C {lab_pin.sym} 580 950 0 0 {name=l179 lab=w5b}
C {lab_pin.sym} 620 950 0 1 {name=l180 lab=vss}
C {pfet.sym} 860 950 0 0 {name=N46 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 880 920 0 1 {name=l181 lab=w4}
C {lab_pin.sym} 880 980 0 1 {name=l182 lab=sel_a16}
C {lab_pin.sym} 840 950 0 0 {name=l183 lab=w5}
C {lab_pin.sym} 880 950 0 1 {name=l184 lab=vdd}
C {nfet.sym} 1120 950 0 0 {name=N47 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 920 0 1 {name=l185 lab=sel_a16}
C {lab_pin.sym} 1140 980 0 1 {name=l186 lab=w4b}
C {lab_pin.sym} 1100 950 0 0 {name=l187 lab=w5}
C {lab_pin.sym} 1140 950 0 1 {name=l188 lab=vss}
C {pfet.sym} 1380 950 0 0 {name=N48 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 920 0 1 {name=l189 lab=w4b}
C {lab_pin.sym} 1400 980 0 1 {name=l190 lab=sel_a16}
C {lab_pin.sym} 1360 950 0 0 {name=l191 lab=w5b}
C {lab_pin.sym} 1400 950 0 1 {name=l192 lab=vdd}
C {nfet.sym} 1640 950 0 0 {name=N49 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1660 920 0 1 {name=l193 lab=sel_b16}
C {lab_pin.sym} 1660 980 0 1 {name=l194 lab=w4b}
C {lab_pin.sym} 1620 950 0 0 {name=l195 lab=w5b}
C {lab_pin.sym} 1660 950 0 1 {name=l196 lab=vss}
C {pfet.sym} 1900 950 0 0 {name=N50 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1920 920 0 1 {name=l197 lab=w4b}
C {lab_pin.sym} 1920 980 0 1 {name=l198 lab=sel_b16}
C {lab_pin.sym} 1880 950 0 0 {name=l199 lab=w5}
C {lab_pin.sym} 1920 950 0 1 {name=l200 lab=vdd}
C {nfet.sym} 2160 950 0 0 {name=N51 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2180 920 0 1 {name=l201 lab=sel_b16}
C {lab_pin.sym} 2180 980 0 1 {name=l202 lab=w4}
C {lab_pin.sym} 2140 950 0 0 {name=l203 lab=w5}
C {lab_pin.sym} 2180 950 0 1 {name=l204 lab=vss}
C {pfet.sym} 2420 950 0 0 {name=N52 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2440 920 0 1 {name=l205 lab=w4}
C {lab_pin.sym} 2440 980 0 1 {name=l206 lab=sel_b16}
C {lab_pin.sym} 2400 950 0 0 {name=l207 lab=w5b}
C {lab_pin.sym} 2440 950 0 1 {name=l208 lab=vdd}
T {SIGN SLICE} 2720 -140 0 0 0.3 0.3 {}
T {31 units always on the side w5 picks} 2720 -105 0 0 0.15 0.15 {}
C {nfet.sym} 2800 0 0 0 {name=N53 model=nmos_slvt l=20n nfin=12 nf=2}
C {lab_pin.sym} 2820 -30 0 1 {name=l209 lab=outn}
C {lab_pin.sym} 2820 30 0 1 {name=l210 lab=deg_ap31}
C {lab_pin.sym} 2780 0 0 0 {name=l211 lab=inp}
C {lab_pin.sym} 2820 0 0 1 {name=l212 lab=vss}
C {nfet.sym} 2800 570 0 0 {name=N95 model=nmos_slvt l=20n nfin=7}
C {lab_pin.sym} 2820 540 0 1 {name=l565 lab=outn}
C {lab_pin.sym} 2820 600 0 1 {name=l566 lab=deg_ap31}
C {lab_pin.sym} 2780 570 0 0 {name=l567 lab=inp}
C {lab_pin.sym} 2820 570 0 1 {name=l568 lab=vss}
T {1 fin a unit in every slice, so all slices share one current density and Gm is linear in the code} 2780 48 0 0 0.15 0.15 {}
C {nfet.sym} 3060 0 0 0 {name=N54 model=nmos_slvt l=20n nfin=12 nf=2}
C {lab_pin.sym} 3080 -30 0 1 {name=l213 lab=outp}
C {lab_pin.sym} 3080 30 0 1 {name=l214 lab=deg_an31}
C {lab_pin.sym} 3040 0 0 0 {name=l215 lab=inn}
C {lab_pin.sym} 3080 0 0 1 {name=l216 lab=vss}
C {nfet.sym} 3060 570 0 0 {name=N96 model=nmos_slvt l=20n nfin=7}
C {lab_pin.sym} 3080 540 0 1 {name=l569 lab=outp}
C {lab_pin.sym} 3080 600 0 1 {name=l570 lab=deg_an31}
C {lab_pin.sym} 3040 570 0 0 {name=l571 lab=inn}
C {lab_pin.sym} 3080 570 0 1 {name=l572 lab=vss}
C {nfet.sym} 3320 0 0 0 {name=N55 model=nmos_slvt l=20n nfin=12 nf=2}
C {lab_pin.sym} 3340 -30 0 1 {name=l217 lab=outp}
C {lab_pin.sym} 3340 30 0 1 {name=l218 lab=deg_bp31}
C {lab_pin.sym} 3300 0 0 0 {name=l219 lab=inp}
C {lab_pin.sym} 3340 0 0 1 {name=l220 lab=vss}
C {nfet.sym} 3320 570 0 0 {name=N97 model=nmos_slvt l=20n nfin=7}
C {lab_pin.sym} 3340 540 0 1 {name=l573 lab=outp}
C {lab_pin.sym} 3340 600 0 1 {name=l574 lab=deg_bp31}
C {lab_pin.sym} 3300 570 0 0 {name=l575 lab=inp}
C {lab_pin.sym} 3340 570 0 1 {name=l576 lab=vss}
C {nfet.sym} 3580 0 0 0 {name=N56 model=nmos_slvt l=20n nfin=12 nf=2}
C {lab_pin.sym} 3600 -30 0 1 {name=l221 lab=outn}
C {lab_pin.sym} 3600 30 0 1 {name=l222 lab=deg_bn31}
C {lab_pin.sym} 3560 0 0 0 {name=l223 lab=inn}
C {lab_pin.sym} 3600 0 0 1 {name=l224 lab=vss}
C {nfet.sym} 3580 570 0 0 {name=N98 model=nmos_slvt l=20n nfin=7}
C {lab_pin.sym} 3600 540 0 1 {name=l577 lab=outn}
C {lab_pin.sym} 3600 600 0 1 {name=l578 lab=deg_bn31}
C {lab_pin.sym} 3560 570 0 0 {name=l579 lab=inn}
C {lab_pin.sym} 3600 570 0 1 {name=l580 lab=vss}
C {res.sym} 2800 190 0 0 {name=R1 value='451.6*rscale'}
C {lab_pin.sym} 2800 160 0 0 {name=l225 lab=deg_ap31}
C {lab_pin.sym} 2800 220 0 0 {name=l226 lab=tail_a31}
T {14k / units gives 2 mS at code 31 and 4 % compression at 300 mVppd} 2780 238 0 0 0.15 0.15 {}
C {res.sym} 3060 190 0 0 {name=R2 value='451.6*rscale'}
C {lab_pin.sym} 3060 160 0 0 {name=l227 lab=deg_an31}
C {lab_pin.sym} 3060 220 0 0 {name=l228 lab=tail_a31}
C {res.sym} 3320 190 0 0 {name=R3 value='451.6*rscale'}
C {lab_pin.sym} 3320 160 0 0 {name=l229 lab=deg_bp31}
C {lab_pin.sym} 3320 220 0 0 {name=l230 lab=tail_b31}
C {res.sym} 3580 190 0 0 {name=R4 value='451.6*rscale'}
C {lab_pin.sym} 3580 160 0 0 {name=l231 lab=deg_bn31}
C {lab_pin.sym} 3580 220 0 0 {name=l232 lab=tail_b31}
C {nfet.sym} 2800 380 0 0 {name=N57 model=nmos_slvt l=20n nfin=12 nf=2}
C {lab_pin.sym} 2820 350 0 1 {name=l233 lab=tail_a31}
C {lab_pin.sym} 2820 410 0 1 {name=l234 lab=dac31}
C {lab_pin.sym} 2780 380 0 0 {name=l235 lab=w5b}
C {lab_pin.sym} 2820 380 0 1 {name=l236 lab=vss}
C {nfet.sym} 2800 760 0 0 {name=N99 model=nmos_slvt l=20n nfin=7}
C {lab_pin.sym} 2820 730 0 1 {name=l581 lab=tail_a31}
C {lab_pin.sym} 2820 790 0 1 {name=l582 lab=dac31}
C {lab_pin.sym} 2780 760 0 0 {name=l583 lab=w5b}
C {lab_pin.sym} 2820 760 0 1 {name=l584 lab=vss}
C {nfet.sym} 3060 380 0 0 {name=N58 model=nmos_slvt l=20n nfin=12 nf=2}
C {lab_pin.sym} 3080 350 0 1 {name=l237 lab=tail_b31}
C {lab_pin.sym} 3080 410 0 1 {name=l238 lab=dac31}
C {lab_pin.sym} 3040 380 0 0 {name=l239 lab=w5}
C {lab_pin.sym} 3080 380 0 1 {name=l240 lab=vss}
C {nfet.sym} 3060 760 0 0 {name=N100 model=nmos_slvt l=20n nfin=7}
C {lab_pin.sym} 3080 730 0 1 {name=l585 lab=tail_b31}
C {lab_pin.sym} 3080 790 0 1 {name=l586 lab=dac31}
C {lab_pin.sym} 3040 760 0 0 {name=l587 lab=w5}
C {lab_pin.sym} 3080 760 0 1 {name=l588 lab=vss}
C {nfet.sym} 3320 380 0 0 {name=N59 model=nmos_lvt l=20n nfin=12 nf=2}
C {lab_pin.sym} 3340 350 0 1 {name=l241 lab=dac31}
C {lab_pin.sym} 3340 410 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 3300 380 0 0 {name=l243 lab=vbf}
C {lab_pin.sym} 3340 380 0 1 {name=l244 lab=vss}
C {nfet.sym} 3320 760 0 0 {name=N101 model=nmos_lvt l=20n nfin=7}
C {lab_pin.sym} 3340 730 0 1 {name=l589 lab=dac31}
C {lab_pin.sym} 3340 790 0 1 {name=l590 lab=vss}
C {lab_pin.sym} 3300 760 0 0 {name=l591 lab=vbf}
C {lab_pin.sym} 3340 760 0 1 {name=l592 lab=vss}
T {about 8 uA a fin from vbf at Vds 0.12 V} 3300 428 0 0 0.15 0.15 {}
T {7-fin finger beside each 2 x 12 device above, so the slice keeps exactly 31 units} 2780 618 0 0 0.15 0.15 {}
T {MAGNITUDE SLICE 16} 3880 -140 0 0 0.3 0.3 {}
T {w4 moves 16 units from the B pairs to the A pairs} 3880 -105 0 0 0.15 0.15 {}
C {nfet.sym} 3960 0 0 0 {name=N60 model=nmos_slvt l=20n nfin=8 nf=2}
C {lab_pin.sym} 3980 -30 0 1 {name=l245 lab=outn}
C {lab_pin.sym} 3980 30 0 1 {name=l246 lab=deg_ap16}
C {lab_pin.sym} 3940 0 0 0 {name=l247 lab=inp}
C {lab_pin.sym} 3980 0 0 1 {name=l248 lab=vss}
C {nfet.sym} 4220 0 0 0 {name=N61 model=nmos_slvt l=20n nfin=8 nf=2}
C {lab_pin.sym} 4240 -30 0 1 {name=l249 lab=outp}
C {lab_pin.sym} 4240 30 0 1 {name=l250 lab=deg_an16}
C {lab_pin.sym} 4200 0 0 0 {name=l251 lab=inn}
C {lab_pin.sym} 4240 0 0 1 {name=l252 lab=vss}
C {nfet.sym} 4480 0 0 0 {name=N62 model=nmos_slvt l=20n nfin=8 nf=2}
C {lab_pin.sym} 4500 -30 0 1 {name=l253 lab=outp}
C {lab_pin.sym} 4500 30 0 1 {name=l254 lab=deg_bp16}
C {lab_pin.sym} 4460 0 0 0 {name=l255 lab=inp}
C {lab_pin.sym} 4500 0 0 1 {name=l256 lab=vss}
C {nfet.sym} 4740 0 0 0 {name=N63 model=nmos_slvt l=20n nfin=8 nf=2}
C {lab_pin.sym} 4760 -30 0 1 {name=l257 lab=outn}
C {lab_pin.sym} 4760 30 0 1 {name=l258 lab=deg_bn16}
C {lab_pin.sym} 4720 0 0 0 {name=l259 lab=inn}
C {lab_pin.sym} 4760 0 0 1 {name=l260 lab=vss}
C {res.sym} 3960 190 0 0 {name=R5 value='875*rscale'}
C {lab_pin.sym} 3960 160 0 0 {name=l261 lab=deg_ap16}
C {lab_pin.sym} 3960 220 0 0 {name=l262 lab=tail_a16}
C {res.sym} 4220 190 0 0 {name=R6 value='875*rscale'}
C {lab_pin.sym} 4220 160 0 0 {name=l263 lab=deg_an16}
C {lab_pin.sym} 4220 220 0 0 {name=l264 lab=tail_a16}
C {res.sym} 4480 190 0 0 {name=R7 value='875*rscale'}
C {lab_pin.sym} 4480 160 0 0 {name=l265 lab=deg_bp16}
C {lab_pin.sym} 4480 220 0 0 {name=l266 lab=tail_b16}
C {res.sym} 4740 190 0 0 {name=R8 value='875*rscale'}
C {lab_pin.sym} 4740 160 0 0 {name=l267 lab=deg_bn16}
C {lab_pin.sym} 4740 220 0 0 {name=l268 lab=tail_b16}
C {nfet.sym} 3960 380 0 0 {name=N64 model=nmos_slvt l=20n nfin=8 nf=2}
C {lab_pin.sym} 3980 350 0 1 {name=l269 lab=tail_a16}
C {lab_pin.sym} 3980 410 0 1 {name=l270 lab=dac16}
C {lab_pin.sym} 3940 380 0 0 {name=l271 lab=sel_a16}
C {lab_pin.sym} 3980 380 0 1 {name=l272 lab=vss}
C {nfet.sym} 4220 380 0 0 {name=N65 model=nmos_slvt l=20n nfin=8 nf=2}
C {lab_pin.sym} 4240 350 0 1 {name=l273 lab=tail_b16}
C {lab_pin.sym} 4240 410 0 1 {name=l274 lab=dac16}
C {lab_pin.sym} 4200 380 0 0 {name=l275 lab=sel_b16}
C {lab_pin.sym} 4240 380 0 1 {name=l276 lab=vss}
C {nfet.sym} 4480 380 0 0 {name=N66 model=nmos_lvt l=20n nfin=8 nf=2}
C {lab_pin.sym} 4500 350 0 1 {name=l277 lab=dac16}
C {lab_pin.sym} 4500 410 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 4460 380 0 0 {name=l279 lab=vbf}
C {lab_pin.sym} 4500 380 0 1 {name=l280 lab=vss}
T {MAGNITUDE SLICE 8} 5040 -140 0 0 0.3 0.3 {}
T {w3 moves 8 units from the B pairs to the A pairs} 5040 -105 0 0 0.15 0.15 {}
C {nfet.sym} 5120 0 0 0 {name=N67 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 5140 -30 0 1 {name=l281 lab=outn}
C {lab_pin.sym} 5140 30 0 1 {name=l282 lab=deg_ap8}
C {lab_pin.sym} 5100 0 0 0 {name=l283 lab=inp}
C {lab_pin.sym} 5140 0 0 1 {name=l284 lab=vss}
C {nfet.sym} 5380 0 0 0 {name=N68 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 5400 -30 0 1 {name=l285 lab=outp}
C {lab_pin.sym} 5400 30 0 1 {name=l286 lab=deg_an8}
C {lab_pin.sym} 5360 0 0 0 {name=l287 lab=inn}
C {lab_pin.sym} 5400 0 0 1 {name=l288 lab=vss}
C {nfet.sym} 5640 0 0 0 {name=N69 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 5660 -30 0 1 {name=l289 lab=outp}
C {lab_pin.sym} 5660 30 0 1 {name=l290 lab=deg_bp8}
C {lab_pin.sym} 5620 0 0 0 {name=l291 lab=inp}
C {lab_pin.sym} 5660 0 0 1 {name=l292 lab=vss}
C {nfet.sym} 5900 0 0 0 {name=N70 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 5920 -30 0 1 {name=l293 lab=outn}
C {lab_pin.sym} 5920 30 0 1 {name=l294 lab=deg_bn8}
C {lab_pin.sym} 5880 0 0 0 {name=l295 lab=inn}
C {lab_pin.sym} 5920 0 0 1 {name=l296 lab=vss}
C {res.sym} 5120 190 0 0 {name=R9 value='1750*rscale'}
C {lab_pin.sym} 5120 160 0 0 {name=l297 lab=deg_ap8}
C {lab_pin.sym} 5120 220 0 0 {name=l298 lab=tail_a8}
C {res.sym} 5380 190 0 0 {name=R10 value='1750*rscale'}
C {lab_pin.sym} 5380 160 0 0 {name=l299 lab=deg_an8}
C {lab_pin.sym} 5380 220 0 0 {name=l300 lab=tail_a8}
C {res.sym} 5640 190 0 0 {name=R11 value='1750*rscale'}
C {lab_pin.sym} 5640 160 0 0 {name=l301 lab=deg_bp8}
C {lab_pin.sym} 5640 220 0 0 {name=l302 lab=tail_b8}
C {res.sym} 5900 190 0 0 {name=R12 value='1750*rscale'}
C {lab_pin.sym} 5900 160 0 0 {name=l303 lab=deg_bn8}
C {lab_pin.sym} 5900 220 0 0 {name=l304 lab=tail_b8}
C {nfet.sym} 5120 380 0 0 {name=N71 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 5140 350 0 1 {name=l305 lab=tail_a8}
C {lab_pin.sym} 5140 410 0 1 {name=l306 lab=dac8}
C {lab_pin.sym} 5100 380 0 0 {name=l307 lab=sel_a8}
C {lab_pin.sym} 5140 380 0 1 {name=l308 lab=vss}
C {nfet.sym} 5380 380 0 0 {name=N72 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 5400 350 0 1 {name=l309 lab=tail_b8}
C {lab_pin.sym} 5400 410 0 1 {name=l310 lab=dac8}
C {lab_pin.sym} 5360 380 0 0 {name=l311 lab=sel_b8}
C {lab_pin.sym} 5400 380 0 1 {name=l312 lab=vss}
C {nfet.sym} 5640 380 0 0 {name=N73 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 5660 350 0 1 {name=l313 lab=dac8}
C {lab_pin.sym} 5660 410 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 5620 380 0 0 {name=l315 lab=vbf}
C {lab_pin.sym} 5660 380 0 1 {name=l316 lab=vss}
T {MAGNITUDE SLICE 4} 6200 -140 0 0 0.3 0.3 {}
T {w2 moves 4 units from the B pairs to the A pairs} 6200 -105 0 0 0.15 0.15 {}
C {nfet.sym} 6280 0 0 0 {name=N74 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 6300 -30 0 1 {name=l317 lab=outn}
C {lab_pin.sym} 6300 30 0 1 {name=l318 lab=deg_ap4}
C {lab_pin.sym} 6260 0 0 0 {name=l319 lab=inp}
C {lab_pin.sym} 6300 0 0 1 {name=l320 lab=vss}
C {nfet.sym} 6540 0 0 0 {name=N75 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 6560 -30 0 1 {name=l321 lab=outp}
C {lab_pin.sym} 6560 30 0 1 {name=l322 lab=deg_an4}
C {lab_pin.sym} 6520 0 0 0 {name=l323 lab=inn}
C {lab_pin.sym} 6560 0 0 1 {name=l324 lab=vss}
C {nfet.sym} 6800 0 0 0 {name=N76 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 6820 -30 0 1 {name=l325 lab=outp}
C {lab_pin.sym} 6820 30 0 1 {name=l326 lab=deg_bp4}
C {lab_pin.sym} 6780 0 0 0 {name=l327 lab=inp}
C {lab_pin.sym} 6820 0 0 1 {name=l328 lab=vss}
C {nfet.sym} 7060 0 0 0 {name=N77 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 7080 -30 0 1 {name=l329 lab=outn}
C {lab_pin.sym} 7080 30 0 1 {name=l330 lab=deg_bn4}
C {lab_pin.sym} 7040 0 0 0 {name=l331 lab=inn}
C {lab_pin.sym} 7080 0 0 1 {name=l332 lab=vss}
C {res.sym} 6280 190 0 0 {name=R13 value='3500*rscale'}
C {lab_pin.sym} 6280 160 0 0 {name=l333 lab=deg_ap4}
C {lab_pin.sym} 6280 220 0 0 {name=l334 lab=tail_a4}
C {res.sym} 6540 190 0 0 {name=R14 value='3500*rscale'}
C {lab_pin.sym} 6540 160 0 0 {name=l335 lab=deg_an4}
C {lab_pin.sym} 6540 220 0 0 {name=l336 lab=tail_a4}
C {res.sym} 6800 190 0 0 {name=R15 value='3500*rscale'}
C {lab_pin.sym} 6800 160 0 0 {name=l337 lab=deg_bp4}
C {lab_pin.sym} 6800 220 0 0 {name=l338 lab=tail_b4}
C {res.sym} 7060 190 0 0 {name=R16 value='3500*rscale'}
C {lab_pin.sym} 7060 160 0 0 {name=l339 lab=deg_bn4}
C {lab_pin.sym} 7060 220 0 0 {name=l340 lab=tail_b4}
C {nfet.sym} 6280 380 0 0 {name=N78 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 6300 350 0 1 {name=l341 lab=tail_a4}
C {lab_pin.sym} 6300 410 0 1 {name=l342 lab=dac4}
C {lab_pin.sym} 6260 380 0 0 {name=l343 lab=sel_a4}
C {lab_pin.sym} 6300 380 0 1 {name=l344 lab=vss}
C {nfet.sym} 6540 380 0 0 {name=N79 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 6560 350 0 1 {name=l345 lab=tail_b4}
C {lab_pin.sym} 6560 410 0 1 {name=l346 lab=dac4}
C {lab_pin.sym} 6520 380 0 0 {name=l347 lab=sel_b4}
C {lab_pin.sym} 6560 380 0 1 {name=l348 lab=vss}
C {nfet.sym} 6800 380 0 0 {name=N80 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 6820 350 0 1 {name=l349 lab=dac4}
C {lab_pin.sym} 6820 410 0 1 {name=l350 lab=vss}
C {lab_pin.sym} 6780 380 0 0 {name=l351 lab=vbf}
C {lab_pin.sym} 6820 380 0 1 {name=l352 lab=vss}
T {MAGNITUDE SLICE 2} 7360 -140 0 0 0.3 0.3 {}
T {w1 moves 2 units from the B pairs to the A pairs} 7360 -105 0 0 0.15 0.15 {}
C {nfet.sym} 7440 0 0 0 {name=N81 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 7460 -30 0 1 {name=l353 lab=outn}
C {lab_pin.sym} 7460 30 0 1 {name=l354 lab=deg_ap2}
C {lab_pin.sym} 7420 0 0 0 {name=l355 lab=inp}
C {lab_pin.sym} 7460 0 0 1 {name=l356 lab=vss}
C {nfet.sym} 7700 0 0 0 {name=N82 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 7720 -30 0 1 {name=l357 lab=outp}
C {lab_pin.sym} 7720 30 0 1 {name=l358 lab=deg_an2}
C {lab_pin.sym} 7680 0 0 0 {name=l359 lab=inn}
C {lab_pin.sym} 7720 0 0 1 {name=l360 lab=vss}
C {nfet.sym} 7960 0 0 0 {name=N83 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 7980 -30 0 1 {name=l361 lab=outp}
C {lab_pin.sym} 7980 30 0 1 {name=l362 lab=deg_bp2}
C {lab_pin.sym} 7940 0 0 0 {name=l363 lab=inp}
C {lab_pin.sym} 7980 0 0 1 {name=l364 lab=vss}
C {nfet.sym} 8220 0 0 0 {name=N84 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 8240 -30 0 1 {name=l365 lab=outn}
C {lab_pin.sym} 8240 30 0 1 {name=l366 lab=deg_bn2}
C {lab_pin.sym} 8200 0 0 0 {name=l367 lab=inn}
C {lab_pin.sym} 8240 0 0 1 {name=l368 lab=vss}
C {res.sym} 7440 190 0 0 {name=R17 value='7000*rscale'}
C {lab_pin.sym} 7440 160 0 0 {name=l369 lab=deg_ap2}
C {lab_pin.sym} 7440 220 0 0 {name=l370 lab=tail_a2}
C {res.sym} 7700 190 0 0 {name=R18 value='7000*rscale'}
C {lab_pin.sym} 7700 160 0 0 {name=l371 lab=deg_an2}
C {lab_pin.sym} 7700 220 0 0 {name=l372 lab=tail_a2}
C {res.sym} 7960 190 0 0 {name=R19 value='7000*rscale'}
C {lab_pin.sym} 7960 160 0 0 {name=l373 lab=deg_bp2}
C {lab_pin.sym} 7960 220 0 0 {name=l374 lab=tail_b2}
C {res.sym} 8220 190 0 0 {name=R20 value='7000*rscale'}
C {lab_pin.sym} 8220 160 0 0 {name=l375 lab=deg_bn2}
C {lab_pin.sym} 8220 220 0 0 {name=l376 lab=tail_b2}
C {nfet.sym} 7440 380 0 0 {name=N85 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 7460 350 0 1 {name=l377 lab=tail_a2}
C {lab_pin.sym} 7460 410 0 1 {name=l378 lab=dac2}
C {lab_pin.sym} 7420 380 0 0 {name=l379 lab=sel_a2}
C {lab_pin.sym} 7460 380 0 1 {name=l380 lab=vss}
C {nfet.sym} 7700 380 0 0 {name=N86 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 7720 350 0 1 {name=l381 lab=tail_b2}
C {lab_pin.sym} 7720 410 0 1 {name=l382 lab=dac2}
C {lab_pin.sym} 7680 380 0 0 {name=l383 lab=sel_b2}
C {lab_pin.sym} 7720 380 0 1 {name=l384 lab=vss}
C {nfet.sym} 7960 380 0 0 {name=N87 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 7980 350 0 1 {name=l385 lab=dac2}
C {lab_pin.sym} 7980 410 0 1 {name=l386 lab=vss}
C {lab_pin.sym} 7940 380 0 0 {name=l387 lab=vbf}
C {lab_pin.sym} 7980 380 0 1 {name=l388 lab=vss}
T {MAGNITUDE SLICE 1} 8520 -140 0 0 0.3 0.3 {}
T {w0 moves 1 unit from the B pairs to the A pairs} 8520 -105 0 0 0.15 0.15 {}
C {nfet.sym} 8600 0 0 0 {name=N88 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8620 -30 0 1 {name=l389 lab=outn}
C {lab_pin.sym} 8620 30 0 1 {name=l390 lab=deg_ap1}
C {lab_pin.sym} 8580 0 0 0 {name=l391 lab=inp}
C {lab_pin.sym} 8620 0 0 1 {name=l392 lab=vss}
C {nfet.sym} 8860 0 0 0 {name=N89 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8880 -30 0 1 {name=l393 lab=outp}
C {lab_pin.sym} 8880 30 0 1 {name=l394 lab=deg_an1}
C {lab_pin.sym} 8840 0 0 0 {name=l395 lab=inn}
C {lab_pin.sym} 8880 0 0 1 {name=l396 lab=vss}
C {nfet.sym} 9120 0 0 0 {name=N90 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 9140 -30 0 1 {name=l397 lab=outp}
C {lab_pin.sym} 9140 30 0 1 {name=l398 lab=deg_bp1}
C {lab_pin.sym} 9100 0 0 0 {name=l399 lab=inp}
C {lab_pin.sym} 9140 0 0 1 {name=l400 lab=vss}
C {nfet.sym} 9380 0 0 0 {name=N91 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 9400 -30 0 1 {name=l401 lab=outn}
C {lab_pin.sym} 9400 30 0 1 {name=l402 lab=deg_bn1}
C {lab_pin.sym} 9360 0 0 0 {name=l403 lab=inn}
C {lab_pin.sym} 9400 0 0 1 {name=l404 lab=vss}
C {res.sym} 8600 190 0 0 {name=R21 value='1.4e+04*rscale'}
C {lab_pin.sym} 8600 160 0 0 {name=l405 lab=deg_ap1}
C {lab_pin.sym} 8600 220 0 0 {name=l406 lab=tail_a1}
C {res.sym} 8860 190 0 0 {name=R22 value='1.4e+04*rscale'}
C {lab_pin.sym} 8860 160 0 0 {name=l407 lab=deg_an1}
C {lab_pin.sym} 8860 220 0 0 {name=l408 lab=tail_a1}
C {res.sym} 9120 190 0 0 {name=R23 value='1.4e+04*rscale'}
C {lab_pin.sym} 9120 160 0 0 {name=l409 lab=deg_bp1}
C {lab_pin.sym} 9120 220 0 0 {name=l410 lab=tail_b1}
C {res.sym} 9380 190 0 0 {name=R24 value='1.4e+04*rscale'}
C {lab_pin.sym} 9380 160 0 0 {name=l411 lab=deg_bn1}
C {lab_pin.sym} 9380 220 0 0 {name=l412 lab=tail_b1}
C {nfet.sym} 8600 380 0 0 {name=N92 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8620 350 0 1 {name=l413 lab=tail_a1}
C {lab_pin.sym} 8620 410 0 1 {name=l414 lab=dac1}
C {lab_pin.sym} 8580 380 0 0 {name=l415 lab=sel_a1}
C {lab_pin.sym} 8620 380 0 1 {name=l416 lab=vss}
C {nfet.sym} 8860 380 0 0 {name=N93 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8880 350 0 1 {name=l417 lab=tail_b1}
C {lab_pin.sym} 8880 410 0 1 {name=l418 lab=dac1}
C {lab_pin.sym} 8840 380 0 0 {name=l419 lab=sel_b1}
C {lab_pin.sym} 8880 380 0 1 {name=l420 lab=vss}
C {nfet.sym} 9120 380 0 0 {name=N94 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 9140 350 0 1 {name=l421 lab=dac1}
C {lab_pin.sym} 9140 410 0 1 {name=l422 lab=vss}
C {lab_pin.sym} 9100 380 0 0 {name=l423 lab=vbf}
C {lab_pin.sym} 9140 380 0 1 {name=l424 lab=vss}
T {WIRE LOADS} 9680 -140 0 0 0.3 0.3 {}
C {capa.sym} 9760 0 0 0 {name=Cw_inp value='0.15f*cscale'}
C {lab_pin.sym} 9760 -30 0 0 {name=l425 lab=inp}
C {lab_pin.sym} 9760 30 0 0 {name=l426 lab=vss}
C {capa.sym} 9920 0 0 0 {name=Cw_inn value='0.15f*cscale'}
C {lab_pin.sym} 9920 -30 0 0 {name=l427 lab=inn}
C {lab_pin.sym} 9920 30 0 0 {name=l428 lab=vss}
C {capa.sym} 10080 0 0 0 {name=Cw_outp value='1f*cscale'}
C {lab_pin.sym} 10080 -30 0 0 {name=l429 lab=outp}
C {lab_pin.sym} 10080 30 0 0 {name=l430 lab=vss}
C {capa.sym} 10240 0 0 0 {name=Cw_outn value='1f*cscale'}
C {lab_pin.sym} 10240 -30 0 0 {name=l431 lab=outn}
C {lab_pin.sym} 10240 30 0 0 {name=l432 lab=vss}
C {capa.sym} 10400 0 0 0 {name=Cw_w5 value='0.15f*cscale'}
C {lab_pin.sym} 10400 -30 0 0 {name=l433 lab=w5}
C {lab_pin.sym} 10400 30 0 0 {name=l434 lab=vss}
C {capa.sym} 10560 0 0 0 {name=Cw_w4 value='0.15f*cscale'}
C {lab_pin.sym} 10560 -30 0 0 {name=l435 lab=w4}
C {lab_pin.sym} 10560 30 0 0 {name=l436 lab=vss}
C {capa.sym} 9760 120 0 0 {name=Cw_w3 value='0.15f*cscale'}
C {lab_pin.sym} 9760 90 0 0 {name=l437 lab=w3}
C {lab_pin.sym} 9760 150 0 0 {name=l438 lab=vss}
C {capa.sym} 9920 120 0 0 {name=Cw_w2 value='0.15f*cscale'}
C {lab_pin.sym} 9920 90 0 0 {name=l439 lab=w2}
C {lab_pin.sym} 9920 150 0 0 {name=l440 lab=vss}
C {capa.sym} 10080 120 0 0 {name=Cw_w1 value='0.15f*cscale'}
C {lab_pin.sym} 10080 90 0 0 {name=l441 lab=w1}
C {lab_pin.sym} 10080 150 0 0 {name=l442 lab=vss}
C {capa.sym} 10240 120 0 0 {name=Cw_w0 value='0.15f*cscale'}
C {lab_pin.sym} 10240 90 0 0 {name=l443 lab=w0}
C {lab_pin.sym} 10240 150 0 0 {name=l444 lab=vss}
C {capa.sym} 10400 120 0 0 {name=Cw_vbf value='0.15f*cscale'}
C {lab_pin.sym} 10400 90 0 0 {name=l445 lab=vbf}
C {lab_pin.sym} 10400 150 0 0 {name=l446 lab=vss}
C {capa.sym} 10560 120 0 0 {name=Cw_vdd value='0.15f*cscale'}
C {lab_pin.sym} 10560 90 0 0 {name=l447 lab=vdd}
C {lab_pin.sym} 10560 150 0 0 {name=l448 lab=vss}
C {capa.sym} 9760 240 0 0 {name=Cw_w5b value='0.15f*cscale'}
C {lab_pin.sym} 9760 210 0 0 {name=l449 lab=w5b}
C {lab_pin.sym} 9760 270 0 0 {name=l450 lab=vss}
C {capa.sym} 9920 240 0 0 {name=Cw_w0b value='0.15f*cscale'}
C {lab_pin.sym} 9920 210 0 0 {name=l451 lab=w0b}
C {lab_pin.sym} 9920 270 0 0 {name=l452 lab=vss}
C {capa.sym} 10080 240 0 0 {name=Cw_sel_a1 value='0.15f*cscale'}
C {lab_pin.sym} 10080 210 0 0 {name=l453 lab=sel_a1}
C {lab_pin.sym} 10080 270 0 0 {name=l454 lab=vss}
C {capa.sym} 10240 240 0 0 {name=Cw_sel_b1 value='0.15f*cscale'}
C {lab_pin.sym} 10240 210 0 0 {name=l455 lab=sel_b1}
C {lab_pin.sym} 10240 270 0 0 {name=l456 lab=vss}
C {capa.sym} 10400 240 0 0 {name=Cw_w1b value='0.15f*cscale'}
C {lab_pin.sym} 10400 210 0 0 {name=l457 lab=w1b}
C {lab_pin.sym} 10400 270 0 0 {name=l458 lab=vss}
C {capa.sym} 10560 240 0 0 {name=Cw_sel_a2 value='0.15f*cscale'}
C {lab_pin.sym} 10560 210 0 0 {name=l459 lab=sel_a2}
C {lab_pin.sym} 10560 270 0 0 {name=l460 lab=vss}
C {capa.sym} 9760 360 0 0 {name=Cw_sel_b2 value='0.15f*cscale'}
C {lab_pin.sym} 9760 330 0 0 {name=l461 lab=sel_b2}
C {lab_pin.sym} 9760 390 0 0 {name=l462 lab=vss}
C {capa.sym} 9920 360 0 0 {name=Cw_w2b value='0.15f*cscale'}
C {lab_pin.sym} 9920 330 0 0 {name=l463 lab=w2b}
C {lab_pin.sym} 9920 390 0 0 {name=l464 lab=vss}
C {capa.sym} 10080 360 0 0 {name=Cw_sel_a4 value='0.15f*cscale'}
C {lab_pin.sym} 10080 330 0 0 {name=l465 lab=sel_a4}
C {lab_pin.sym} 10080 390 0 0 {name=l466 lab=vss}
C {capa.sym} 10240 360 0 0 {name=Cw_sel_b4 value='0.15f*cscale'}
C {lab_pin.sym} 10240 330 0 0 {name=l467 lab=sel_b4}
C {lab_pin.sym} 10240 390 0 0 {name=l468 lab=vss}
C {capa.sym} 10400 360 0 0 {name=Cw_w3b value='0.15f*cscale'}
C {lab_pin.sym} 10400 330 0 0 {name=l469 lab=w3b}
C {lab_pin.sym} 10400 390 0 0 {name=l470 lab=vss}
C {capa.sym} 10560 360 0 0 {name=Cw_sel_a8 value='0.15f*cscale'}
C {lab_pin.sym} 10560 330 0 0 {name=l471 lab=sel_a8}
C {lab_pin.sym} 10560 390 0 0 {name=l472 lab=vss}
C {capa.sym} 9760 480 0 0 {name=Cw_sel_b8 value='0.15f*cscale'}
C {lab_pin.sym} 9760 450 0 0 {name=l473 lab=sel_b8}
C {lab_pin.sym} 9760 510 0 0 {name=l474 lab=vss}
C {capa.sym} 9920 480 0 0 {name=Cw_w4b value='0.15f*cscale'}
C {lab_pin.sym} 9920 450 0 0 {name=l475 lab=w4b}
C {lab_pin.sym} 9920 510 0 0 {name=l476 lab=vss}
C {capa.sym} 10080 480 0 0 {name=Cw_sel_a16 value='0.15f*cscale'}
C {lab_pin.sym} 10080 450 0 0 {name=l477 lab=sel_a16}
C {lab_pin.sym} 10080 510 0 0 {name=l478 lab=vss}
C {capa.sym} 10240 480 0 0 {name=Cw_sel_b16 value='0.15f*cscale'}
C {lab_pin.sym} 10240 450 0 0 {name=l479 lab=sel_b16}
C {lab_pin.sym} 10240 510 0 0 {name=l480 lab=vss}
C {capa.sym} 10400 480 0 0 {name=Cw_deg_ap31 value='0.15f*cscale'}
C {lab_pin.sym} 10400 450 0 0 {name=l481 lab=deg_ap31}
C {lab_pin.sym} 10400 510 0 0 {name=l482 lab=vss}
C {capa.sym} 10560 480 0 0 {name=Cw_deg_an31 value='0.15f*cscale'}
C {lab_pin.sym} 10560 450 0 0 {name=l483 lab=deg_an31}
C {lab_pin.sym} 10560 510 0 0 {name=l484 lab=vss}
C {capa.sym} 9760 600 0 0 {name=Cw_deg_bp31 value='0.15f*cscale'}
C {lab_pin.sym} 9760 570 0 0 {name=l485 lab=deg_bp31}
C {lab_pin.sym} 9760 630 0 0 {name=l486 lab=vss}
C {capa.sym} 9920 600 0 0 {name=Cw_deg_bn31 value='0.15f*cscale'}
C {lab_pin.sym} 9920 570 0 0 {name=l487 lab=deg_bn31}
C {lab_pin.sym} 9920 630 0 0 {name=l488 lab=vss}
C {capa.sym} 10080 600 0 0 {name=Cw_tail_a31 value='0.15f*cscale'}
C {lab_pin.sym} 10080 570 0 0 {name=l489 lab=tail_a31}
C {lab_pin.sym} 10080 630 0 0 {name=l490 lab=vss}
C {capa.sym} 10240 600 0 0 {name=Cw_tail_b31 value='0.15f*cscale'}
C {lab_pin.sym} 10240 570 0 0 {name=l491 lab=tail_b31}
C {lab_pin.sym} 10240 630 0 0 {name=l492 lab=vss}
C {capa.sym} 10400 600 0 0 {name=Cw_dac31 value='0.15f*cscale'}
C {lab_pin.sym} 10400 570 0 0 {name=l493 lab=dac31}
C {lab_pin.sym} 10400 630 0 0 {name=l494 lab=vss}
C {capa.sym} 10560 600 0 0 {name=Cw_deg_ap16 value='0.15f*cscale'}
C {lab_pin.sym} 10560 570 0 0 {name=l495 lab=deg_ap16}
C {lab_pin.sym} 10560 630 0 0 {name=l496 lab=vss}
C {capa.sym} 9760 720 0 0 {name=Cw_deg_an16 value='0.15f*cscale'}
C {lab_pin.sym} 9760 690 0 0 {name=l497 lab=deg_an16}
C {lab_pin.sym} 9760 750 0 0 {name=l498 lab=vss}
C {capa.sym} 9920 720 0 0 {name=Cw_deg_bp16 value='0.15f*cscale'}
C {lab_pin.sym} 9920 690 0 0 {name=l499 lab=deg_bp16}
C {lab_pin.sym} 9920 750 0 0 {name=l500 lab=vss}
C {capa.sym} 10080 720 0 0 {name=Cw_deg_bn16 value='0.15f*cscale'}
C {lab_pin.sym} 10080 690 0 0 {name=l501 lab=deg_bn16}
C {lab_pin.sym} 10080 750 0 0 {name=l502 lab=vss}
C {capa.sym} 10240 720 0 0 {name=Cw_tail_a16 value='0.15f*cscale'}
C {lab_pin.sym} 10240 690 0 0 {name=l503 lab=tail_a16}
C {lab_pin.sym} 10240 750 0 0 {name=l504 lab=vss}
C {capa.sym} 10400 720 0 0 {name=Cw_tail_b16 value='0.15f*cscale'}
C {lab_pin.sym} 10400 690 0 0 {name=l505 lab=tail_b16}
C {lab_pin.sym} 10400 750 0 0 {name=l506 lab=vss}
C {capa.sym} 10560 720 0 0 {name=Cw_dac16 value='0.15f*cscale'}
C {lab_pin.sym} 10560 690 0 0 {name=l507 lab=dac16}
C {lab_pin.sym} 10560 750 0 0 {name=l508 lab=vss}
C {capa.sym} 9760 840 0 0 {name=Cw_deg_ap8 value='0.15f*cscale'}
C {lab_pin.sym} 9760 810 0 0 {name=l509 lab=deg_ap8}
C {lab_pin.sym} 9760 870 0 0 {name=l510 lab=vss}
C {capa.sym} 9920 840 0 0 {name=Cw_deg_an8 value='0.15f*cscale'}
C {lab_pin.sym} 9920 810 0 0 {name=l511 lab=deg_an8}
C {lab_pin.sym} 9920 870 0 0 {name=l512 lab=vss}
C {capa.sym} 10080 840 0 0 {name=Cw_deg_bp8 value='0.15f*cscale'}
C {lab_pin.sym} 10080 810 0 0 {name=l513 lab=deg_bp8}
C {lab_pin.sym} 10080 870 0 0 {name=l514 lab=vss}
C {capa.sym} 10240 840 0 0 {name=Cw_deg_bn8 value='0.15f*cscale'}
C {lab_pin.sym} 10240 810 0 0 {name=l515 lab=deg_bn8}
C {lab_pin.sym} 10240 870 0 0 {name=l516 lab=vss}
C {capa.sym} 10400 840 0 0 {name=Cw_tail_a8 value='0.15f*cscale'}
C {lab_pin.sym} 10400 810 0 0 {name=l517 lab=tail_a8}
C {lab_pin.sym} 10400 870 0 0 {name=l518 lab=vss}
C {capa.sym} 10560 840 0 0 {name=Cw_tail_b8 value='0.15f*cscale'}
C {lab_pin.sym} 10560 810 0 0 {name=l519 lab=tail_b8}
C {lab_pin.sym} 10560 870 0 0 {name=l520 lab=vss}
C {capa.sym} 9760 960 0 0 {name=Cw_dac8 value='0.15f*cscale'}
C {lab_pin.sym} 9760 930 0 0 {name=l521 lab=dac8}
C {lab_pin.sym} 9760 990 0 0 {name=l522 lab=vss}
C {capa.sym} 9920 960 0 0 {name=Cw_deg_ap4 value='0.15f*cscale'}
C {lab_pin.sym} 9920 930 0 0 {name=l523 lab=deg_ap4}
C {lab_pin.sym} 9920 990 0 0 {name=l524 lab=vss}
C {capa.sym} 10080 960 0 0 {name=Cw_deg_an4 value='0.15f*cscale'}
C {lab_pin.sym} 10080 930 0 0 {name=l525 lab=deg_an4}
C {lab_pin.sym} 10080 990 0 0 {name=l526 lab=vss}
C {capa.sym} 10240 960 0 0 {name=Cw_deg_bp4 value='0.15f*cscale'}
C {lab_pin.sym} 10240 930 0 0 {name=l527 lab=deg_bp4}
C {lab_pin.sym} 10240 990 0 0 {name=l528 lab=vss}
C {capa.sym} 10400 960 0 0 {name=Cw_deg_bn4 value='0.15f*cscale'}
C {lab_pin.sym} 10400 930 0 0 {name=l529 lab=deg_bn4}
C {lab_pin.sym} 10400 990 0 0 {name=l530 lab=vss}
C {capa.sym} 10560 960 0 0 {name=Cw_tail_a4 value='0.15f*cscale'}
C {lab_pin.sym} 10560 930 0 0 {name=l531 lab=tail_a4}
C {lab_pin.sym} 10560 990 0 0 {name=l532 lab=vss}
C {capa.sym} 9760 1080 0 0 {name=Cw_tail_b4 value='0.15f*cscale'}
C {lab_pin.sym} 9760 1050 0 0 {name=l533 lab=tail_b4}
C {lab_pin.sym} 9760 1110 0 0 {name=l534 lab=vss}
C {capa.sym} 9920 1080 0 0 {name=Cw_dac4 value='0.15f*cscale'}
C {lab_pin.sym} 9920 1050 0 0 {name=l535 lab=dac4}
C {lab_pin.sym} 9920 1110 0 0 {name=l536 lab=vss}
C {capa.sym} 10080 1080 0 0 {name=Cw_deg_ap2 value='0.15f*cscale'}
C {lab_pin.sym} 10080 1050 0 0 {name=l537 lab=deg_ap2}
C {lab_pin.sym} 10080 1110 0 0 {name=l538 lab=vss}
C {capa.sym} 10240 1080 0 0 {name=Cw_deg_an2 value='0.15f*cscale'}
C {lab_pin.sym} 10240 1050 0 0 {name=l539 lab=deg_an2}
C {lab_pin.sym} 10240 1110 0 0 {name=l540 lab=vss}
C {capa.sym} 10400 1080 0 0 {name=Cw_deg_bp2 value='0.15f*cscale'}
C {lab_pin.sym} 10400 1050 0 0 {name=l541 lab=deg_bp2}
C {lab_pin.sym} 10400 1110 0 0 {name=l542 lab=vss}
C {capa.sym} 10560 1080 0 0 {name=Cw_deg_bn2 value='0.15f*cscale'}
C {lab_pin.sym} 10560 1050 0 0 {name=l543 lab=deg_bn2}
C {lab_pin.sym} 10560 1110 0 0 {name=l544 lab=vss}
C {capa.sym} 9760 1200 0 0 {name=Cw_tail_a2 value='0.15f*cscale'}
C {lab_pin.sym} 9760 1170 0 0 {name=l545 lab=tail_a2}
C {lab_pin.sym} 9760 1230 0 0 {name=l546 lab=vss}
C {capa.sym} 9920 1200 0 0 {name=Cw_tail_b2 value='0.15f*cscale'}
C {lab_pin.sym} 9920 1170 0 0 {name=l547 lab=tail_b2}
C {lab_pin.sym} 9920 1230 0 0 {name=l548 lab=vss}
C {capa.sym} 10080 1200 0 0 {name=Cw_dac2 value='0.15f*cscale'}
C {lab_pin.sym} 10080 1170 0 0 {name=l549 lab=dac2}
C {lab_pin.sym} 10080 1230 0 0 {name=l550 lab=vss}
C {capa.sym} 10240 1200 0 0 {name=Cw_deg_ap1 value='0.15f*cscale'}
C {lab_pin.sym} 10240 1170 0 0 {name=l551 lab=deg_ap1}
C {lab_pin.sym} 10240 1230 0 0 {name=l552 lab=vss}
C {capa.sym} 10400 1200 0 0 {name=Cw_deg_an1 value='0.15f*cscale'}
C {lab_pin.sym} 10400 1170 0 0 {name=l553 lab=deg_an1}
C {lab_pin.sym} 10400 1230 0 0 {name=l554 lab=vss}
C {capa.sym} 10560 1200 0 0 {name=Cw_deg_bp1 value='0.15f*cscale'}
C {lab_pin.sym} 10560 1170 0 0 {name=l555 lab=deg_bp1}
C {lab_pin.sym} 10560 1230 0 0 {name=l556 lab=vss}
C {capa.sym} 9760 1320 0 0 {name=Cw_deg_bn1 value='0.15f*cscale'}
C {lab_pin.sym} 9760 1290 0 0 {name=l557 lab=deg_bn1}
C {lab_pin.sym} 9760 1350 0 0 {name=l558 lab=vss}
C {capa.sym} 9920 1320 0 0 {name=Cw_tail_a1 value='0.15f*cscale'}
C {lab_pin.sym} 9920 1290 0 0 {name=l559 lab=tail_a1}
C {lab_pin.sym} 9920 1350 0 0 {name=l560 lab=vss}
C {capa.sym} 10080 1320 0 0 {name=Cw_tail_b1 value='0.15f*cscale'}
C {lab_pin.sym} 10080 1290 0 0 {name=l561 lab=tail_b1}
C {lab_pin.sym} 10080 1350 0 0 {name=l562 lab=vss}
C {capa.sym} 10240 1320 0 0 {name=Cw_dac1 value='0.15f*cscale'}
C {lab_pin.sym} 10240 1290 0 0 {name=l563 lab=dac1}
C {lab_pin.sym} 10240 1350 0 0 {name=l564 lab=vss}
