Logic and training
==================

The logic (``rx_logic`` in ``rtl/``) trims the offsets of the summing node and the three
slicers and trains the five tap weights by sign-sign LMS. It runs on ``ck625``, one 16-bit word
a cycle, and every count below is in those words (1.6 ns). The transistor lane runs on the
codes that this logic finds on the real-number model at the same corner. The rules below come
from the design review, and the logic keeps them.

Sequencer
---------

The sequencer runs RESET, BIAS_WAIT, TRIM_SUM, TRIM_EVEN, TRIM_ODD, TRIM_ERROR, ADAPT, RETRIM,
ADAPT2, RETRIM2, ADAPT3, RETRIM3 and DATA. It leaves RESET on its own while CTRL.enable is set,
which is its reset value. Every step is limited by a count of words, and a step that cannot
finish falls to FAIL with a cause in STATUS (the codes are in the "Logic" section of the block
interfaces).

=============  ===============  ====  =====================================================
state          words (reset)    mute  what it does
=============  ===============  ====  =====================================================
BIAS_WAIT      3,750            on    waits for VCM, the coupling capacitors and the bias
TRIM_SUM       342              on    nulls the summing node against each slicer
TRIM_EVEN      98 or 114        on    trims SA_EVEN
TRIM_ODD       98 or 114        on    trims SA_ODD
TRIM_ERROR     98 or 114        on    finds SA_ERROR's null and adds DLEV
ADAPT          6,000 + 270 + 25 off   LMS from +16 on tap 2 with 3 tracks, frozen at the means
RETRIM         636 to 684       on    nulls the summing node again, then trims the slicers
ADAPT2         8,000 + 450 + 46 off   LMS from the means with 5 tracks, then the level from the
                                      cursor
RETRIM2        636 to 684       on    as RETRIM, at the scaled weights and the level used
ADAPT3         4,000 + 90 + 25  off   LMS at the level used with 1 track, frozen at the means
RETRIM3        636 to 684       on    as RETRIM
DATA                            off   LMS held (or tracking), PRBS checker counting
=============  ===============  ====  =====================================================

With the reset values DATA is reached 25,346 to 25,394 words (40.55 to 40.63 us) after reset on
the model at the four corners (the logic bench's corner cases), inside the specification's
31,250. The lengths of BIAS_WAIT and
the three ADAPT states are registers, and each trim state may take TRIM_TIMEOUT words (1,024)
before it fails. In each RETRIM the count starts again when the slicers' phase begins, so each
phase has the whole timeout. The words after each ADAPT's count are its tracks (muted, 90 words each) and
the freeze's divisions.

- While muted, ``mute`` closes a switch across the termination's output, ahead of DCELL1 and
  tap 0, and
  every tap stays at its code. The offsets of the taps and the delay line at those codes,
  tap 0's and gm0's included, are then trimmed out with the rest, as DATA sees them. The first
  trims run with every weight at zero, and each RETRIM at the frozen weights.
- TRIM_SUM finds the summing-node null code against all three slicers, with the slicer trims at
  code 21, and sets the midpoint of the lowest and highest null. No single slicer's offset is
  moved onto the others. The slicer ranges are sized for the remaining difference.
- Each RETRIM returns the three slicer trims to code 21 and nulls the summing node again
  with the weights held, as TRIM_SUM does, before it trims the slicers. The trained weights
  carry the delay line's offsets to the slicer input (-26 to +43 mV over 20 mismatch seeds at
  the locked corners), which is more than a slicer's own range, and the summing node's trim
  takes that shift (case C2). A null that ends at a range end stays there without a failure,
  because the slicers take the rest and fail at their own ends.
- ADAPT trains with the weights' shift on the slicer input, and its tracks take most of it out
  as the weights grow (below). RETRIM trims the rest at ADAPT's means, ADAPT2 trains around
  what stays, and the level is set from ADAPT2's cursor. RETRIM2 trims at the scaled weights,
  ADAPT3 refines at the level used and RETRIM3 trims at its means. LMS is held in DATA unless
  CTRL.track is set.
- An ADAPT whose cursor's rounded mean is zero or below fails with cause 6, because the loop
  has slipped. No division by that cursor is made.

Offset trims
------------

Each trim is a binary search over its range (strim 0 to 63, slicer codes 0 to 42). A step waits
8 words for the new code to reach the decisions, then weighs 64 decisions (8 words of 8), and
moves up when more than 32 of them ask for a higher code. A slicer asks for a higher code with a
one, and the summing node with a zero, because a higher strim raises the slicer input. After the
last step the result is weighed once more, so a search takes 7 steps (112 words), or 6 on the
slicers' 43 codes when the search ends early, and two words of handshake between the sequencer
and the search come on top (114 or 98 words a slicer trim, 342 for TRIM_SUM's three nulls).

- A trim fails only when its code sits at an end of the range and the decisions stay unbalanced,
  which we take as more than 48 of 64 asking to go further (R10).
- The error slicer's null is found in the data range first, and RTRIM is then set to the null
  plus the level in use: DLEV (20 at reset, about 46 mV at tt, where a code is about 2.3 mV on the model's table and 1.6
  to 2.8 mV over the slicer trim bench's seeds and corners) up
  to the end of ADAPT2, and DLEV_USED after it. A sum above 127 fails with cause 5.

Tracks in ADAPT
---------------

The taps and the delay line carry their mismatch offsets to the slicer input in proportion to
the weights, so the summing node's null drifts while LMS trains. The error slicer compares with
+dLev on ones only, so an offset ``o`` at the slicer input moves the cursor's end point to where
``a w + o = dLev``. With ``o`` growing as ``s`` times the cursor target over the weights' travel,
an ADAPT that runs to its end multiplies the weights' error by ``s / (1 + s)``. That passes -1
at ``s = -0.5``, and the worst shift of the mismatch run, -26.1 mV at ss_hot where the cursor
target is about 41 mV, gives ``s`` of about -0.64. Without tracks that shift lost the cursor in
ADAPT2.

Each ADAPT therefore stops LMS after every 1,024 of its words, outside the 2,048 words that the
means average, and makes a short null of the summing node (a track):

- The input is muted and strim is searched against SA_EVEN, with the slicer trims held, in a
  window of 16 codes around its code (8 below, 7 above, cut at 0 and 63). The search takes 4
  halvings and the final check, 82 words in all, and a search that ends at a window end is
  kept without a failure.
- strim then moves half the change found, truncated toward where it was. LMS is fast against
  a pass (a weight can move a code every 64-word block, 16 codes a pass), so a pass ends near
  its end point and the full move would keep the overshoot. The half move makes each pass
  multiply the error by ``1 - 0.5 / (1 + s)``, which is stable for ``s`` above -0.75, and a
  change of one code, which is the search's own noise, moves nothing.
- The input is unmuted and LMS resumes after 8 pipeline words. The state's word count, LMS's
  block sums and the means' totals hold through the track, so the register lengths count LMS
  words and the last 2,048 of them still hold 32 block ends.

At the reset lengths ADAPT, ADAPT2 and ADAPT3 make 3, 5 and 1 tracks, 810 words in all. A track
cannot hang, so it has no time-out of its own. DATA has no tracks because it carries traffic,
so LMS left running in DATA (CTRL.track) with a weight shift settles ``1 / (1 + s)`` times the
frozen weights' error away from them, on the far side of the answer.

Freeze and target level
-----------------------

Sign-sign LMS dithers a weight by a code or two, so no single word of it is the trained value.
Each ADAPT therefore freezes every weight at the rounded mean of its last blocks.

- During the last 2,048 words of each ADAPT, LMS adds every weight at each block end into a
  total of its own and counts the block ends. A window of continuous updates holds exactly 32
  ends. A state shorter than the window averages all of its ends and divides by their count,
  and a state with no end in it keeps the weights as they are.
- At the state's last word LMS stops, and each weight is loaded with round(total / count),
  halves away from zero (16.5 freezes at 17, -0.5 at -1). The sequencer waits in the state
  while the words in LMS's pipeline reach the totals and the division runs: a restoring divider
  a weight, 18 quotient bits, 25 words in all.
- At the end of ADAPT2 the level is set from the cursor's total first:
  DLEV_USED = round(DLEV x 21 x count / total), held to 8 .. 127 - null, where null is the
  error slicer's null of RETRIM. Every weight is then loaded with
  round(total x DLEV_USED / (DLEV x count)), held to +-31, so the cursor lands near 21 codes and
  every other weight in proportion. This takes 46 words. The divisions use the totals, never a
  rounded mean, so a coarse level at a slow corner is not rounded twice.
- The cursor target (CURSOR_TARGET, 21 codes) sets the eye against one weight code. A code of
  an odd tap moves the slow-corner eye by about 14 mV whatever the target, while the eye grows
  with it. 21 is the largest target at which every weight stays inside 23 codes on the logic
  bench's shift and other-channel cases (22 codes at most).
- Sign-sign LMS trains the cursor sample to the error slicer's target, and the weights scale
  with it. One proportional step therefore brings w2 close to 21, and ADAPT3 corrects the rest.
  No level is recorded for a corner: every corner starts from DLEV's reset value, and
  DLEV_USED reads the level chosen.

Sign-sign LMS
-------------

The error slicer samples with SA_EVEN against +dLev, so updates happen only on even bits decided
as one. For the even bit ``n`` the regressors are:

- taps 0, 2 and 4 (pre-cursor, cursor, post-cursor): ``d[n+1]``, ``d[n]`` and ``d[n-1]``;
- taps 1 and 3: the common sign of the two decisions they sit between (``d[n+1]`` and ``d[n]``,
  ``d[n]`` and ``d[n-1]``), with no update where those differ.

Each tap integrates the products of its regressor and the error sign over 64-word blocks. At the
end of a block a sum at or above LMS_STEP (64) steps the weight down by one, and a sum at or
below -LMS_STEP steps it up. The sum less the step carries over to the next block, clamped below
one step so that a saturated weight holds no backlog. Weights saturate at +-31.

The update runs in five registered stages so that it meets ck625 at the slow corner: the word's
sign products, the block sum, the leakage, the step and the means' totals. A weight therefore
moves four words after the last word of its block, and the remainder joins the next block's
sum a few words into it. The totals and steps are the same numbers as in a single-clock update
of the same words. A freeze waits until the words in the pipeline have reached the totals.

- ADAPT starts with +16 on tap 2 and zero elsewhere (R4). ADAPT2 and ADAPT3 start from the
  frozen weights with the sums cleared.
- Leakage is proportional to each weight, not one code per block. Every block adds
  ``weight x LEAK / 16`` sign products to the sum of its tap (LEAK is 16 at reset), and the sums
  carry over, so small sums still act. With one-code leakage the odd taps' sums vanish at
  balance and w1 and w3 decay to zero, leaving three taps at T spacing (case C1). With
  proportional leakage an odd tap settles near the mean of its two neighbours.
- These regressors give three conditions for five weights, and the leakage pins the two
  directions that they leave free (R3).
- The polarity of every tap is checked on transistors: the lane bench fails when a tap's pulse
  response at code +31 peaks with the wrong sign.

PRBS checker
------------

The checker holds a PRBS7 generator (x^7 + x^6 + 1) and compares each received word with the
word it predicts, so each wrong bit counts once. A word with 4 or more mismatches reloads the
generator from the last seven bits received, which also finds the word boundary. A word ending in
seven zeros cannot be PRBS7 and counts as 16 errors, to avoid reading a dead lane (stuck at zero,
the generator's locked state) as error free. The count saturates at 65,535. It is cleared
outside DATA and counts from 8 words after DATA is entered.

Deserialiser interface
----------------------

Words and ``ck625`` are launched on the falling edge of ``ck1g25``, and the gearbox's first
register captures on its rising edge. The deserialiser bench measures 2 to 14 ps from the falling
edge to the data over the four corners, so a word holds at least 381 ps before the capturing edge.

- The gearbox keeps the last two 8-bit words, and each rising edge of ``ck625`` takes them as one
  16-bit word, the earlier in bits 0 to 7. That register is half a ``ck1g25`` cycle (400 ps)
  after the capture, so the ``ck625`` offset sits in that path.
- The dividers have no reset, so the pairing of words is arbitrary. Only the checker depends on
  the word boundary, and it finds it itself.
- The flow's constraints take minimum and maximum input delays and the ``ck625`` offset from the
  deserialiser bench at each corner (case C4).

Verification
------------

The unit testbenches in ``tests/rtl/`` run under ``make test``. The whole-logic test runs a
UI-level stand-in of the lane (offsets, trim steps and a fixed pulse response), not the model.

=================================  ==========================================================
test                               what it shows
=================================  ==========================================================
PRBS7 generator                    320 bits from reset and 144 from a loaded state match the
                                   Python reference
checker                            a clean stream counts 0, five planted errors count 5, an
                                   inverted stream and a stream of zeros count, the count
                                   saturates
trim search                        codes within one of the expected code for offsets of both
                                   signs, and FAIL at either end beyond the range
LMS                                the sign of every tap's update for a high and a low cursor
                                   and a pre- and post-cursor of each sign, and the exact
                                   leakage trajectory
LMS freeze                         a weight dithering between two codes freezes at the
                                   rounded mean, halves away from zero in both signs; other
                                   means and short states against a Python reference
target level                       the level and scaled weights with the cursor at, above
                                   and below 21, at the upper limit and at 8; a cursor mean
                                   at zero, below zero or at -0.5 fails and is not divided
gearbox                            an unbroken bit stream and error k paired with data bit 2k
                                   for both ``ck625`` phases
whole logic (Verilator)            DATA with 0 PRBS errors, trims at the expected codes with
                                   the slicer offsets in both orders, the level raised and
                                   w2 within 2 of 21, w0 and w4 negative and w1 non-zero,
                                   weights held in DATA and moving with CTRL.track, FAIL
                                   with causes 1 and 2
reset (Icarus)                     no output bit unknown from reset to 400 words after it
=================================  ==========================================================

The planted bug ``tests/faults/lms_wrong_sign.patch`` turns the sign of tap 4's update, and the
LMS test catches it on a patched copy.

Logic bench
-----------

``python3 -m loctapline.benches.logic`` trains the logic on the model of every locked corner,
each with its committed parameter file (``model/params/CORNER.txt``) and the dcode and gcode
recorded for it. DLEV keeps its reset value. The harness is built once and the runs go three at
a time with seed 1. Every case is judged in Python from the trace, and the harness's own
assertions are counted with it. The far end sends PRBS7 from the start of every run, through
the trims as well.
The bench also runs the Icarus reset test and prints ``cases``, ``failures``,
``reset_unknown_outputs`` and one figure a case (``case_tt_settle_us``). It exits non-zero only
when it cannot run, for example on a build failure, a missing parameter file or a crash. A case
that misses its expectation counts in ``failures`` and is listed with its reasons.

============================  =======================================  ===========================================
case                          run                                      passes when
============================  =======================================  ===========================================
tt, ss_hot, ss_cold, ff_cold  40,000 words from reset, 35 mV supply    DATA at the end, no PRBS error, settled by
                              step at word 8,192 (down at tt and       word 31,250 by the model bench's rule, no
                              ff_cold, up at ss_hot and ss_cold), and  weight at +-31 in DATA, no assertion error
                              a tracking run of each
sum_range                     tt, summing-node offset 30 mV past the   FAIL with cause 1, raised in TRIM_SUM and
                              reach of strim code 0                    asserted by the harness
even_range                    tt, SA_EVEN and SA_ODD offsets 15 mV     FAIL with cause 2, raised in TRIM_EVEN and
                              past +40 mV and -40 mV                   asserted by the harness
clock_late, clock_early       as tt, sampling 12.5 ps late or early    as a corner, and w2 stays positive and the
                                                                       largest weight
supply_step                   tt, the step at word 32,768 in DATA      DATA and no PRBS error from the step to the
                              instead                                  end, every weight and trim held
c1_w1, c1_w3                  the tt run                               the trained weight is non-zero and has the
                                                                       sign of its reference
c2_a, c2_b                    tt, 6,000 words, unequal slicer offsets  strim on entering TRIM_EVEN within one code
                                                                       of the expected midpoint
short_schedule                tt, ADAPT 600, ADAPT2 300 and ADAPT3     DATA at the end, and not settled
                              300 words, and its tracking run
shift_low, shift_high         ss_hot, a summing-node offset in         DATA at the end, no PRBS error, every
                              proportion to the weights, -26.1 and     weight inside 23 codes in DATA and within
                              +43.4 mV at the codes -6, 5, 16, 1, -13  2 codes of the ss_hot run's, no assertion
                                                                       error
channel_12db, channel_16db    tt on channels of 12 and 16 dB at 5 GHz  DATA at the end, no PRBS error, every
                                                                       weight inside 23 codes in DATA, no
                                                                       assertion error
frozen_mean                   the tt run                               the weights of RETRIM2 and DATA and the
                                                                       level equal those computed from the block
                                                                       ends of ADAPT2 and ADAPT3 on the trace
live_trims                    the tt run, and tt with the far end      mute in every trim state, out of DATA,
                              quiet after one pulse (6,000 words)      and in each ADAPT only for its 3, 5 and 1
                                                                       tracks of at most 100 words, DATA without
                                                                       errors, and the trims entering ADAPT
                                                                       within 2 codes of each other
============================  =======================================  ===========================================

The two failing calibrations take their offsets from the tt trim tables, so they stay beyond the
range whatever the tables hold. In even_range the summing node can still null both slicers, and
the failure falls to SA_EVEN's own trim.

The step at word 8,192 lands in ADAPT, so the corner cases show the weights and trims recovering
from it.

Settle time
~~~~~~~~~~~

The settle time is taken on LMS itself, from two runs of the same seed: the product run, where
LMS is held in DATA, and a tracking run with CTRL.track set, where it keeps running. The two are
the same word for word up to DATA. The final value of each weight is the mode of the tracking
run's last 5,000 words. The loop has settled from the first word after which every tracking
weight stays within two codes of its final value while the product run is in DATA with its PRBS
error count still. The product run's frozen weights must also lie within two codes of the final
values, or the run is not settled. A schedule that freezes LMS before it converges therefore
never reads as settled (case short_schedule), however early it reaches DATA.

Weight shift and other channels
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's ``weight_offsetK_v`` plusargs add a summing-node offset of so many volts a code of
tap K, which the taps' and the delay line's mismatch carry to the slicer input in the lane. The
shift cases give every tap the same size a code, with the sign of its weight, so that the total
at the codes -6, 5, 16, 1 and -13 is the worst shift of each sign that the slicer trim bench
measured at the ss_hot codes of that run. The codes are fixed in the bench, so that new trained
weights do not move the stimulus. Each shift case must end within two codes of the unshifted
ss_hot run, so a loop that settles into a swing from track to track fails even when it stays in
range.

The other channels are the project's FR-4 and twinax with both lengths scaled until the loss at
5 GHz is 12 or 16 dB (factors 0.858 and 1.145). ``python3 -m loctapline.model.channels`` moves the
tt front pulse behind the new channel by the ratio of the two channels' transfers into the
termination (50 ohm beside the pad's 150 fF a side) and writes ``model/params/channels/``, with
the command in each file's first line. The supply_step case puts it in DATA, where LMS and the trims are held, and shows that
the trained codes carry the link through it.

Odd taps (case C1)
~~~~~~~~~~~~~~~~~~

The reference for w1 and w3 comes from the model's own pulse responses. Each tap alone at code +31
is run open loop with one symbol, noise off, at the supply after the step, and sampled at every
symbol instant of the record. With w0, w2 and w4 held at their trained codes, we solve for the w1
and w3 that bring the equalised pulse closest, in least squares, to the trained cursor amplitude
at the cursor and to zero at every other symbol. For independent equiprobable symbols this is the
minimum-mean-square-error choice, and its sign is the right sign. A reference under one code has
no sign, and its case fails.

We do not fit all five taps freely, because that fit asks for codes far beyond +-31, with odd taps
of the other sign.

Summing-node midpoint (case C2)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The expected strim is computed from the tt trim tables. The null against a slicer is the first
strim code whose trim reaches that slicer's threshold at code 21 plus its added offset, less the
slicer input with the line muted. The expected code is the midpoint of the lowest and highest
null, rounded down as in the logic.

====  =======  ======  ========
run   SA_EVEN  SA_ODD  SA_ERROR
====  =======  ======  ========
c2_a  +32 mV   -8 mV   -6 mV
c2_b  -24 mV   0 mV    +20 mV
====  =======  ======  ========

SA_EVEN sits above SA_ODD in c2_a and below it in c2_b, where SA_ERROR sets the top. The mean of
the three nulls would miss c2_a by more than two codes, and the midpoint of the data slicers alone
would miss c2_b by four.
