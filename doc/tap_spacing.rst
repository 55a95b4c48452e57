Tap spacing
===========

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
------------------

- The model runs on the committed parameter sets of tt, ss_hot and ss_cold
  (``model/params/``, made by ``make model-params`` at commit cc71fc2, with no cell changed
  since) and on the recorded dcode and gcode.
- The logic trains the nominal cell from reset with the supply step, once for each noise seed
  1 to 8. As in the model bench, the seed with the least eye gives the trained codes: seed 4 at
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

Tap spacing
-----------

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
----------------------------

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
------------------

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
-------------------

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
