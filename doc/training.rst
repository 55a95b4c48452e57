Logic and training
==================

The logic is built in release 0.2. Until then the lane takes its tap weights from a
least-squares fit to the transistor pulse responses, and its trims sit at mid code. The rules
below come from the design review and bind the logic when it is written.

Sequencer
---------

The sequencer runs RESET, BIAS_WAIT, TRIM_SUM, TRIM_EVEN, TRIM_ODD, TRIM_ERROR, ADAPT, RETRIM,
ADAPT2, RETRIM2 and DATA, and falls to FAIL with a cause when a step times out.

- TRIM_SUM finds the summing-node null code of all three slicers and sets the midpoint of the
  extremes, so no single slicer's offset is moved onto the others. The slicer ranges are sized
  for the remaining difference plus the shift seen at RETRIM (case C2).
- After RETRIM, a second and shorter ADAPT and a final RETRIM run before DATA, so the gain is
  trained around the offset that stays (case C3). LMS is held in DATA.
- A trim fails only when its code sits at an end of the range and the decisions stay unbalanced
  (R10).

Sign-sign LMS
-------------

- ADAPT starts with +16 on tap 2 (R4).
- Leakage is proportional to each weight, not one code per block, and the update sums carry over
  from one block to the next, so small sums still act. With one-code leakage the odd taps' sums
  vanish at balance and w1 and w3 decay to zero, leaving three taps at T spacing (case C1). The
  logic bench must show w1 and w3 training to non-zero values.
- The polarity of every tap is checked on transistors: the lane bench fails when a tap's pulse
  response at code +31 peaks with the wrong sign.

Deserialiser interface
----------------------

Words and ``ck625`` are launched on the falling edge of ``ck1g25``, and the gearbox's first
register captures on its rising edge. The deserialiser bench measures 2 to 14 ps from the falling
edge to the data over the four corners, so a word holds at least 381 ps before the capturing edge.
The flow's constraints take minimum and maximum input delays and the ``ck625`` offset from those
measurements at each corner (case C4).
