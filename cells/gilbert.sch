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
T {SIGN} 0 -140 0 0 0.3 0.3 {}
T {w5 low puts the switched units on the A pairs, w5 high on the B pairs} 0 -105 0 0 0.15 0.15 {}
C {pfet.sym} 80 0 0 0 {name=Nsp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 100 -30 0 1 {name=lspS lab=vdd}
C {lab_pin.sym} 60 0 0 0 {name=lspG lab=w5}
C {lab_pin.sym} 100 30 0 1 {name=lspD lab=w5b}
C {lab_pin.sym} 100 0 0 1 {name=lspB lab=vdd}
C {nfet.sym} 340 0 0 0 {name=Nsn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 360 -30 0 1 {name=lsnD lab=w5b}
C {lab_pin.sym} 320 0 0 0 {name=lsnG lab=w5}
C {lab_pin.sym} 360 30 0 1 {name=lsnS lab=vss}
C {lab_pin.sym} 360 0 0 1 {name=lsnB lab=vss}
T {SEGMENT 16} 800 -140 0 0 0.3 0.3 {}
T {w4 turns 16 units on, on the pair that the sign picks, each unit a quad fin pair and a tail} 800 -105 0 0 0.15 0.15 {}
C {pfet.sym} 800 0 0 0 {name=Nda16p1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -30 0 1 {name=la16p1S lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=la16p1G lab=w4}
C {lab_pin.sym} 820 30 0 1 {name=la16p1D lab=offa16}
C {lab_pin.sym} 820 0 0 1 {name=la16p1B lab=vdd}
C {pfet.sym} 1000 0 0 0 {name=Nda16p2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 -30 0 1 {name=la16p2S lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=la16p2G lab=w5b}
C {lab_pin.sym} 1020 30 0 1 {name=la16p2D lab=offa16}
C {lab_pin.sym} 1020 0 0 1 {name=la16p2B lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=Nda16n1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 1 {name=la16n1D lab=offa16}
C {lab_pin.sym} 1180 0 0 0 {name=la16n1G lab=w4}
C {lab_pin.sym} 1220 30 0 1 {name=la16n1S lab=nda16}
C {lab_pin.sym} 1220 0 0 1 {name=la16n1B lab=vss}
C {nfet.sym} 1400 0 0 0 {name=Nda16n2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 -30 0 1 {name=la16n2D lab=nda16}
C {lab_pin.sym} 1380 0 0 0 {name=la16n2G lab=w5b}
C {lab_pin.sym} 1420 30 0 1 {name=la16n2S lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=la16n2B lab=vss}
T {NAND: offa16 low when w4 is set and w5 is low, minimum size} 800 48 0 0 0.15 0.15 {}
C {pfet.sym} 1600 0 0 0 {name=Nga16p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1620 -30 0 1 {name=lga16pS lab=vbf}
C {lab_pin.sym} 1580 0 0 0 {name=lga16pG lab=offa16}
C {lab_pin.sym} 1620 30 0 1 {name=lga16pD lab=ga16}
C {lab_pin.sym} 1620 0 0 1 {name=lga16pB lab=vdd}
C {nfet.sym} 1800 0 0 0 {name=Nga16n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 -30 0 1 {name=lga16nD lab=ga16}
C {lab_pin.sym} 1780 0 0 0 {name=lga16nG lab=offa16}
C {lab_pin.sym} 1820 30 0 1 {name=lga16nS lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=lga16nB lab=vss}
T {slvt pass: vbf sits near 0.3 V, where an lvt pass would be at threshold; the pull-down holds an idle tail off} 1600 48 0 0 0.15 0.15 {}
C {pfet.sym} 800 200 0 0 {name=Ndb16p1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 170 0 1 {name=lb16p1S lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=lb16p1G lab=w4}
C {lab_pin.sym} 820 230 0 1 {name=lb16p1D lab=offb16}
C {lab_pin.sym} 820 200 0 1 {name=lb16p1B lab=vdd}
C {pfet.sym} 1000 200 0 0 {name=Ndb16p2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 170 0 1 {name=lb16p2S lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=lb16p2G lab=w5}
C {lab_pin.sym} 1020 230 0 1 {name=lb16p2D lab=offb16}
C {lab_pin.sym} 1020 200 0 1 {name=lb16p2B lab=vdd}
C {nfet.sym} 1200 200 0 0 {name=Ndb16n1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 170 0 1 {name=lb16n1D lab=offb16}
C {lab_pin.sym} 1180 200 0 0 {name=lb16n1G lab=w4}
C {lab_pin.sym} 1220 230 0 1 {name=lb16n1S lab=ndb16}
C {lab_pin.sym} 1220 200 0 1 {name=lb16n1B lab=vss}
C {nfet.sym} 1400 200 0 0 {name=Ndb16n2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 170 0 1 {name=lb16n2D lab=ndb16}
C {lab_pin.sym} 1380 200 0 0 {name=lb16n2G lab=w5}
C {lab_pin.sym} 1420 230 0 1 {name=lb16n2S lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=lb16n2B lab=vss}
C {pfet.sym} 1600 200 0 0 {name=Ngb16p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1620 170 0 1 {name=lgb16pS lab=vbf}
C {lab_pin.sym} 1580 200 0 0 {name=lgb16pG lab=offb16}
C {lab_pin.sym} 1620 230 0 1 {name=lgb16pD lab=gb16}
C {lab_pin.sym} 1620 200 0 1 {name=lgb16pB lab=vdd}
C {nfet.sym} 1800 200 0 0 {name=Ngb16n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 170 0 1 {name=lgb16nD lab=gb16}
C {lab_pin.sym} 1780 200 0 0 {name=lgb16nG lab=offb16}
C {lab_pin.sym} 1820 230 0 1 {name=lgb16nS lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=lgb16nB lab=vss}
C {nfet.sym} 800 400 0 0 {name=Nq16ap model=nmos_slvt l=20n nfin=8 nf=4}
C {lab_pin.sym} 820 370 0 1 {name=lq16apD lab=outn}
C {lab_pin.sym} 780 400 0 0 {name=lq16apG lab=inp}
C {lab_pin.sym} 820 430 0 1 {name=lq16apS lab=sap16}
C {lab_pin.sym} 820 400 0 1 {name=lq16apB lab=vss}
C {nfet.sym} 1000 400 0 0 {name=Nq16an model=nmos_slvt l=20n nfin=8 nf=4}
C {lab_pin.sym} 1020 370 0 1 {name=lq16anD lab=outp}
C {lab_pin.sym} 980 400 0 0 {name=lq16anG lab=inn}
C {lab_pin.sym} 1020 430 0 1 {name=lq16anS lab=san16}
C {lab_pin.sym} 1020 400 0 1 {name=lq16anB lab=vss}
C {nfet.sym} 1200 400 0 0 {name=Nq16bp model=nmos_slvt l=20n nfin=8 nf=4}
C {lab_pin.sym} 1220 370 0 1 {name=lq16bpD lab=outp}
C {lab_pin.sym} 1180 400 0 0 {name=lq16bpG lab=inp}
C {lab_pin.sym} 1220 430 0 1 {name=lq16bpS lab=sbp16}
C {lab_pin.sym} 1220 400 0 1 {name=lq16bpB lab=vss}
C {nfet.sym} 1400 400 0 0 {name=Nq16bn model=nmos_slvt l=20n nfin=8 nf=4}
C {lab_pin.sym} 1420 370 0 1 {name=lq16bnD lab=outn}
C {lab_pin.sym} 1380 400 0 0 {name=lq16bnG lab=inn}
C {lab_pin.sym} 1420 430 0 1 {name=lq16bnS lab=sbn16}
C {lab_pin.sym} 1420 400 0 1 {name=lq16bnB lab=vss}
T {2 fins a unit on every quad device: each code carries twice the current of an old unit pair, and each input still sees 124 gate fins} 800 448 0 0 0.15 0.15 {}
C {res.sym} 900 600 0 0 {name=R16a value='875*rscale'}
C {lab_pin.sym} 900 570 0 0 {name=lr16a1 lab=sap16}
C {lab_pin.sym} 900 630 0 0 {name=lr16a2 lab=san16}
C {res.sym} 1300 600 0 0 {name=R16b value='875*rscale'}
C {lab_pin.sym} 1300 570 0 0 {name=lr16b1 lab=sbp16}
C {lab_pin.sym} 1300 630 0 0 {name=lr16b2 lab=sbn16}
T {14k / units between the sources: no DC current flows in it, and a full-scale tap gives 2 mS with 6 % compression at 300 mVppd} 800 648 0 0 0.15 0.15 {}
C {nfet.sym} 800 800 0 0 {name=Nt16ap model=nmos_lvt l=20n nfin=8 nf=8}
C {lab_pin.sym} 820 770 0 1 {name=lt16apD lab=sap16}
C {lab_pin.sym} 780 800 0 0 {name=lt16apG lab=ga16}
C {lab_pin.sym} 820 830 0 1 {name=lt16apS lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=lt16apB lab=vss}
C {nfet.sym} 1000 800 0 0 {name=Nt16an model=nmos_lvt l=20n nfin=8 nf=8}
C {lab_pin.sym} 1020 770 0 1 {name=lt16anD lab=san16}
C {lab_pin.sym} 980 800 0 0 {name=lt16anG lab=ga16}
C {lab_pin.sym} 1020 830 0 1 {name=lt16anS lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=lt16anB lab=vss}
C {nfet.sym} 1200 800 0 0 {name=Nt16bp model=nmos_lvt l=20n nfin=8 nf=8}
C {lab_pin.sym} 1220 770 0 1 {name=lt16bpD lab=sbp16}
C {lab_pin.sym} 1180 800 0 0 {name=lt16bpG lab=gb16}
C {lab_pin.sym} 1220 830 0 1 {name=lt16bpS lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=lt16bpB lab=vss}
C {nfet.sym} 1400 800 0 0 {name=Nt16bn model=nmos_lvt l=20n nfin=8 nf=8}
C {lab_pin.sym} 1420 770 0 1 {name=lt16bnD lab=sbn16}
C {lab_pin.sym} 1380 800 0 0 {name=lt16bnG lab=gb16}
C {lab_pin.sym} 1420 830 0 1 {name=lt16bnS lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=lt16bnB lab=vss}
T {4 fins a unit at the vbf diode's 2 uA a fin, so a tail keeps 80 mV or more above vdssat at every corner with no switch under it} 800 848 0 0 0.15 0.15 {}
T {SEGMENT 8} 2400 -140 0 0 0.3 0.3 {}
T {as segment 16, scaled to 8 units} 2400 -105 0 0 0.15 0.15 {}
C {pfet.sym} 2400 0 0 0 {name=Nda8p1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 -30 0 1 {name=la8p1S lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=la8p1G lab=w3}
C {lab_pin.sym} 2420 30 0 1 {name=la8p1D lab=offa8}
C {lab_pin.sym} 2420 0 0 1 {name=la8p1B lab=vdd}
C {pfet.sym} 2600 0 0 0 {name=Nda8p2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 -30 0 1 {name=la8p2S lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=la8p2G lab=w5b}
C {lab_pin.sym} 2620 30 0 1 {name=la8p2D lab=offa8}
C {lab_pin.sym} 2620 0 0 1 {name=la8p2B lab=vdd}
C {nfet.sym} 2800 0 0 0 {name=Nda8n1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2820 -30 0 1 {name=la8n1D lab=offa8}
C {lab_pin.sym} 2780 0 0 0 {name=la8n1G lab=w3}
C {lab_pin.sym} 2820 30 0 1 {name=la8n1S lab=nda8}
C {lab_pin.sym} 2820 0 0 1 {name=la8n1B lab=vss}
C {nfet.sym} 3000 0 0 0 {name=Nda8n2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 -30 0 1 {name=la8n2D lab=nda8}
C {lab_pin.sym} 2980 0 0 0 {name=la8n2G lab=w5b}
C {lab_pin.sym} 3020 30 0 1 {name=la8n2S lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=la8n2B lab=vss}
C {pfet.sym} 3200 0 0 0 {name=Nga8p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3220 -30 0 1 {name=lga8pS lab=vbf}
C {lab_pin.sym} 3180 0 0 0 {name=lga8pG lab=offa8}
C {lab_pin.sym} 3220 30 0 1 {name=lga8pD lab=ga8}
C {lab_pin.sym} 3220 0 0 1 {name=lga8pB lab=vdd}
C {nfet.sym} 3400 0 0 0 {name=Nga8n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3420 -30 0 1 {name=lga8nD lab=ga8}
C {lab_pin.sym} 3380 0 0 0 {name=lga8nG lab=offa8}
C {lab_pin.sym} 3420 30 0 1 {name=lga8nS lab=vss}
C {lab_pin.sym} 3420 0 0 1 {name=lga8nB lab=vss}
C {pfet.sym} 2400 200 0 0 {name=Ndb8p1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 170 0 1 {name=lb8p1S lab=vdd}
C {lab_pin.sym} 2380 200 0 0 {name=lb8p1G lab=w3}
C {lab_pin.sym} 2420 230 0 1 {name=lb8p1D lab=offb8}
C {lab_pin.sym} 2420 200 0 1 {name=lb8p1B lab=vdd}
C {pfet.sym} 2600 200 0 0 {name=Ndb8p2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 170 0 1 {name=lb8p2S lab=vdd}
C {lab_pin.sym} 2580 200 0 0 {name=lb8p2G lab=w5}
C {lab_pin.sym} 2620 230 0 1 {name=lb8p2D lab=offb8}
C {lab_pin.sym} 2620 200 0 1 {name=lb8p2B lab=vdd}
C {nfet.sym} 2800 200 0 0 {name=Ndb8n1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2820 170 0 1 {name=lb8n1D lab=offb8}
C {lab_pin.sym} 2780 200 0 0 {name=lb8n1G lab=w3}
C {lab_pin.sym} 2820 230 0 1 {name=lb8n1S lab=ndb8}
C {lab_pin.sym} 2820 200 0 1 {name=lb8n1B lab=vss}
C {nfet.sym} 3000 200 0 0 {name=Ndb8n2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 170 0 1 {name=lb8n2D lab=ndb8}
C {lab_pin.sym} 2980 200 0 0 {name=lb8n2G lab=w5}
C {lab_pin.sym} 3020 230 0 1 {name=lb8n2S lab=vss}
C {lab_pin.sym} 3020 200 0 1 {name=lb8n2B lab=vss}
C {pfet.sym} 3200 200 0 0 {name=Ngb8p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3220 170 0 1 {name=lgb8pS lab=vbf}
C {lab_pin.sym} 3180 200 0 0 {name=lgb8pG lab=offb8}
C {lab_pin.sym} 3220 230 0 1 {name=lgb8pD lab=gb8}
C {lab_pin.sym} 3220 200 0 1 {name=lgb8pB lab=vdd}
C {nfet.sym} 3400 200 0 0 {name=Ngb8n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3420 170 0 1 {name=lgb8nD lab=gb8}
C {lab_pin.sym} 3380 200 0 0 {name=lgb8nG lab=offb8}
C {lab_pin.sym} 3420 230 0 1 {name=lgb8nS lab=vss}
C {lab_pin.sym} 3420 200 0 1 {name=lgb8nB lab=vss}
C {nfet.sym} 2400 400 0 0 {name=Nq8ap model=nmos_slvt l=20n nfin=8 nf=2}
C {lab_pin.sym} 2420 370 0 1 {name=lq8apD lab=outn}
C {lab_pin.sym} 2380 400 0 0 {name=lq8apG lab=inp}
C {lab_pin.sym} 2420 430 0 1 {name=lq8apS lab=sap8}
C {lab_pin.sym} 2420 400 0 1 {name=lq8apB lab=vss}
C {nfet.sym} 2600 400 0 0 {name=Nq8an model=nmos_slvt l=20n nfin=8 nf=2}
C {lab_pin.sym} 2620 370 0 1 {name=lq8anD lab=outp}
C {lab_pin.sym} 2580 400 0 0 {name=lq8anG lab=inn}
C {lab_pin.sym} 2620 430 0 1 {name=lq8anS lab=san8}
C {lab_pin.sym} 2620 400 0 1 {name=lq8anB lab=vss}
C {nfet.sym} 2800 400 0 0 {name=Nq8bp model=nmos_slvt l=20n nfin=8 nf=2}
C {lab_pin.sym} 2820 370 0 1 {name=lq8bpD lab=outp}
C {lab_pin.sym} 2780 400 0 0 {name=lq8bpG lab=inp}
C {lab_pin.sym} 2820 430 0 1 {name=lq8bpS lab=sbp8}
C {lab_pin.sym} 2820 400 0 1 {name=lq8bpB lab=vss}
C {nfet.sym} 3000 400 0 0 {name=Nq8bn model=nmos_slvt l=20n nfin=8 nf=2}
C {lab_pin.sym} 3020 370 0 1 {name=lq8bnD lab=outn}
C {lab_pin.sym} 2980 400 0 0 {name=lq8bnG lab=inn}
C {lab_pin.sym} 3020 430 0 1 {name=lq8bnS lab=sbn8}
C {lab_pin.sym} 3020 400 0 1 {name=lq8bnB lab=vss}
C {res.sym} 2500 600 0 0 {name=R8a value='1750*rscale'}
C {lab_pin.sym} 2500 570 0 0 {name=lr8a1 lab=sap8}
C {lab_pin.sym} 2500 630 0 0 {name=lr8a2 lab=san8}
C {res.sym} 2900 600 0 0 {name=R8b value='1750*rscale'}
C {lab_pin.sym} 2900 570 0 0 {name=lr8b1 lab=sbp8}
C {lab_pin.sym} 2900 630 0 0 {name=lr8b2 lab=sbn8}
C {nfet.sym} 2400 800 0 0 {name=Nt8ap model=nmos_lvt l=20n nfin=8 nf=4}
C {lab_pin.sym} 2420 770 0 1 {name=lt8apD lab=sap8}
C {lab_pin.sym} 2380 800 0 0 {name=lt8apG lab=ga8}
C {lab_pin.sym} 2420 830 0 1 {name=lt8apS lab=vss}
C {lab_pin.sym} 2420 800 0 1 {name=lt8apB lab=vss}
C {nfet.sym} 2600 800 0 0 {name=Nt8an model=nmos_lvt l=20n nfin=8 nf=4}
C {lab_pin.sym} 2620 770 0 1 {name=lt8anD lab=san8}
C {lab_pin.sym} 2580 800 0 0 {name=lt8anG lab=ga8}
C {lab_pin.sym} 2620 830 0 1 {name=lt8anS lab=vss}
C {lab_pin.sym} 2620 800 0 1 {name=lt8anB lab=vss}
C {nfet.sym} 2800 800 0 0 {name=Nt8bp model=nmos_lvt l=20n nfin=8 nf=4}
C {lab_pin.sym} 2820 770 0 1 {name=lt8bpD lab=sbp8}
C {lab_pin.sym} 2780 800 0 0 {name=lt8bpG lab=gb8}
C {lab_pin.sym} 2820 830 0 1 {name=lt8bpS lab=vss}
C {lab_pin.sym} 2820 800 0 1 {name=lt8bpB lab=vss}
C {nfet.sym} 3000 800 0 0 {name=Nt8bn model=nmos_lvt l=20n nfin=8 nf=4}
C {lab_pin.sym} 3020 770 0 1 {name=lt8bnD lab=sbn8}
C {lab_pin.sym} 2980 800 0 0 {name=lt8bnG lab=gb8}
C {lab_pin.sym} 3020 830 0 1 {name=lt8bnS lab=vss}
C {lab_pin.sym} 3020 800 0 1 {name=lt8bnB lab=vss}
T {SEGMENT 4} 4000 -140 0 0 0.3 0.3 {}
T {as segment 16, scaled to 4 units} 4000 -105 0 0 0.15 0.15 {}
C {pfet.sym} 4000 0 0 0 {name=Nda4p1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4020 -30 0 1 {name=la4p1S lab=vdd}
C {lab_pin.sym} 3980 0 0 0 {name=la4p1G lab=w2}
C {lab_pin.sym} 4020 30 0 1 {name=la4p1D lab=offa4}
C {lab_pin.sym} 4020 0 0 1 {name=la4p1B lab=vdd}
C {pfet.sym} 4200 0 0 0 {name=Nda4p2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4220 -30 0 1 {name=la4p2S lab=vdd}
C {lab_pin.sym} 4180 0 0 0 {name=la4p2G lab=w5b}
C {lab_pin.sym} 4220 30 0 1 {name=la4p2D lab=offa4}
C {lab_pin.sym} 4220 0 0 1 {name=la4p2B lab=vdd}
C {nfet.sym} 4400 0 0 0 {name=Nda4n1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4420 -30 0 1 {name=la4n1D lab=offa4}
C {lab_pin.sym} 4380 0 0 0 {name=la4n1G lab=w2}
C {lab_pin.sym} 4420 30 0 1 {name=la4n1S lab=nda4}
C {lab_pin.sym} 4420 0 0 1 {name=la4n1B lab=vss}
C {nfet.sym} 4600 0 0 0 {name=Nda4n2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4620 -30 0 1 {name=la4n2D lab=nda4}
C {lab_pin.sym} 4580 0 0 0 {name=la4n2G lab=w5b}
C {lab_pin.sym} 4620 30 0 1 {name=la4n2S lab=vss}
C {lab_pin.sym} 4620 0 0 1 {name=la4n2B lab=vss}
C {pfet.sym} 4800 0 0 0 {name=Nga4p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4820 -30 0 1 {name=lga4pS lab=vbf}
C {lab_pin.sym} 4780 0 0 0 {name=lga4pG lab=offa4}
C {lab_pin.sym} 4820 30 0 1 {name=lga4pD lab=ga4}
C {lab_pin.sym} 4820 0 0 1 {name=lga4pB lab=vdd}
C {nfet.sym} 5000 0 0 0 {name=Nga4n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5020 -30 0 1 {name=lga4nD lab=ga4}
C {lab_pin.sym} 4980 0 0 0 {name=lga4nG lab=offa4}
C {lab_pin.sym} 5020 30 0 1 {name=lga4nS lab=vss}
C {lab_pin.sym} 5020 0 0 1 {name=lga4nB lab=vss}
C {pfet.sym} 4000 200 0 0 {name=Ndb4p1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4020 170 0 1 {name=lb4p1S lab=vdd}
C {lab_pin.sym} 3980 200 0 0 {name=lb4p1G lab=w2}
C {lab_pin.sym} 4020 230 0 1 {name=lb4p1D lab=offb4}
C {lab_pin.sym} 4020 200 0 1 {name=lb4p1B lab=vdd}
C {pfet.sym} 4200 200 0 0 {name=Ndb4p2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4220 170 0 1 {name=lb4p2S lab=vdd}
C {lab_pin.sym} 4180 200 0 0 {name=lb4p2G lab=w5}
C {lab_pin.sym} 4220 230 0 1 {name=lb4p2D lab=offb4}
C {lab_pin.sym} 4220 200 0 1 {name=lb4p2B lab=vdd}
C {nfet.sym} 4400 200 0 0 {name=Ndb4n1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4420 170 0 1 {name=lb4n1D lab=offb4}
C {lab_pin.sym} 4380 200 0 0 {name=lb4n1G lab=w2}
C {lab_pin.sym} 4420 230 0 1 {name=lb4n1S lab=ndb4}
C {lab_pin.sym} 4420 200 0 1 {name=lb4n1B lab=vss}
C {nfet.sym} 4600 200 0 0 {name=Ndb4n2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4620 170 0 1 {name=lb4n2D lab=ndb4}
C {lab_pin.sym} 4580 200 0 0 {name=lb4n2G lab=w5}
C {lab_pin.sym} 4620 230 0 1 {name=lb4n2S lab=vss}
C {lab_pin.sym} 4620 200 0 1 {name=lb4n2B lab=vss}
C {pfet.sym} 4800 200 0 0 {name=Ngb4p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4820 170 0 1 {name=lgb4pS lab=vbf}
C {lab_pin.sym} 4780 200 0 0 {name=lgb4pG lab=offb4}
C {lab_pin.sym} 4820 230 0 1 {name=lgb4pD lab=gb4}
C {lab_pin.sym} 4820 200 0 1 {name=lgb4pB lab=vdd}
C {nfet.sym} 5000 200 0 0 {name=Ngb4n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5020 170 0 1 {name=lgb4nD lab=gb4}
C {lab_pin.sym} 4980 200 0 0 {name=lgb4nG lab=offb4}
C {lab_pin.sym} 5020 230 0 1 {name=lgb4nS lab=vss}
C {lab_pin.sym} 5020 200 0 1 {name=lgb4nB lab=vss}
C {nfet.sym} 4000 400 0 0 {name=Nq4ap model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 4020 370 0 1 {name=lq4apD lab=outn}
C {lab_pin.sym} 3980 400 0 0 {name=lq4apG lab=inp}
C {lab_pin.sym} 4020 430 0 1 {name=lq4apS lab=sap4}
C {lab_pin.sym} 4020 400 0 1 {name=lq4apB lab=vss}
C {nfet.sym} 4200 400 0 0 {name=Nq4an model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 4220 370 0 1 {name=lq4anD lab=outp}
C {lab_pin.sym} 4180 400 0 0 {name=lq4anG lab=inn}
C {lab_pin.sym} 4220 430 0 1 {name=lq4anS lab=san4}
C {lab_pin.sym} 4220 400 0 1 {name=lq4anB lab=vss}
C {nfet.sym} 4400 400 0 0 {name=Nq4bp model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 4420 370 0 1 {name=lq4bpD lab=outp}
C {lab_pin.sym} 4380 400 0 0 {name=lq4bpG lab=inp}
C {lab_pin.sym} 4420 430 0 1 {name=lq4bpS lab=sbp4}
C {lab_pin.sym} 4420 400 0 1 {name=lq4bpB lab=vss}
C {nfet.sym} 4600 400 0 0 {name=Nq4bn model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 4620 370 0 1 {name=lq4bnD lab=outn}
C {lab_pin.sym} 4580 400 0 0 {name=lq4bnG lab=inn}
C {lab_pin.sym} 4620 430 0 1 {name=lq4bnS lab=sbn4}
C {lab_pin.sym} 4620 400 0 1 {name=lq4bnB lab=vss}
C {res.sym} 4100 600 0 0 {name=R4a value='3500*rscale'}
C {lab_pin.sym} 4100 570 0 0 {name=lr4a1 lab=sap4}
C {lab_pin.sym} 4100 630 0 0 {name=lr4a2 lab=san4}
C {res.sym} 4500 600 0 0 {name=R4b value='3500*rscale'}
C {lab_pin.sym} 4500 570 0 0 {name=lr4b1 lab=sbp4}
C {lab_pin.sym} 4500 630 0 0 {name=lr4b2 lab=sbn4}
C {nfet.sym} 4000 800 0 0 {name=Nt4ap model=nmos_lvt l=20n nfin=8 nf=2}
C {lab_pin.sym} 4020 770 0 1 {name=lt4apD lab=sap4}
C {lab_pin.sym} 3980 800 0 0 {name=lt4apG lab=ga4}
C {lab_pin.sym} 4020 830 0 1 {name=lt4apS lab=vss}
C {lab_pin.sym} 4020 800 0 1 {name=lt4apB lab=vss}
C {nfet.sym} 4200 800 0 0 {name=Nt4an model=nmos_lvt l=20n nfin=8 nf=2}
C {lab_pin.sym} 4220 770 0 1 {name=lt4anD lab=san4}
C {lab_pin.sym} 4180 800 0 0 {name=lt4anG lab=ga4}
C {lab_pin.sym} 4220 830 0 1 {name=lt4anS lab=vss}
C {lab_pin.sym} 4220 800 0 1 {name=lt4anB lab=vss}
C {nfet.sym} 4400 800 0 0 {name=Nt4bp model=nmos_lvt l=20n nfin=8 nf=2}
C {lab_pin.sym} 4420 770 0 1 {name=lt4bpD lab=sbp4}
C {lab_pin.sym} 4380 800 0 0 {name=lt4bpG lab=gb4}
C {lab_pin.sym} 4420 830 0 1 {name=lt4bpS lab=vss}
C {lab_pin.sym} 4420 800 0 1 {name=lt4bpB lab=vss}
C {nfet.sym} 4600 800 0 0 {name=Nt4bn model=nmos_lvt l=20n nfin=8 nf=2}
C {lab_pin.sym} 4620 770 0 1 {name=lt4bnD lab=sbn4}
C {lab_pin.sym} 4580 800 0 0 {name=lt4bnG lab=gb4}
C {lab_pin.sym} 4620 830 0 1 {name=lt4bnS lab=vss}
C {lab_pin.sym} 4620 800 0 1 {name=lt4bnB lab=vss}
T {SEGMENT 2} 5600 -140 0 0 0.3 0.3 {}
T {as segment 16, scaled to 2 units} 5600 -105 0 0 0.15 0.15 {}
C {pfet.sym} 5600 0 0 0 {name=Nda2p1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5620 -30 0 1 {name=la2p1S lab=vdd}
C {lab_pin.sym} 5580 0 0 0 {name=la2p1G lab=w1}
C {lab_pin.sym} 5620 30 0 1 {name=la2p1D lab=offa2}
C {lab_pin.sym} 5620 0 0 1 {name=la2p1B lab=vdd}
C {pfet.sym} 5800 0 0 0 {name=Nda2p2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5820 -30 0 1 {name=la2p2S lab=vdd}
C {lab_pin.sym} 5780 0 0 0 {name=la2p2G lab=w5b}
C {lab_pin.sym} 5820 30 0 1 {name=la2p2D lab=offa2}
C {lab_pin.sym} 5820 0 0 1 {name=la2p2B lab=vdd}
C {nfet.sym} 6000 0 0 0 {name=Nda2n1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6020 -30 0 1 {name=la2n1D lab=offa2}
C {lab_pin.sym} 5980 0 0 0 {name=la2n1G lab=w1}
C {lab_pin.sym} 6020 30 0 1 {name=la2n1S lab=nda2}
C {lab_pin.sym} 6020 0 0 1 {name=la2n1B lab=vss}
C {nfet.sym} 6200 0 0 0 {name=Nda2n2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6220 -30 0 1 {name=la2n2D lab=nda2}
C {lab_pin.sym} 6180 0 0 0 {name=la2n2G lab=w5b}
C {lab_pin.sym} 6220 30 0 1 {name=la2n2S lab=vss}
C {lab_pin.sym} 6220 0 0 1 {name=la2n2B lab=vss}
C {pfet.sym} 6400 0 0 0 {name=Nga2p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 6420 -30 0 1 {name=lga2pS lab=vbf}
C {lab_pin.sym} 6380 0 0 0 {name=lga2pG lab=offa2}
C {lab_pin.sym} 6420 30 0 1 {name=lga2pD lab=ga2}
C {lab_pin.sym} 6420 0 0 1 {name=lga2pB lab=vdd}
C {nfet.sym} 6600 0 0 0 {name=Nga2n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6620 -30 0 1 {name=lga2nD lab=ga2}
C {lab_pin.sym} 6580 0 0 0 {name=lga2nG lab=offa2}
C {lab_pin.sym} 6620 30 0 1 {name=lga2nS lab=vss}
C {lab_pin.sym} 6620 0 0 1 {name=lga2nB lab=vss}
C {pfet.sym} 5600 200 0 0 {name=Ndb2p1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5620 170 0 1 {name=lb2p1S lab=vdd}
C {lab_pin.sym} 5580 200 0 0 {name=lb2p1G lab=w1}
C {lab_pin.sym} 5620 230 0 1 {name=lb2p1D lab=offb2}
C {lab_pin.sym} 5620 200 0 1 {name=lb2p1B lab=vdd}
C {pfet.sym} 5800 200 0 0 {name=Ndb2p2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5820 170 0 1 {name=lb2p2S lab=vdd}
C {lab_pin.sym} 5780 200 0 0 {name=lb2p2G lab=w5}
C {lab_pin.sym} 5820 230 0 1 {name=lb2p2D lab=offb2}
C {lab_pin.sym} 5820 200 0 1 {name=lb2p2B lab=vdd}
C {nfet.sym} 6000 200 0 0 {name=Ndb2n1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6020 170 0 1 {name=lb2n1D lab=offb2}
C {lab_pin.sym} 5980 200 0 0 {name=lb2n1G lab=w1}
C {lab_pin.sym} 6020 230 0 1 {name=lb2n1S lab=ndb2}
C {lab_pin.sym} 6020 200 0 1 {name=lb2n1B lab=vss}
C {nfet.sym} 6200 200 0 0 {name=Ndb2n2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6220 170 0 1 {name=lb2n2D lab=ndb2}
C {lab_pin.sym} 6180 200 0 0 {name=lb2n2G lab=w5}
C {lab_pin.sym} 6220 230 0 1 {name=lb2n2S lab=vss}
C {lab_pin.sym} 6220 200 0 1 {name=lb2n2B lab=vss}
C {pfet.sym} 6400 200 0 0 {name=Ngb2p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 6420 170 0 1 {name=lgb2pS lab=vbf}
C {lab_pin.sym} 6380 200 0 0 {name=lgb2pG lab=offb2}
C {lab_pin.sym} 6420 230 0 1 {name=lgb2pD lab=gb2}
C {lab_pin.sym} 6420 200 0 1 {name=lgb2pB lab=vdd}
C {nfet.sym} 6600 200 0 0 {name=Ngb2n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6620 170 0 1 {name=lgb2nD lab=gb2}
C {lab_pin.sym} 6580 200 0 0 {name=lgb2nG lab=offb2}
C {lab_pin.sym} 6620 230 0 1 {name=lgb2nS lab=vss}
C {lab_pin.sym} 6620 200 0 1 {name=lgb2nB lab=vss}
C {nfet.sym} 5600 400 0 0 {name=Nq2ap model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 5620 370 0 1 {name=lq2apD lab=outn}
C {lab_pin.sym} 5580 400 0 0 {name=lq2apG lab=inp}
C {lab_pin.sym} 5620 430 0 1 {name=lq2apS lab=sap2}
C {lab_pin.sym} 5620 400 0 1 {name=lq2apB lab=vss}
C {nfet.sym} 5800 400 0 0 {name=Nq2an model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 5820 370 0 1 {name=lq2anD lab=outp}
C {lab_pin.sym} 5780 400 0 0 {name=lq2anG lab=inn}
C {lab_pin.sym} 5820 430 0 1 {name=lq2anS lab=san2}
C {lab_pin.sym} 5820 400 0 1 {name=lq2anB lab=vss}
C {nfet.sym} 6000 400 0 0 {name=Nq2bp model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 6020 370 0 1 {name=lq2bpD lab=outp}
C {lab_pin.sym} 5980 400 0 0 {name=lq2bpG lab=inp}
C {lab_pin.sym} 6020 430 0 1 {name=lq2bpS lab=sbp2}
C {lab_pin.sym} 6020 400 0 1 {name=lq2bpB lab=vss}
C {nfet.sym} 6200 400 0 0 {name=Nq2bn model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 6220 370 0 1 {name=lq2bnD lab=outn}
C {lab_pin.sym} 6180 400 0 0 {name=lq2bnG lab=inn}
C {lab_pin.sym} 6220 430 0 1 {name=lq2bnS lab=sbn2}
C {lab_pin.sym} 6220 400 0 1 {name=lq2bnB lab=vss}
C {res.sym} 5700 600 0 0 {name=R2a value='7000*rscale'}
C {lab_pin.sym} 5700 570 0 0 {name=lr2a1 lab=sap2}
C {lab_pin.sym} 5700 630 0 0 {name=lr2a2 lab=san2}
C {res.sym} 6100 600 0 0 {name=R2b value='7000*rscale'}
C {lab_pin.sym} 6100 570 0 0 {name=lr2b1 lab=sbp2}
C {lab_pin.sym} 6100 630 0 0 {name=lr2b2 lab=sbn2}
C {nfet.sym} 5600 800 0 0 {name=Nt2ap model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 5620 770 0 1 {name=lt2apD lab=sap2}
C {lab_pin.sym} 5580 800 0 0 {name=lt2apG lab=ga2}
C {lab_pin.sym} 5620 830 0 1 {name=lt2apS lab=vss}
C {lab_pin.sym} 5620 800 0 1 {name=lt2apB lab=vss}
C {nfet.sym} 5800 800 0 0 {name=Nt2an model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 5820 770 0 1 {name=lt2anD lab=san2}
C {lab_pin.sym} 5780 800 0 0 {name=lt2anG lab=ga2}
C {lab_pin.sym} 5820 830 0 1 {name=lt2anS lab=vss}
C {lab_pin.sym} 5820 800 0 1 {name=lt2anB lab=vss}
C {nfet.sym} 6000 800 0 0 {name=Nt2bp model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 6020 770 0 1 {name=lt2bpD lab=sbp2}
C {lab_pin.sym} 5980 800 0 0 {name=lt2bpG lab=gb2}
C {lab_pin.sym} 6020 830 0 1 {name=lt2bpS lab=vss}
C {lab_pin.sym} 6020 800 0 1 {name=lt2bpB lab=vss}
C {nfet.sym} 6200 800 0 0 {name=Nt2bn model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 6220 770 0 1 {name=lt2bnD lab=sbn2}
C {lab_pin.sym} 6180 800 0 0 {name=lt2bnG lab=gb2}
C {lab_pin.sym} 6220 830 0 1 {name=lt2bnS lab=vss}
C {lab_pin.sym} 6220 800 0 1 {name=lt2bnB lab=vss}
T {SEGMENT 1} 7200 -140 0 0 0.3 0.3 {}
T {as segment 16, scaled to one unit} 7200 -105 0 0 0.15 0.15 {}
C {pfet.sym} 7200 0 0 0 {name=Nda1p1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7220 -30 0 1 {name=la1p1S lab=vdd}
C {lab_pin.sym} 7180 0 0 0 {name=la1p1G lab=w0}
C {lab_pin.sym} 7220 30 0 1 {name=la1p1D lab=offa1}
C {lab_pin.sym} 7220 0 0 1 {name=la1p1B lab=vdd}
C {pfet.sym} 7400 0 0 0 {name=Nda1p2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7420 -30 0 1 {name=la1p2S lab=vdd}
C {lab_pin.sym} 7380 0 0 0 {name=la1p2G lab=w5b}
C {lab_pin.sym} 7420 30 0 1 {name=la1p2D lab=offa1}
C {lab_pin.sym} 7420 0 0 1 {name=la1p2B lab=vdd}
C {nfet.sym} 7600 0 0 0 {name=Nda1n1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7620 -30 0 1 {name=la1n1D lab=offa1}
C {lab_pin.sym} 7580 0 0 0 {name=la1n1G lab=w0}
C {lab_pin.sym} 7620 30 0 1 {name=la1n1S lab=nda1}
C {lab_pin.sym} 7620 0 0 1 {name=la1n1B lab=vss}
C {nfet.sym} 7800 0 0 0 {name=Nda1n2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7820 -30 0 1 {name=la1n2D lab=nda1}
C {lab_pin.sym} 7780 0 0 0 {name=la1n2G lab=w5b}
C {lab_pin.sym} 7820 30 0 1 {name=la1n2S lab=vss}
C {lab_pin.sym} 7820 0 0 1 {name=la1n2B lab=vss}
C {pfet.sym} 8000 0 0 0 {name=Nga1p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8020 -30 0 1 {name=lga1pS lab=vbf}
C {lab_pin.sym} 7980 0 0 0 {name=lga1pG lab=offa1}
C {lab_pin.sym} 8020 30 0 1 {name=lga1pD lab=ga1}
C {lab_pin.sym} 8020 0 0 1 {name=lga1pB lab=vdd}
C {nfet.sym} 8200 0 0 0 {name=Nga1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8220 -30 0 1 {name=lga1nD lab=ga1}
C {lab_pin.sym} 8180 0 0 0 {name=lga1nG lab=offa1}
C {lab_pin.sym} 8220 30 0 1 {name=lga1nS lab=vss}
C {lab_pin.sym} 8220 0 0 1 {name=lga1nB lab=vss}
C {pfet.sym} 7200 200 0 0 {name=Ndb1p1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7220 170 0 1 {name=lb1p1S lab=vdd}
C {lab_pin.sym} 7180 200 0 0 {name=lb1p1G lab=w0}
C {lab_pin.sym} 7220 230 0 1 {name=lb1p1D lab=offb1}
C {lab_pin.sym} 7220 200 0 1 {name=lb1p1B lab=vdd}
C {pfet.sym} 7400 200 0 0 {name=Ndb1p2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7420 170 0 1 {name=lb1p2S lab=vdd}
C {lab_pin.sym} 7380 200 0 0 {name=lb1p2G lab=w5}
C {lab_pin.sym} 7420 230 0 1 {name=lb1p2D lab=offb1}
C {lab_pin.sym} 7420 200 0 1 {name=lb1p2B lab=vdd}
C {nfet.sym} 7600 200 0 0 {name=Ndb1n1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7620 170 0 1 {name=lb1n1D lab=offb1}
C {lab_pin.sym} 7580 200 0 0 {name=lb1n1G lab=w0}
C {lab_pin.sym} 7620 230 0 1 {name=lb1n1S lab=ndb1}
C {lab_pin.sym} 7620 200 0 1 {name=lb1n1B lab=vss}
C {nfet.sym} 7800 200 0 0 {name=Ndb1n2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7820 170 0 1 {name=lb1n2D lab=ndb1}
C {lab_pin.sym} 7780 200 0 0 {name=lb1n2G lab=w5}
C {lab_pin.sym} 7820 230 0 1 {name=lb1n2S lab=vss}
C {lab_pin.sym} 7820 200 0 1 {name=lb1n2B lab=vss}
C {pfet.sym} 8000 200 0 0 {name=Ngb1p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 8020 170 0 1 {name=lgb1pS lab=vbf}
C {lab_pin.sym} 7980 200 0 0 {name=lgb1pG lab=offb1}
C {lab_pin.sym} 8020 230 0 1 {name=lgb1pD lab=gb1}
C {lab_pin.sym} 8020 200 0 1 {name=lgb1pB lab=vdd}
C {nfet.sym} 8200 200 0 0 {name=Ngb1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8220 170 0 1 {name=lgb1nD lab=gb1}
C {lab_pin.sym} 8180 200 0 0 {name=lgb1nG lab=offb1}
C {lab_pin.sym} 8220 230 0 1 {name=lgb1nS lab=vss}
C {lab_pin.sym} 8220 200 0 1 {name=lgb1nB lab=vss}
C {nfet.sym} 7200 400 0 0 {name=Nq1ap model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 7220 370 0 1 {name=lq1apD lab=outn}
C {lab_pin.sym} 7180 400 0 0 {name=lq1apG lab=inp}
C {lab_pin.sym} 7220 430 0 1 {name=lq1apS lab=sap1}
C {lab_pin.sym} 7220 400 0 1 {name=lq1apB lab=vss}
C {nfet.sym} 7400 400 0 0 {name=Nq1an model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 7420 370 0 1 {name=lq1anD lab=outp}
C {lab_pin.sym} 7380 400 0 0 {name=lq1anG lab=inn}
C {lab_pin.sym} 7420 430 0 1 {name=lq1anS lab=san1}
C {lab_pin.sym} 7420 400 0 1 {name=lq1anB lab=vss}
C {nfet.sym} 7600 400 0 0 {name=Nq1bp model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 7620 370 0 1 {name=lq1bpD lab=outp}
C {lab_pin.sym} 7580 400 0 0 {name=lq1bpG lab=inp}
C {lab_pin.sym} 7620 430 0 1 {name=lq1bpS lab=sbp1}
C {lab_pin.sym} 7620 400 0 1 {name=lq1bpB lab=vss}
C {nfet.sym} 7800 400 0 0 {name=Nq1bn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 7820 370 0 1 {name=lq1bnD lab=outn}
C {lab_pin.sym} 7780 400 0 0 {name=lq1bnG lab=inn}
C {lab_pin.sym} 7820 430 0 1 {name=lq1bnS lab=sbn1}
C {lab_pin.sym} 7820 400 0 1 {name=lq1bnB lab=vss}
C {res.sym} 7300 600 0 0 {name=R1a value='1.4e4*rscale'}
C {lab_pin.sym} 7300 570 0 0 {name=lr1a1 lab=sap1}
C {lab_pin.sym} 7300 630 0 0 {name=lr1a2 lab=san1}
C {res.sym} 7700 600 0 0 {name=R1b value='1.4e4*rscale'}
C {lab_pin.sym} 7700 570 0 0 {name=lr1b1 lab=sbp1}
C {lab_pin.sym} 7700 630 0 0 {name=lr1b2 lab=sbn1}
C {nfet.sym} 7200 800 0 0 {name=Nt1ap model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 7220 770 0 1 {name=lt1apD lab=sap1}
C {lab_pin.sym} 7180 800 0 0 {name=lt1apG lab=ga1}
C {lab_pin.sym} 7220 830 0 1 {name=lt1apS lab=vss}
C {lab_pin.sym} 7220 800 0 1 {name=lt1apB lab=vss}
C {nfet.sym} 7400 800 0 0 {name=Nt1an model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 7420 770 0 1 {name=lt1anD lab=san1}
C {lab_pin.sym} 7380 800 0 0 {name=lt1anG lab=ga1}
C {lab_pin.sym} 7420 830 0 1 {name=lt1anS lab=vss}
C {lab_pin.sym} 7420 800 0 1 {name=lt1anB lab=vss}
C {nfet.sym} 7600 800 0 0 {name=Nt1bp model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 7620 770 0 1 {name=lt1bpD lab=sbp1}
C {lab_pin.sym} 7580 800 0 0 {name=lt1bpG lab=gb1}
C {lab_pin.sym} 7620 830 0 1 {name=lt1bpS lab=vss}
C {lab_pin.sym} 7620 800 0 1 {name=lt1bpB lab=vss}
C {nfet.sym} 7800 800 0 0 {name=Nt1bn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 7820 770 0 1 {name=lt1bnD lab=sbn1}
C {lab_pin.sym} 7780 800 0 0 {name=lt1bnG lab=gb1}
C {lab_pin.sym} 7820 830 0 1 {name=lt1bnS lab=vss}
C {lab_pin.sym} 7820 800 0 1 {name=lt1bnB lab=vss}
T {WIRE LOADS} 8800 -140 0 0 0.3 0.3 {}
C {capa.sym} 8800 0 0 0 {name=Cw_inp value='0.15f*cscale'}
C {lab_pin.sym} 8800 -30 0 0 {name=lwinp lab=inp}
C {lab_pin.sym} 8800 30 0 0 {name=lwinpv lab=vss}
C {capa.sym} 8960 0 0 0 {name=Cw_inn value='0.15f*cscale'}
C {lab_pin.sym} 8960 -30 0 0 {name=lwinn lab=inn}
C {lab_pin.sym} 8960 30 0 0 {name=lwinnv lab=vss}
C {capa.sym} 9120 0 0 0 {name=Cw_outp value='1f*cscale'}
C {lab_pin.sym} 9120 -30 0 0 {name=lwoutp lab=outp}
C {lab_pin.sym} 9120 30 0 0 {name=lwoutpv lab=vss}
C {capa.sym} 9280 0 0 0 {name=Cw_outn value='1f*cscale'}
C {lab_pin.sym} 9280 -30 0 0 {name=lwoutn lab=outn}
C {lab_pin.sym} 9280 30 0 0 {name=lwoutnv lab=vss}
C {capa.sym} 9440 0 0 0 {name=Cw_w5 value='0.15f*cscale'}
C {lab_pin.sym} 9440 -30 0 0 {name=lww5 lab=w5}
C {lab_pin.sym} 9440 30 0 0 {name=lww5v lab=vss}
C {capa.sym} 9600 0 0 0 {name=Cw_w4 value='0.15f*cscale'}
C {lab_pin.sym} 9600 -30 0 0 {name=lww4 lab=w4}
C {lab_pin.sym} 9600 30 0 0 {name=lww4v lab=vss}
C {capa.sym} 9760 0 0 0 {name=Cw_w3 value='0.15f*cscale'}
C {lab_pin.sym} 9760 -30 0 0 {name=lww3 lab=w3}
C {lab_pin.sym} 9760 30 0 0 {name=lww3v lab=vss}
C {capa.sym} 9920 0 0 0 {name=Cw_w2 value='0.15f*cscale'}
C {lab_pin.sym} 9920 -30 0 0 {name=lww2 lab=w2}
C {lab_pin.sym} 9920 30 0 0 {name=lww2v lab=vss}
C {capa.sym} 10080 0 0 0 {name=Cw_w1 value='0.15f*cscale'}
C {lab_pin.sym} 10080 -30 0 0 {name=lww1 lab=w1}
C {lab_pin.sym} 10080 30 0 0 {name=lww1v lab=vss}
C {capa.sym} 10240 0 0 0 {name=Cw_w0 value='0.15f*cscale'}
C {lab_pin.sym} 10240 -30 0 0 {name=lww0 lab=w0}
C {lab_pin.sym} 10240 30 0 0 {name=lww0v lab=vss}
C {capa.sym} 10400 0 0 0 {name=Cw_w5b value='0.15f*cscale'}
C {lab_pin.sym} 10400 -30 0 0 {name=lww5b lab=w5b}
C {lab_pin.sym} 10400 30 0 0 {name=lww5bv lab=vss}
C {capa.sym} 10560 0 0 0 {name=Cw_vbf value='0.15f*cscale'}
C {lab_pin.sym} 10560 -30 0 0 {name=lwvbf lab=vbf}
C {lab_pin.sym} 10560 30 0 0 {name=lwvbfv lab=vss}
C {capa.sym} 10720 0 0 0 {name=Cw_vdd value='0.15f*cscale'}
C {lab_pin.sym} 10720 -30 0 0 {name=lwvdd lab=vdd}
C {lab_pin.sym} 10720 30 0 0 {name=lwvddv lab=vss}
C {capa.sym} 8800 160 0 0 {name=Cw_offa16 value='0.15f*cscale'}
C {lab_pin.sym} 8800 130 0 0 {name=lwoffa16 lab=offa16}
C {lab_pin.sym} 8800 190 0 0 {name=lwoffa16v lab=vss}
C {capa.sym} 8960 160 0 0 {name=Cw_offb16 value='0.15f*cscale'}
C {lab_pin.sym} 8960 130 0 0 {name=lwoffb16 lab=offb16}
C {lab_pin.sym} 8960 190 0 0 {name=lwoffb16v lab=vss}
C {capa.sym} 9120 160 0 0 {name=Cw_nda16 value='0.15f*cscale'}
C {lab_pin.sym} 9120 130 0 0 {name=lwnda16 lab=nda16}
C {lab_pin.sym} 9120 190 0 0 {name=lwnda16v lab=vss}
C {capa.sym} 9280 160 0 0 {name=Cw_ndb16 value='0.15f*cscale'}
C {lab_pin.sym} 9280 130 0 0 {name=lwndb16 lab=ndb16}
C {lab_pin.sym} 9280 190 0 0 {name=lwndb16v lab=vss}
C {capa.sym} 9440 160 0 0 {name=Cw_ga16 value='0.15f*cscale'}
C {lab_pin.sym} 9440 130 0 0 {name=lwga16 lab=ga16}
C {lab_pin.sym} 9440 190 0 0 {name=lwga16v lab=vss}
C {capa.sym} 9600 160 0 0 {name=Cw_gb16 value='0.15f*cscale'}
C {lab_pin.sym} 9600 130 0 0 {name=lwgb16 lab=gb16}
C {lab_pin.sym} 9600 190 0 0 {name=lwgb16v lab=vss}
C {capa.sym} 9760 160 0 0 {name=Cw_sap16 value='0.15f*cscale'}
C {lab_pin.sym} 9760 130 0 0 {name=lwsap16 lab=sap16}
C {lab_pin.sym} 9760 190 0 0 {name=lwsap16v lab=vss}
C {capa.sym} 9920 160 0 0 {name=Cw_san16 value='0.15f*cscale'}
C {lab_pin.sym} 9920 130 0 0 {name=lwsan16 lab=san16}
C {lab_pin.sym} 9920 190 0 0 {name=lwsan16v lab=vss}
C {capa.sym} 10080 160 0 0 {name=Cw_sbp16 value='0.15f*cscale'}
C {lab_pin.sym} 10080 130 0 0 {name=lwsbp16 lab=sbp16}
C {lab_pin.sym} 10080 190 0 0 {name=lwsbp16v lab=vss}
C {capa.sym} 10240 160 0 0 {name=Cw_sbn16 value='0.15f*cscale'}
C {lab_pin.sym} 10240 130 0 0 {name=lwsbn16 lab=sbn16}
C {lab_pin.sym} 10240 190 0 0 {name=lwsbn16v lab=vss}
C {capa.sym} 8800 320 0 0 {name=Cw_offa8 value='0.15f*cscale'}
C {lab_pin.sym} 8800 290 0 0 {name=lwoffa8 lab=offa8}
C {lab_pin.sym} 8800 350 0 0 {name=lwoffa8v lab=vss}
C {capa.sym} 8960 320 0 0 {name=Cw_offb8 value='0.15f*cscale'}
C {lab_pin.sym} 8960 290 0 0 {name=lwoffb8 lab=offb8}
C {lab_pin.sym} 8960 350 0 0 {name=lwoffb8v lab=vss}
C {capa.sym} 9120 320 0 0 {name=Cw_nda8 value='0.15f*cscale'}
C {lab_pin.sym} 9120 290 0 0 {name=lwnda8 lab=nda8}
C {lab_pin.sym} 9120 350 0 0 {name=lwnda8v lab=vss}
C {capa.sym} 9280 320 0 0 {name=Cw_ndb8 value='0.15f*cscale'}
C {lab_pin.sym} 9280 290 0 0 {name=lwndb8 lab=ndb8}
C {lab_pin.sym} 9280 350 0 0 {name=lwndb8v lab=vss}
C {capa.sym} 9440 320 0 0 {name=Cw_ga8 value='0.15f*cscale'}
C {lab_pin.sym} 9440 290 0 0 {name=lwga8 lab=ga8}
C {lab_pin.sym} 9440 350 0 0 {name=lwga8v lab=vss}
C {capa.sym} 9600 320 0 0 {name=Cw_gb8 value='0.15f*cscale'}
C {lab_pin.sym} 9600 290 0 0 {name=lwgb8 lab=gb8}
C {lab_pin.sym} 9600 350 0 0 {name=lwgb8v lab=vss}
C {capa.sym} 9760 320 0 0 {name=Cw_sap8 value='0.15f*cscale'}
C {lab_pin.sym} 9760 290 0 0 {name=lwsap8 lab=sap8}
C {lab_pin.sym} 9760 350 0 0 {name=lwsap8v lab=vss}
C {capa.sym} 9920 320 0 0 {name=Cw_san8 value='0.15f*cscale'}
C {lab_pin.sym} 9920 290 0 0 {name=lwsan8 lab=san8}
C {lab_pin.sym} 9920 350 0 0 {name=lwsan8v lab=vss}
C {capa.sym} 10080 320 0 0 {name=Cw_sbp8 value='0.15f*cscale'}
C {lab_pin.sym} 10080 290 0 0 {name=lwsbp8 lab=sbp8}
C {lab_pin.sym} 10080 350 0 0 {name=lwsbp8v lab=vss}
C {capa.sym} 10240 320 0 0 {name=Cw_sbn8 value='0.15f*cscale'}
C {lab_pin.sym} 10240 290 0 0 {name=lwsbn8 lab=sbn8}
C {lab_pin.sym} 10240 350 0 0 {name=lwsbn8v lab=vss}
C {capa.sym} 8800 480 0 0 {name=Cw_offa4 value='0.15f*cscale'}
C {lab_pin.sym} 8800 450 0 0 {name=lwoffa4 lab=offa4}
C {lab_pin.sym} 8800 510 0 0 {name=lwoffa4v lab=vss}
C {capa.sym} 8960 480 0 0 {name=Cw_offb4 value='0.15f*cscale'}
C {lab_pin.sym} 8960 450 0 0 {name=lwoffb4 lab=offb4}
C {lab_pin.sym} 8960 510 0 0 {name=lwoffb4v lab=vss}
C {capa.sym} 9120 480 0 0 {name=Cw_nda4 value='0.15f*cscale'}
C {lab_pin.sym} 9120 450 0 0 {name=lwnda4 lab=nda4}
C {lab_pin.sym} 9120 510 0 0 {name=lwnda4v lab=vss}
C {capa.sym} 9280 480 0 0 {name=Cw_ndb4 value='0.15f*cscale'}
C {lab_pin.sym} 9280 450 0 0 {name=lwndb4 lab=ndb4}
C {lab_pin.sym} 9280 510 0 0 {name=lwndb4v lab=vss}
C {capa.sym} 9440 480 0 0 {name=Cw_ga4 value='0.15f*cscale'}
C {lab_pin.sym} 9440 450 0 0 {name=lwga4 lab=ga4}
C {lab_pin.sym} 9440 510 0 0 {name=lwga4v lab=vss}
C {capa.sym} 9600 480 0 0 {name=Cw_gb4 value='0.15f*cscale'}
C {lab_pin.sym} 9600 450 0 0 {name=lwgb4 lab=gb4}
C {lab_pin.sym} 9600 510 0 0 {name=lwgb4v lab=vss}
C {capa.sym} 9760 480 0 0 {name=Cw_sap4 value='0.15f*cscale'}
C {lab_pin.sym} 9760 450 0 0 {name=lwsap4 lab=sap4}
C {lab_pin.sym} 9760 510 0 0 {name=lwsap4v lab=vss}
C {capa.sym} 9920 480 0 0 {name=Cw_san4 value='0.15f*cscale'}
C {lab_pin.sym} 9920 450 0 0 {name=lwsan4 lab=san4}
C {lab_pin.sym} 9920 510 0 0 {name=lwsan4v lab=vss}
C {capa.sym} 10080 480 0 0 {name=Cw_sbp4 value='0.15f*cscale'}
C {lab_pin.sym} 10080 450 0 0 {name=lwsbp4 lab=sbp4}
C {lab_pin.sym} 10080 510 0 0 {name=lwsbp4v lab=vss}
C {capa.sym} 10240 480 0 0 {name=Cw_sbn4 value='0.15f*cscale'}
C {lab_pin.sym} 10240 450 0 0 {name=lwsbn4 lab=sbn4}
C {lab_pin.sym} 10240 510 0 0 {name=lwsbn4v lab=vss}
C {capa.sym} 8800 640 0 0 {name=Cw_offa2 value='0.15f*cscale'}
C {lab_pin.sym} 8800 610 0 0 {name=lwoffa2 lab=offa2}
C {lab_pin.sym} 8800 670 0 0 {name=lwoffa2v lab=vss}
C {capa.sym} 8960 640 0 0 {name=Cw_offb2 value='0.15f*cscale'}
C {lab_pin.sym} 8960 610 0 0 {name=lwoffb2 lab=offb2}
C {lab_pin.sym} 8960 670 0 0 {name=lwoffb2v lab=vss}
C {capa.sym} 9120 640 0 0 {name=Cw_nda2 value='0.15f*cscale'}
C {lab_pin.sym} 9120 610 0 0 {name=lwnda2 lab=nda2}
C {lab_pin.sym} 9120 670 0 0 {name=lwnda2v lab=vss}
C {capa.sym} 9280 640 0 0 {name=Cw_ndb2 value='0.15f*cscale'}
C {lab_pin.sym} 9280 610 0 0 {name=lwndb2 lab=ndb2}
C {lab_pin.sym} 9280 670 0 0 {name=lwndb2v lab=vss}
C {capa.sym} 9440 640 0 0 {name=Cw_ga2 value='0.15f*cscale'}
C {lab_pin.sym} 9440 610 0 0 {name=lwga2 lab=ga2}
C {lab_pin.sym} 9440 670 0 0 {name=lwga2v lab=vss}
C {capa.sym} 9600 640 0 0 {name=Cw_gb2 value='0.15f*cscale'}
C {lab_pin.sym} 9600 610 0 0 {name=lwgb2 lab=gb2}
C {lab_pin.sym} 9600 670 0 0 {name=lwgb2v lab=vss}
C {capa.sym} 9760 640 0 0 {name=Cw_sap2 value='0.15f*cscale'}
C {lab_pin.sym} 9760 610 0 0 {name=lwsap2 lab=sap2}
C {lab_pin.sym} 9760 670 0 0 {name=lwsap2v lab=vss}
C {capa.sym} 9920 640 0 0 {name=Cw_san2 value='0.15f*cscale'}
C {lab_pin.sym} 9920 610 0 0 {name=lwsan2 lab=san2}
C {lab_pin.sym} 9920 670 0 0 {name=lwsan2v lab=vss}
C {capa.sym} 10080 640 0 0 {name=Cw_sbp2 value='0.15f*cscale'}
C {lab_pin.sym} 10080 610 0 0 {name=lwsbp2 lab=sbp2}
C {lab_pin.sym} 10080 670 0 0 {name=lwsbp2v lab=vss}
C {capa.sym} 10240 640 0 0 {name=Cw_sbn2 value='0.15f*cscale'}
C {lab_pin.sym} 10240 610 0 0 {name=lwsbn2 lab=sbn2}
C {lab_pin.sym} 10240 670 0 0 {name=lwsbn2v lab=vss}
C {capa.sym} 8800 800 0 0 {name=Cw_offa1 value='0.15f*cscale'}
C {lab_pin.sym} 8800 770 0 0 {name=lwoffa1 lab=offa1}
C {lab_pin.sym} 8800 830 0 0 {name=lwoffa1v lab=vss}
C {capa.sym} 8960 800 0 0 {name=Cw_offb1 value='0.15f*cscale'}
C {lab_pin.sym} 8960 770 0 0 {name=lwoffb1 lab=offb1}
C {lab_pin.sym} 8960 830 0 0 {name=lwoffb1v lab=vss}
C {capa.sym} 9120 800 0 0 {name=Cw_nda1 value='0.15f*cscale'}
C {lab_pin.sym} 9120 770 0 0 {name=lwnda1 lab=nda1}
C {lab_pin.sym} 9120 830 0 0 {name=lwnda1v lab=vss}
C {capa.sym} 9280 800 0 0 {name=Cw_ndb1 value='0.15f*cscale'}
C {lab_pin.sym} 9280 770 0 0 {name=lwndb1 lab=ndb1}
C {lab_pin.sym} 9280 830 0 0 {name=lwndb1v lab=vss}
C {capa.sym} 9440 800 0 0 {name=Cw_ga1 value='0.15f*cscale'}
C {lab_pin.sym} 9440 770 0 0 {name=lwga1 lab=ga1}
C {lab_pin.sym} 9440 830 0 0 {name=lwga1v lab=vss}
C {capa.sym} 9600 800 0 0 {name=Cw_gb1 value='0.15f*cscale'}
C {lab_pin.sym} 9600 770 0 0 {name=lwgb1 lab=gb1}
C {lab_pin.sym} 9600 830 0 0 {name=lwgb1v lab=vss}
C {capa.sym} 9760 800 0 0 {name=Cw_sap1 value='0.15f*cscale'}
C {lab_pin.sym} 9760 770 0 0 {name=lwsap1 lab=sap1}
C {lab_pin.sym} 9760 830 0 0 {name=lwsap1v lab=vss}
C {capa.sym} 9920 800 0 0 {name=Cw_san1 value='0.15f*cscale'}
C {lab_pin.sym} 9920 770 0 0 {name=lwsan1 lab=san1}
C {lab_pin.sym} 9920 830 0 0 {name=lwsan1v lab=vss}
C {capa.sym} 10080 800 0 0 {name=Cw_sbp1 value='0.15f*cscale'}
C {lab_pin.sym} 10080 770 0 0 {name=lwsbp1 lab=sbp1}
C {lab_pin.sym} 10080 830 0 0 {name=lwsbp1v lab=vss}
C {capa.sym} 10240 800 0 0 {name=Cw_sbn1 value='0.15f*cscale'}
C {lab_pin.sym} 10240 770 0 0 {name=lwsbn1 lab=sbn1}
C {lab_pin.sym} 10240 830 0 0 {name=lwsbn1v lab=vss}
