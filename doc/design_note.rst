Design note: headroom, sizing and common-mode feedback
======================================================

The slice runs from 0.7 V, and 0.665 V at the slow corners, so every static analog stack holds
at most three saturated devices between the rails. We read the margins, the
current densities and the node capacitances from operating points of the committed schematics,
and the common-mode loops from a Middlebrook probe in each loop.

Every figure below is from a schematic simulation. Two runs give them:

- ``make design-note SIGNOFF_RUN=/work/cirun/build/signoff/loctapline`` on commit 0128c86
  (cells as in commit c54891b), which runs ``benches/front_op.sp`` at ss_hot and tt,
  ``benches/dcell_op.sp`` at ss_hot and ``benches/cmfb.sp`` at the four locked corners, and
  writes ``data/design_note.json``. The front deck holds the termination, the bias cell, the
  FFE of ``spice/ffe.sp`` (four delay cells, the dummy input stage, five taps and the summing
  node), the clock buffer and the three slicers in reset, at the corner's recorded delay codes
  (ss_hot dcode 9 gcode 2, tt dcode 15 gcode 4), with every tap at code 0 and the summing-node
  trim at 32. The deserialiser is logic and is left out. The delay-cell deck holds one cell
  loaded as in the delay-cell bench (the next cell, the dummy stage, one tap and the summing
  node), driven through 25 ohm from an ideal VCM of 0.71 VDD.
- The sign-off run of commit c54891b (``signoff run signoff/loctapline.toml``), whose taps bench
  (``benches/tap.sp``) wrote the operating points that the saturation-margin row reads, and
  whose model bench measured the summing node (``benches/sumnode.sp``). The note reads their
  files and reruns neither.

Supply headroom at 0.7 V
------------------------

Each block's stacks, from vdd to vss, with the role of each device (``/`` separates the
devices of one stack, ``;`` separates stacks):

========== ==========================================================================================
block      stacks, vdd to vss
========== ==========================================================================================
term       pad, 25 ohm series, 25 ohm shunt to VCM; VCM divider 704 ohm over 1724 ohm;
           mute switch nswn, nswp across the outputs (off in DATA)
bias       nrp1, nrp2 PMOS mirror / nr1 diode, nr2 with 9.6 kohm (constant-gm core);
           nat tail / nap1, nap2 pair (4-gate stacks) / nam1 diode, nam2 mirror (V/R amplifier);
           nvpd diode / nvn driver; nvp source (4 gates) / 7 kohm Rv;
           nvm source / ndd diode (vbd); nfp source / nfd diode (vbf)
dcell      R1 400 ohm (node 1), nln2 load (4 gates, node 2) or nlout load (4 gates, output) /
           slvt pair ngm0, ngm1a, ngm1b, ngm2a, ngm2b or nxc, degenerated / lvt tail;
           CMFB: ncd diode (4 gates) or vdd / ncr reference or ncs sense / nct tail
dload      nld PMOS load (gate at vss, triode) / slvt pair ngm0 / lvt tail
gilbert    summing-node bus source nbp (in sumnode) / slvt quad nq / degeneration / DAC unit
           tail nt; the unit's gate comes from its DAC logic (vbf or vss)
sumnode    nbp bus source / bus node into the tap quads; nlp, nln PMOS load / nap, nan NMOS
           amplifier with 1.8 kohm feedback; CMFB: n12 diode, n13 mirror / n9 sense, n10
           reference / n11 tail; bias n15 / n14 and n16 / n17; trim: steering pair / unit source
strongarm  n1 to n4 PMOS reset and latch (n7, n8 reset the inner nodes) / n5, n6 NMOS latch /
           n9, n10 input and n12, n13 trim pair / n11 clocked tail; SR latch
ckbuf      CMOS inverters with cross-coupled inverters between the two phases
deser      CMOS logic
========== ==========================================================================================

Margins are vds - vdssat at ss_hot (0.665 V, 100 C, rscale 1.15, cscale 1.10). A stack of
20 nm gates is read at its drain-end gate, because that gate pinches off when the stack does,
and its inner gates run in triode by design. Switches, logic, start-up devices and devices that
carry no current are left out.

========== =========================== ===============
block      least margin, device        margin mV
========== =========================== ===============
term       no device in saturation     none
bias       nap2a, amplifier pair       -80.0
dcell      nln2pa, node 2 load         +4.1 (+6.2)
dload      ngm0tn, gm0 tail            +102.0
gilbert    nq16bn at -31 every tap     +88.0
sumnode    nbp at -31 every tap        +78.0
sumnode    n13, CMFB mirror output     -120.1
strongarm  no device in saturation     none
ckbuf      no device in saturation     none
deser      no device in saturation     none
========== =========================== ===============

The gilbert and signal-path sumnode rows are the sign-off run's taps bench at ss_hot, which
reads the quad, the DAC tails, the bus sources, the amplifiers and the loads at rest, with the
tap under test at -31, 0 and +31, and with every tap at -31 and +31. At code 0 no DAC unit
conducts, so the tap has no margin at rest. The front deck gives the same 134.8 mV on nbp at
rest. The dcell row is the delay-cell deck, with the front deck in parentheses, and the other
rows are the front deck at ss_hot.

========================== ============ ============= ============= ==========
state (sign-off taps run)  tap device   tap margin mV sumnode dev.  margin mV
========================== ============ ============= ============= ==========
-31 on the tap under test  nq16bn       90.3          nbp           120.9
0 on every tap             (off)        none          nbp           134.8
+31 on the tap under test  nq16ap       90.3          nbp           120.9
-31 on every tap           xtap2.nq16bn 88.0          nbp           78.0
+31 on every tap           xtap2.nq16ap 88.0          nbp           78.0
========================== ============ ============= ============= ==========

In the delay cell every device below 60 mV, with its node (front deck, ss_hot):

==================== ============ ================ ==========
device               node         role             margin mV
==================== ============ ================ ==========
nln2pa, nln2na       n2p, n2n     node 2 load      6.2
nloutpa, nloutna     outp, outn   output load      13.8
ncrn2p, ncrn2n       vcmfbn2      CMFB reference   32.6
ngm1atp, ngm1atn     sgm1a        gyrator tail     42.6
==================== ============ ================ ==========

The gm0 pairs keep 75.7 mV and the gyrator pairs 102.9 mV or more. The node 2 loads of the four
cells agree within 0.02 mV.

Three findings follow:

- The delay cell's node 2 load is under the 25 mV rule for signal-path devices, and so is the
  output load (13.8 mV). The delay-cell deck gives 4.1 mV on nln2pa (vds 136.8 mV against
  vdssat 132.7 mV), the figure of the open item on the delay cell's headroom. In the front deck
  the same device keeps 6.2 mV, because the termination's divider under the load of every cell
  puts VCM at 469.8 mV against the ideal 472.2 mV, and node 2 follows VCM down. At tt the load
  keeps 62.0 mV.
- The summing node's CMFB output device (n13, the PMOS mirror output on ``supply_gate``) sits in
  triode by 120 mV at ss_hot. ``supply_gate`` rests 86 mV below vdd, so the bus sources nbp and
  nbn run below threshold with 86 mV from source to gate. The loop still has 18.4 dB of gain at
  ss_hot (table below). The device is not on the signal path, so the rule does not bind it.
- The bias cell's V/R amplifier pair (nap1a, nap2a) is in triode by 68 to 80 mV at ss_hot, and
  its tail keeps -6.0 mV. The loop keeps 18.9 dB of gain there against 32.0 dB at tt, so vbd
  and vbf follow the reference less tightly at the hot slow corner.

Sizing
------

Every gate is 20 nm, so a device is sized by its fins and its current density. The delay
cell's transconductors use slvt pairs at about 4.6 to 5.1 uA a fin (gm/Id near 14 /V) with lvt
tails at 1.2 uA a fin (gm/Id near 25 /V), and each pair is degenerated by a drawn resistor
between its sources. A degenerated pair gives Gm = gm / (1 + gm R / 2), so the pair's own gm
sets how closely Gm follows the resistor. The loads are long PMOS stacks at 0.4 to 1 uA a fin,
which keeps their output conductance low at the cost of their capacitance on the ladder nodes.

The ladder is the third-order current-driven linear-phase LC ladder of table VI in *Analog
Integrated Circuit Design Techniques for High-Speed Signal Processing in Communications
Systems* (Hernandez Garduno, 2006, chapter VII), scaled by hand to 50 ps at 1 kohm: C1 = 12 fF,
L2 = 29 nH and C3 = 62.5 fF. The gyrator replaces the series inductor, so C2 = L2 Gm1 Gm2. The
capacitor banks under dcode move every ladder capacitor together, so the delay scales while the
shape holds, and gcode switches resistors across nodes 1 and 3 to restore the ripple. The code
sweep recorded 49.45 ps and 1.43 ps of ripple at tt on dcode 15 and gcode 4
(``data/delay_codes.json``, ``make code-sweep`` on commit c70eb73).

Operating point of DCELL2 at tt (dcode 15, gcode 4), loaded by DCELL3 and tap 2 as in the lane.
Fins are nfin x nf of one gate. The gcode and dcode switches, the mute keeper and the mute logic
carry no current and are not listed.

========== ========================== ========= ===== ======= ====== ======= ==========
device     role                       model     fins  Id uA   uA/fin gm/Id   vds-vdssat
                                                                     1/V     mV
========== ========================== ========= ===== ======= ====== ======= ==========
ngm0p/n    gm0 pair                   nmos_slvt 80    374.1   4.68   14.2    99.0
ngm0tp/n   gm0 tail                   nmos_lvt  312   374.1   1.20   25.2    134.7
ngm1ap/n   gm1a pair                  nmos_slvt 60    275.4   4.59   14.7    182.4
ngm1atp/n  gm1a tail                  nmos_lvt  240   275.4   1.15   25.2    75.8
ngm1bp/n   gm1b pair                  nmos_slvt 44    210.9   4.79   14.2    121.7
ngm1btp/n  gm1b tail                  nmos_lvt  176   210.9   1.20   25.2    134.0
ngm2ap/n   gm2a pair                  nmos_slvt 60    307.0   5.12   13.9    203.9
ngm2atp/n  gm2a tail                  nmos_lvt  264   307.0   1.16   25.2    91.4
ngm2bp/n   gm2b pair                  nmos_slvt 60    306.5   5.11   13.7    141.7
ngm2btp/n  gm2b tail                  nmos_lvt  264   306.5   1.16   25.2    89.5
nxcp/n     node 2 cross-coupled pair  nmos_slvt 8     37.4    4.67   14.5    160.9
nxctp/n    cross-coupled tail         nmos_lvt  32    37.4    1.17   25.2    96.4
nln2[pn]a  node 2 load (stack of 4)   pmos_lvt  552   523.7   0.95   21.6    62.0
nlout[pn]a output load (stack of 4)   pmos_lvt  384   146.3   0.38   27.6    60.1
ncsn2p/n   node 2 CMFB sense          nmos_slvt 2     7.4     3.72   16.8    399.6
ncrn2p/n   node 2 CMFB reference      nmos_slvt 2     6.8     3.39   16.3    47.4
nctn2p/n   node 2 CMFB tail           nmos_lvt  12    14.2    1.18   25.2    116.4
ncdn2a     node 2 CMFB diode (4)      pmos_lvt  14    13.5    0.97   22.0    161.0
ncsoutp/n  output CMFB sense          nmos_slvt 2     7.6     3.79   16.6    359.9
ncroutp/n  output CMFB reference      nmos_slvt 2     7.0     3.49   16.3    67.1
nctoutp/n  output CMFB tail           nmos_lvt  12    14.6    1.21   25.1    155.2
ncdouta    output CMFB diode (4)      pmos_lvt  36    14.0    0.39   27.8    141.6
========== ========================== ========= ===== ======= ====== ======= ==========

The inner gates of each stack carry the same current at the same density. With the pair's gm
from this table (gm/Id x Id) and the drawn degeneration, Gm is 2.39 mS for gm0 (460 ohm),
3.11 mS for gm1a (148 ohm), 1.00 mS for gm1b (1331 ohm), and 1.67 and 1.66 mS for gm2a and
gm2b (730 ohm each).

Parasitic total of each ladder node at tt, one side, from the operating point's device
capacitances (gate, drain and source self-capacitance with junctions, less the terms between
two terminals on the same node) and the node's wire load. The drawn capacitor is the fixed
capacitor and the bank at dcode 15. The banks switched off are not counted.

====== ======= ========== ========= ========== ===========
cell   node    devices fF wire fF   parasitic  drawn fF
                                    total fF
====== ======= ========== ========= ========== ===========
DCELL1 node 1  4.56       0.15      4.71       34.2
DCELL1 node 2  13.97      0.15      14.12      32.5
DCELL1 output  13.67      1.30      14.97      46.7
DCELL2 node 1  4.56       0.15      4.71       34.2
DCELL2 node 2  13.97      0.15      14.12      32.5
DCELL2 output  13.67      1.30      14.97      46.7
DCELL3 node 1  4.56       0.15      4.71       34.2
DCELL3 node 2  13.97      0.15      14.12      32.5
DCELL3 output  13.67      1.30      14.97      46.7
DCELL4 node 1  4.56       0.15      4.71       34.2
DCELL4 node 2  13.97      0.15      14.12      32.5
DCELL4 output  13.60      1.30      14.90      46.7
====== ======= ========== ========= ========== ===========

DCELL4's output drives the dummy input stage and tap 4, which load it within 0.07 fF of the
other cells' next cell and tap. Node 2 carries the two load stacks, so its parasitic total is
nearly half of its drawn capacitor. The kit's layout fringe is not in these figures.

The gyrator's inductance seen from node 1, with node 3 at AC ground, is C2 / (Gm1a Gm2b), and
seen from node 3 it is C2 / (Gm1b Gm2a). With node 2's drawn and parasitic total of 46.6 fF
these give 9.0 nH and 27.9 nH at tt. Node 3 therefore runs at the reference ladder's level
(27.9 nH and 61.7 fF against 29 nH and 62.5 fF), and node 1 at about a third of it. Scaled by
27.9 / 9.0 = 3.1, node 1's 38.9 fF becomes 12.5 fF against the ladder's 12 fF. These figures
are computed from the two tables above.

The tap is a Gilbert quad whose lower pair is the DAC. Each magnitude bit is a segment of
quad devices and tails sized in proportion (2, 4, 8, 16 and 32 fins of quad a side for bits 0
to 4), each segment's quad degenerated by a resistor that halves with each bit (14 kohm to
875 ohm), so gm follows the code. The unit is the bit 0 segment: 2 fins of quad a device, 4-fin
tails and 14 kohm. The sign-off run's taps bench gives 1.954 mS at full scale at tt (1.532 mS
at ss_hot), 63 uS a code, and a path gain into the summing node of 2.46 at tt.

The bus PMOS sources supply the taps' standing current, and each NMOS amplifier with its
1.8 kohm feedback resistor turns the tap current into voltage, so the transresistance is R1
less the share lost to the amplifier's finite gain. The model bench's summing-node deck in the
same sign-off run (five taps at code 0 on its input, three slicers in reset on its output) gives
1310 ohm and a -3 dB bandwidth of 20.0 GHz at tt, and 1412 ohm and 16.0 GHz at ss_hot.

The slicer's input pair is 8 fins of slvt a side. With the kit's mismatch of 12 mV x
sqrt(2 / nfin) a device, the pair alone gives 8.5 mV sigma of input offset by hand
calculation (not simulated here), and the latch pair adds to it. The slicer trim bench of the
sign-off run measures the whole offset over its seeds.

Common-mode feedback
--------------------

We found three common-mode loops in the cells:

- Delay cell, node 2. Two pairs, each on its own tail, compare n2p and n2n with vcmi (ncsn2p
  against ncrn2p, ncsn2n against ncrn2n). The reference drains meet on the diode stack ncdn2 at
  ``vcmfbn2``, which drives the node 2 load stacks.
- Delay cell, output. The same circuit on outp and outn against VCM drives the output loads on
  ``vcmfbout``, which carries 4 pF to vdd.
- Summing node. R3 and R4 sense the output common mode against the R5 and R6 divider, and the
  pair n9 and n10 with the mirror n12 and n13 drives ``supply_gate``, the gate of the bus
  sources nbp and nbn, which carries 2 pF to vdd.

VCM is an open divider with 20 pF, and the dummy input stage has fixed loads, so neither holds
a loop. The bias cell's V/R amplifier closes a loop that is not a common-mode one. It is
listed because it sets every current that the other loops run on.

Each loop is broken at the gates that its control node drives. ``benches/cmfb.sp`` runs the
front of the operating-point deck with one instance of the cell switched to a copy in which
those gates take their voltage from the probe. The probe is a voltage source in series and a
current source into the gate side, and the return ratio comes from the two AC runs by
Middlebrook's double injection, so the gate load stays on the loop. The delay-cell loops are
broken in DCELL2.

============ ======== ========== =========== =============
loop         corner   DC gain dB unity MHz   phase margin
============ ======== ========== =========== =============
dcell node 2 tt       29.8       849         72.3
dcell node 2 ss_hot   24.5       536         81.2
dcell node 2 ss_cold  31.0       811         72.3
dcell node 2 ff_cold  30.7       1022        68.3
dcell output tt       3.3        10.9        132.2
dcell output ss_hot   1.5        4.1         147.4
dcell output ss_cold  3.1        7.9         133.6
dcell output ff_cold  4.2        19.3        126.8
sumnode      tt       27.5       43.2        91.7
sumnode      ss_hot   18.4       22.7        96.5
sumnode      ss_cold  33.7       43.6        90.6
sumnode      ff_cold  29.4       61.7        91.0
bias V/R     tt       32.0       491         77.5
bias V/R     ss_hot   18.9       234         89.0
bias V/R     ss_cold  31.0       356         80.9
bias V/R     ff_cold  37.6       758         71.4
============ ======== ========== =========== =============

No loop has less than 45 degrees of phase margin. The least is 68.3 degrees on the delay
cell's node 2 loop at ff_cold. The delay cell's output loop has only 1.5 to 4.2 dB of gain, so
it divides the open-loop common-mode error by 1 + T, a factor of 2.2 to 2.6. The output common
mode therefore rests mainly on the matching of the load stacks and the tails. The loops were
simulated at rest with the taps at code 0, and not at full-scale weights or at the crossings.

Tap spacing
-----------

The section on the 50 ps tap spacing follows.
