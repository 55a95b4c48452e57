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
C {iopin.sym} -200 -100 0 0 {name=p6 lab=mute}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 -20 0 0 {name=p8 lab=vss}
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
T {MUTE SWITCH} 0 300 0 0 0.3 0.3 {}
T {Closed while mute is high: shorts the differential input of DCELL1 and tap 0, whose
common mode stays at vcm through the shunt arms} 0 330 0 0 0.15 0.15 {}
C {nfet.sym} 0 500 0 0 {name=Nswn model=nmos_slvt l=20n nfin=12 nf=360}
C {lab_pin.sym} 20 470 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 20 530 0 0 {name=l32 lab=outp}
C {lab_pin.sym} -20 500 0 0 {name=l33 lab=gaten}
C {lab_pin.sym} 20 500 0 0 {name=l34 lab=vss}
T {n half, a third of the p half (360 x 12 fins): at vcm it has under 0.1 V of overdrive and
carries 4 to 9 % of the on-conductance, but it keeps the input shorted while vcm is still
low at power-up, where the p half cannot conduct} 60 480 0 0 0.15 0.15 {}
C {pfet.sym} 0 700 0 0 {name=Nswp model=pmos_slvt l=20n nfin=12 nf=1100}
C {lab_pin.sym} 20 670 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 20 730 0 0 {name=l36 lab=outp}
C {lab_pin.sym} -20 700 0 0 {name=l37 lab=gatep}
C {lab_pin.sym} 20 700 0 0 {name=l38 lab=vdd}
T {p half, 1100 x 12 fins on shared drains: with the n half about 0.9 ohm at X3 (ss, 0.665 V,
100 C, rscale 0.85), for at most 3 % leak against the L-pad's 32 ohm there. Its source ends sit
on outn and the n half's on outp, so both outputs carry the same junctions} 60 680 0 0 0.15 0.15 {}
T {MUTE BUFFER} 700 300 0 0 0.3 0.3 {}
C {pfet.sym} 700 500 0 0 {name=Nbuf1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 470 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 720 530 0 0 {name=l40 lab=muteb}
C {lab_pin.sym} 680 500 0 0 {name=l41 lab=mute}
C {lab_pin.sym} 720 500 0 0 {name=l42 lab=vdd}
T {input inverter, minimum size, so the logic's mute drives 4 fins} 760 480 0 0 0.15 0.15 {}
C {nfet.sym} 700 700 0 0 {name=Nbuf1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 670 0 0 {name=l43 lab=muteb}
C {lab_pin.sym} 720 730 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 680 700 0 0 {name=l45 lab=mute}
C {lab_pin.sym} 720 700 0 0 {name=l46 lab=vss}
T {as Nbuf1p} 760 680 0 0 0.15 0.15 {}
C {pfet.sym} 700 900 0 0 {name=Nbuf2p model=pmos_lvt l=20n nfin=6 nf=2}
C {lab_pin.sym} 720 870 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 720 930 0 0 {name=l48 lab=gaten}
C {lab_pin.sym} 680 900 0 0 {name=l49 lab=muteb}
C {lab_pin.sym} 720 900 0 0 {name=l50 lab=vdd}
T {drives the n half's gate, about 0.1 pF, and the last inverter: 12 fins, three times the
input inverter's fan-out} 760 880 0 0 0.15 0.15 {}
C {nfet.sym} 700 1100 0 0 {name=Nbuf2n model=nmos_lvt l=20n nfin=6 nf=2}
C {lab_pin.sym} 720 1070 0 0 {name=l51 lab=gaten}
C {lab_pin.sym} 720 1130 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 680 1100 0 0 {name=l53 lab=muteb}
C {lab_pin.sym} 720 1100 0 0 {name=l54 lab=vss}
T {as Nbuf2p} 760 1080 0 0 0.15 0.15 {}
C {pfet.sym} 700 1300 0 0 {name=Nbuf3p model=pmos_lvt l=20n nfin=12 nf=2}
C {lab_pin.sym} 720 1270 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 720 1330 0 0 {name=l56 lab=gatep}
C {lab_pin.sym} 680 1300 0 0 {name=l57 lab=gaten}
C {lab_pin.sym} 720 1300 0 0 {name=l58 lab=vdd}
T {drives the p half's gate, about 0.3 pF: 24 fins hold it at vdd against what the outputs couple
through the off switch, and close the switch in 0.5 ns at ss_cold, against the 8 words (12.8 ns)
a trim state waits} 760 1280 0 0 0.15 0.15 {}
C {nfet.sym} 700 1500 0 0 {name=Nbuf3n model=nmos_lvt l=20n nfin=12 nf=2}
C {lab_pin.sym} 720 1470 0 0 {name=l59 lab=gatep}
C {lab_pin.sym} 720 1530 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 680 1500 0 0 {name=l61 lab=gaten}
C {lab_pin.sym} 720 1500 0 0 {name=l62 lab=vss}
T {as Nbuf3p} 760 1480 0 0 0.15 0.15 {}
T {WIRE LOADS} 1700 -360 0 0 0.3 0.3 {}
T {1 fF on outp and outn (first delay cell and tap 0) and on vcm (delay line), 0.15 fF on the local nets} 1700 -190 0 0 0.15 0.15 {}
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
C {capa.sym} 2300 -250 0 0 {name=Cw_mute value='0.15f*cscale'}
C {lab_pin.sym} 2300 -280 0 0 {name=l63 lab=mute}
C {lab_pin.sym} 2300 -220 0 0 {name=l64 lab=vss}
C {capa.sym} 2400 -250 0 0 {name=Cw_muteb value='0.15f*cscale'}
C {lab_pin.sym} 2400 -280 0 0 {name=l65 lab=muteb}
C {lab_pin.sym} 2400 -220 0 0 {name=l66 lab=vss}
C {capa.sym} 2500 -250 0 0 {name=Cw_gaten value='0.15f*cscale'}
C {lab_pin.sym} 2500 -280 0 0 {name=l67 lab=gaten}
C {lab_pin.sym} 2500 -220 0 0 {name=l68 lab=vss}
C {capa.sym} 2600 -250 0 0 {name=Cw_gatep value='0.15f*cscale'}
C {lab_pin.sym} 2600 -280 0 0 {name=l69 lab=gatep}
C {lab_pin.sym} 2600 -220 0 0 {name=l70 lab=vss}
