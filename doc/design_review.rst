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
     - ``python3 -m loctapline.benches.deser`` at every corner: words change 2 to 14 ps after
       the falling edge and hold 381 ps or more before the capturing edge. The flow's
       constraints come with the flow (pending).
