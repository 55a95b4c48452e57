Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand calculation and behavioural Python, and each fault below
comes with its failing case. A second reading of the plan added cases C1 to C4. The table
keeps the result: the failing case, its severity, the fix, and the test or run that covers
it. Where the covering run belongs to a later release, the row says so, and the part stands
in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The bench clock phase ignored the clock path (ckbuf and StrongARM put the sampling
       instant 30 to 55 ps late over corners) and the T line's 3.3 ns.
     - serious
     - The lane bench measures the clock-path delay on a ckbuf + StrongARM bench at the
       same corner and sets the bench clock to the fitted eye centre less that delay, with
       the T line's delay added.
     - ``lane`` bench (``clock_path_ps``, ``cursor_delay_ps``), ``lane_prbs_errors`` at
       every corner. The measured path is 15 to 22 ps over the corners, shorter than the
       plan's estimate. The model's own clock path comes with the model.
   * - R2
     - The delay line could not carry +-250 mV at the pads; eyes fell from 128 to 72 mVppd
       or closed at ss_cold.
     - serious
     - 100 ohm L-pad halving the swing to 300 mVppd, tails at twice the peak signal current,
       taps of 2 mS full scale.
     - ``delay_cell`` bench (``compression_pct``); ``model_agreement`` when the model is built.
   * - R3
     - Sign-sign LMS gives three conditions for five weights, so two directions drift.
     - serious
     - Tap leakage in the LMS (logic, release 0.2). Release 0.1 takes its weights from a
       least-squares fit to the transistor pulse responses.
     - Logic bench (pending).
   * - R4
     - ADAPT started from the wrong cursor tap.
     - serious
     - ADAPT starts with +16 on tap 2.
     - Logic bench (pending).
   * - R5
     - The operating point charged 100 nF coupling capacitors to the first bit's level, and a
       14 kohm VCM divider did not settle.
     - serious
     - Driver at 0 V differential through the operating point and the first 4 UI, 1 nF
       coupling capacitors, VCM of 0.5 kohm Thevenin.
     - ``lane`` bench at tt; the settle run of the model (pending).
   * - R6
     - Trims at zero weight saw the summing node and taps on top of the slicer, and the
       trained weights added the delay line's offset.
     - serious
     - +-75 mV trim at the summing node, trims with the input muted, RETRIM after ADAPT.
     - ``slicer_offset`` rows over the mismatch run (pending).
   * - R7
     - A 167-bit run compared only 107 to 122 bits.
     - moderate
     - Lane runs of 210 UI; the first compared word is found by correlation and the bench
       prints the bits compared (160 at every corner).
     - ``lane_prbs_bits`` at every corner.
   * - R8
     - DCELL4 lacked a next-stage load, so its delay was 46.8 ps.
     - moderate
     - Dummy input stage ``dload`` behind DCELL4; the delay-cell bench loads its cell with a
       real next stage.
     - ``delay_cell`` bench, ``delay_value`` at every corner.
   * - R9
     - Ripple depends on conductances that dcode moves unlike gm.
     - moderate
     - gcode trims gm3 by +-20 %, picked with dcode by the code sweep and recorded.
     - ``delay_ripple`` at every corner at the recorded codes.
   * - R10
     - The trim FAIL rule rejected slicers whose residual met the limit.
     - moderate
     - Ranges sized from the mismatch run; the end-code FAIL stays for a calibration that
       truly cannot succeed.
     - Logic bench case and ``slicer_offset`` rows (pending).
   * - C1
     - With updates only where d[n] = +1, tap 1's sign sum is (S0 + S2) / 2, which is zero at
       balance, so one-code leakage drives w1 (and w3) to zero and the filter becomes three
       taps at T spacing.
     - serious
     - The logic's leakage is made proportional to each weight, and update sums carry across
       blocks. Its bench must show w1 and w3 training to non-zero values. Each tap's polarity
       is checked on transistors now: the lane bench fails when a tap's pulse response at
       code +31 peaks with the wrong sign.
     - Lane bench (``tap_polarity_errors``); logic bench (pending).
   * - C2
     - TRIM_SUM nulls the summing node against SA_EVEN alone, which moves SA_ODD's and
       SA_ERROR's offsets by SA_EVEN's, out of their +-40 mV range.
     - serious
     - TRIM_SUM finds the null code of all three slicers and takes the midpoint of the
       extremes; the slicer ranges are sized for the remaining difference plus the RETRIM
       shift.
     - Logic bench and mismatch bench on summing node and slicers together (pending).
   * - C3
     - RETRIM removes an offset that LMS had trained the gain around, and the eye loses up to
       40 mVppd.
     - serious
     - A second, shorter ADAPT and a final RETRIM before DATA. LMS is held in DATA.
     - Logic bench and settle run of the model (pending).
   * - C4
     - Nothing checks timing between the transistor deserialiser and the routed logic, and
       the ck625 offset is unchecked.
     - serious
     - The deserialiser launches words and ck625 on the falling edge of ``ck1g25``, so the
       logic captures on the rising edge with half a cycle of margin. The flow gets minimum
       and maximum input delays and the ck625 offset measured on the deserialiser at each
       corner.
     - ``deser`` bench (``benches/deser.sp``) at every corner: words change 2 to 14 ps after
       the falling edge and hold 381 ps or more before the capturing edge. The flow's
       constraints come with the flow (pending).

Review of release 0.1
---------------------

The first transistor lane was read as netlists and waveforms and its eye measured again from
the raw waveform. Four faults were found, each repaired in release 0.2.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - dcode moved every delay-cell current, but Gm followed 1/rscale, so the delay followed
       R x C: 55.0 ps at ss_hot and 55.9 ps at ss_cold at the top code, 42.3 ps at ff_cold at
       the bottom.
     - serious
     - dcode switches capacitor banks on C2 and C3, which set the delay at a fixed current
       (plan reviewed as D1 to D9 below). The recorded code sits two steps or more from
       either end at every locked and crossed corner.
     - ``delay_value`` and ``delay_ripple`` at every corner; code sweep
       (``data/delay_codes.json``); crossed corners in the design notes.
   * - F2
     - At ss_hot the loads and tails left saturation: -3.9 dB a cell at DC, ripple 6.6 ps.
     - serious
     - Half current density in pairs and tails, lvt loads, nodes 1 and 2 held 8 % below vcm,
       a V/R bias reference in place of constant-gm, gcode acting on the gm3 degeneration.
     - ``delay_cell`` bench at every corner (``dc_gain_db`` within 1 dB of tt).
   * - F3
     - The offline fit put at least one weight at a range end at every corner.
     - moderate
     - The weights now come from the logic's LMS, whose cursor follows the error slicer's
       target dLev. A single dLev of 20 (about 46 mV at tt) kept every trained weight at 22 or
       below, and at 40 ss_hot and ff_cold reached +-31, but at 20 the ss_cold eye was 37.8
       mVppd against its 50. dLev is now recorded for each corner (24 at tt, 28 at ss_cold,
       20 at ss_hot and ff_cold), which brings the cursor weight to 15 codes or more, and the
       ss_cold eye is 102.0 mVppd in the sign-off run.
     - ``lane`` bench prints every tap code at every corner; ``model`` bench.
   * - F4
     - Every leaf schematic was written by a Python schematic writer.
     - moderate
     - The writer is removed and each ``.sch`` is its own source.
     - Reading ``cells/``.

Delay-cell plan of release 0.2
------------------------------

The repair of F1 and F2 changes the cell's topology, so its plan was read before it was built by
a reviewer who had no part in it and had only the specification and the plan. The reviewer rebuilt
the planned cell on scratch netlists (47.34 ps and 1.71 ps of ripple at tt, against the plan's
47.3 and 1.6) and worked the locked and crossed corners through it. Corners X1 to X4 are slow
transistors cold at 0.735 V, fast transistors hot at 0.665 V, slow transistors hot with fast
passives, and fast transistors cold with slow passives.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The bank of 2.0 fF a step reached only 49.16 ps at ff_cold and 49.57 ps at X2 at code
       31, because about 50 fF of fixed capacitance sits on the ladder (slope 0.0089 per fF,
       not 0.0115).
     - serious
     - A wider bank from a lower fixed capacitance, set from measured sweeps. The reviewer's
       2.6 fF a step left ss_hot at code 0 once the tails grew for D5, so the bank was built
       at 3.9 fF a code (1.19 fF on C2, 2.71 fF on C3) over fixed capacitors of 2.0 and
       4.0 fF. Recorded codes: tt 13, ss_hot 7, ss_cold 9, ff_cold 20; crossed corners 9 to
       17.
     - Code sweep at every locked corner; crossed-corner table.
   * - D2
     - With the V/R reference ss_hot moved to code 1 to 3 and ff_cold stayed at 31.
     - serious
     - Covered by the wider bank of D1, checked with the bias that is built.
     - As D1.
   * - D3
     - The output load grew to 900 fins with its CMFB diode left at 28 fins, so the output sat
       39 mV above vcm at ss_hot and 50 mV at X3 (load margin -0.022 V at X3).
     - serious
     - The output CMFB diode scales with the load: 42 fins beside an output load that grew
       to 1440 fins with its current.
     - ``delay_cell`` bench at ss_hot.
   * - D4
     - gcode picked for least ripple took gcode 6 at X3, 1.49 dB below tt.
     - moderate
     - The sweep takes the least ripple only among gcodes within 1 dB of tt's gain.
     - Code sweep.
   * - D5
     - The tail rule failed at ss_cold: every stage's tail carried 1.57 to 1.97 times its peak
       signal current at 300 mVppd.
     - serious
     - Tails raised at the same Gm, with more degeneration and fins scaled with the current.
       The worst stage is gm2b at 2.15 times its peak current at ss_cold.
     - ``delay_cell`` bench at ss_cold (compression).
   * - D6
     - Lowering gcode's tail current to meet the gain rule dropped gm3s and gm3l below the
       tail rule (1.67 and 1.87 at X3).
     - serious
     - gcode switches conductance across the gm3 degeneration at a fixed tail current, and
       moves with dcode into ``dcell``.
     - ``delay_cell`` bench at ss_hot.
   * - D7
     - On the constant-gm reference X3 stayed 1.11 dB below tt even at gcode 0.
     - moderate
     - The V/R reference is built: 0.25 VDD / (7.0 kohm x rscale), within 3 % of that at all
       eight corners, its amplifier driving an NMOS at its mirror's density. From 0 V it
       settles within 1 % in 16 to 22 ns at every corner.
     - ``delay_cell`` bench at every corner.
   * - D8
     - The expected-code table was miscomputed (ff_cold at 28, not 27; tt at 15 to 16).
     - minor
     - Codes and the reset value come from the measured sweep.
     - ``data/delay_codes.json``.
   * - D9
     - The wider output load adds 4.3 fF a side, not 2 fF.
     - minor
     - Taken into the fixed C3.
     - Code sweep.

Supply-rejection plan of release 0.3
------------------------------------

The first supply-rejection run missed 20 dB at every corner. The plan to decouple the bias
nodes was read before it was built by a reviewer who had no part in it, with the specification,
the plan and the bench. The reviewer reran tt seed 3 with its control section and with every
planned capacitor. Attempt 2 took the paths below into account, and the row stays open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The bench holds the summing-node trim at code 32. The figure scales with the offset at
       the slicer input, and in the lane TRIM_SUM leaves the slicer input at minus SA_EVEN's
       offset plus the delay line's offset through the weights, so a seed can read better on
       the bench than in the lane.
     - serious
     - The bench trims each seed as the null that opens RETRIM does, with the trained
       weights held, and the row reads that state. Code 32 is printed beside it rather than
       held as the row, because the lane never runs there. A trimmed trial had raised tt seed
       3 from 16.5 to 22.1 dB and ff_cold seed 3 to 15.5 dB.
     - ``psrr`` bench (``untrimmed_rejection_db`` beside the row), ``tests/test_psrr.py``.
   * - P2
     - At tt seed 3 the delay-line and summing-node paths cancel (16.8 and 15.5 dB alone, 32.5
       dB together), so a total can pass by cancellation.
     - serious
     - Each path is judged alone, and the bench prints every path at the worst seed.
       Attempt 2 was chosen on paths, not totals.
     - ``psrr`` bench, paths at the worst seed.
   * - P3
     - With every planned capacitor the summing node's own supply path still reads 21.0 dB at
       tt seed 3.
     - serious
     - Confirmed: 16 to 18 dB at the worst seeds. It comes from the output conductance of the
       summing node's supply devices and is the next attempt.
     - ``supply_rejection`` (pending).
   * - P4
     - The CMFB-output capacitors were thought unnecessary because the loads' gate
       capacitance ties vcmfbout to vdd.
     - moderate
     - At ff_cold vcmfbout follows vdd by only 0.955, which moves the line common mode through
       2880 fins of load. 4 pF from vcmfbout to vdd is built. vcmfbn1 and vcmfbn2 are left bare.
     - Line path 22 to 42 dB at the worst seeds.
   * - P5
     - More capacitance on the CMFB nodes and supply_gate can cost phase margin.
     - moderate
     - Loop gain by double injection at every locked corner: 80 degrees or more on every loop
       as built. 1 pF on vcmfbn2 gave 57 degrees at ss_cold and was dropped.
     - Recorded in the design notes.
   * - P6
     - The bench never ripples vss, so decoupling to vss looks perfect.
     - moderate
     - Open. vbf, vbd and trim_bias are NMOS gate biases and go to vss. A vss-ripple case is
       not built yet.
     - Pending with the row.
   * - P7
     - Only 2.5 GHz is checked; tt seed 3 reads 15.3 dB near 5 GHz.
     - moderate
     - Open. A sweep report is to come with the row's next attempt.
     - Pending with the row.
   * - P8
     - Common-mode ripple at the slicer input (1.70 V/V before, 0.36 V/V with the capacitors)
       moves the slicer's threshold through its common-mode dependence.
     - moderate
     - Open. To be counted in the supply-noise budget with the slicer's measured sensitivity.
     - Pending with the row.
   * - P9
     - One seed at one corner cannot size the plan.
     - moderate
     - Every candidate ran the 20-seed bench at all four corners.
     - Design notes, attempt 2.
   * - P10
     - RC supply filters (attempt 3 of the plan) cost 30 to 48 mV of headroom at ss and carry
       the taps' current through the summing node's supply.
     - moderate
     - Not taken. The next attempt is in the summing node's supply devices instead.
     - Operating points at ss_hot and ss_cold with that change.
   * - P11
     - Bias start-up with larger capacitance was tested only with a fast ramp.
     - minor
     - The bias cell with the capacitors and a lumped gate load settles within 1 % in 0.17 us
       from a 10 ns ramp and within the ramp for 10 us, at tt and ss_cold.
     - Design notes, attempt 2.
   * - P12
     - The settle run's supply step and the model's DC supply sensitivities.
     - minor
     - Capacitors leave every DC figure alone, so the recorded parameters stand.
     - ``settle`` row.
   * - P13
     - Kit rules and area of the new capacitors.
     - minor
     - Ideal capacitors scaled by cscale, named apart from the wire loads, 19 pF in the lane
       (16 pF of it the four delay cells' 4 pF).
     - ``lane.unscaled_passives`` = 0.
   * - P14
     - The slow-corner eye rested on the frozen w1 code. Cursor target 21 leaves supply
       rejection 19.85 dB at ss_cold at the largest trained codes.
     - serious
     - Target 21 and load trim merged; code spread open.
     - ``supply_rejection_code_spread`` in pending.

Review of release 0.2 and the first half of release 0.3
-------------------------------------------------------

The lane was read again as netlists, waveforms and logic after the first half of release 0.3,
with junctions added in scratch copies, the trim front taken unmuted and the logic run over
noise seeds. Fifteen faults came out of it, G1 to G15. Those below are repaired in this part.
G12 to G14 concern the taps, the summing node and supply rejection, and G4 to G8, G10 and G15
the calibration; each has its own section below. Of G5, the summing-node null in RETRIM was
built with this part, because the re-sized line's shift made the offset row miss (review S1 to
S10 below). Every
row named in the last column below was met at every locked corner in the sign-off run of
commit b5aad49 (``.ci/run`` in a clean clone). G11 (CI's CPU time) is
taken with release 1.0.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - No instance gave junction areas, so every junction was zero. With the DRM geometry the
       release 0.2 delay cell read 72.6 ps and 11.4 ps of ripple at tt, and no dcode reached
       the window.
     - serious
     - The ``nfet`` and ``pfet`` symbols write asej, adej, psej and pdej from fins, fingers
       and stack position; every device wider than 12 fins is drawn in fingers; the delay cell
       is re-sized for its own parasitics (plan and review below).
     - ``lane.devices_without_junctions`` = 0 (row ``devices_without_junctions``);
       ``delay_value`` and ``delay_ripple`` at every corner in the ``delay_cell`` bench.
   * - G2
     - 17 devices in ``bias`` and ``dcell`` were drawn at l = 80 nm, which the kit's DRM does
       not allow.
     - serious
     - Every such device is a stack of four 20 nm gates with a wire load on each stack node;
       the bias has a start-up resistor and a ``.nodeset`` for its references.
     - ``lane.illegal_gates`` = 0 (row ``illegal_gates``).
   * - G3
     - The delay cell's loads ran at 0.6 uA a fin, so a layout's 16 aF a fin of contact fringe
       was more than each ladder capacitor.
     - serious
     - Node 1 takes resistor terminations and no PMOS load, nodes 1 and 2 are scaled in
       impedance, and dcode trims all three nodes. The delay-cell bench repeats the code sweep
       with 16 aF a fin on every source and drain of ``dcell`` and ``dload``.
     - ``delay_cell.fringe_code`` 2 to 29, ``fringe_delay_ps`` and ``fringe_ripple_ps`` (rows
       ``fringe_code``, ``fringe_delay``, ``fringe_ripple``) at every corner.
   * - G9
     - The eye width was the widest run of phases where any threshold separates ones and
       zeros, 0.05 to 0.07 UI wider at ss_hot than at zero threshold.
     - moderate
     - Width at zero threshold in the lane and the model, with a test on an offset sine.
     - ``eye_width`` at the slow corners; ``tests/test_eye.py``.

Delay-cell plan of release 0.3
------------------------------

The re-sizing for G1 and G3 changes the cell's topology, so its plan was read before it was
built by a reviewer who had no part in it and had only the specification and the plan. The
reviewer simulated the planned pairs and loads on the kit at five corners (ff at 100 C
included) and recomputed the ladder, its ripple and the budgets by hand and in Python. The
figures in the last column are those of the sign-off run of commit b5aad49.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D'1
     - The gyrator was sized 9 to 13 % above the ladder's 1.00 mS. With gcode at nominal the
       ideal ladder alone had 3.4 ps of ripple, and with the plan's own capacitor skew 5.9 ps.
     - serious
     - Every gyrator stage set from its simulated Gm at the operating point, 1.00 to 1.01 mS
       at the ladder's level.
     - ``delay_ripple``: 1.0 to 2.2 ps at the locked corners.
   * - D'2
     - Resistor terminations did not track the gyrator over R and process, and the node 1
       loads moved 0.22 to 0.68 mS over corners, so one gcode could not hold R_S to R_L (ripple
       6 to 9.6 ps at resistors +15 %).
     - serious
     - Node 1's PMOS load is removed and its current flows through the termination resistors,
       so both terminations are kit resistors and every Gm follows 1/R through its
       degeneration and the V/R tails. gcode trims both terminations together.
     - ``delay_ripple`` and ``fringe_ripple`` at the locked corners, which carry the +-15 %
       resistor spread.
   * - D'3
     - Three gcode bits over 0.80 to 1.20 had no step at 1.00 (1.24 ps of ideal ripple).
     - moderate
     - 5 % steps from 0.80 to 1.15 with nominal on code 4; tt picks code 4. The register stays
       3 bits wide.
     - Code sweep at tt.
   * - D'4
     - The headroom table took the output swing equal to the input's, but the cell had a gain
       of 1.25, so swings grew along the line and the gm2 tails kept 3 mV.
     - serious
     - gm0 sized for unity DC gain at tt (-0.05 dB; -0.95 dB at ss_hot). Headroom taken at
       the operating point: 42 mV or more on every tail and pair at ss_hot. The node 2 load
       keeps only 4 mV at ss_hot and is open with the headroom work of the next part.
     - ``delay_cell`` compression 3.2 to 4.8 %; design notes.
   * - D'5
     - The compression remedy aimed at gm0, but the output load losing current at low Vds was
       the likely source (about 12.7 % at X2).
     - moderate
     - The output termination carries half of gm2a's current, so the output load runs at
       0.4 uA a fin. X2 compresses 4.5 to 4.8 %.
     - ``delay_cell`` compression at every locked corner; X2 in the design notes.
   * - D'6
     - The budget counted only the drain side of the fringe and not the +-10 % capacitor
       spread, which left ss_hot with fringe below code 2.
     - moderate
     - Banks of 4 % a code on all three nodes, fixed capacitors centred between the bare and
       fringed netlists, and the code range checked by sweeping both at every locked corner.
       The gate-side plate is not in the bench and is estimated at one code at ss_hot.
     - ``fringe_code`` (3 at ss_hot).
   * - D'7
     - Pair and tail currents disagreed by a few percent.
     - minor
     - One current per pair, taken from its tail, and the loads sized from it.
     - Reading ``cells/dcell.sch``.

Summing-node null in RETRIM
---------------------------

The trained weights carry the delay line's offsets to the slicer input, and on the re-sized
line that shift reached -26.1 to +43.4 mV over 20 seeds at the locked corners, which RETRIM put
on the data slicers alone (G5). The plan to return the slicers to code 21 and null the summing
node again at the start of RETRIM and RETRIM2 changes the sequence, so it was read before it was
built by two reviewers who had no part in it, each with only the specification and the plan.
They worked the ranges, word counts and seed statistics by hand and in Python, and ran no
circuit or logic. Their findings overlap and are merged below (S1 to S10). The sign-off run of
commit b5aad49 met ``slicer_offset`` at every locked corner (2.16 to 2.83 mV, no trim failing)
and passed the logic cases named below in its ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The plan checked the shift alone against the summing node's range. With zero-weight
       nulls of 17, 22 and 27 and a +43.4 mV shift (-18.5 codes) the even null ends at code 0
       with unbalanced decisions and fails with cause 1, where the slicers could still take
       the rest (-3.6, +8.2 and +19.9 mV).
     - serious
     - In RETRIM and RETRIM2 a null at a range end stays there without a failure. The
       midpoint is taken as before and the slicers fail only at their own ends.
     - Logic case ``test_retrim_keeps_a_summing_node_null_at_its_range_end`` (summing offset
       -64 mV and ten times the line offsets: cause 1 when the end fails, DATA without);
       ``tests/test_slicer_trim.py``.
   * - S2
     - Twenty seeds a corner span about 2 sigma of the shift; the reviewers put its 3 sigma
       at +52 to +64 mV from the extremes of the four corners.
     - moderate
     - With S1 a shift beyond the summing node's range is no longer a failure until the
       slicers run out too. The slicer trim bench prints the least margin of every trim,
       the RETRIM nulls included. Sizing the ranges to 3 sigma of a larger run is not made.
     - ``slicer_trim.range_margin_mv`` at every corner.
   * - S3
     - The mute leaves out gm0's offset through taps 1 to 4 and tap 0's own offset at its
       trained weight, so the offset that DATA sees is not the one trimmed.
     - serious
     - None here. This is G4, built with the mute that removes only the input.
     - Open (``trim_in_data_state`` in ``signoff/pending``).
   * - S4
     - The bench's votes for the new null come from a summing-node model moved by the
       measured shift, and a model error would go into the reported offset. The weights are
       the model's, the same for every seed.
     - moderate
     - Every vote that the model could decide wrongly is taken on the transistor front, with
       the allowance widened by the misses seen, and the final code and each slicer's
       threshold at its final code are simulated on the front. The weights stay the
       model's trained codes at each corner.
     - ``tests/test_slicer_trim.py`` (a front away from its model, both signs and past the
       range); ``slicer_trim.rest_model_error_mv``. Running the RTL in the bench is open
       (``failed_trim_seeds``).
   * - S5
     - ADAPT trains with the shift still on the slicer input, so the error slicer at +dLev
       sees a cursor biased by up to 43 mV at the worst seed.
     - moderate
     - None in this change. ADAPT2 retrains for 4,000 words after the null (case C3). The
       model has no mismatch offsets, so its closed loop does not show the case.
     - Open with the calibration part of release 0.3 (``trim_in_data_state``).
   * - S6
     - RETRIM needs up to 672 words. A TRIM_TIMEOUT between 337 and 671, which passed every
       state before, would fail every lane in RETRIM with cause 7.
     - moderate
     - The word count starts again when RETRIM's slicer phase begins, so each phase has the
       whole timeout.
     - Reading ``rtl/rx_sequencer.sv``. No logic case runs a short TRIM_TIMEOUT.
   * - S7
     - The plan did not place the 35 mV supply step. A step during a retrim, or in DATA
       where trims and LMS are held, is not trimmed out.
     - moderate
     - None in this change. The model applies the step in DATA, where settle is measured.
     - Open (``settle_on_lms``).
   * - S8
     - If the error slicer's DAC stopped at code 42, rtrim past it would miss its target
       without a failure.
     - none
     - The error slicer's DAC is 7 bits wide (codes 0 to 127, up to +200 mV), so cause 5 at
       127 is its top code. No change.
     - Block interfaces, slicers.
   * - S9
     - A binary search truncates, so the residual can reach one slicer code (1.9 mV), not
       half of one.
     - minor
     - The bench judges the simulated offset at the final code against 8 mV, not codes.
     - ``slicer_offset``.
   * - S10
     - The strim step differs by corner (2.34 to 2.53 mV), so the expected move of strim is
       17 to 19 codes for 43.4 mV.
     - minor
     - Expected codes are taken from each corner's own tables, with one code of tolerance.
     - ``tests/rtl/test_logic_top.py``.

Taps and summing-node plan of release 0.3
-----------------------------------------

G12 to G14 change the topology of the tap and the summing node, so their plan was read before it
was built by a reviewer who had no part in it and had only the specification and the plan. The
reviewer built stand-ins of the planned summing node and one tap segment on the kit (tt and ss at
100 C, no junctions or wire loads), injected supply and bus currents in AC, shifted thresholds
by 1 mV to get offset sensitivities, swept a segment's input and ran a transient of a segment
switching on. Their findings are R1 to R9. The last column names what covers each.

The faults of the review of release 0.2 that this part repairs are G12 to G14. The sign-off run
of commit 3e64e6e (``.ci/run`` in a clean clone) met ``saturation_margin`` (57.5 to 105.7 mV)
and ``supply_rejection`` (21.66 to 25.06 dB) at every locked corner; the README gives the last
sign-off run. ``make crossings`` on commit 3e64e6e stopped at the tap deck at X1 and ss_hot,
whose fresh operating points ended in NaN. The deck now reads every DC figure at the end of a
power-up sweep, and ``make crossings`` on commit 18076a4 ran every deck at every corner and
crossing: X3's transresistance is 75 % of ss_hot's, and the saturation margin is 30 mV or more
at X1 to X4 (``doc/crossings.rst``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G12
     - Supply rejection had no common-mode rejection behind it, and the row read the summing
       node at trim code 32, a state the lane never runs in.
     - serious
     - The supply bench trims each seed as the null that opens RETRIM does and prints the
       untrimmed figure beside it. The summing node's supply devices and loads are saturated
       with margin. A common-mode sink was tried and made supply rejection worse (R1), so the
       node's common-mode rejection at 2.5 GHz is not built.
     - ``supply_rejection`` (``psrr.rejection_db``, with ``untrimmed_rejection_db`` and
       ``input_rejection_db``) at every corner; ``sumnode_common_mode`` in
       ``signoff/pending``.
   * - G13
     - Every tap DAC sat below vdssat at rest (-84 mV at ss_hot), and the summing node's
       supply and loads at the edge.
     - serious
     - Sign-magnitude segments with split tails, source-to-source degeneration and
       gate-switched tails at 2 uA a fin; one supply device a side and four times the load
       fins.
     - ``taps.saturation_margin_mv`` (row ``saturation_margin``) at every corner.
   * - G14
     - At X3 the constant-gm bias pushed 1/R^2 currents into devices with no headroom, and the
       transresistance fell to 575 ohm against 935 at ss_hot.
     - serious
     - vbf on the V/R reference, and headroom at X3 for every signal-path device.
     - ``make crossings`` (``doc/crossings.rst``), run on these cells.

The plan's review:

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The planned common-mode sink on the bus takes away the transimpedance stage's
       common-mode feedback and draws its current through the bus supply. In the stand-in it
       made the output common mode 7.8 times larger under supply ripple and, with a 2 mV offset
       on the supply device, the differential ripple 8.4 dB larger.
     - serious
     - The sink was built in scratch decks and the supply bench run with and without it at
       ss_hot (20 seeds, code 32): 17.84 dB with it, 20.68 dB without. It is not built. The
       headroom repair carries the supply-rejection attempt.
     - ``supply_rejection`` at every corner, each path alone (``psrr`` bench); design note
       "Common-mode sink made supply rejection worse".
   * - R2
     - The sink's four devices would add about 22 mV sigma of output offset, and a bus supply
       carrying three times its current another 19 mV, against a trim sized only for the new
       vbf density.
     - serious
     - No sink. The bus supply carries the taps' current only, which in a sign-magnitude tap
       is the sum of the magnitudes. The trim range and the failed seeds are judged by the
       slicer trim bench.
     - ``slicer_offset`` and ``slicer_trim.range_margin_mv`` at every corner.
   * - R3
     - The sink's current was missing from the budgets and would double the bus's noise
       current.
     - moderate
     - No sink. The bus supply is sized for every tap at full scale at X3 (576 fins).
     - ``energy_per_bit`` at tt; ``sum_noise_v`` in the model parameters.
   * - R4
     - With a sign-magnitude DAC the taps' offset depends on the weights, so a trim taken
       before LMS does not hold after it.
     - moderate
     - RETRIM and RETRIM2 null the summing node again with the trained weights held (S1 to
       S10), and the supply bench trims each seed at the weights it measures with.
     - ``slicer_offset`` at every corner; ``psrr.residual_offset_mv``.
   * - R5
     - Turning on a 16-unit segment pulled vbf down 34 mV for 110 ps in a stand-in with no
       decoupling.
     - moderate
     - vbf carries 2 pF of decoupling in the bias cell, which holds the dip to about 1 mV by
       charge sharing with a segment's tail gates. Under PRBS7 the dip is at most 0.61 mV, but
       the 16-unit segment turns on slowly and the slicer input moves by 29.4 mV at ss_hot.
     - ``make weight-step`` (design notes, Taps and summing node with headroom). Open: the
       segment's switching, a change to the tap cell.
   * - R6
     - The margin at rest misses the signal swing (the rising quad falls to 20 mV at +200 mV)
       and the bus supply with every tap at full scale.
     - moderate
     - The figure is taken at rest with the tap under test at -31, 0 and +31 and with every
       tap at -31 and +31. The swing is carried by the tap's measured compression into the
       model and is not part of the figure.
     - ``taps.saturation_margin_mv`` (row ``saturation_margin``) at every corner; the tap
       supply at X3 in ``doc/crossings.rst``.
   * - R7
     - Removing the always-on segment was taken to halve the quads' gate fins and so the delay
       line's load.
     - moderate
     - The quads take two fins a unit, so each input still drives 124 gate fins. The tap's
       input capacitance at 5 GHz moved from about 3.9 to 3.1 fF with the split sources, and
       the delay-cell bench runs with the new tap as its load.
     - ``delay_value``, ``delay_ripple`` and the fringe rows at every corner.
   * - R8
     - The plan left out the logic and the model.
     - minor
     - The weight registers were already sign and magnitude, and the decode lies in the cell,
       so the logic does not change. The model's tap table is measured again at every corner,
       now with the gm of one unit interpolated in the magnitude.
     - ``tests/test_model_measure.py``; model parameters of every corner.
   * - R9
     - Trimming every seed in the supply bench costs CPU.
     - minor
     - The trim takes about ten DC operating points a seed, started from nodesets.
     - ``psrr`` bench CPU in the sign-off run.

Calibration of release 0.3
--------------------------

The faults of the review of release 0.2 that this part repairs are below. The figures in the last
column are those of the sign-off run of commit 3246045 (``.ci/run`` in a clean clone) unless a
run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G4
     - The trims nulled a muted state (DCELL1's gm0 off, tap 0 at zero) that DATA never runs
       in, and tap 0's offset at its trained code reached 21.6 mV at tt.
     - serious
     - A transmission gate in the termination shorts the input ahead of DCELL1 and tap 0, gm0
       runs in every state and the logic no longer zeroes tap 0. The slicer trim and supply
       benches trim and measure with the five weights at their codes.
     - ``slicer_offset`` and ``supply_rejection`` at every corner; ``mute_leak``.
   * - G5
     - A seed whose trims ended in FAIL was measured as an offset.
     - serious
     - The slicer trim bench runs ``rx_sequencer`` itself (``benches/trim_sequence.sv``) on
       each seed's decision tables, and a seed that ends in FAIL is counted apart.
     - ``slicer_failed_seeds`` at every corner; ``tests/test_trim_sequence.py``.
   * - G6
     - DATA froze one sample of the sign-sign dither, and the frozen eye at ss_hot spanned 45
       to 69 mVppd over noise seeds.
     - serious
     - Every ADAPT freezes each weight at the rounded mean of the block ends of its last 2,048
       words. The model bench trains noise seeds 1 to 8 and the lane runs the worst seed's
       codes.
     - ``model_eye_worst`` at ss_hot and ss_cold; ``tests/rtl/tb_lms_freeze.sv``.
   * - G7
     - settle read DATA's entry plus one word.
     - moderate
     - settle is taken on a tracking run of the same seed (CTRL bit ``track`` keeps LMS running
       in DATA), and the frozen weights must lie within two codes of where LMS settles.
     - ``settle`` at every corner; logic case ``short_schedule`` reads not settled.
   * - G8
     - The odd taps settle at their neighbours' mean, and one code of w3 moved the eye by 20
       mVppd.
     - moderate
     - The model bench prints the eye with each odd tap one and two codes either side. A
       regressor of their own is a later mode.
     - ``model.odd_tap*_eye_mv`` at every corner; the datasheet (release 1.0).
   * - G10
     - The target level came from a corner table and only rose from it.
     - moderate
     - The logic sets the level from ADAPT2's mean cursor, scales the weights to it and refines
       in ADAPT3. The table is removed.
     - Logic cases ``channel_12db`` and ``channel_16db``.
   * - G15
     - Muted, the live input leaked 0.024 of the L-pad output to the slicer, and the model
       zeroed the line.
     - moderate
     - The switch leaks at most 3 % at the slow corners and X3, the model drives the line with
       the measured leak while muted, and the trims run with the far end sending.
     - ``mute_leak`` at every corner (``term`` bench); logic case ``live_trims``.

G4 to G8, G10 and G15 change a block (a mute switch in the termination) and the logic's
sequence, so the plan was read before it was built by a reviewer who had no part in it and had
the specification and the plan. The reviewer simulated the switch on the kit (slvt devices with
junctions, the L-pad and pads as ideal elements) at tt, ss_hot, ss_cold and ff_cold, and ran the
project's model and logic in scratch copies with the plan's changes: the mean freeze, the level
rule, tap 0 running while muted, a tracking bit, a 2 % leak, and a summing-node offset in
proportion to the cursor standing in for mismatch. Its findings are M1 to M8.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The level rule took the cursor from ADAPT, which trains with the weights' offset shift
       not yet trimmed. A shift x trains the cursor to about DLEV - x, so the level and every
       weight inherit it. With -1.0 mV a cursor code (about -17 mV at the ss_hot codes) the
       planned logic froze eyes of 2.9 and -135.6 mVppd at ss_hot.
     - serious
     - One more adapt-and-retrim pass. ADAPT trains on the first trims, RETRIM trims at its
       mean, ADAPT2 trains with the shift trimmed and sets the level from its tail, every
       weight is scaled to the new level, RETRIM2 trims at the scaled codes, ADAPT3 refines and
       RETRIM3 trims before DATA. The model takes an offset in proportion to the weights.
     - Logic cases ``shift_high`` and ``shift_low``. A pass that runs LMS to its end
       multiplies the error by s / (1 + s), which diverges once the shift is half the cursor
       target, so ``shift_low`` lost the cursor at ss_hot until the tracks of T1 were built.
   * - M2
     - Sized at tt, the switch leaked more at the slow corner (10.2 kohm a fin at ss_hot
       against 7.1 at tt). At 12,000 fins a type its off capacitance of 312 fF a side took the
       return loss at 5 GHz from -18.4 to -15.0 dB at tt and added 0.22 to 0.26 dB of loss.
     - moderate
     - Sized for at most 3 % of leak at ss_hot and X3. The term bench prints return loss and
       added loss with and without the switch, and with the layout's fringe.
     - ``mute_leak`` at every corner; ``term`` bench figures.
   * - M3
     - The slicer trim bench holds the model's trained codes for every seed, while the level
       and codes follow the seed's shift.
     - moderate
     - With M1 the level is set after the shift is trimmed, so the codes follow the seed only
       through the trim residual. The bench keeps the model's codes.
     - ``slicer_offset`` and ``slicer_failed_seeds``.
   * - M4
     - Eight product and eight tracking loops a corner, and the lane's own eight, cost 35 to 40
       CPU minutes that were not stated.
     - moderate
     - The seeds run four at once inside a bench, and the model bench prints its CPU time.
     - ``ci_cpu_time`` in ``signoff/pending``; README.
   * - M5
     - At ss_cold a rounded cursor mean of 8 to 11 gave levels of 29 to 40, and the cursor does
       not grow in proportion to the level there.
     - minor
     - The level divides by the unrounded sum, and ADAPT3 refines after the scaling.
     - Logic cases on the 12 and 16 dB channels; ``model_eye_worst`` at ss_cold.
   * - M6
     - A truncating signed division moves negative means toward zero (10 of 12 runs froze w0 or
       w4 one code small), and the dividers at 625 MHz were not specified.
     - minor
     - Rounding half away from zero, tested in both signs and at the halves; sequential
       dividers; the cursor-lost check uses the mean.
     - ``tests/rtl`` cases of the LMS freeze and the level rule.
   * - M7
     - The switch's gate charge (198 fC NMOS, 326 fC PMOS at 12,000 fins) was not budgeted
       against the 8 words a trim waits.
     - minor
     - A buffer in the term cell, sized so that the switch closes within 12.8 ns at ss_cold.
     - ``term.mute_close_ns`` at every corner.
   * - M8
     - The plan named one deck where six instantiate the termination, and the supply bench
       still trimmed the old muted state.
     - minor
     - Every deck carries the mute port. The supply bench and the slicer trim bench trim with
       tap 0 at its code and gm0 on.
     - ``supply_rejection`` and ``slicer_offset`` at every corner.

Tracks in ADAPT
---------------

A summing-node offset that falls as the weights grow (-26.1 mV at ss_hot's trained codes) made
every adapt-and-retrim pass overshoot, and the logic bench kept that case as a listed miss. The
plan added a summing-node null every 1,024 LMS words inside each ADAPT, with LMS and the state's
count held through it. This changes the logic's sequence, so before it was built a reviewer who
had no part in it read the specification and the plan. The reviewer built the plan in a scratch
copy of the logic and made 30 runs of the model's closed loop (40,000 words, noise seed 1) at the
four corners and in both shift cases, most with a tracking twin, and judged them with the logic
bench's own functions. It did not run the whole logic bench, the unit testbenches, the transistor
lane or a time-out variant. Its findings are T1 to T7. The figures in the last column are from
the logic bench in the sign-off run of commit c54891b (``.ci/run`` in a clean clone).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - With a full null at each track, shift_low swung from track to track instead of
       converging: strim 39, 44, 36, 43, 38, 45 and 37 in ADAPT2, w2 between 13 and 29, the
       level set to 13 and DATA at -3, 1, 10, 0, -7. LMS reaches its end point within a pass
       (w2 16 to 24 in about 800 words), so the plan's bound on LMS's rate did not hold.
     - serious
     - Each track moves strim half the change found, truncated toward its code. A pass then
       multiplies the error by 1 - 0.5 / (1 + s), stable for s above -0.75 at any LMS rate.
     - Logic cases ``shift_low`` (-6, 5, 15, 1, -12) and ``shift_high`` (-7, 5, 17, 1, -13)
       against ss_hot's -6, 5, 17, 1, -13; ``tests/rtl`` checks each track's half move.
   * - T2
     - The shift cases' criteria (DATA, no PRBS error, weights inside 23 codes) passed T1's
       swinging run, so the listed miss would have been dropped on a broken loop.
     - serious
     - Each shift case must also end within two codes of the unshifted ss_hot run.
     - Logic cases ``shift_low`` and ``shift_high``; ``tests/test_logic_bench.py``.
   * - T3
     - LMS left running in DATA (CTRL.track) with a negative shift settles 1 / (1 + s) times the
       freeze's error away, on the far side of the answer: frozen w2 = 15 became 19 with one
       PRBS error in the reviewer's run. DATA cannot be muted for a track.
     - moderate
     - Stated in the training notes as a limit of the tracking mode. The settle rows are taken
       on the corners' own parameters, where the model has no weight shift, and the shift
       cases are judged on the frozen weights.
     - ``doc/training.rst``; not measured by a row.
   * - T4
     - Two bench cases failed on the plan: live_trims counted the tracks' mute as mute in
       ADAPT, and frozen_mean read the block ends as if LMS never paused.
     - moderate
     - The bench counts LMS words through the tracks, and live_trims allows mute in each ADAPT
       only for its 3, 5 and 1 tracks of at most 100 words.
     - Logic cases ``frozen_mean`` and ``live_trims``; ``tests/test_logic_bench.py``.
   * - T5
     - The plan took a strim code as 2.3 mV. It is 3.2 to 5.2 mV on the model's tables (a
       slicer code is about 2.3), so the window spans about -27 to +24 mV at ss_hot and a full
       null is only as fine as 1.3 cursor codes, which moved strim a code at every track.
     - minor
     - Figures corrected. The truncated half move keeps a one-code change from moving strim.
     - ``doc/training.rst``.
   * - T6
     - A track inside the 2,048 words that the means average mixed blocks from before and after
       a null, and the plan's passes were not all 1,024 words.
     - minor
     - No track starts inside the averaged words: 3, 5 and 1 tracks at the reset lengths.
     - ``tests/rtl`` (track counts); logic case ``live_trims``.
   * - T7
     - Three traps: the first track falls at word 1,024, equal to TRIM_TIMEOUT, and a time-out
       tied to the widened trim flag would fail at once; the window computed in 6 bits wraps
       near codes 0 and 63; the shift cases took their stimulus from trained weights that the
       change makes again.
     - minor
     - The time-out covers the trim states only; the window is computed in 7 bits and cut at 0
       and 63; the shift codes are fixed in the bench.
     - ``tests/rtl`` cases of the track window at both range ends and of the reset lengths.

LMS pipeline
------------

The routed logic missed setup at the slow corner by 1.518 ns on the LMS update, which ran from
the word register through the sign products, the block sum, the step and the means' totals in
one 1.6 ns clock. The plan split the update into registered stages with the same arithmetic.
The freeze's handshake with the sequencer changes with it, so before it was built a reviewer who
had no part in it read the specification, the plan and the logic. The reviewer modelled the plan
in a scratch module and drove it beside the single-clock module with the same random words (70
seeds, with load, enable gaps, freeze, rescale, resume and DATA tracking), ran the LMS
testbenches on both, and timed a floorplan of each with OpenSTA at the slow corner. It did not
run pytest, the whole logic, the logic bench, training or the full flow. Its findings are P1 to
P7.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - ``tb_lms_freeze`` printed the held weights before the last step reached them, so two
       freeze tests would fail.
     - fault
     - The testbenches wait for ``busy`` to fall before they read the held weights.
     - ``tests/rtl`` (LMS and freeze tests pass).
   * - P2
     - The logic bench read each block end 4 words after it, before the step reaches the weight
       outputs through the pipeline, so ``frozen_mean`` would compare with a mean shifted by a
       block.
     - fault
     - Block ends are read ``END_READ_WORDS`` (8) after the end.
     - Logic case ``frozen_mean``, 0 mismatched codes (logic bench at tt on commit e050baf).
   * - P3
     - The dividers' start path (the means' multiply-add) missed 1.6 ns by 78 ps before the
       change and by 184 ps on the plan.
     - risk
     - The dividends, divisors, the weights' magnitudes and DLEV x count are registered, and the
       mean dividers start two clocks after the operands are formed. A freeze takes 25 words
       and a rescale 46 (22 and 42 before).
     - ``tb_lms_freeze`` (at most 48 words); the state lengths in ``doc/training.rst``.
   * - P4
     - The other paths were not shown to meet: the trim search's code missed by 423 ps and the
       PRBS checker's count by 163 ps on the present logic.
     - risk
     - The search's vote selection is registered (it changes only as a search starts, ahead of
       8 settle words), its two next middles are formed from registers and the word's votes are
       compared with what the count still needs. The checker registers a word's errors before
       it adds them. The step's thresholds, their negatives and each weight stepped up and down
       are registered, the leakage is added in a stage of its own, and the word's sign products
       and every 8-bit count are summed as trees.
     - Floorplan timing at the slow corner on commit e050baf: every ck625 setup path keeps
       136 ps or more before placement; the full flow in ``doc/flow.rst``.
   * - P5
     - A freeze held while the pipeline drains outlived clear, load and resume.
     - risk
     - Clear, load and resume drop a held freeze or rescale; the phase choice tests a held
       rescale.
     - Scratch comparison of the single-clock and pipelined modules, 12 random seeds, no
       mismatch.
   * - P6
     - The plan accepted words that the single-clock logic drops, and a resume flushes a step
       in flight.
     - note
     - Words enter only with phase IDLE and no freeze, rescale, clear, load or resume, as
       before. A resume still flushes a step in flight; the sequencer resumes only at the end
       of a RETRIM, long after the freeze has drained the pipeline.
     - Not covered by a test.
   * - P7
     - The documents carried the old freeze lengths and time to DATA.
     - note
     - Updated from the logic bench's traces: DATA at 25,346 to 25,394 words.
     - ``doc/training.rst``, ``doc/datasheet.rst``.

With the same words the pipelined update gives the same weights, totals, level and cursor flag
as the single-clock one, a few clocks later. In the closed loop the weights act on the signal
later, so a run's path can move: the whole-logic testbench ends at level 25 instead of 28 on its
noise seed, and over its noise seeds 1 to 24 the level lies between 25 and 31 (mean 27.6) with
either module. Its bound of five codes above DLEV is kept as a listed miss.
