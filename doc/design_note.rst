Design note: headroom, sizing, common-mode feedback and tap spacing
===================================================================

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
           reference / n11 tail; bias n15 / n14 and n16 / n17; trim: steering pair / unit source;
           load trim: nlbp, nlbn diodes and nlqp, nlqn trim loads / copy of the trim DAC;
           trim drivers on vdrv (1 kohm, 1 pF from vdd)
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

The equaliser taps its delay line every 50 ps, half the 100 ps UI. Four third-order delay
cells of 50 ps feed five taps, and the logic trains the cursor on tap 2, behind two cells, with
two taps on either side. Here we weigh that spacing against taps a whole UI apart on the
project's channel, and we give what the cell's delay error, its group-delay ripple and the step
of the delay code cost in eye.

Every figure in this section comes from the real-number model, in the run
``python3 -m loctapline.spacing`` (the first step of ``make spacing``) on commit 3199c25, which
wrote ``data/tap_spacing.json`` in 18 minutes on two cores. ``python3 -m loctapline.plots.spacing``
draws the figure from that file.

How the study runs
~~~~~~~~~~~~~~~~~~

- The model runs on the committed parameter sets of tt, ss_hot and ss_cold
  (``model/params/``, made by ``make model-params`` at commit cc71fc2, with no cell changed
  since) and on the recorded dcode and gcode.
- The logic trains the nominal cell from reset with the supply step, once for each noise seed
  1 to 8. The seed with the least eye gives the trained codes, the lower seed on a tie of heights
  (the model bench breaks such a tie on the eye width): seed 4 at
  tt (w0 to w4 = -6 4 14 1 -10), seed 5 at ss_hot (-7 5 17 1 -13) and seed 8 at ss_cold
  (-6 3 15 1 -9).
- The model describes the four cells by one third-order IIR. A delay change stretches every
  time constant of that cell by the same factor, which is what dcode's capacitor banks do on
  all three ladder nodes, so the cell's bandwidth moves with its delay. For ripple, the Q of the
  complex pole pair is raised (peaked) or lowered (drooped) until the ripple to 5 GHz reaches
  5.0 ps, the specification's limit, and the cell is then stretched back to its own delay. Each
  varied cell is fitted again as the model's IIR and matches its target within 0.03 ps of group
  delay and 0.001 dB.
- Two T-spaced lines are tried. The first has eight nominal cells, two ahead of every tap. It
  runs on a copy of ``rx_model.sv`` with the chain doubled, written into the build folder by
  the study (the model's own files are unchanged). The second keeps four cells at the same
  current, each stretched to 100 ps.
- Eye height and width are those of the model bench: the inner eye at the slicer input over
  four PRBS7 periods, noise off, at the best phase of a sweep over one UI. Every figure therefore
  assumes a re-centred clock, as the lane gets it from the model's eye centre.

A held eye (fixed codes, noise off) is deterministic and costs one short open-loop run, so every
delay and ripple point is held at the trained codes. A trained eye carries the dither of its seed
(61.1 to 96.1 mVppd over the eight seeds at tt), so we train again only at the ends, at -10 %,
+10 % and both ripple shapes, with all eight seeds.

The logic cannot train T-spaced taps. Its regressors belong to a T/2 line (tap 0 and tap 4
against the decisions one UI either side of the cursor, the odd taps against the common sign of
the two decisions around them), so on either T-spaced line every seed at every corner ends in
FAIL with most weights at or near -31. We
therefore compare the spacings at their best codes. The pulse of each tap alone is taken through
the model's linear path, as ``loctapline.model.chain`` takes it, and the worst-case eye of the
summed pulses is maximised by a linear program and a walk of single-code moves. Each weight stays
within +-31, and the sum of the magnitudes is held to that of the trained codes (35 at tt, 43 at
ss_hot, 34 at ss_cold), because the eye grows with every weight. One search keeps the cursor
within half a UI of tap 2's peak, where the logic puts it, and one lets any tap carry it. The
codes found are then run on the model and their eye is measured as above.

Spacing against a whole UI
~~~~~~~~~~~~~~~~~~~~~~~~~~

======================================  ===================  ===================  ===================
eye height (mVppd), width (UI)          tt                   ss_hot               ss_cold
======================================  ===================  ===================  ===================
T/2, trained codes                      61.1, 0.58           56.7, 0.52           92.2, 0.65
T/2, best codes, cursor near tap 2      111.3, 0.40          100.8, 0.37          129.2, 0.42
T (8 cells), best, cursor near tap 2    51.7, 0.59           37.9, 0.47           79.7, 0.67
T (100 ps cells), best, near tap 2      9.8, 0.15            5.8, 0.00            11.8, 0.29
T/2, best codes, any cursor             163.3, 0.81          157.3, 0.73          188.5, 0.79
T (8 cells), best, any cursor           157.5, 0.75          162.9, 0.71          188.4, 0.75
T (100 ps cells), best, any cursor      143.4, 0.73          147.6, 0.66          168.9, 0.76
T-spaced lines trained, seeds in FAIL   8 of 8 (both lines)  8 of 8 (both lines)  8 of 8 (both lines)
======================================  ===================  ===================  ===================

.. image:: img/tap_spacing.png

- With the cursor near tap 2, T/2 gives 1.6 to 2.7 times the eye height of T-spaced taps. T/2
  reaches the cursor through two cells, while T-spaced taps need four, each 2.4 to 2.7 dB down at
  5 GHz. The best T/2 codes here put the main weight on tap 1 and sample 50 ps early, one cell
  from the input, at the edge of the allowed window. The search maximises height only, and
  these codes give up width for it (0.37 to 0.42 UI).
- The 100 ps cell (same current) droops 49 to 56 ps in group delay by 5 GHz and is 10.7 to
  11.4 dB down there, so a line of four such cells cannot equalise with the cursor behind it.
- With the cursor free, both spacings reach the same eye within 6 mVppd. The best codes use two
  taps one UI apart, the cursor on the undelayed tap 0 and one post-cursor tap (tap 2 of the
  T/2 line, tap 1 of the T-spaced one), for example 23 0 -12 0 0 at tt. This channel needs no
  pre-cursor tap, so the position of the cursor matters far more than the spacing.
- The trained T/2 eye is 36 to 49 % of the best at the same tap current. The logic keeps the
  cursor behind two cells, and even there sign-sign LMS with the odd taps at their neighbours'
  mean stops short of the best codes (61.1 against 111.3 mVppd at tt). T/2 is kept for the
  present logic, whose training needs it, and a T-spaced line would cost four more cells and
  their current for no gain.

Delay error and dcode's step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Held eye at the trained codes with every cell's delay moved (mVppd, UI):

=========  ============  ============  ============
delay      tt            ss_hot        ss_cold
=========  ============  ============  ============
-10 %      59.9, 0.67    55.9, 0.61    90.8, 0.73
-7.5 %     60.2, 0.65    56.1, 0.59    91.2, 0.71
-5 %       60.5, 0.63    56.3, 0.57    91.5, 0.69
-2 %       60.8, 0.60    56.6, 0.54    91.9, 0.67
nominal    61.1, 0.58    56.7, 0.52    92.2, 0.65
+2 %       61.3, 0.56    56.9, 0.50    92.5, 0.63
+5 %       61.6, 0.53    55.1, 0.47    92.9, 0.61
+7.5 %     61.9, 0.51    51.8, 0.44    89.4, 0.58
+10 %      62.0, 0.48    48.1, 0.42    84.6, 0.56
=========  ============  ============  ============

Trained again from reset, eight seeds (least eye, mean eye, mVppd):

=========  ============  ============  ============
cell       tt            ss_hot        ss_cold
=========  ============  ============  ============
nominal    61.1, 86.2    56.7, 60.2    92.2, 109.2
-10 %      77.4, 95.0    57.3, 67.8    91.7, 116.9
+10 %      61.4, 65.8    31.3, 38.8    71.4, 80.7
=========  ============  ============  ============

- A short cell costs at most 1.4 mVppd of height and widens the eye, by 0.08 to 0.10 UI at
  -10 %, because the stretched cell is faster (1.9 to 2.1 dB down at 5 GHz against 2.4 to
  2.7 dB).
- A long cell narrows the eye by about 0.05 UI for every 5 %. From -10 % to +5 % (2.5 ps) the
  height stays within 1.6 mVppd of nominal at every corner. At +10 % it falls by 8.6 mVppd at ss_hot,
  to 48.1 mVppd, below the 50 mVppd limit of the slow corners, and training again does not win it
  back (least eye 31.3 mVppd). The window of 50 +- 2.5 ps for the recorded code is therefore
  about as wide as the slow corners allow on the long side.
- dcode switches 4 % of each node's ladder capacitance a code (Block interfaces, section Bias
  outputs), and the ladder's time constants
  scale with its capacitors, so one code moves the delay by about 4 % (2 ps). The step follows
  from the bank's design and was not simulated here. The code sweep picks the nearest code, which
  leaves at most half a step, +-2 %, and that costs at most 0.3 mVppd and about 0.02 UI held.
- The span of the code was kept wide for the layout's contact fringe, which moves the tt code
  from 15 to 9 and the ss_hot code from 9 to 3 (schematic, recorded by ``make code-sweep``). With five bits that span sets the 4 % step. In
  the model the span itself costs nothing more than that half step, since the model holds the
  cell's shape at every delay. What the fringe does to the shape is the ripple below.

Group-delay ripple
~~~~~~~~~~~~~~~~~~

Cells with 5.0 ps of ripple to 5 GHz at their own delay. Each cell gives its ripple and its
loss at 5 GHz, the eye held at the trained codes, and the least and mean eye trained again with
eight seeds (mVppd):

==========  =======================  =======================  =======================
cell        tt                       ss_hot                   ss_cold
==========  =======================  =======================  =======================
nominal     1.41 ps, -2.45 dB        2.18 ps, -2.68 dB        0.94 ps, -2.40 dB
            held 61.1                held 56.7                held 92.2
            least 61.1, mean 86.2    least 56.7, mean 60.2    least 92.2, mean 109.2
peaked      5.00 ps, -2.04 dB        5.00 ps, -2.27 dB        5.00 ps, -1.93 dB
            held 61.0                held 56.6                held 92.1
            least 92.0, mean 100.8   least 62.7, mean 69.9    least 110.6, mean 117.5
drooped     5.00 ps, -2.78 dB        5.00 ps, -2.93 dB        5.00 ps, -2.74 dB
            held 61.2                held 56.4                held 91.6
            least 62.3, mean 74.7    least 54.3, mean 59.0    least 73.3, mean 91.7
==========  =======================  =======================  =======================

- At the trained codes 5 ps of ripple of either shape moves the eye by 0.6 mVppd at most. The
  ripple limit costs nothing directly.
- Trained again, the shape shows through the cell's loss at 5 GHz. The drooped cell loses 1.2 to
  17.5 mVppd of mean eye and the peaked one gains 8 to 15 mVppd. The layout's fringe gives 3.3 to
  4.1 ps at its codes (schematic, recorded by ``make code-sweep``), and its shape was not
  measured. A drooping cell near
  the limit would cost up to about 19 mVppd of least eye at ss_cold.

Limits of the study
~~~~~~~~~~~~~~~~~~~

- All four cells move together. The model holds one cell, so a spread between the cells is not
  covered.
- The best codes come from superposed pulses and a worst-case eye. The model's PRBS7 eye at the
  same codes is 10 to 35 % higher (more where the eye is nearly shut), because four PRBS7
  periods do not hold the worst pattern, so the search may miss codes that suit PRBS7 better.
- Noise, jitter and mismatch are off in every eye here. The weights' offsets at the summing node
  (RETRIM's work) are not modelled, and a cursor on tap 0 at code 22 to 26 would carry more of
  tap 0's offset than the trained codes do.
- On the committed tt set the least of eight seeds is 61.1 mVppd (seed 4). The sign-off run of
  commit c54891b, on its own measured set, gave 77.5 mVppd (seed 6). The difference was not
  traced. Every comparison here is made against this study's own nominal.
- No transistor run was made for this section.
