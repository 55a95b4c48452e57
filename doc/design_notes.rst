Design notes
============

Each failure met during the design is kept here with its cause and fix, newest last.

Lane bench
----------

- **Net names read as ngspice errors.** The first lane run stopped on lines such as
  ``error3 0`` in the operating-point listing. The run checker took any line starting with
  "error" as an ngspice error. It now ignores a word followed by a number, which is how a
  node listing reads.
- **Repeated time points.** ``wrdata`` writes a breakpoint twice, and the eye sampler rejects a
  time axis that does not increase. The reader keeps the later point of each pair and still
  fails on a time axis that goes backwards.
- **Driver PWL with a repeated point.** A first symbol that differs from the idle level put two
  points at the start time. The driver now drops the corner point when it would repeat.
- **Stand-in slicer held the wrong phase.** A voltage-controlled switch conducts when its control
  exceeds ``vt``, so the track switch drawn for "clock low" tracked while the clock was high, and
  the hold switch never closed. The control terminals and thresholds were corrected.
- **Stand-in slicer raced the deserialiser.** With no clock-to-q the slicer's output changed at the
  same instant as the deserialiser's clock edge. A 25 ps RC on the stand-in's output gives it the
  clock-to-q that the real StrongARM and SR latch have.
- **XSPICE flip-flops swallowed every bit.** ``d_dff`` and ``adc_bridge`` default to 1 ns delays,
  longer than the 200 ps clock period, so the stand-in deserialiser's outputs never moved. The
  delays are set to a few picoseconds.
- **Lane run too slow for CI.** The first transistor lane took about 0.15 s a time point, so a
  210-bit run would have taken an hour. ngspice's own counters showed 90 % of the time in device
  evaluation at 8.5 Newton iterations a point. With ``abstol=1e-10`` and ``vntol=1e-5`` it takes
  2 iterations a point and the slicer input moves by under 0.1 uV; KLU halves the factor time.
  The pulse runs also drop the deserialiser and clock buffer and hold the slicers in reset as the
  summing node's load.
- **Fit blind to its own pre-cursor.** The first run at every corner failed at ff_cold with 72
  errors in 160 bits and a closed eye, where the fit had promised 43 mV of opening. The fit
  constrained one pre-cursor only, and at ff_cold it put the cursor on tap 3, so tap 0 left a
  -67 mV pre-cursor two UI early that the fit never saw. Its candidate cursor times also spanned
  one UI around the largest single-tap peak, which at ff_cold (where gain rises along the delay
  line) is tap 4's. The fit now constrains two pre-cursors (the taps span 2 UI), searches cursor
  times from the earliest tap's peak to the latest's, and counts the ISI at every UI of the
  record, so its reported opening can no longer hide a cursor it did not fit.
- **Lane run at 7 CPU seconds a bit.** With capacitor banks in every delay cell the lane took 6
  to 8 CPU seconds a bit at a largest time step of 1 ps, where the ngspice step was set by that
  limit for most of the run (about 1.7 ps on average at 2 ps), and a whole CI run took 69
  minutes. A 2 ps limit, run beside 1 ps at tt on the same codes, moves the eye by 0.1 mV
  (80.16 to 80.25 mVppd), the width by 0.002 UI and the energy by 0.003 %, and takes 793 CPU
  seconds against 1220 (3.8 s a bit). At 4 ps the run stops with "timestep too small" at the
  channel's node, behind the T line, so the lane keeps 2 ps.
- **Netlist read while it was written.** Two standalone lane runs rewrote the same restored leaf
  netlist at once, and one ngspice read it half written ("unknown subckt deser"). The file is now
  replaced whole, and only when its text changes.
- **Operating point lost at ss_cold.** The tap 4 polarity run at ss_cold stopped with "timestep
  too small" at its operating point, in the V/R bias's zero-current state. The lane's decks now
  carry ``rshunt=1e12`` as the model's decks do (under 1 pA a node), and the same deck then
  finds its operating point and completes.
- **Weights at the rails under the logic.** With dLev at 40 codes (about 76 mV) ss_hot and
  ff_cold trained w2 and w4 to +-31 and the loop's rail assertion fired. dLev is a fixed voltage,
  but one code of w2 buys about 2.0 mV of cursor at ss_hot against 3.1 mV at tt and 3.8 mV at
  ss_cold, because the tap full scale and the summing node's transresistance spread over the
  corners (gm x Rt from 1.45 at ss_hot to 2.25 at ss_cold). dLev 20 keeps every trained weight
  at 22 or below at every corner. It leaves the eye thin at tt (48 mVppd on transistors) and
  misses at ss_cold (37.8 mVppd against 50, open). There a weight code is worth the most, so the
  42 mV cursor takes only 10 codes of w2 and the other taps equalise in steps a tenth of the
  cursor. The model gives 96 mVppd at ss_cold with dLev 28 and every weight at 15 or below, so
  dLev is to be recorded for each corner beside dcode and gcode.
- **Eye at ss_cold under one target level (fixed).** The model was run from reset at each corner
  on its recorded parameters with DLEV 16 to 36 in steps of 4 (``python3 -m
  loctapline.benches.model --corner C --params model/params/C.txt --dlev N``). Cursor weight w2,
  model eye and settling time:

  ======== ================ ================ ================ ================ ================ ================
  corner   16               20               24               28               32               36
  ======== ================ ================ ================ ================ ================ ================
  tt       12, 56 mV        14, 58 mV        17, 72 mV        20, 99 mV        23, 123 mV       25, 126 mV
  ss_hot   17, 52 mV        21, 69 mV        24, 79 mV        29, 88 mV        31, 100 mV       31, 116 mV
  ss_cold  9, 51 mV         11, 20 mV, 64 us 13, 65 mV        15, 71 mV        17, 102 mV       20, 117 mV
  ff_cold  12, 27 mV, 62 us 17, 79 mV        19, 78 mV        22, 91 mV        26, 132 mV       29, 141 mV
  ======== ================ ================ ================ ================ ================ ================

  Every run settles in 40.0 to 40.2 us except the two marked, where a cursor of 11 or 12 codes
  leaves the weights wandering until the end of the run. The eye grows with the target because
  each weight code becomes a smaller part of the cursor, and the largest weight bounds it.
  DLEV is now read at each corner from ``data/target_levels.json`` and written before
  training, as dcode and gcode are. It starts at 20 and is raised in steps of 4 while the
  cursor weight trains below 15 codes, as long as no weight passes 23 codes: 24 at tt, 20 at
  ss_hot and ff_cold, 28 at ss_cold. With DLEV 28 the transistor lane at ss_cold (``signoff
  sim ... lane --corner ss_cold``, on parameters measured before the front-end fix below) gave
  89.4 mVppd and 0.71 UI on codes -6 4 15 2 -10, against 37.8 mVppd at 20, and 91.7 mVppd with
  doubled wire loads. A product without a corner table sets DLEV by the same rule from w2 after
  the first ADAPT; that loop is not built.
- **Eye sensitive to single codes at low dLev.** At tt one code on one weight moves the model's
  eye between 44 and 75 mVppd (codes -6 3 14 2 -10 against -6 4 15 2 -9), so the lane's eye at
  tt depends on where the loop's dither stops. At ff_cold in the sign-off run the loop stopped
  at -7 4 15 2 -10 (52 mVppd on the model, 61 on transistors, timing margin 0.16 UI), where
  the recorded parameters train to -7 5 17 2 -9 (79 mVppd). It is open, not fixed: the eye
  limit holds at the slow corners only, and the stretch timing margin misses there.

- **Target levels on the re-sized delay line.** The model was run from reset at each corner on
  its recorded parameters (``python3 -m loctapline.benches.model --corner C --params
  model/params/C.txt --dlev N --seed S``), with the sequence whose RETRIM nulls the summing node
  again. Cursor weight w2, largest weight and model eye (noise off) of seed 1, with the least
  eye of seeds 1 to 4:

  ======== ==================== ==================== ==================== ====================
  corner   20                   24                   28                   32
  ======== ==================== ==================== ==================== ====================
  tt       14, 14, 22 mV (22)   18, 18, 83 mV (63)
  ss_hot   22, 22, 60 mV (57)   25, 25, 57 mV (57)
  ss_cold  11, 11, 54 mV (38)   13, 13, 79 mV (55)   15, 15, 94 mV (87)   17, 17, 99 mV (58)
  ff_cold  17, 17, 70 mV (65)
  ======== ==================== ==================== ==================== ====================

  The eye of one run depends on where the sign-sign dither freezes, and the retrim moved the
  word at which ADAPT2 starts, so every corner was run again. The first rule (raise DLEV from
  20 while w2 trains below 15, no weight past 23) had left ss_hot at 20 on the earlier sequence,
  where seed 1's eye was 35 mVppd against the 50 that the lane must reach there. The rule now
  also raises DLEV while the least model eye of seeds 1 to 4 is below 50 mVppd, and allows
  weights to 27 codes. It gives 24 at tt, 20 at ss_hot, 28 at ss_cold and 20 at ff_cold. On the
  earlier sequence it gave 24 at ss_hot and 32 at ss_cold. Settle reads 41.1 to 41.3 us on the
  model. Freezing LMS at its mean rather than one sample of the dither is the proper fix and
  comes with the calibration work.

Channel and termination
-----------------------

- **Pulse off by a factor of two.** The first pulse comparison drove each side with 1 V where the
  reference assumed 0.5 V. The bench now states its amplitude as 0.5 V open circuit a side.
- **Return loss of L sections.** Series-then-shunt sections were mismatched at both ends (-16 dB
  at 10 GHz). The ladder uses T sections, 40 of 10 ps each.
- **Impedance rise at low frequency.** Taking the delay out shrinks the ladder's L and C but not
  the skin inductance or the dielectric branches' capacitance, so the line read 68 - 15j ohm at
  100 MHz. The lowest skin pole was raised to 80 MHz, the branches' L and C at 5 GHz are taken
  from the ladder's, and the ladder keeps 0.4 ns of the delay. Return loss is still -16.6 dB at
  100 MHz, which is harmless with a matched driver.

Delay line
----------

- **Internal common mode adrift.** With common-mode feedback on the outputs only, nodes 1 and 2
  drifted and node 1 fell to 0.09 V at -20 % gm3 current. The CMFB now senses all three nodes,
  each with its own diode.
- **Load conductance as gyrator loss.** With 0.2 V across them the PMOS loads put about 1 mS on
  node 1 and 0.42 mS on the C2 node, some 400 ohm of series loss in the emulated inductor. Long
  ``pmos_rvt`` loads (l = 80 nm) halve it, and a degenerated cross-coupled pair cancels most of
  what is left at C2. The load capacitance now makes up node 1, so C1 is only 0.5 fF.
- **Narrow delay range.** The delay follows R x C: +26 % at ss and -23 % at ff, more than
  dcode could move in release 0.1. The tails came from a constant-gm reference whose resistor
  follows rscale, so Gm went as 1/rscale whether or not a stage is degenerated (the degeneration is
  only 40 % of 1/Gm at tt). The current has little leverage because Gm grows only as about I^0.25
  here. Halving the degeneration broke the rule of twice the peak signal current and raised
  compression to 10.2 %, so it was reverted. Release 0.2 trims C2 and C3 with dcode instead (see
  below).
- **ss_hot out of reach.** At 100 C and 0.665 V the loads and tails reached triode and the node
  conductances moved beyond gcode's +-20 %. Ripple was 6.6 ps and the gain was down 3.9 dB.
  Release 0.2 runs the pairs and tails at half density with lvt loads, holds nodes 1 and 2 at
  0.92 vcm, and takes vbd from a V/R reference. ss_hot now sits 0.8 dB below tt.
- **Current over budget.** The tail rule needs 0.6 mA for gm0 and 1.2 mA for the four gyrator
  stages, so the cell draws 2.6 mA against the planned 2.0 mA. The lane still sits at 1.06 pJ/bit.
- **Tail rule missed at ss_cold with the V/R bias.** Built to the reviewed plan on an ideal V/R
  current, the cell carried 1.60 (gm3s), 1.66 (gm3l), 1.87 (xc), 1.88 (gm2b) and 1.95 to 2.00
  (gm1a, gm1b, gm2a) times the peak signal current at 300 mVppd at ss_cold. The plan left about
  2.0 at tt, and the V/R current falls to 0.83 of tt at ss_cold while Gm falls less. The tails
  were raised at the same Gm, with more degeneration and with the fins scaled so that densities
  and margins hold: gm1a and gm1b by 1.15, gm2a, gm2b and xc by 1.32 (node 2 swings most), gm0 by
  1.2 and gm3 by 2. The loads grew with the currents they carry. The worst stage at ss_cold is now
  gm2b at 2.15 (dcode 9, gcode 6), and every stage is at 2.6 or more at ss_hot and X3.
- **gm3 trim by tail current.** The hot corners need the lowest gm3, and a trim on the gm3 tail
  current drops the tail ratio exactly there. gcode now switches three binary conductance
  branches across the gm3s and gm3l degeneration at a fixed tail current. Gm3 spans 0.7 to 1.2 of
  the plan's value. gcode therefore moved from bias into dcell, and bias lost vbg.
- **Delay range short at the slow end.** With the reviewed bank (2.6 fF a step from 36 fF) and the
  larger tails, ss_hot gave 47.9 ps at dcode 0 and ff_cold 56.7 ps at dcode 31 (gcode 4). The
  larger devices and the Gilbert tap add fixed capacitance, and the V/R bias gives ss_hot only
  0.83 of the tt current. The bank now steps 3.9 fF a code (1.19 fF on node 2, 2.71 fF on node
  3) from fixed capacitors of 2.0 and 4.0 fF. The eight corners take dcode 7 to 20.
- **gcode pinned at its end.** The first degeneration trim spanned 0.8 to 1.35 of the plan's Gm3.
  X2 and X3 took gcode 0 and X3 sat 1.09 dB below tt. The span was moved down to 0.7 to 1.2.
- **Gain low after the gm3 trim.** At the ripple-best gm3 the DC gain was -0.9 dB at tt. gm0 was
  raised to 2.5 mS (Rgm0 468 ohm, 91 fins), which gives +0.17 dB.
- **V/R loop offset.** The first V/R amplifier drove the PMOS that feeds Rv directly. With one
  long fin the output sat at 0 V. With four fins the loop erred by 11 to 15 % at X3, because the
  one-stage amplifier (gain 5 to 15) had to hold its output 40 mV from its balance point. The
  amplifier now drives an NMOS (Nvn) at the density of its own mirror load, which feeds a PMOS
  mirror to Rv and to the vbd diode. The output then rests at the balance point, and the vbd
  current stays within 3 % of 0.25 VDD / (7.0 kohm rscale) at all eight corners. Started from
  0 V on every node with VDD ramped in 10 ns, it settles within 1 % in 16 to 22 ns, and a 1 uA
  step into vr settles in 2 to 4 ns without overshoot.

The recorded codes and the delay-cell bench at each locked corner are given below.

======== ===== ===== ======== ======== =========== ======= ========
corner   dcode gcode delay ps ripple   compression DC gain current
                              ps       %           dB      mA
======== ===== ===== ======== ======== =========== ======= ========
tt       13    5     50.53    2.04     7.6         +0.17   3.61
ss_hot   7     3     50.07    2.74     9.7         -0.63   2.99
ss_cold  9     6     50.48    3.27     5.9         +0.16   2.85
ff_cold  20    5     49.57    0.94     7.4         +0.55   4.53
======== ===== ===== ======== ======== =========== ======= ========

The crossed corners were searched the same way, with tt's gain as the reference. We assume the
passives of X1 and X2 follow their transistors. Compression was not run there.

======== ======= ===== ===== ====== ====== ===== ===== ======== ====== ======= =======
corner   process VDD   T     rscale cscale dcode gcode delay    ripple DC gain current
                 V     C                               ps       ps     dB      mA
======== ======= ===== ===== ====== ====== ===== ===== ======== ====== ======= =======
X1       ss      0.735 0     1.15   1.10   9     5     50.75    2.96   +0.50   3.27
X2       ff      0.665 100   0.85   0.90   17    2     50.22    1.39   -0.26   4.17
X3       ss      0.665 100   0.85   0.90   15    0     49.67    0.81   -0.43   3.90
X4       ff      0.735 0     1.15   1.10   9     5     50.78    3.83   +0.94   3.42
======== ======= ===== ===== ====== ====== ===== ===== ======== ====== ======= =======

X3 takes gcode 0, the end of the gm3 range, because there its ripple is least. Every gcode of X3
reaches 50 ps with dcode 15 to 18, and gcode 1 is 1.03 ps of ripple at -0.79 dB.

The two tables above belong to the release 0.2 cell, simulated without junctions.

Junctions, legal gates and the re-sized cell
--------------------------------------------

The ``nfet`` and ``pfet`` symbols now write ``asej``, ``adej``, ``psej`` and ``pdej`` from
``nfin`` (fins a finger), ``nf`` (fingers) and ``inner`` (the node a series stack shares), with
the DRM geometry: a finger's region is nfin x 27 nm by 34 nm, and its perimeter leaves out the
gate edges. A device wider than 12 fins is drawn as an even number of fingers of at most 12 fins,
so its drains are shared and its sources sit at the ends. Every gate is 20 nm, and a longer
channel is a stack of four 20 nm gates with a wire load on each stack node. The lane prints
``devices_without_junctions`` and ``illegal_gates``, both 0.

- **Release 0.2 cell out of its window with junctions.** With every device one finger, the cell
  at tt and its recorded codes gave 72.6 ps and 11.4 ps of ripple. Node 1, which had no trim,
  carried 17.1 fF of devices and 16.6 fF of junctions against a 12 fF ladder capacitor, most of
  it the 809-fin load. Drawn in fingers with its 80 nm loads as stacks, it reached 49.7 ps at
  dcode 8 with 5.0 ps of ripple at tt, and 6 to 8 ps of ripple near 50 ps at ss_cold. The
  loads ran at 0.6 uA a fin, and a layout adds about 16 aF a fin of contact fringe on every
  source and drain, so no trim could hold the cell once that fringe is counted.
- **Re-sized cell (reviewed, see the design review).** Node 1 has no PMOS load and no CMFB. Its
  current flows through 400 ohm resistors to vdd with 5.33 kohm across the pair, so its
  conductance is a kit resistor, as the output's termination is (1.3 kohm to vdd and 16.7 kohm
  across, the output load carrying only the rest at 0.4 uA a fin). Node 1 runs at 0.32 of the
  ladder's impedance (37.5 fF) and node 2 at 0.6 (48.3 fF), so the devices that must sit there
  are a smaller share of each node. The gyrator stages are set from their simulated Gm at the
  operating point to 1.00 mS at the ladder's level. ``dcode`` switches banks of 4 % of each
  node's ladder capacitance on all three nodes, so the code moves the delay without moving the
  shape, and ``gcode`` switches resistor branches on both terminations in 5 % steps with
  nominal at code 4. Each fixed capacitor is the ladder value less the devices and half the
  contact fringe at the tt code.
- **Gain of the re-sized cell.** Built with gm0 at 2.0 mS the cell read -1.24 dB at tt and
  -2.05 dB at ss_hot, because the terminations' trim branches load the nodes as well. The four
  cells then cost the cursor 2.5 dB at tt and the ss_hot cursor trained past 27 codes. gm0 was
  raised to 2.3 mS (Rgm0 460 ohm), which gives -0.05 dB at tt and -0.95 dB at ss_hot. The
  delay and ripple moved by under 0.2 ps and the codes stayed.
- **Bias solve from zero.** With its long devices as stacks the bias cell lost its operating
  point at the first point of the delay deck's DC sweep (vdiff = -0.3 V, ss_cold) and after the
  tap deck's supply-step reset (ss_hot, ff_cold): "trouble with node xbias.vbn". A 2 Mohm
  start-up resistor into the reference diode (0.2 uA) keeps the core off its zero-current
  state, and a ``.nodeset`` in the cell gives the two references their mid-corner operating
  point as a starting guess. The delay deck then converges at every code, and the tap deck
  runs on the sparse solver, whose pivoting keeps the operating point after the reset where
  KLU lost it. The supply deck, the delay-cell deck and the front-end deck followed after
  KLU lost an operating point in each: one mismatch seed at ss_cold, the delay cell with its
  node 2 pair drawn uncrossed, and the front end with the summing-node trim reversed. On the
  unfaulted front end at tt the two solvers' pulses differ by 11 uV of a 61.5 mV peak. The bias currents moved by under 1.5 % (vbd 24.5 to 24.7 uA at tt).
- **Fringe search stopped the delay-cell bench.** With the node 2 pair drawn uncrossed, the
  cell's gain at ss_hot fell to -1.06 to -3.64 dB over gcode, so the fringe sweep found no gcode
  within 1 dB of tt's gain and the bench exited without the cell's own figures. The ripple row
  then had no value at ss_hot and the fault could not move it. A gain-window miss in the fringe
  sweep now prints its reason as a plain line and no fringe figure, which fails the fringe rows,
  while the cell's own figures stand. The first repair printed that reason as an error line,
  which signoff takes for a voided run, so the sign-off run of commit 5fe5849 still had no
  ripple at ss_hot under the fault. Under that fault the bench reads 6.48 ps of ripple at tt
  and 7.36 ps at ss_hot, and the run of commit b5aad49 caught it.
- **Mismatch spread of a fingered device.** The mismatch draw read ``nfin`` alone, which is now
  the fins of one finger, so a 40 x 12 device would have drawn the spread of 12 fins. It now
  draws on nfin x nf.

The delay-cell bench runs the code sweep a second time with 16 aF a fin from every source and
drain of ``dcell`` and ``dload`` to vss and prints the codes it picks with their delay and
ripple. Recorded codes and the bench at each locked corner (``signoff sim signoff/loctapline.toml
delay_cell``, ``make code-sweep``):

======== ===== ===== ======== ======== =========== ======= ======= ============= ======== ========
corner   dcode gcode delay ps ripple   compression DC gain current fringe codes  fringe   fringe
                              ps       %           dB      mA      dcode, gcode  delay ps ripple
======== ===== ===== ======== ======== =========== ======= ======= ============= ======== ========
tt       15    4     49.45    1.43     3.6         -0.05   3.09    9, 2          49.39    3.48
ss_hot   9     2     50.25    2.21     4.8         -0.95   2.57    3, 1          49.58    4.09
ss_cold  10    4     49.25    0.97     3.2         +0.26   2.46    5, 4          49.59    3.28
ff_cold  24    5     50.38    1.77     3.4         +0.10   3.86    19, 5         49.50    3.22
======== ===== ===== ======== ======== =========== ======= ======= ============= ======== ========

Node capacitance at tt, one side, dcode 15, from the operating point's device capacitances (fF):

====== ========== ===== ========= ==== ======= ======= ===== ===== ======== =======
node   drains and gates junctions wire fringe  fringe  fixed bank  total    ladder
       sources                                 fins    C           without  value
                                                                   fringe
====== ========== ===== ========= ==== ======= ======= ===== ===== ======== =======
n1     2.18       2.39  0.27      0.15 2.62    164     11.7  22.5  39.2     37.5
n2     8.70       5.28  1.14      0.15 10.6    664     3.5   29.0  47.8     48.3
out    5.72       9.02  0.69      1.45 7.1     444     9.2   37.5  63.6     62.5
====== ========== ===== ========= ==== ======= ======= ===== ===== ======== =======

The output's gates include the next cell's gm0 (3.26 fF) and its tap (3.90 fF). The cell's
input is 3.3 fF of gm0 gate and 0.15 fF of wire a side. At the operating point the least vds -
vdsat is 4 mV on the node 2 load at ss_hot (57 mV at ss_cold), 13 mV on the output load, and
42 mV or more on every tail and pair. The node 2 load leaves saturation at the peak of its swing
at ss_hot, which the compression figure includes; with mismatch it has no margin, and it is
open for the headroom work of the taps and summing node. The bench's fringe goes to vss, while a
layout puts part of it on the gate net, about 2 fF more on n1, 2.3 fF on n2 and 3.8 fF on the
output by the review's count. That would take the ss_hot fringe code from 3 to about 2.

At the crossings the re-sized cell was run at one code each, with no code search: X1 43.7 ps
and 1.0 ps of ripple at dcode 8, X2 53.6 ps and 3.7 ps at dcode 23 (gcode 2), X4 43.0 ps and
4.7 ps at dcode 8, with 2.1 to 4.8 % compression (12.7 % at X2 before). The code sweep has
since run at the crossings (``make crossing-codes``). X1 takes dcode 11 and gcode 5, X2 20 and
1, and X4 12 and 7, where its ripple is 2.38 ps. X3 reaches no gcode within 1 dB of tt's gain
and runs at gcode 0 (-1.55 dB). The cell's figures at these codes are in the crossed-corner
tables.

Headroom, output CMFB and gain at X3
------------------------------------

The review of release 0.3 left three items on the re-sized cell: the node 2 load kept 4 mV
beyond vdssat at ss_hot at rest, the output common-mode loop had 1.5 to 4.2 dB of gain, and at
X3 no gcode came within 1 dB of tt's gain. We worked each one from the cell's equations and
tried up to three sizings for it, with the topology unchanged. Attempt 3 is the cell of commit
d372a03.

- **Node 2 headroom.** The CMFB holds node 2 at vcmi = 0.92 VCM = 0.653 VDD, so the node 2 load
  stack has 0.347 VDD across it, 231 mV at ss_hot. Its drain-end gate gets 136.8 mV against a
  vdssat of 132.7 mV. The load's 0.52 mA is set by the gm1a, gm1b and xc tails and cannot fall
  without moving Gm, and more fins add capacitance on node 2, whose fringe code at ss_hot is 3
  against a floor of 2. The lever is vcmi. Each millivolt taken off node 2 goes to the load's
  drain-end gate and comes out of the gm2a and gm2b tails, whose pairs have their gates on
  node 2 (58 mV at ss_hot). Under mismatch node 2 also moves with the
  offset of the CMFB pairs, 12 mV x sqrt(2 / nfin) a device.
- **Output loop gain.** For a common-mode step v on the outputs, the reference drains move the
  diode current by (gm/Id) (It / 2) v, and the loads follow by I_L / It. The loop gain is then
  T = (gm/Id) I_L R_cm / 2, with I_L the current of one output load, R_cm = R_L || r_load the
  common-mode resistance of one output and gm/Id that of the CMFB pair. The tail current It
  drops out. With R_L at 1.3 kohm carrying half of gm2a's current, I_L is 0.15 mA and R_cm
  1.23 kohm, and gm/Id = 16.3 gives T = 1.46 (3.3 dB) at tt, as measured. A larger R_L raises
  both I_L and R_cm, while the resistor across the pair keeps the output's differential
  conductance. We aimed for 20 dB at every locked corner, which cuts the open-loop common-mode
  error tenfold.
- **Gain at X3.** At DC the gyrator ties the output to node 1 through Gm1a / Gm1b, and the gain
  is Gm0 / (G1 Gm1b / Gm1a + G3) with G1 and G3 the node conductances. The terminations follow
  rscale, and Gm0 follows it only in part, because its degeneration is 53 % of 1/Gm. X3 puts
  rscale 0.85 on the slow process at 100 C, which leaves the gain 1.5 dB below tt at gcode 0.
  A gcode step was 5 % of the node conductance (0.33 dB at X3), and gcode 0 reached 20 % below
  nominal. X3 needs about 30 %, so the steps become 7.5 % with nominal still at gcode 4 and the
  fixed part of each node at 0.7 of nominal.

The attempts, each from the one before:

- **Attempt 1.** CMFB pairs of both loops from 2 to 8 fins for gm/Id and offset. vcmi 0.865 VCM
  (Rcmi1 54 kohm, Rcmi2 346 kohm), which moves node 2 down 26 mV at ss_hot. R_L 2.6 kohm with
  4.13 kohm across the pair, output loads 576 fins (48 x 12) at the old density, C3f 7.2 fF.
  gcode unchanged, at the recorded codes. The node 2 load reached 27.5 mV and the output loop
  14.0 to 17.5 dB. At the same current the 8-fin pairs need less vgs, so the CMFB reference
  devices fell to 10.3 mV (node 2) and 17.6 mV (output), and X3 stayed 1.38 dB below tt. Not
  kept.
- **Attempt 2.** CMFB pairs at 4 fins. R_L 5.2 kohm with 3.57 kohm across, output loads 696 fins
  (58 x 12), C3f 5.2 fF. gcode steps of 7.5 % (Rt10 to Rt12 3.77 kohm, 1.88 kohm and 940 ohm,
  Rt30 to Rt32 12.2 kohm, 6.11 kohm and 3.05 kohm, switches 1.5 times wider), R1d 32 kohm and
  the output's fixed conductance 0.1 mS lower. The codes were swept again. X3 came within the
  window at gcode 0, but the output loop kept only 18.0 dB at ss_hot, the output load fell to
  8.8 mV at ss_hot, and the fringe ripple at ss_hot rose to 4.74 ps. Not kept.
- **Attempt 3.** R_L 15.6 kohm with 3.08 kohm across. The output loads are three gates instead of
  four, 576 fins (48 x 12) a gate at 0.5 uA a fin, and the output CMFB diode is three gates of
  28 fins (4 x 7) at the same density. Three gates give the drain-end gate 16 mV more vds at
  ss_hot than attempt 2's four. C3f 7.0 fF. The codes were swept again. The three items are
  met at rest and the locked rows hold at the four corners. Under mismatch the node 2 load's
  least margin over 20 seeds is -1.6 mV. Built (commit d372a03, merged as 7e7b02f) and then
  taken out again: in that commit's sign-off run supply rejection fell to 18.96 dB at ss_cold
  against its 20 dB (21.53, 22.28 and 23.06 dB at tt, ss_hot and ff_cold), while every lane row
  was met, the doubled-wire eye at ss_hot rising from 43.3 to 49.7 mVppd. The cell of 886bc96
  stands until the rejection at ss_cold is understood.
- **Attempt 4** (node 2 only). Attempt 3 with the node 2 CMFB at twice the current and the same
  densities: pairs of 8 fins, tails of 24 fins (2 x 12) and a diode of 28 fins (4 x 7). The
  margin's spread over the seeds fell from 11.6 to 9.0 mV, but the node 2 loop's phase margin
  fell from 58.3 to 45.5 degrees at ff_cold, because the diode's gm doubles and the loop's
  unity-gain frequency rises from 1.31 to 2.14 GHz there. Not kept.

Attempts 1, 2 and 4 are the headroom item's three, and attempts 1 to 3 those of the output
loop and of X3 (attempt 1 left gcode as it was). None of them stands in the product.

The figures come from copies of commit 886bc96 with each attempt's schematic, and from the
commit itself for the reference row. The delay-cell figures are ``signoff sim
signoff/loctapline.toml delay_cell --corner CORNER`` at the codes of ``python3 -m
loctapline.benches.code_sweep --corner CORNER``. The loops are ``benches/cmfb.sp`` and the
headroom is ``benches/dcell_op.sp`` at ss_hot, both through the functions of
``loctapline.design_note``. X3 is ``python3 -m loctapline.crossings --sweep-codes --corner X3``.
The reference row's cell figures are the bench's deck at the recorded codes, with no fringe
sweep except at tt. Attempt 4 ran the bench at attempt 3's codes, with no new code sweep.
Power is the cell's current times the corner's VDD.

========== ======== ===== ===== ======== ====== ======= ======= ===== ======= ======= ======== ========
attempt    corner   dcode gcode delay ps ripple DC gain current power output  node 2  fringe   fringe
                                         ps     dB      mA      mW    loop dB loop dB dcode,   ripple
                                                                                      gcode    ps
========== ======== ===== ===== ======== ====== ======= ======= ===== ======= ======= ======== ========
reference  tt       15    4     49.33    1.38   -0.05   3.085   2.16  3.3     29.8    9, 2     3.38
reference  ss_hot   9     2     50.13    2.16   -0.96   2.574   1.71  1.5     24.5
reference  ss_cold  10    4     49.15    0.91   +0.26   2.457   1.63  3.1     31.0
reference  ff_cold  24    5     50.24    1.71   +0.10   3.861   2.84  4.2     30.7
1          tt       15    4     49.74    1.51   +0.01   3.062   2.14  16.5    35.2    9, 4     3.79
1          ss_hot   9     2     50.11    1.94   -0.81   2.551   1.70  14.0    31.1    2, 1     4.25
1          ss_cold  10    4     49.25    1.12   +0.32   2.433   1.62  16.5    36.6    4, 4     3.47
1          ff_cold  24    5     50.82    2.00   +0.13   3.834   2.82  17.5    35.7    18, 5    3.73
2          tt       15    4     49.96    1.51   +0.16   3.061   2.14  20.8    33.4    9, 5     4.20
2          ss_hot   9     3     49.68    1.82   -0.83   2.551   1.70  18.0    29.5    2, 3     4.74
2          ss_cold  11    5     50.49    1.34   +0.14   2.432   1.62  21.0    34.8    4, 5     3.92
2          ff_cold  24    5     50.69    2.01   +0.06   3.832   2.82  21.6    33.8    18, 6    4.07
3          tt       15    4     49.96    1.42   +0.19   3.061   2.14  25.6    33.4    9, 4     3.63
3          ss_hot   9     3     49.63    1.69   -0.78   2.550   1.70  22.4    29.5    2, 2     3.75
3          ss_cold  11    5     50.64    1.35   +0.16   2.432   1.62  26.2    34.8    4, 4     3.44
3          ff_cold  24    5     50.58    1.92   +0.08   3.832   2.82  26.1    33.8    18, 5    3.54
4          tt       15    4     49.99    1.42   +0.19   3.089   2.16  25.6    33.4    9, 4     3.64
4          ss_hot   9     3     49.67    1.71   -0.78   2.575   1.71  22.4    29.5    2, 2     3.75
4          ss_cold  11    5     50.67    1.37   +0.16   2.454   1.63  26.2    34.8    4, 4     3.43
4          ff_cold  24    5     50.60    1.93   +0.08   3.867   2.84  26.1    33.8    18, 5    3.55
========== ======== ===== ===== ======== ====== ======= ======= ===== ======= ======= ======== ========

At rest at ss_hot, and at X3 (the mismatch column is the least of nln2pa and nln2na over seeds
1 to 20, drawn by ``loctapline.mismatch`` on the same deck in a one-off run):

========== ========= ========= ========= ========= =========== ============= ===============
attempt    node 2    least     output    CMFB      node 2 loop X3 codes      X3 gain against
           load mV   with      load mV   reference least phase dcode, gcode  tt dB
                     mismatch            mV        margin deg
========== ========= ========= ========= ========= =========== ============= ===============
reference  4.1       -22.4     12.5      30.5      68.3        17, 0         -1.51 (missed)
1          27.5                10.5      10.3      52.7        18, 0         -1.38 (missed)
2          27.4      +6.2      8.8       32.0      58.3        16, 0         -0.58
3          27.4      -1.6      19.6      32.0      58.3        16, 0         -0.54
4          27.4      +5.1      19.6      32.0      45.5        17, 0 (fixed) -0.54
========== ========= ========= ========= ========= =========== ============= ===============

Attempts 2 and 3 share the node 2 sizing. The draw follows the device list, which attempt 3
shortened, so their seeds differ, and the gap between +6.2 and -1.6 mV shows how far the least
of 20 seeds moves with the draw. Attempt 4's X3 figure is the deck at dcode 17 and gcode 0, with no code search.

With the node 2 pair drawn uncrossed (the patch of the ``dcell_xc_uncrossed`` fault, applied to
a copy of commit d372a03) the bench reads 7.24 ps of ripple at tt, so that fault still fails the
ripple row there. The other corners were not run under it.

Attempt 3 leaves three things open. The output load keeps 19.6 mV at ss_hot at rest, below the
25 mV rule for signal-path devices (12.5 mV before). Its fringe code at ss_hot is 2, the floor of
the fringe row, so the layout's share of fringe on the gate nets (above) would take it below.
The lane, supply rejection, noise and the model were not run on it, so every lane figure of the
release must be made again. The recorded codes of the tables above are replaced by those of
attempt 3 in ``data/delay_codes.json`` and ``data/crossing_codes.json``. At the crossings
(``python3 -m loctapline.crossings --sweep-codes`` on commit d372a03) X1 takes dcode 11 and
gcode 5, X2 21 and 3, X3 16 and 0, and X4 13 and 7, the top gcode. X2 sits 0.999 dB below tt's
gain, at the edge of the window, and X3 0.54 dB below it.

Taps and summing node
---------------------

- **Gm not linear in the code.** One quad with steered tails gave 34 % of full scale at code 16,
  because gm grows only as about I^0.3 to I^0.45 at these densities. The tap is now six slices,
  one for each DAC cell, at equal current density, with source resistors bringing Gm to 2 mS and
  compression from 17.5 % to 4 %. Units of one fin keep the low slices at the same density.
- **No headroom for a common-gate summing node.** Output at 0.4 V, the common-gate device and the
  DC supply do not fit in 0.665 V; the supply went into triode and the transresistance fell to
  100 to 150 ohm. The summing node is a shunt-feedback stage with its bus at about 0.41 V.
- **Output common mode 50 to 70 mV off.** A diode-mirror error amplifier was replaced by one that
  drives the supply gate directly.
- **Supply conductance.** One PMOS supply device per side has an Early voltage of about 1 V and
  lost a third of the signal, so two are stacked. At ss_hot they reached triode until widened
  from 320 to 480 fins.
- **Bus too low.** With an lvt or slvt amplifier the bus sat at 0.35 V and each tap's output
  conductance halved the path gain; the rvt amplifier puts it at 0.40 to 0.44 V.
- **Trim offset at mid code.** One-fin switches starved the 32-unit trim cell (-6 mV at code 32);
  switch fins now follow the cell's units.
- **Junctions on the bus.** With junctions and every device one finger the summing node's
  bandwidth fell from 26.6 to 17.8 GHz at tt. One bus side carried about 17.9 fF of junction,
  6.7 fF of it the single 480-fin drain of the supply stack. Drawn in fingers (the supply stacks
  as 40 x 12 with the stack node shared, the loads as 4 x 12 = 48 fins) it carries about 6.8 fF,
  and the bandwidth is 22.4 GHz at tt, 18.8 at ss_hot and ss_cold and 29.9 at ff_cold. The
  transresistance moved by 1 to 2.4 % with the loads.
- **Tap zero with a fingered sign slice.** The tap's zero needs the 31-fin sign slice to equal
  the sum of the magnitude slices. Drawn as 4 x 8 = 32 fins it left 15 uS at code 0, half a
  step, so it is 2 x 12 fins beside a 7-fin device, exactly 31 fins. The full-scale Gm is 1.93 mS
  at tt and 0.01 uS at code 0.
- **CMFB mirror and V/R amplifier in triode at ss_hot (attempts 1 to 3, open).** At rest the CMFB
  mirror output n13 sits between vdd and ``supply_gate``, so its vds is the gate drive of the bus
  sources nbp and nbn. At ss_hot they carry about 80 uA on 576 fins each, which needs only 86 mV.
  The kit's vdssat stops falling in weak inversion at about 97 mV at 100 C (n12, n13 and nbp at
  low density all read 97 to 99 mV), so n13 needs at least 122 mV there. The rest current of nbp
  is the trim current plus the R1 current, which the bus and the output common mode fix. Its
  width is held by the full-scale case, where nbp reads 240 mV against a vdssat of 162 mV at
  ss_hot with every tap at -31 (taps bench on commit 886bc96), and X3 keeps 30 mV (Bus between X3
  and X4, below). In the bias cell the 4-fin stack of the mirror diode nam1 ran at 1.25 uA a fin
  and held ``vam`` at 260 mV, which left the pair nap1, nap2 57 to 66 mV. A wider mirror lowers
  ``vam`` and gives the pair its drain voltage.

  The three attempts change sizes only, in scratch copies of commit 886bc96. Attempt 1 widens
  Nam1 and Nam2 from 4 fins to 4 x 12 a gate, Nvn from 2 x 10 to 24 x 10 a gate so that it keeps
  Nam1's density, Nap1 and Nap2 from 8 to 12 fins, and N12 and N13 from 2 fins to 6 x 12, which
  puts them at 0.09 uA a fin. Attempts 2 and 3 add to it nbp and nbn cut from 48 to 24 and to 14
  fingers of 12 fins, to raise their gate drive at rest. Margins come from
  ``benches/front_op.sp`` and loop gains from ``benches/cmfb.sp``, both run through
  ``loctapline.design_note`` at every locked corner. The row is the saturation-margin row of
  ``signoff sim signoff/loctapline.toml taps --corner C``. Every figure is from the schematic,
  and "before" is commit 886bc96 in the same runs.

  ============================== ======= ======= ======= =======
  figure                         tt      ss_hot  ss_cold ff_cold
  ============================== ======= ======= ======= =======
  n13 margin mV, before          -29.1   -120.1  3.5     -0.6
  n13 margin mV, attempt 1       47.0    -19.8   80.5    65.3
  n13 margin mV, attempt 2       67.9    6.1     100.7   84.2
  n13 margin mV, attempt 3       85.6    28.3    118.1   99.9
  least bias margin mV, before   -9.5    -80.0   -15.1   21.0
  least bias margin mV, 1 to 3   88.3    31.8    63.7    113.6
  sumnode loop dB, before        27.5    18.4    33.7    29.4
  sumnode loop dB, attempt 1     32.5    23.6    36.8    32.2
  sumnode loop dB, attempt 2     32.4    27.0    36.1    31.7
  sumnode loop dB, attempt 3     31.9    28.2    35.2    31.1
  bias V/R loop dB, before       32.0    18.9    31.0    37.6
  bias V/R loop dB, 1 to 3       46.8    40.5    48.2    48.4
  bias V/R phase margin, before  77.5    89.0    80.9    71.4
  bias V/R phase margin, 1 to 3  55.8    65.2    59.6    48.4
  taps row mV, before            81.22   77.98   105.7   57.46
  taps row mV, attempt 1         79.62   83.04   107.0   56.09
  taps row mV, attempt 2         79.01   43.41   74.35   55.52
  taps row mV, attempt 3         78.28   -3.57   none    54.89
  ============================== ======= ======= ======= =======

  Attempt 1 meets the rule in the bias cell at every locked corner. The least is the tail nat at
  ss_hot with 31.8 mV, and the pair nap2a keeps 33.1 mV. The V/R loop gains 21.6 dB at ss_hot,
  and its phase margin falls to 48.4 degrees at ff_cold because the wider mirror loads ``vam``.
  vbd's current at ss_hot moves from 20.73 to 20.42 uA, nearer the 20.65 uA of 0.25 VDD / (7.0
  kohm rscale). The summing-node loop keeps 90 degrees or more. N12 and N13 reach the vdssat
  floor, and n13 still misses by 19.8 mV at ss_hot. The balanced mirror also brings the output
  common mode to cm_ref (0.363 to 0.380 V at ss_hot in the taps bench), and the path gain at
  ss_hot falls from 2.084 to 2.025. The psrr bench at ss_hot reads 22.08 dB against 21.96 dB
  before. Attempts 2 and 3 trade one case against the other. At 24 fingers n13 keeps 6.1 mV and
  the taps row 43.4 mV at ss_hot. At 14 fingers n13 keeps 28.3 mV, but the taps row reads -3.6 mV
  at ss_hot, and at ss_cold the taps deck found no operating point. The two needs cross near 15
  fingers, where the full-scale case is already under the rule at ss_hot, and X3 (not run) has
  less. None of the three is kept, because n13 is never in saturation while every tap at full
  scale keeps 25 mV.

  We conclude that n13 cannot be saturated at ss_hot by sizing alone, because its vds and nbp's
  full-scale headroom both come from the width of nbp. A higher-threshold bus source would keep
  nbp's density, and so its full-scale vdssat, and add the threshold step to the rest gate drive.
  A scratch check on attempt 1's sizes with nbp and nbn as pmos_lvt at 576 fins was made, and it
  is not counted as an attempt because a threshold flavour is not a size. n13 keeps 107.0, 39.8,
  140.9 and 125.0 mV at tt, ss_hot, ss_cold and ff_cold, and the summing-node loop has 30.5 dB at
  ss_hot. The taps row reads 81.93 mV at ss_hot and 55.3 mV at ff_cold, and the psrr bench 22.09
  dB at ss_hot. The taps deck found no operating point at tt or ss_cold, and X3 was not run, so
  the change needs its own review first.
- **Common mode at 2.5 GHz (attempts 2 and 3, open).** The summing node is two shunt-feedback
  halves, so at 2.5 GHz it passes common-mode current as it passes differential current. In a
  scratch deck at ss_hot on commit 886bc96, the summing-node bench's circuit at trim code 32, 1 A
  of common-mode current drawn out of each bus side gives 1476 ohm at the output common mode,
  against 1402 ohm differential. Only the CMFB loop tells the two apart, and its unity-gain
  frequency is 22.7 MHz at ss_hot. The common-mode sink recorded under Taps and summing node with
  headroom, below, is attempt 1. Attempts 2 and 3 widen the loop by sizing, in scratch copies of
  the same commit:

  ================================= =================== ===================
  figure                            attempt 2           attempt 3
  ================================= =================== ===================
  C1 on ``supply_gate``             0.2 pF              50 fF
  N9, N10, N11 fins                 4 x 8               8 x 8
  N12, N13 fins                     8                   2 x 8
  unity MHz tt, ss_hot              1375, 752           4909, 3122
  unity MHz ss_cold, ff_cold        1460, 1886          5169, 5934
  phase margin tt, ss_hot           75.9, 85.9          35.3, 53.9
  phase margin ss_cold, ff_cold     74.0, 70.3          28.5, 30.3
  common mode ohm at 2.5 GHz        1587                1091
  psrr bench dB at ss_hot           22.34               22.67
  ================================= =================== ===================

  Before, the psrr bench read 21.96 dB at ss_hot in the same run. The loop gains and margins are
  from ``benches/cmfb.sp`` through ``loctapline.design_note``, the psrr figures from ``signoff
  sim signoff/loctapline.toml psrr --corner ss_hot``, and every figure is from the schematic.
  Attempt 2 is not kept, because at 2.5 GHz the common-mode transresistance rose. Attempt 3 takes
  it 2.2 dB below the differential one, peaks at 2066 ohm at 5 GHz, and has under 45 degrees of
  phase margin at tt, ss_cold and ff_cold, so it is not kept either.

  A rejection of its own is not reachable within 0.7 V without a change of topology. For 10 dB at
  2.5 GHz the loop needs a return ratio of 3 there, so about 7.5 GHz of unity-gain frequency with
  one pole. The stage's own bandwidth (16.0 GHz at ss_hot in the design note, section Sizing) and
  the mirror pole of the CMFB amplifier lie within about a factor of two of that, and attempt 3
  already lost its phase margin at 3 to 6 GHz. A tail under Nap and Nan would lift the bus from
  0.42 V to at least 0.42 + 0.097 + 0.025 = 0.54 V at ss_hot (the taps bench's bus and the vdssat
  floor above). That leaves nbp at most 0.12 V at 0.665 V, against the 0.124 V it needs at rest
  and the 0.187 V it needs with every tap at full scale. A sink on the bus removes the
  common-mode feedback (attempt 1). Supply rejection therefore stays with the saturated supply
  devices and loads, measured in the trimmed state.

Slicers and clock buffer
------------------------

- **Slicer stuck on its last decision.** A NAND SR latch sat on the StrongARM's output nodes, and
  its state-dependent load acted as a memory larger than 10 mV. Inverters now buffer those nodes
  into a NOR latch.
- **Nonlinear trim.** Driving one gate of the trim pair with the other fixed gave -25 to +339 mV
  over the code. A two-sided resistor DAC with a constant sum made it linear.
- **Trim slope follows the input common mode.** The slicer trim bench measures each data
  slicer's step at its final code on the summing node's own output. Over 20 seeds the common
  mode spans 0.370 to 0.411 V at tt, 0.351 to 0.388 V at ss_hot and 0.390 to 0.431 V at
  ff_cold, and the step 1.67 to 2.68, 1.65 to 2.49 and 1.94 to 3.12 mV a code. With the weights
  at zero every trim stays at least 11.8, 14.8 and 10.9 mV from its range end, so the slope
  alone leaves enough room. The trained weights then move the slicer input by up to 27, 24 and
  29 mV, and RETRIM puts all of it on the slicers. At seed 3 SA_ODD needs code 42 at tt and
  cannot reach its threshold at ss_hot (5.4 mV left, cause 3), and the least margin at ff_cold
  is 6.3 mV. This needs a fix (open). We propose that RETRIM null the summing node again with
  the weights held before it trims the slicers, so that the shared shift goes to the summing
  node's +-81 mV. No schematic changes.
- **Summing-node trim under mismatch.** Drawn without mismatch the trim steps 2.4 to 2.6 mV a
  code. The 1- and 2-fin trim cells spread the bit weights, so at seed 16 (tt) the carry into
  bit 3 steps 10.3 mV and the carry into bit 4 steps -0.8 mV. TRIM_SUM then leaves up to about
  5 mV more for the slicers.
- **Two clock-path crossings.** Kickback put two zero crossings 4.5 ps apart at the slicer pins.
  The clock path is now referred to the data step's midpoint at the source, plus the
  source-to-pin delay measured with a step between clock edges.
- **Slow q rise.** 61 ps at tt and 85 ps at ss_hot until the output inverters and latch were
  enlarged (45 and 62 ps).

Deserialiser
------------

- **Ports lost in the netlist.** xschem wraps a long ``.subckt`` line into commented ``*+`` lines,
  and the netlist reader restored only the first. It now restores the continuation too.
- **Divider start-up.** The dividers have no reset; the block bench sets a starting value on them
  so the simulation does not start from a metastable point. The lane finds the word boundary by
  correlation and starts from the operating point.

Logic
-----

- **Reserved word as an instance name.** ``checker`` is a SystemVerilog keyword, so the PRBS
  checker instance would not parse. It is named ``prbs_checker``.
- **Constructs Icarus 13 rejects.** ``inside`` and a ternary between enum values stopped the reset
  test. They are written as explicit comparisons and if/else.
- **Latch not reported as a latch.** ``read_slang`` turns an incomplete ``always_comb`` into a
  logic loop rather than a latch cell, so counting latch cells alone would miss it. The lint counts
  Yosys check problems as well.
- **Trims kept across a disable.** With enable low the trims and the fail cause were cleared only in
  the RESET state's own cycle. They are now cleared on restart, on enable low and in RESET alike.
- **Dead lane read as error free.** A stream of zeros matched the checker's all-zero state. A word
  ending in seven zeros now counts as 16 errors.
- **Leakage of small weights lost.** Integer truncation dropped the leakage of weights below a few
  codes. The update sums are kept in sixteenths of a sign product.
- **Multiplier on the update path.** The leakage product is registered a cycle ahead, which is safe
  because weights move only at block ends.
- **Setup missed at the slow corner by 1.5 ns.** The routed logic missed ck625 by 1.518 ns at the
  kit's SS Liberty on the LMS update, which ran from the word register through the sign products,
  the block sum, the step and the means' totals in one clock. The update now runs in five
  registered stages with the same arithmetic (compared word for word with the single-clock
  update in a scratch testbench, 10 random seeds), and the trim search, the PRBS count and the
  means' products were re-timed as well (``doc/design_review.rst``, LMS pipeline). Before
  placement every ck625 path then keeps 136 ps at the slow corner.

Model
-----

- **Model thirty times too slow.** The first closed loop took 80 us a sample, because Verilator
  keeps dynamic arrays and queues as deques and indexes them slowly, and curve tables were
  passed to functions by value. Each block now copies its tables into fixed arrays at time zero,
  curves onto a uniform grid of 1025 points.
- **Two scheduler events a sample.** A clock with two edges a sample doubled the scheduler's
  work. Every edge of the model's tick is now one sample.
- **Circular logic reported.** One real array written by several delay-cell instances looked
  circular to Verilator (``UNOPTFLAT``). The line is written as separate nets.
- **Locals set once.** Variables declared with initialisers inside ``always`` blocks are static,
  so they took their value once. They are declared ``automatic``.
- **Generated C++ too large.** Every call of a parser helper was inlined into 720 kB of C++. The
  reader has one parse path over an associative array.
- **Reserved word.** ``cell`` is a Verilog keyword, so variables and instances were renamed.
- **Pulse not from rest.** With measured parameters the pulse runs found the slicer input moving
  by up to 37 uV before the pulse. Each delay cell carries a few microvolts of output offset, and
  the IIRs started from zero. Each cell now starts in the DC state of its own input at rest, found
  by walking the line from the termination, which leaves under 0.12 uV. The rest check also
  skips the first 0.2 ns, where the summing node's poles settle.
- **Eye width and strim, not explained yet.** Most noise seeds train strim to 33, yet the eye
  at zero threshold is wider one code lower. In the model bench at ss_hot on commit 5462a27, seed
  8 (strim 32) reads 0.599 UI against 0.539 UI for seeds 3, 4 and 6 (strim 33) at equal weights,
  and the lane read 0.569 UI at strim 32 against 0.511 UI at strim 33 (doc/ci_cost.rst). The
  height does not see strim, because it cancels a constant. The nulls are taken against the
  trimmed slicers' own thresholds, so the code that centres the summing node on zero need not be
  the one that the trims choose; no run has yet separated the two.

Model measurements
------------------

- **Operating points stalled.** The tap and summing-node decks stalled in the bias cell's
  start-up. A 1 Tohm shunt on those decks (under 1 pA) lets Newton find the running state.
- **Slicer latch bistable in the operating point.** The StrongARM's SR latch has two stable
  states with the clock low, which made every operating point with slicer loads slow. A
  ``.nodeset`` on ``q`` and ``qb`` picks one.
- **Clock-path rounds disagreed.** The five edges of one clock run sample about 1 ps apart, so a
  second round contradicted the first at ss_hot and ff_cold. The search accepts a crossover of up
  to 3 ps.
- **Slicer table too sparse.** A spline through every 16th code missed code 56 by 0.53 mV at
  ss_hot. Every 8th code is measured.
- **Slicer noise not measurable here.** ngspice has no device noise in a transient and no periodic
  noise analysis, and ``.noise`` at the latch's balanced point gave 25 to 70 mV input-referred,
  because the input nodes had already discharged. The slicer's decision noise is a stated
  1.0 mV rms, like the clock jitter.
- **Falling trim table refused.** The trim measurement required the top code above code 0, so a
  reversed trim DAC stopped the measurement instead of reaching the loop. A falling or uneven
  table is now recorded as measured, and only a flat one stops it.
- **Front-end pulse noisy and slow.** The front-end deck shorted its coupling capacitors for the
  pulse by setting them to 1 F. The matrix was then so ill-conditioned that the pulse's tail
  carried about 0.3 mV of step noise (0.5 mV at ff_cold), and the 8.2 ns run took 383 s at
  ff_cold, the longest part of every model and lane bench. With 1 mF, still a short above
  10 kHz (the shorted AC response at 10 kHz moves by 3e-9), the tail is smooth, the cursor and
  first post-cursors move by under 0.15 mV, and the run takes 53 s. The recorded parameter sets
  were remade (``make model-params``).
- **Delay-cell bench slow.** The two sine runs for compression stepped at 0.5 ps, 14,000 steps
  each on one cell, and took 530 s under a full CI load. At 2 ps (500 points a period at 1 GHz)
  compression at tt reads 7.597 % as before, and the bench takes 46 s alone against 186 s.

Block benches
-------------

- **Recorded codes out of a deck's reach.** signoff gives a deck vdd, temp, the models and the
  corner's params, but not the corner's name, and an ngspice control section does not read
  environment variables. The delay-cell bench therefore stays a command that runs
  ``benches/dcell.sp``, the deck the model measures, with the corner's codes written in.
- **Compression from the DC curve.** The delay-cell bench takes compression from the DC sweep of
  ``dcell.sp``, as the fundamental of a 300 mVppd sine against a 30 mVppd one through that curve.
  It reads 7.90 % at tt and 9.92 % at ss_hot, against 7.60 % and 9.66 % from the 1 GHz sine runs,
  and the bench takes 11 s instead of 46 s.
- **Pin crossing on a node pair.** ``meas ... when v(inp,inn)=0`` stops with "no such vector". The
  clock deck takes the difference into a vector first.
- **Clock-buffer power with the wrong sign.** The buffer's sense source sits between vdd and the
  buffer, so its current is positive when drawn. The first clock-path post took the supply
  source's sign and printed -47 uW.
- **Deserialiser stimulus shorter than the run.** The first deck held its last PRBS level for the
  final 3 ns, and the post compared those constant bits too. The stimulus now covers the run.
- **Deserialiser run too long for every corner.** The first deck ran 270 bits at a 1 ps step, 9
  CPU minutes a corner. It now runs 140 bits (104 data and 52 flag bits compared) with a largest
  step of 2 ps, 2.9 CPU minutes at tt. Beside the 1 ps run of the same stimulus the launch delays
  moved by under 0.12 ps, the setup margin by 0.1 ps and the power by 0.3 %.
- **Tap compression into the summing node.** With the bus held fixed the tap compresses by 4.0 %
  at 300 mVppd. Into the summing node, whose input moves with the signal, it compresses by 6.3 %
  at tt.
- **Two clock-path figures.** The standalone clock-path bench, one data step an edge found by
  bisection, gave 17.56 ps at tt, where the model's five-edge search gave 15.65 ps. The block
  bench is now the model's deck and search, so both read 15.65 ps. The difference was not traced.

Supply rejection
----------------

- **Supply rejection below 20 dB at every corner (attempt 1).** With 1 V on the supply of
  termination, bias, delay line, taps and summing node, the worst of 20 seeds reads 16.5 dB at
  tt, 18.9 at ss_hot, 19.4 at ss_cold and 11.2 at ff_cold (summing-node trim at code 32). The
  delay-line outputs carry 0.45 V/V of common-mode ripple at 2.5 GHz and the summing-node output
  0.7 to 1.45 V/V, because neither CMFB acts at that frequency and vbf follows the bias cell's
  supply. Mismatch upstream of the summing node turns a few percent of it into differential: at
  ff_cold seed 3, mismatch in the summing node alone gives 31 dB, and mismatch everywhere else
  14 dB. The figure follows the untrimmed offset at the slicer input (46 mV for tt seed 3, which
  reads 16.5 dB). In trial decks a 2 pF decap on vbf takes the bias path from 12 to 48 dB, and
  RC supply filters (10 ohm and 100 pF on the summing node, 2 ohm and 500 pF on the delay line)
  give 37 dB at ff_cold and 44 dB at tt for that seed. Trimming the summing node as TRIM_SUM
  does lifts tt seed 3 to 22 dB but leaves ff_cold at 15.5 dB, so the fix belongs in the circuit.
- **Bias and delay-line paths removed by decoupling (attempt 2).** 2 pF from vbf and from vbd
  to vss (both NMOS gate biases) takes the bias path from 12 to 16 dB to 53 to 80 dB. The delay
  line's output loads carry 2880 fins, so the 4.5 % by which vcmfbout failed to follow vdd moved
  the line common mode by 0.64 V/V at ff_cold. 4 pF from vcmfbout to vdd in each cell brings the
  line path to 22 to 42 dB. The same capacitor on vcmfbn1 and vcmfbn2 would help the line further
  but cuts the node-2 loop to 57 degrees at ss_cold, so it is left out. In the summing node,
  load_bias has 1 pF to vdd, trim_bias 1 pF to vss (never to vdd, because its ripple steers
  into the output at an unbalanced code) and the CMFB compensation on supply_gate grew from
  200 fF to 2 pF. Every CMFB loop keeps 80 degrees of phase margin or more at every locked
  corner (loop gain by double injection), the bias cell still settles within 1 % in 0.17 us
  from a 10 ns ramp, and the delay-cell bench is unchanged to four digits. The worst seed reads
  17.8 dB at tt, 16.1 at ss_hot, 18.9 at ss_cold and 18.5 at ff_cold, each path judged alone.
  The ss_hot total fell from 18.9 dB because the bias path no longer cancels part of the
  summing-node path.
- **Summing node's own supply path (open).** With load_bias at 0.998 and supply_gate at 0.995 of
  vdd, sump and sumn still rise by 0.13 to 0.15 V/V, through the output conductance of the slvt
  l = 20 nm supply devices, and the summing node turns that common mode into differential in
  proportion to its untrimmed offset. Alone it reads 16 to 18 dB at the worst seed, and no
  decoupling or change of cm_ref moves it by more than 0.6 dB. The next attempt is a higher
  output resistance in those supply devices (longer channel or a separately biased cascode),
  which changes the operating point and the headroom at ss_hot.
- **Every AC repeats the operating point.** ngspice redoes the operating point, with gmin
  stepping, for each ``ac`` (about 2.7 s here). The bench therefore runs two AC points a seed
  and breaks the ripple down by block only at the worst seed, which keeps a corner near four
  CPU minutes.
- **Finite rejection with no mismatch.** At trim code 32 one side of the summing node's trim
  carries 31 units and the other 32, so the unmismatched circuit has 1.2 mV of offset and 34 to
  42 dB of rejection. The bench prints this figure beside the mismatch figure.
- **Supply rejection on the re-sized delay line (open).** With junctions and the re-sized cell
  the worst of 20 seeds reads 20.05 dB at tt, 14.18 at ss_hot, 15.90 at ss_cold and 18.48 at
  ff_cold (16.1, 18.9 and 18.5 before). One seed at ss_cold lost its operating point under KLU,
  which voided the bench's figures at that corner; the deck now takes the sparse solver, which
  finds it and gives the other corners' figures unchanged. At tt the summing node's own path is 17.3 dB alone and
  the delay line's 20.5 dB; at ff_cold the delay line's path is 18.3 dB. Node 1 of every cell
  is terminated by resistors to vdd with no CMFB, so its common mode follows the supply one to
  one, and every offset in the gyrator turns a share of it into differential. This is not
  counted as an attempt on the row. The summing node's common-mode rejection comes first, then
  the line's own supply common mode.
- **Operating points from scratch.** On the re-sized cells every operating point of the deck
  falls back to gmin stepping, about 700 Newton steps and 10 s, and each ``ac`` repeats it, so
  a seed took about 22 s. The bench now takes seed 0 at code 32 once from scratch and starts
  every other run from the nodesets of a nearby point, which takes an operating point in under
  10 Newton steps. A trim bit's gate moved in one step still sends Newton to gmin stepping, so
  each bit is moved in a DC sweep of 40 steps, about 3 Newton steps a point.
- **Supply rejection at code 32 (P1).** The row was measured with the summing-node trim at
  code 32, a state the lane never runs in. The bench now trims each seed as the null that opens
  RETRIM does, with the trained weights held, and the row reads the trimmed state. The slicer
  input at code 32 and with each trim bit moved alone predicts it at every code, the logic's
  search runs on the prediction, and the code it picks is confirmed by its own operating point.
  A confirmed level more than a mean trim step from its prediction sends the search to exact
  operating points. The null is weighed against zero, so the data slicers' own offsets are left
  to the slicer trims. It is also taken unmuted, not in the muted state that the logic trims in
  (``trim_in_data_state``).

  ========================================  =====  ======
  figure (worst of 20 seeds)                tt     ss_hot
  ========================================  =====  ======
  rejection, trimmed (dB)                   26.03  21.87
  rejection at code 32 (dB)                 20.48  14.62
  input over supply gain, trimmed (dB)      22.96  15.78
  slicer input left by the trim (mV)        4.89   4.37
  prediction miss at the chosen code (mV)   0.90   0.63
  ========================================  =====  ======

  The worst trimmed seed is 16 at code 37 at tt, where the delay line's own path reads 29.9 dB
  and the summing node's 33.6 dB alone, and 9 at code 29 at ss_hot, where the summing node's
  path reads 23.7 dB. The trim leaves up to 4.9 mV because the mismatched DAC has steps wider
  than its mean of 2.1 mV and is not monotonic. At tt seed 17 the major carry from code 31 to
  32 is a 5.1 mV step, code 31 reads -0.19 mV, and the search stops at 32. No seed needed the
  exact search, but at tt seed 9 a miss of 0.43 mV left the chosen code 27 at -0.24 mV, where
  the logic's decisions would ask for a higher code. A corner takes about 4 minutes on two
  runs at once and 370 to 400 CPU seconds of ngspice, less than the 22 s a seed of the bench at
  code 32.

- **Supply rejection follows the summing-node trim code (fixed).** With nominal devices at
  ff_cold the trim held at 48 reads 19.89 dB (101 mV/V at the slicer input) and at 16 20.86 dB,
  against 37.2 dB at the null, and the figure grows by about 5.7 mV/V for every code away from
  mid-scale. The bench had only printed each seed's trimmed code and code 32, where its seeds
  sit near mid-code, so it now holds the trim at 16 and 48 on nominal devices as a row of its
  own. Scratch decks at ff_cold found two causes.

  - The trim reference on vdd is not one of them. trim_bias ripples by 1.6 mV/V and load_bias
    follows vdd to 0.995. An ideal 1 uF on trim_bias gave 103 mV/V at code 48, and N16 on a
    quiet supply gave 145 mV/V, because its gate then sees the whole ripple.
  - The trim's current passes through the transimpedance devices. At code 32 an ideal, quiet
    30 uA into the bus, which gives code 48's offset, read 104 mV/V, within 7 mV/V of code 48
    as a phasor. A code away from mid-scale leaves Nap and Nan at unequal currents, and they
    turn the summing node's common-mode ripple (0.45 V/V at the outputs from either the delay
    line or the summing node alone) into differential. The same current put back into the
    outputs as well gave 50 mV/V.
  - The trim's switch gates follow the supply. A bit at 0 drives its switch from the local
    inverter on vdd. At ss_cold this alone gave 42 mV/V at code 32 and 64 mV/V at code 16, in
    proportion to the units so driven.

  Three attempts were made on the schematic, each with every switch driven by two inverters on
  vdrv (vdd through 1 kohm with 1 pF) and N17 at 20 fins so that a code keeps its step.

  - Attempt 1, a PMOS output trim. Each bit also steered a PMOS unit into the output of the half
    whose bus it draws from. The held trim read 27.7 dB and the worst mismatch seed 23.6 dB at
    ff_cold. Its tails and switches hung 1.6 to 1.9 fF on each output through the switches that
    conduct, which cut the summing node's model poles from 21.6 to 19.9 GHz at ss_hot. Two of
    eight training seeds then froze w1 at 4, and the lane eye at ss_hot read 45.0 mVppd against
    50. Smaller switches left the tails 13 to 58 mV short of saturation. A 10 kohm driver filter
    stopped the slicer trim bench on "timestep too small" at ss_hot.
  - Attempt 2, a load trim (commit 35ca8ec). A copy of the bus trim feeds two
    diodes, and their 2 x 12 fin trim loads beside 14 x 12 fin main loads return each unit to
    its own half, so the outputs keep their 192 fins of load. The held trim reads 28.08 dB at
    ff_cold and 31.02 dB at ss_hot, the worst mismatch seed 23.27 and 24.45 dB (21.48 and
    22.47 dB on main), and the taps bench keeps 78.8 mV at ss_hot. Every model
    parameter of the summing node stays within 0.3 % of main's, yet at ss_hot two of eight
    training seeds freeze at (-6, 4, 14, 1, -11) and (-6, 4, 15, 1, -12), whose frozen eyes
    read 40.5 and 43.9 mVppd. ``signoff sim model`` at ss_hot on that commit misses
    model_eye_worst at 40.55 mVppd and timing_margin at 0.158 UI against 0.2. It was kept off
    main, because on main's own parameters at ss_hot sum_rt_ohm raised by 0.5 % sent four of
    eight seeds to w1 = 4 (44.0 mVppd), so the eye had to gain margin first.
  - Attempt 3, the load trim of attempt 2 with the cursor target raised to 21 codes (Slow-corner
    eye and the cursor target, below). ``signoff sim psrr`` at every locked corner reads the
    held trim at 32.99, 30.61, 37.46 and 29.03 dB (tt, ss_hot, ss_cold, ff_cold) and the worst
    of 20 mismatch seeds at 23.23, 21.96, 20.90 and 22.45 dB. The larger weights carry larger
    tap offsets, so seed 16 nulls at strim 46 to 50 and sets the ss_cold figure. An offset that
    comes from the taps still leaves Nap and Nan unequal at the null (a 20 uA bus offset at
    ff_cold reads 41.1 mV/V against 8.1 mV/V before the load trim), which the held-trim row
    does not cover and the mismatch run does.

- **Bit moves stalled on the second inverter.** With two inverters a bit, each bit's DC sweep
  in the supply-rejection bench fell back to gmin stepping at the inverters' threshold, and a
  corner took 1,500 CPU seconds against 150. Each bit is now moved by an operating
  point started from code 32 with the bit's gate and its two drivers set at their moved
  levels. A driver left free or at its old level still sends Newton to gmin stepping (14 s
  against 0.2 s for bit 5). The figures are the same to every printed digit, and ff_cold takes
  87 CPU seconds.

Slicer trim bench
-----------------

- **Trim sweep stalled.** A DC sweep of the summing-node trim stalled whenever a whole bit step
  moved a trim switch's gate, and KLU took the trim inverters' outputs at the rails for
  singular. The sweep walks the codes in Gray order, one bit at a time in thirty-seconds of a
  code, on Sparse.
- **Trim sweep stalled under signoff's tolerance.** In the first sign-off run the sweep of
  ss_cold seed 7 stopped at code 62.56 with "timestep too small" on strim0, under signoff's
  reltol of 1e-4, where the standalone run had passed. A sweep that stops is run again at a
  128th of a code, which passes that deck in 27 s.
- **Summing-node model on another solution.** Started from scratch, the node model of seed 16
  settled 38 mV away from the whole front, because the measured tap currents admit another
  solution. The sweep now starts at code 32 from the front's own nodes.
- **Code walks stalled in a transient.** Moving code bits in a transient of the whole front
  stopped with "timestep too small" at some gate voltages of a switching bit, on KLU and Sparse
  alike. Each code is its own operating point, started from the nodes of a point at the same
  codes, which takes about 15 Newton steps instead of 300 to 600.
- **KLU singular at a rail.** KLU can take a transistor's inner node for singular at a rail and
  stop an operating point. A run that KLU stops is run again on Sparse.
- **Tap currents read by forcing the bus.** Forcing the bus to the front's voltages opened the
  summing node's CMFB loop. Sense sources in series with the taps' outputs carry the currents.
- **Loop threshold at 2 ps.** A 2 ps step moved a threshold by up to 0.5 mV against 1 and
  0.5 ps, which agree, so the threshold runs keep 1 ps.
- **Replica without the taps' capacitance.** Driving the summing node with the taps' measured
  currents and conductance alone put a threshold 0.3 mV from the whole front's (seed 12, tt,
  SA_EVEN at code 21). With the taps' 13.7 fF a side, taken at 5 GHz, the two agree within
  14 uV.
- **Offset after trim on the re-sized delay line (fixed).** The worst of 20 seeds read 20.9 mV
  at tt, 13.9 at ss_hot, 28.3 at ss_cold and 23.1 at ff_cold, with 1 to 3 seeds a corner whose
  RETRIM or RETRIM2 ended in FAIL at a range end. The trained weights moved the slicer input by
  -26.1 to +43.4 mV over the seeds and corners (seed 10 the largest at every corner), against
  -21.9 to +26.9 mV on the release 0.2 cells, and RETRIM trimmed that shift with the data
  slicers alone, whose range is +-40 mV. The release 0.2 figures met 8 mV only because the bench
  measured seeds whose trims had failed as if they had not. RETRIM and RETRIM2 now return the
  slicers to code 21 and null the summing node again with the weights held (reviewed as S1 to
  S10 in the design review). The worst of 20 seeds then reads 2.63 mV at tt, 2.83 at ss_hot,
  2.16 at ss_cold and 2.56 at ff_cold, with no trim failing (``signoff sim
  signoff/loctapline.toml slicer_trim`` at each corner, outside the sign-off run). At tt seed
  10 moves strim from 22 to 10 for its +38.4 mV shift, leaving its slicers at codes 21, 29 and
  11. Every offset is negative, by 0.0 to 2.6 mV, because the search stops at the first
  code whose threshold reaches the slicer input. The bench still runs a Python copy of the
  sequence, and the trims still null the muted state (``failed_trim_seeds`` and
  ``trim_in_data_state`` in ``signoff/pending``).
- **Trim sequence run on the logic (fixed).** The bench found each seed's codes with a Python
  copy of the sequencer's searches, and a seed whose trims ended in FAIL was still measured as
  an offset. It now runs ``rx_sequencer`` itself in Verilator (``benches/trim_sequence.sv``)
  from reset to DATA or FAIL, on tables of the decision counts at every strim and slicer code,
  and still takes every decision that the summing-node model could get wrong on the front. A
  seed that ends in FAIL is reported with its state and cause, counted in
  ``slicer_trim.failed_seeds`` (row ``slicer_failed_seeds``, at most 0) and kept out of every
  other figure. The threshold at the code where a slicer's trim failed is simulated before the
  seed counts as failed. Under ``signoff sim`` at tt the 20 seeds end on the codes of the
  Python copy, and the worst offset is still 2.69 mV with no seed failing. The trims still
  null the muted state (``trim_in_data_state``).

Crossed corners
---------------

The specification's ranges also allow slow transistors with fast passives and fast transistors
with slow passives. We name these crossings X1 to X4 and define them in
``loctapline/crossings.py``, outside the locked limits. ``make crossings`` runs each block's
shortest bench once at every locked corner and crossing and writes ``doc/crossings.rst``,
included below. A full run takes about 85 CPU minutes: 11 minutes of wall time with eight
simulations at once (``CROSSINGS_SIMULATIONS=8``), about 30 with the default three. A deck that
fails at any corner fails the target with the deck and corner named, and the file is then left
as it was.

- The delay-cell codes at the crossings come from the project's code sweep, run at each
  crossing with tt's gain as the reference (``make crossing-codes``, 4 to 6 CPU minutes a
  crossing) and recorded in ``data/crossing_codes.json``. Where no gcode reaches the gain
  window, the gcode nearest it is recorded with the reason, and the table says so.
- The bias cell has no bench of its own under signoff, so the target adds ``benches/bias.sp``,
  which runs it alone. It also runs ``benches/term.sp``, the deck of the term bench, which drives
  the pads with a differential AC current, with the loads of ``front.sp``, and gives the mute
  switch's leak, loss and closing time as well. The termination's coupling, VCM and pulse
  figures come from ``front.sp``.

.. include:: crossings.rst

On the committed cells every deck runs at every crossing (commit 18076a4, 83 CPU minutes, 11
minutes with eight simulations at once). One result is open:

- **Summing-node transresistance at X3 (closed).** 1070 ohm, 75 % of ss_hot's 1426 ohm, where
  the project holds it within 25 %. On the release 0.3 part 1 cells it was 586 ohm, 63 % of
  937 ohm. The taps and summing node were re-sized together and vbf moved to the V/R reference
  (section "Taps and summing node with headroom"). The trim spans +-104 mV at X3 (+-109 mV at
  ss_hot), and the full-scale path gain is 1.90 against 2.08. The saturation margin of the taps
  and summing node is least at X4 (30 mV) and X3 (31 mV), above the 25 mV that its row holds at
  the locked corners; X2's path gain, 1.61, is the least of the table.
- **Delay-cell gain at X3 (open).** No gcode comes within 1 dB of tt's gain. gcode 0, the end
  of the gm3 trim, gives -1.55 dB at dcode 17 for 49.3 ps and 2.15 ps of ripple, so the X3 cell
  runs there.

The notes below come from the first run of these benches, made outside CI on the release 0.2
cells at commit 706e0d0 before the driver was in the tree, and quote that run's figures.

- **Summing-node gain lost to the taps at X3 (open).** At X3 the transresistance is 575 ohm
  against 936 ohm at ss_hot and 1050 ohm at tt. The trim spans +-48 mV (+-66 mV at ss_hot), and
  the full-scale path gain is 1.09 against 1.49. With the taps taken off its input the node gives
  1106 ohm at X3 (1465 ohm at tt), so the five taps at code 0 take about half of the input
  current at X3 and 29 % at tt. Their output conductance is about 2.4 mS at X3 and 2.75 mS at
  X2, against 1.3 mS at tt. A weight code at X3 is worth about two thirds of one at ss_hot, so
  dLev 20 would need about 32 codes of w2 there, past the rail. The proposed fix, not built, is
  a higher output resistance of the taps at the bus (longer quad devices or more DAC headroom)
  or a lower input impedance of the summing node. No lane, model or trim mismatch run has been
  made at X3.
- **Delay-cell compression at X2 (closed).** The cell compressed 12.7 % at 300 mVppd against the
  plan's 10 % (9.8 % at ss_hot). Most of it was in gm0, whose slvt pair sat 26 mV above
  threshold at ff and 100 C (44 mV at tt). The re-sized cell compresses 5.9 % at X2 in the
  tables above.
- **Tap headroom at X4.** The bus sits at the summing node's NMOS Vgs, lowest at ff and 0 C, so
  at X4 the full-scale quad has 115 mV across it (185 mV at tt), and its gm falls 7.8 % for a
  35 mV supply step. Gain and compression are otherwise inside the locked spread.
- **Tap deck stopped at X4 under KLU (closed).** Each ``dc`` in the code loop solves its
  operating point afresh, and at X4 with w1 set that solve failed ("trouble with node
  xbias.vbn"). The deck has run on the sparse solver since the bias start-up repair and runs at
  every crossing.
- **Clock deck missed the launch at X1 (closed).** The dividers started so that ck1g25 fell at
  395 and 1196 ps, so the run left no launch after the 400 ps settling window. The deck now runs
  to 1.3 ns, which holds the settling window, one 800 ps period of ck1g25 and 100 ps for its
  launch, whatever the dividers' phase. At tt every figure is unchanged to six digits. At X1 on
  the present cells the launch reads 8.08 ps against 7.69 ps at 1.2 ns, because a second fall
  of ck1g25 now lies inside the run.
- **Bias start-up with the decoupling.** With 2 pF on vbf and vbd, vbd is still 7.7 mV low at
  40 ns at X1 (16 mV at ss_cold), and every corner is within 1 uV of its operating point at
  200 ns, far inside BIAS_WAIT.
- **Bias current at fast passives.** The constant-gm branch goes roughly as 1/rscale^2, so vbf
  carries 29.4 uA at X3 (20.6 uA at tt) and the cell draws 165 to 170 uA at X2 and X3 against
  the plan's 0.15 mA.

Taps and summing node with headroom
-----------------------------------

The taps and the summing node were re-sized together in release 0.3 so that every signal-path
device keeps 25 mV beyond the model's vdssat at rest. The plan and its review are in the design
review (R1 to R9). The figures below are from standalone runs of the schematic (``signoff sim``
of one bench at one corner, or the design's own scratch decks where noted).

- **Tap DAC in triode (G13).** At ss_hot the DAC mirror of the offset-binary tap had 0.103 V
  across it against a vdssat of 0.186 V (-83 mV). It ran at about 10 uA a fin, under 56 mV of
  degeneration drop and 53 mV across the series tail switch. The tap is now a sign-magnitude DAC
  of five segments (1 to 16 units). Each quad device has its own tail, the degeneration resistor
  joins the two sources of a pair so no DC current flows in it, and the tail's gate is switched
  between vbf and vss in place of a switch in series. Tails run at 2 uA a fin, quads at two fins
  a unit, so each input still drives 124 gate fins. At ss_hot the least tail margin is 110 mV
  and the least quad margin 88 mV.
- **Tap supply and loads at the edge of saturation.** The cascoded PMOS supply of the bus had
  -156 mV on its lower device and the output loads +3 mV at ss_hot. vdd - bus is about 0.24 V at
  0.665 V, which leaves no room for a cascode, so the supply is one device a side of 576 fins,
  sized for every tap at full scale at X3. The loads grow from 48 to 192 fins at about 2 uA a
  fin. The least margin of the summing node at ss_hot is 78 mV, on the supply with the tap under
  test at full scale.
- **vbf on the V/R reference.** vbf moved from the constant-gm branch (current as 1/R^2) to a
  second copy of vbd's V/R mirror, so tap and summing-node currents follow 0.25 VDD / R. The
  vbf diode has 12 fins, so every mirror of it runs at about 2 uA a fin. The 2 pF decoupling on
  vbf holds the dip when a 16-unit segment's tail gates switch on to about 1 mV by charge
  sharing.
- **Common-mode sink made supply rejection worse (attempt 3 of supply rejection).** A diode and
  a cross-coupled pair of rvt devices on each bus side absorb common-mode current at 2.5 GHz
  (common-mode transresistance 398 against 1253 ohm differential at ss_hot in a scratch deck).
  On the scratch cells at ss_hot, 20 seeds at trim code 32, the worst seed read 17.84 dB with
  the sink and 20.68 dB without it, as the review predicted (R1): the sink takes the
  transimpedance stage's common-mode feedback away, so the output's common-mode impedance and
  the supply's drain current both rise. The sink is not built. Without it the summing node's own
  path read 22.7 dB at ss_hot in the scratch run, against 12.8 to 18.6 dB over the corners on
  the earlier sizes.
- **Supply rejection met (attempt 3).** On the re-sized taps and summing node, with each seed
  trimmed as the null that opens RETRIM leaves it, the worst of 20 seeds reads 22.9 dB at tt,
  25.1 at ss_hot, 22.5 at ss_cold and 21.7 at ff_cold (standalone ``signoff sim ... psrr`` at
  each corner), and 23.1, 22.4, 20.8 and 22.6 dB at trim code 32. At ss_hot the summing node's
  own path reads 37.3 dB alone on the worst seed and the delay line's 25.4 dB, so the line is
  now the larger share.
- **Bus between X3 and X4.** The bus sits at the rvt amplifier's Vgs, lowest at ff and 0 C, where
  the quads' gates (VCM, 0.71 VDD) are highest, while X3 (ss, 0.665 V, 100 C) needs it low for
  the supply's headroom. With 80 amplifier fins X4's quad kept 22 mV, with 60 fins X3's supply
  went into triode. 70 fins keep the quad at 30 mV at X4 and the supply at 30 mV at X3 with
  every tap at full scale (scratch decks).
- **Tap table no longer superposes.** A unit's gm falls by about 1.8 % from 1 to 31 units on,
  so the table built from the magnitude bits missed the measured code 31 by 1.2 %, past the
  model's 1 % check. The table now takes the gm of one unit at each magnitude bit and at 31 and
  interpolates it in the magnitude; codes 21 and -11 agree within 0.03 %.
- **Operating points at ss_cold.** With the new cells fresh operating points at ss_cold ran
  out of iterations (the tap deck at code 31 and with every tap at full scale, the supply
  bench's seed 0, the lane's pulse of tap 2 at full scale), naming the bias start-up node or a
  pad. A segment that is switched off leaves the sources of its quad held only by leakage,
  which is a few femtoamperes at 0 C, so those nodes were held by the 1 Tohm shunt alone. Every
  deck now shunts each node with 1 Gohm (under 1 nA), and the lane's pulse that had failed
  converges in one gmin-stepping pass. The tap deck also solves to reltol 1e-3, which its
  three-digit DC figures allow, and the supply bench finds seed 0 at 1e-3 first and solves it
  again at the full tolerance from there.
- **Every tap at full scale at X1 (closed).** ``make crossings`` on commit 3e64e6e ran every
  deck at every locked corner and crossing except the tap deck, which failed at X1 (ss, 0.735 V,
  0 C) and at ss_hot. At X1 the two operating points with every tap at full scale, and at ss_hot
  the first one at +31, ended in NaN node voltages after every fallback. The error named
  ``xbias.vbn``, but that is only the first node of the deck's list: every node was NaN, and the
  bias cell was not the cause. Two things make such a solve fragile. The sources of a segment
  that is switched off, and the inner nodes of its gate's NAND, are held by leakage alone, which
  is femtoamperes at 0 C. And a fresh solve starts from nothing, whatever was solved before it.
  Whether it converged followed the code and the order of the matrix, not the circuit: the same
  deck with one more source in it converged at ss_hot where it had failed. A first repair read
  the saturation margin from power-up sweeps and shunted every node with 300 Mohm, and every
  solve converged in scratch runs at the four corners and X1 to X4. In the ``.ci/run`` of that
  deck (commit 3caf523, stopped once this was seen) the fresh solve of the supply step at ss_hot
  still failed on signoff's own netlist, so the taps, model and lane benches failed there. Now
  every DC figure of the deck is read at the end of a power-up sweep: the supply and the input
  common mode rise from 0 in steps of 2.5 %, each point starting from the last, and for the gm
  figures three more points step the input by -5, 0 and +5 mV at full supply. Only the
  full-scale curve and the two AC points solve afresh. On the 1 Gohm shunt the deck then
  converges at the four corners, at X1 to X4 and on the netlists of that run's taps, model and
  lane benches at ss_hot, in about 70 s a run, and in the sign-off run of commit 6cdae41 at
  every corner. Its figures agree with the fresh solves where those converged (gm at full scale
  within 0.04 %). The gm at code 0, a leakage figure, is the one figure that follows the path of
  the solve (0.0002 uS at tt after the sweep, 0.011 uS from a fresh solve).
- **Slicer trim bench on the new summing node (closed).** The bench's model of the summing-node
  trim, built from the trim bits, misses the front by up to 7 mV on the new node (3.7 mV at
  ss_cold), so more of the search's decisions must be checked on the front. In the sign-off run
  of commit 3e64e6e, three rounds of checks were not enough at tt (seed 19) and at ff_cold (seed
  14), and the bench stopped. It now allows six. The sign-off runs of commits d42d9ca and
  6cdae41 met the three slicer-offset rows at every corner (2.69, 2.32, 2.23 and 2.40 mV in the
  latter). Standalone, tt had stopped at seed 6, where the replica rested 23.8 uV from the front
  against the bench's 20 uV check. That run's header differed from signoff's: it had the
  corner's models and parameters but not the configuration's ``reltol=1e-4`` and seed, the
  likely cause. Standalone headers now carry both (``loctapline.spice``); the standalone run has
  not been made again on them. Under ``signoff sim`` at tt the bench reads 2.69 mV over 20
  seeds, with no trim failing.
- **Target levels on the re-sized taps.** A weight code is worth more on the new taps (the
  summing node's transresistance rose from 936 to 1426 ohm at ss_hot and from 1332 to 1672 ohm at
  ss_cold), so the rule of the earlier target levels was run again from reset at each corner on
  the new parameters, noise seeds 1 to 4. Cursor weight w2, largest weight and model eye (noise
  off) of seed 1, with the least eye of seeds 1 to 4:

  ======== ================= ================= ================= ================= =================
  corner   20                24                28                32                36
  ======== ================= ================= ================= ================= =================
  tt       13, 13, 80 (46)   15, 15, 60 (60)   18, 18, 109 (48)  19, 19, 115 (101)
  ss_hot   17, 17, 65 (50)   21, 21, 82 (56)   24, 24, 99 (86)   27, 27, 102 (102)
  ss_cold  10, 10, 69 (48)   11, 11, 84 (47)   12, 12, 51 (51)   14, 14, 108 (52)  16, 16, 114 (72)
  ff_cold  15, 15, 82 (67)   19, 19, 103 (69)  21, 21, 108 (99)  24, 24, 129 (117)
  ======== ================= ================= ================= ================= =================

  The rule gives 24 at tt, 20 at ss_hot, 36 at ss_cold and 20 at ff_cold. At ss_hot the least
  eye of the four seeds at DLEV 20 is 50.4 mVppd, just inside the rule. ss_cold needed 40 and 44
  as well to see the trend (w2 of 17 and 19). The trained weights were recorded again on these
  levels (``make trained-weights``).
- **Weight step under signal (open).** In DATA with tracking on, and at every LMS step of
  training, one weight moves by one code while the lane carries data. ``make weight-step`` runs
  ``benches/weight_step.sp``: the front end of the lane (termination, bias, delay line, taps,
  summing node and the three slicers held in reset as its load) behind the channel without its
  T line, with the lane's package and die decap, PRBS7 at 10 Gb/s from the lane's driver and the
  recorded weights of ``data/trained_weights.json``. Tap 2, the cursor, which trains to 15 to 17
  at the locked corners, steps 40 UI into the data and the run goes on for 80 UI more. Two steps
  are run: from 15 to 16, where the 16-unit segment turns on and the four lower ones turn off
  (the largest change one code makes), and from 16 to 17, where the unit segment turns on alone.
  Every stepped run is compared with runs held at either code for the whole run. The code bits
  move together in one 15 ps edge. Bias nodes are read against the die's rails. The slicer input
  is sampled at the latency and phase where the eye of the run held at the old code is tallest,
  once a UI (both data slicers).

  The figures below are from ``make weight-step`` on commit 89422dd (20 runs, 2346 CPU s,
  schematic), also kept in ``data/weight_step.json``. Step from 15 to 16:

  ==================================================== ======= ======= ======= =======
  figure                                               tt      ss_hot  ss_cold ff_cold
  ==================================================== ======= ======= ======= =======
  vbf before the step (mV)                             286.9   275.2   302.3   287.8
  vbf, largest change against the run held at 15 (mV)  -0.54   -0.47   -0.51   -0.60
  vbf, time outside 1 mV of the run held at 16 (ps)    0       0       0       0
  vbd, vpg, vcm and die supply, largest change (mV)    0.11    0.06    0.08    0.16
  bus common mode, largest change (mV)                 +31.3   +34.6   +29.4   +30.6
  bus common mode, time outside 1 mV (ns)              3.24    5.35    3.69    2.34
  16-unit tail gates, to 90 % of their rise (ps)       418     480     478     366
  8-unit tail gates, to 90 % of their fall (ps)        50      64      56      42
  worst sampled bit against the run held at 15 (mV)    +40.4   -29.4   -65.2   -38.2
  the same against the run held at 16 (mV)            +43.2   -31.2   -70.0   -40.8
  one code's worth, held at 16 less held at 15 (mV)    8.2     5.9     9.9     7.9
  slicer input, largest change at any instant (mV)     -57.7   -40.0   -85.6   -45.4
  eye height of the run held at 15 (mVppd)             77.4    56.0    101.1   70.4
  wrong decisions at zero threshold, of 79 bits        0       0       0       0
  ==================================================== ======= ======= ======= =======

  Step from 16 to 17:

  ==================================================== ======= ======= ======= =======
  figure                                               tt      ss_hot  ss_cold ff_cold
  ==================================================== ======= ======= ======= =======
  vbf, largest change (mV)                             -0.08   -0.07   -0.08   -0.09
  bus common mode, largest change (mV)                 -1.9    -2.1    -1.8    -1.8
  worst sampled bit against the run held at 16 (mV)    8.0     5.7     9.6     7.7
  the same against the run held at 17 (mV)             1.6     1.4     3.3     0.6
  one code's worth, held at 17 less held at 16 (mV)    8.1     5.8     9.7     7.8
  eye height of the run held at 16 (mVppd)             88.4    61.2    112.1   78.7
  wrong decisions at zero threshold, of 79 bits        0       0       0       0
  ==================================================== ======= ======= ======= =======

  The 2 pF on vbf does its job. The segment's tail gates take their charge from it and the dip
  stays under 0.61 mV at every corner, inside 1 mV from the start, and no other shared bias node
  or the die supply moves by more than 0.17 mV. The unit step is clean as well: the slicer input
  moves by one code's worth and the glitch on top of it is at most 3.3 mV.

  The step across the 16-unit segment is a real problem. Each segment's tail gates are switched
  to vbf through one slvt fin whatever the segment's size, and to vss through one lvt fin with the
  full supply on its gate. The 128 gate fins of the 16-unit segment therefore charge in 366 to
  480 ps, while the 8-unit segment's gates fall in 42 to 64 ps (the smaller segments were not
  probed), so for about three UI tap 2 carries little of its current. The cursor drops out of the slicer input for those bits, and the worst
  sampled bit moves by 29.4 mV at ss_hot, about half of that run's 56.0 mVppd eye, and by 65.2 mV
  at ss_cold (64 % of its eye). The bus common mode rises by about 30 mV at the same time. No
  decision was wrong in these noiseless runs, because the bits hit had margin to spare, but a bit
  near the eye's inner edge would not. The lane runs the cursor at 15 at tt and ss_cold, and
  ``data/trained_weights.json`` holds 16 at tt and 15 at ss_cold, so tracking in DATA can cross
  this boundary while the link runs. The bench ran one step instant, the switch-on direction and codes
  applied together from the bench. The step from 16 to 15, a sweep of the step's phase against
  the data and a logic-driven code update were not run. We propose a gate switch sized with its
  segment. That is a change to the tap cell, and it is neither built nor tried.

  .. image:: img/weight_step.png

  The plot is drawn by ``python3 -m loctapline.plots.weight_step`` from the ss_hot runs of the
  same command. Its slicer traces are read against the run held at the new code, so before the
  step they sit one code's worth from zero.

Calibration in DATA's state
---------------------------

The logic now freezes LMS at the rounded mean of its last blocks, sets the target level from the
trained cursor and runs a third adapt-and-retrim pass (``doc/training.rst``). The figures below
are from standalone runs of the model bench and the logic bench on the recorded parameters.

- **Level chosen by the logic.** From DLEV's reset value of 20, seed 1 sets DLEV_USED to 25 at
  tt, 18 at ss_hot, 33 at ss_cold and 22 at ff_cold, with w2 at 15 to 17 everywhere. The least
  frozen eye over noise seeds 1 to 8 is 62.2 mVppd at tt, 56.9 at ss_hot, 92.4 at ss_cold and
  65.7 at ff_cold, with spreads of 34.0, 8.1, 21.6 and 22.6 mVppd. DATA is entered at word
  24,480 to 24,580, and every seed settles at 39.2 to 39.3 us.
- **Negative weight shift.** The shift cases put a summing-node offset in proportion to
  the weights on the model, the same size a code on every tap with the sign of its trained
  weight. +43.4 mV at the trained codes reached DATA at every corner with the largest weight at
  16 to 18 codes. -26.1 mV lost the cursor at ss_hot (cause 6 at the end of ADAPT2), reached
  DATA at tt and ff_cold with w2 at 31 and 27, and passed only at ss_cold (21 codes). Cause:
  the shift grows with the weights, so an ADAPT that runs to its end trains every weight to
  about 1 / (1 + s) of its shift-free value, where s is the shift at the trained codes over the
  cursor target, and each adapt-and-retrim pass multiplies the error by s / (1 + s). That
  factor passes -1 at s = -0.5, and at ss_hot s is about -0.64, so more passes only made it
  worse. Fix: tracks inside each ADAPT (``doc/training.rst``). A first plan nulled the summing
  node fully every 1,024 LMS words. Its review ran it on the model and found a swing from track
  to track (strim 39, 44, 36, 43, 38 in ADAPT2, w2 between 13 and 29), because LMS reaches its
  end point within a pass. Each track now moves strim half the change found. The logic bench
  with tracks trains shift_low to -6, 5, 15, 1, -12 and shift_high to -7, 5, 17, 1, -13 against
  -6, 5, 17, 1, -13 without a shift, and DATA comes 810 words later than before (40.5 to
  40.6 us). Two more runs of the model's loop at ss_hot on the same codes place the edge: -31 mV
  (s about -0.76) reaches DATA at -5, 4, 14, 1, -11, and -36 mV loses the cursor (cause 6), as
  the half move's bound of s = -0.75 predicts. The worst shift of the mismatch run is -26.1 mV.

Mute switch
-----------

The trims used to run with DCELL1's gm0 turned off and tap 0 at zero, a state that DATA never
runs in. The termination now carries a transmission gate across ``outp`` and ``outn`` and a
three-inverter buffer from a ``mute`` port. While ``mute`` is high the gate shorts the
differential input of DCELL1 and tap 0, and their common mode stays at ``vcm`` through the
shunt arms. DCELL1's gm0 runs in every state (its ``mute`` pin is tied low), so the trims see
the offsets of gm0 and of tap 0 at its code.

We sized the gate for the leak of a live input, which is about ``R_on / (R_on + Z)`` with ``Z``
the L-pad's differential output impedance on the 100 ohm line, 37.5 ohm times rscale. The
binding case is X3 (slow devices, 0.665 V, 100 C, rscale 0.85), where ``Z`` is 32 ohm, and
3 % needs about 1 ohm. On-resistance of one fin at ``vcm`` (operating point, 1 mV across the
device, kohm):

=========  ======  ======  =======  =======
device     tt      ss_hot  ss_cold  ff_cold
=========  ======  ======  =======  =======
nmos_slvt  35.6    44.1    77.9     23.9
pmos_slvt  8.8     13.3    11.1     6.4
=========  ======  ======  =======  =======

The n device has under 0.1 V of overdrive at ``vcm`` and a fin of it costs the same capacitance
as a fin of the p device, so we made the n half a third of the p half: 360 x 12 fins against
1100 x 12, about 0.92 ohm at ss_hot and X3. The n half carries 4 to 9 % of the conductance and
holds the short while ``vcm`` is still low at power-up. In a scratch deck on the bare L-pad,
equal halves of 850 x 12 fins leaked 2.98 % at X3 with 16 % more fins, where these halves leak
2.73 %. The buffer's last stage (24 fins) drives the p half's gate, about 0.3 pF.

The term bench (``benches/term.sp``, ``loctapline/benches/term.py``) runs the cell beside a bare
copy of its L-pad, each loaded by DCELL1, DCELL2 and tap 0 as in ``front.sp``. The leak is taken
at 2.5 GHz from the 100 ohm line, the return loss against 100 ohm with the switch off, the added
loss at 5 GHz against the bare L-pad, and the closing time on 100 mV of DC input as the time
from the rise of ``mute`` until the output stays within 1 % of its open level of where it
settles. The fringe case puts 16 aF a fin on every source and drain of the switch.

======== ====== ========== ========== ========== ========== ======== ========== ========== ======== ======= =======
corner   leak   RL 2.5GHz  RL 5GHz    bare 2.5   bare 5     loss 5   fringe 2.5 fringe 5   fringe   off     closing
         %      dB         dB         dB         dB         dB       dB         dB         loss dB  uS      ns
======== ====== ========== ========== ========== ========== ======== ========== ========== ======== ======= =======
tt       1.63   -21.8      -15.9      -24.5      -18.5      0.12     -19.4      -13.7      0.47     0.21    0.43
ss_hot   2.15   -18.8      -14.4      -20.1      -16.2      0.14     -17.3      -12.6      0.61     12.6    0.61
ss_cold  1.90   -18.8      -14.4      -20.1      -16.2      0.14     -17.3      -12.6      0.61     0.053   0.54
ff_cold  1.36   -19.3      -15.8      -20.5      -17.9      0.10     -18.1      -13.9      0.34     0.064   0.33
======== ====== ========== ========== ========== ========== ======== ========== ========== ======== ======= =======

At X3 (``make crossings``' term deck, run alone) the leak is 2.74 %, the return loss at 5 GHz
-16.0 dB, the added loss 0.09 dB and the closing time 0.64 ns. The row ``mute_leak`` holds the
leak at 3 % at the locked corners. No row holds the return loss. Against the bare L-pad the
switch's devices cost 1.8 to 2.6 dB of return loss at 5 GHz and 0.10 to 0.14 dB of loss, and
with the layout's fringe 3.6 to 4.9 dB and 0.34 to 0.61 dB, so the layout of the switch decides
the match. The off conductance is largest at ss_hot, where the p half leaks below threshold,
and is still 0.05 % of the output's conductance.

- **One point from ac lin 2.** The first deck asked for ``ac lin 2 2.5g 5g`` and read only
  2.5 GHz, because ngspice returns one point for a count of 2. The deck takes ``ac lin 3`` and
  reads the first and last points, and the script checks the frequencies it reads.
- **Stand-in switch open in AC.** The behavioural term first took an ngspice ``sw`` element
  for the switch. It closed in the operating point but stayed open in the AC analysis, so the
  stand-in lane's muted state would have carried the whole input. The stand-in now draws
  ``1.25 (v(outp) - v(outn))`` through a logistic function of ``mute``, 0.8 ohm when closed, which
  a small-signal analysis linearises.
- **Mismatch seeds draw afresh.** A mismatch deck gives its offsets in the order in which it
  walks the hierarchy, and ``xterm`` comes first. Its eight new transistors shift every later
  draw, so seed N now holds another realisation than before, and seed-by-seed figures of earlier
  runs are not comparable, although they come from the same spread. At tt, seed 2 of the supply
  bench now has a 33.6 mV step of its summing-node trim between codes 31 and 32, so its null
  stops at 32 with 24.3 mV left for the slicer trims (``psrr.residual_offset_mv``).
- **Model eye over noise seeds with the leak.** The model bench at tt reads a worst frozen eye
  of 44.6 mVppd over seeds 1 to 8 (spread 55.0 mV) with the leak in the model, where the parent
  commit read 63.0 mVppd (spread 38.1 mV). On the recorded tt parameters the eight seeds give a
  worst eye of 59.1 mVppd with the leak and 46.6 mVppd with ``mute_leak`` set to zero, and the
  seeds move either way between the two. At fixed codes the switch moves the eye by under
  0.01 mV: -7 4 15 1 -11 gives 44.63 mVppd on the tt parameters with and without the switch,
  and -6 4 15 1 -11 gives 62.97 and 62.98 mVppd. The spread therefore follows where the
  sign-sign dither freezes (``lms_frozen_mean``), one code of w0 moving the eye by 18 mV, and the
  leak only reshuffles the seeds. The transistor lane at tt runs on the worst seed's codes
  (-7 4 15 1 -11) with no PRBS7 error in 160 bits and a 46.4 mVppd eye.

Model bench and the planted trim fault
--------------------------------------

- **A fault caught as an error is not caught.** In the sign-off run of commit 3246045 the
  reversed summing-node trim (``tests/faults/sumnode_trim_reversed.patch``) sent every noise seed
  to FAIL, and the model bench stopped with an ``Error:`` line because a seed outside DATA was
  treated as a run that could not be judged. The settle row then had no value at any corner,
  and the fault check does not count a run with no value as a catch. A seed that trains to its
  end and stops outside DATA is a measurement of the design, so the bench now reads it as not
  settled, counts it in ``failed_seeds`` and takes it as the worst seed. Only a run that stops
  or leaves no eye fails the bench.

Slow-corner eye and the cursor target
-------------------------------------

- **Eye on one code of w1 (fixed).** The model bench took the worst of noise seeds 1 to 8, and
  in the sign-off run all eight froze w1 at 5 at ss_hot. Trained over seeds 1 to 24
  (``signoff sim model`` at ss_hot, commit 18d457f), seed 20 froze at (-6, 4, 15, 1, -12) and
  read 43.83 mVppd against 50, with 0.181 UI of timing margin against 0.2. With the other codes
  held, w1 at 4 to 8 gives 43.8, 58.1, 64.0, 68.6 and 72.6 mVppd on the model. The cause is the
  cursor target of 16 codes, at which one code of an odd tap is about a quarter of the
  slow-corner eye. The odd taps settle where the proportional leakage pins the direction that
  their regressors leave free, so the seed's dither decides the code, and the transistor lane
  read 55.0 mVppd at w1 = 5 and 43.8 at w1 = 4.

  - Attempt 1, less leakage on the odd taps. With 1/2, 1/4 and 1/8 of LEAK on w1 and w3
    (scratch RTL, model at ss_hot on main's parameters, seeds 1 to 8) w1 rose to 6 to 12, but
    w0 fell with it along the free direction, and the worst eye read 47.0, 57.0 and 56.6 mVppd.
    One code of w1 below the worst seed still cost about 14 mV, so this was dropped.
  - Attempt 2, a larger cursor target on the same parameters. 20 codes gave 60.9 mVppd over
    seeds 1 to 8, 21 gave 74.7 and 22 gave 67.6 over seeds 1 to 24, and 24 gave 84.9 over seeds
    1 to 8. At 24 the logic bench's shift cases trained to 25 and 26 codes, past the 23 codes
    that every weight must stay inside (design review G10). At 21 the logic bench passes with
    22 codes at most.

  The logic now sets the level so that the cursor lands on 21 codes. A code of w1 still moves
  the eye by about 14 mV, but the eye is about 30 % larger. With the load trim of the summing
  node (Supply rejection, attempt 3), ``signoff sim model`` reads 76.33 mVppd at ss_hot (seed
  10 at -8, 6, 21, 1, -16, where w1 a code low gives 62.0 and two codes low 47.7) and
  115.35 mVppd at ss_cold over seeds 1 to 24, with 0.374 and 0.481 UI of timing margin. The
  transistor lane at ss_hot on seed 10's codes reads 69.29 mVppd with no PRBS error, and at
  ss_cold on seed 15's codes (-8, 4, 19, 2, -12) 108.58 mVppd. With doubled wire loads, where
  the model is measured again and seed 6 is the worst at both corners, it reads 59.65 and
  90.22 mVppd. The weights' magnitudes at ss_hot add up to 52 codes against 39
  before, and the taps' current grows with them. The whole-logic test's listed miss (the level
  raised by more than five codes from DLEV 20) now passes and is no longer listed.

  The review of this plan ran the model at ss_hot with sum_rt_ohm 0.5 % either side of main's.
  The worst eye over 24 seeds read 64.6 and 65.7 mVppd, and w1 a code low at the worst seed
  51.5 mVppd. At +0.5 % the two worst seeds froze w3 at 1, so the weak code moves between the
  odd taps, and 21 is the best of the targets tried rather than the top of a smooth curve.
  Target 20 on this change's parameters read 63.5 mVppd at ss_hot (49.2 with w1 a code low),
  and one ss_cold seed settled only at 64 us, so it was not taken.

- **Level product missed ck625 (fixed).** With a target of 16 the level's numerator
  DLEV x 16 x count was a shift of DLEV x count, but 21 made it a real product. In the
  ``.ci/run`` of commit bafa605 the routed logic missed setup at the slow corner by 283 ps on the
  path from the DLEV register through that multiplier and the cursor total's adder into
  ``level_dividend``. DLEV x 21 is now a register of its own and its product with count another,
  so the path into ``level_dividend`` keeps one adder. DLEV is written long before a freeze and
  count holds from the clock before a freeze starts, so the level is the same number, which the
  freeze tests and the logic bench's frozen_mean case confirm.
- **Supply rejection at the trained codes' spread (open).** The larger weights carry more of the
  delay line's ripple to the slicer input, and the load trim keeps Nap and Nan equal only
  against its own current, not against offsets from the taps and delay line. The mismatch run
  holds the taps at seed 1's codes (``data/trained_weights.json``) and reads 20.90 dB at ss_cold
  and 21.96 dB at ss_hot. With the taps at the largest codes that training reaches over seeds 1
  to 24, (-8, 5, 20, 3, -13) at ss_cold and (-8, 7, 22, 2, -18) at ss_hot, the same bench reads
  19.85 and 20.11 dB (``signoff sim psrr`` on a copy with those codes). The review found 20.12 dB
  at ss_cold at seed 1's codes on main's parameters. Mismatch seed 16 sets every figure, and
  its delay-line path reads 21.0 dB at ss_cold. The repair lies in the delay line's common-mode to differential
  conversion (``dcell_output_cmfb`` and ``sumnode_common_mode`` in pending).
