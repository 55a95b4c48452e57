v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=rxp}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=rxn}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=outp}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=vcm}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=vss}
T {L-PAD} 0 -360 0 0 0.3 0.3 {}
C {res.sym} 0 -250 0 0 {name=Rseries_p value='25*rscale'}
C {lab_pin.sym} 0 -280 0 0 {name=l1 lab=rxp}
C {lab_pin.sym} 0 -220 0 0 {name=l2 lab=outp}
T {25 ohm series and 25 ohm shunt: 100 ohm differential
at the pads, half the swing at the outputs} 20 -260 0 0 0.15 0.15 {}
C {res.sym} 0 -130 0 0 {name=Rshunt_p value='25*rscale'}
C {lab_pin.sym} 0 -160 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 0 -100 0 0 {name=l4 lab=vcm}
C {res.sym} 0 0 0 0 {name=Rseries_n value='25*rscale'}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=rxn}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=outn}
C {res.sym} 0 120 0 0 {name=Rshunt_n value='25*rscale'}
C {lab_pin.sym} 0 90 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 0 150 0 0 {name=l8 lab=vcm}
T {VCM} 700 -360 0 0 0.3 0.3 {}
C {res.sym} 700 -250 0 0 {name=Rup value='704*rscale'}
C {lab_pin.sym} 700 -280 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 700 -220 0 0 {name=l10 lab=vcm}
T {704 and 1724 ohm: 0.71 VDD from 500 ohm Thevenin, 0.29 mA} 720 -260 0 0 0.15 0.15 {}
C {res.sym} 700 -130 0 0 {name=Rdown value='1724*rscale'}
C {lab_pin.sym} 700 -160 0 0 {name=l11 lab=vcm}
C {lab_pin.sym} 700 -100 0 0 {name=l12 lab=vss}
C {capa.sym} 700 0 0 0 {name=Cdecap value='20p*cscale'}
C {lab_pin.sym} 700 -30 0 0 {name=l13 lab=vcm}
C {lab_pin.sym} 700 30 0 0 {name=l14 lab=vss}
T {20 pF, 10 ns with the divider. Kept small because the
2 nF of coupling capacitors settle through the same
500 ohm (1.1 us)} 720 -10 0 0 0.15 0.15 {}
T {PADS} 1300 -360 0 0 0.3 0.3 {}
C {capa.sym} 1300 -250 0 0 {name=Cpad_p value='150f*cscale'}
C {lab_pin.sym} 1300 -280 0 0 {name=l15 lab=rxp}
C {lab_pin.sym} 1300 -220 0 0 {name=l16 lab=vss}
T {150 fF of pad and ESD} 1320 -260 0 0 0.15 0.15 {}
C {capa.sym} 1300 -130 0 0 {name=Cpad_n value='150f*cscale'}
C {lab_pin.sym} 1300 -160 0 0 {name=l17 lab=rxn}
C {lab_pin.sym} 1300 -100 0 0 {name=l18 lab=vss}
T {WIRE LOADS} 1700 -360 0 0 0.3 0.3 {}
T {1 fF on outp and outn (first delay cell and tap 0) and on vcm (delay line)} 1700 -190 0 0 0.15 0.15 {}
C {capa.sym} 1700 -250 0 0 {name=Cw_rxp value='0.15f*cscale'}
C {lab_pin.sym} 1700 -280 0 0 {name=l19 lab=rxp}
C {lab_pin.sym} 1700 -220 0 0 {name=l20 lab=vss}
C {capa.sym} 1800 -250 0 0 {name=Cw_rxn value='0.15f*cscale'}
C {lab_pin.sym} 1800 -280 0 0 {name=l21 lab=rxn}
C {lab_pin.sym} 1800 -220 0 0 {name=l22 lab=vss}
C {capa.sym} 1900 -250 0 0 {name=Cw_outp value='1f*cscale'}
C {lab_pin.sym} 1900 -280 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 1900 -220 0 0 {name=l24 lab=vss}
C {capa.sym} 2000 -250 0 0 {name=Cw_outn value='1f*cscale'}
C {lab_pin.sym} 2000 -280 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 2000 -220 0 0 {name=l26 lab=vss}
C {capa.sym} 2100 -250 0 0 {name=Cw_vcm value='1f*cscale'}
C {lab_pin.sym} 2100 -280 0 0 {name=l27 lab=vcm}
C {lab_pin.sym} 2100 -220 0 0 {name=l28 lab=vss}
C {capa.sym} 2200 -250 0 0 {name=Cw_vdd value='0.15f*cscale'}
C {lab_pin.sym} 2200 -280 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2200 -220 0 0 {name=l30 lab=vss}
