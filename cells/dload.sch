v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} 100 -400 0 0 {name=p2 lab=inn}
C {iopin.sym} 200 -400 0 0 {name=p3 lab=vcm}
C {iopin.sym} 300 -400 0 0 {name=p4 lab=vbd}
C {iopin.sym} 400 -400 0 0 {name=p5 lab=vdd}
C {iopin.sym} 500 -400 0 0 {name=p6 lab=vss}
T {REPLICA OF THE DCELL GM0 STAGE} 0 -200 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Ngm0p model=nmos_slvt l=20n nfin=10 nf=8}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=dn}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=sgm0p}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {dcell gm0 pair, 80 fins (8 x 10), so the last cell sees a real next-stage input} 60 -20 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=Ngm0n model=nmos_slvt l=20n nfin=10 nf=8}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=dp}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=sgm0n}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {as Ngm0p} 60 180 0 0 0.15 0.15 {}
C {res.sym} 0 400 0 0 {name=Rgm0 value='460*rscale'}
C {lab_pin.sym} 0 370 0 0 {name=l9 lab=sgm0p}
C {lab_pin.sym} 0 430 0 0 {name=l10 lab=sgm0n}
T {as dcell Rgm0} 40 380 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=Ngm0tp model=nmos_lvt l=20n nfin=12 nf=26}
C {lab_pin.sym} 20 570 0 0 {name=l11 lab=sgm0p}
C {lab_pin.sym} 20 630 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l13 lab=vbd}
C {lab_pin.sym} 20 600 0 0 {name=l14 lab=vss}
T {as dcell gm0 tail (26 x 12 fins), taken from vbd without the mute pass gates} 60 580 0 0 0.15 0.15 {}
C {nfet.sym} 0 800 0 0 {name=Ngm0tn model=nmos_lvt l=20n nfin=12 nf=26}
C {lab_pin.sym} 20 770 0 0 {name=l15 lab=sgm0n}
C {lab_pin.sym} 20 830 0 0 {name=l16 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l17 lab=vbd}
C {lab_pin.sym} 20 800 0 0 {name=l18 lab=vss}
T {as Ngm0tp} 60 780 0 0 0.15 0.15 {}
T {DRAIN LOADS} 300 -200 0 0 0.3 0.3 {}
C {pfet.sym} 300 0 0 0 {name=Nldp model=pmos_lvt l=20n nfin=10 nf=2}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=dp}
C {lab_pin.sym} 320 -30 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l22 lab=vdd}
T {triode, 20 fins (2 x 10) put the drains near vcm at 0.37 mA and keep the pair saturated at ss_hot} 360 -20 0 0 0.15 0.15 {}
C {pfet.sym} 300 200 0 0 {name=Nldn model=pmos_lvt l=20n nfin=10 nf=2}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=dn}
C {lab_pin.sym} 320 170 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l26 lab=vdd}
T {as Nldp} 360 180 0 0 0.15 0.15 {}
T {vcm is kept for the port list. The replica does not use it.} 300 600 0 0 0.15 0.15 {}
T {WIRE LOADS} 600 -200 0 0 0.3 0.3 {}
C {capa.sym} 600 0 0 0 {name=Cw_inp value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 600 -30 0 0 {name=l27 lab=inp}
C {lab_pin.sym} 600 30 0 0 {name=l28 lab=vss}
C {capa.sym} 600 200 0 0 {name=Cw_inn value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 600 170 0 0 {name=l29 lab=inn}
C {lab_pin.sym} 600 230 0 0 {name=l30 lab=vss}
C {capa.sym} 600 400 0 0 {name=Cw_vcm value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 600 370 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} 600 430 0 0 {name=l32 lab=vss}
C {capa.sym} 600 600 0 0 {name=Cw_vbd value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 600 570 0 0 {name=l33 lab=vbd}
C {lab_pin.sym} 600 630 0 0 {name=l34 lab=vss}
C {capa.sym} 600 800 0 0 {name=Cw_vdd value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 600 770 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 600 830 0 0 {name=l36 lab=vss}
C {capa.sym} 600 1000 0 0 {name=Cw_dp value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 600 970 0 0 {name=l37 lab=dp}
C {lab_pin.sym} 600 1030 0 0 {name=l38 lab=vss}
C {capa.sym} 600 1200 0 0 {name=Cw_dn value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 600 1170 0 0 {name=l39 lab=dn}
C {lab_pin.sym} 600 1230 0 0 {name=l40 lab=vss}
C {capa.sym} 600 1400 0 0 {name=Cw_sgm0p value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 600 1370 0 0 {name=l41 lab=sgm0p}
C {lab_pin.sym} 600 1430 0 0 {name=l42 lab=vss}
C {capa.sym} 600 1600 0 0 {name=Cw_sgm0n value='0.15f*cscale*wire_scale'}
C {lab_pin.sym} 600 1570 0 0 {name=l43 lab=sgm0n}
C {lab_pin.sym} 600 1630 0 0 {name=l44 lab=vss}
