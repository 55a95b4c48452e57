.. This file is written by ``make crossings`` (``python3 -m loctapline.crossings``) and is not edited by hand.

We run each block's shortest bench once at the four locked corners and at the four
crossings of the specification's ranges, with wire_scale 1 throughout:

====== ======= ===== === ====== ======
corner process VDD   T   rscale cscale
               V     C
====== ======= ===== === ====== ======
X1     ss      0.735 0   1.15   1.10
X2     ff      0.665 100 0.85   0.90
X3     ss      0.665 100 0.85   0.90
X4     ff      0.735 0   1.15   1.10
====== ======= ===== === ====== ======

Every deck is built as ``signoff sim`` builds it, from the corner's models, temperature
and parameters, seed 1, the options of ``signoff/loctapline.toml`` and the leaf
netlists of ``make netlist``. The delay cells run at ``data/delay_codes.json`` at the
locked corners and at ``data/crossing_codes.json`` at the crossings, and no bench here
reads trained weights. A deck that fails at any corner fails the whole run, so no table
is written with a gap.

The tables below come from commit 18076a4. The run took 83 CPU minutes
and 11 minutes of wall time with 8 simulations at once.

Termination, loaded by DCELL1, DCELL2 and tap 0 (return loss against 100 ohm):

======= === ======== ======== ===== ======== ====== =======
corner  Zin RL       RL       VCM   coupling VCM    pulse
        ohm 1 GHz dB 5 GHz dB / VDD tau ns   tau us peak mV
======= === ======== ======== ===== ======== ====== =======
tt      100 -32.5    -18.5    0.708 101.7    1.00   61.5
ss_hot  115 -22.5    -16.2    0.708 109.2    1.15   65.8
ss_cold 115 -22.5    -16.2    0.708 109.2    1.15   65.8
ff_cold 85  -21.6    -17.9    0.708 94.1     0.85   56.4
X1      115 -22.5    -16.2    0.708 109.2    1.15   65.8
X2      85  -21.6    -17.9    0.708 94.1     0.85   56.4
X3      85  -21.6    -17.9    0.708 94.1     0.85   56.4
X4      115 -22.5    -16.2    0.708 109.2    1.15   65.8
======= === ======== ======== ===== ======== ====== =======

Bias cell alone (vbd against 0.25 VDD / (7.0 kohm rscale)):

======= ==== ======= ==== ======
corner  vbd  vbd to  vbf  supply
        uA   nominal uA   uA
======= ==== ======= ==== ======
tt      24.7 0.987   24.6 137
ss_hot  20.7 1.005   20.6 122
ss_cold 20.3 0.982   20.2 112
ff_cold 30.5 0.987   30.4 166
X1      22.5 0.987   22.5 123
X2      28.1 1.004   27.9 165
X3      27.6 0.987   27.3 167
X4      22.6 0.989   22.5 121
======= ==== ======= ==== ======

Delay cell at the codes recorded for each corner and crossing:

======= ===== ===== ===== ====== =========== ======= =======
corner  dcode gcode delay ripple compression DC gain current
                    ps    ps     %           dB      mA
======= ===== ===== ===== ====== =========== ======= =======
tt      15    4     49.33 1.38   3.6         -0.05   3.09
ss_hot  9     2     50.13 2.16   4.8         -0.95   2.57
ss_cold 10    4     49.14 0.91   3.2         +0.26   2.46
ff_cold 24    5     50.24 1.71   3.4         +0.10   3.86
X1      11    5     49.54 1.39   2.7         +0.02   2.80
X2      20    1     49.96 2.06   5.9         -0.49   3.57
X3      17    0     49.29 2.15   4.2         -1.55   3.33
X4      12    7     48.93 2.27   3.8         +0.24   2.91
======= ===== ===== ===== ====== =========== ======= =======

At X3 the code sweep finds no gcode within 1.0 dB of -0.05 dB (gains -1.55, -1.89, -2.23, -2.55, -2.86, -3.16, -3.46, -3.74), so the cell runs there at the gcode whose gain lies nearest tt's.

Taps into the summing node (path gain and compression at full scale, 300 mVppd):

======= ========= ======== ========== ========= ======== ========= ==========
corner  gm at +31 tap      tap        path gain path     gm change saturation
        mS        compr. % current mA at +31    compr. % 1/V       margin mV
======= ========= ======== ========== ========= ======== ========= ==========
tt      1.954     6.5      0.166      2.46      12.7     -0.18     81
ss_hot  1.532     5.2      0.139      2.08      11.6     -0.03     78
ss_cold 1.740     5.8      0.132      2.74      10.3     +0.26     106
ff_cold 2.352     7.1      0.207      2.32      13.8     -0.63     57
X1      1.755     5.9      0.150      2.71      10.9     -0.08     96
X2      2.017     4.9      0.192      1.61      10.6     -0.56     47
X3      1.908     4.2      0.180      1.90      9.5      +0.36     31
X4      1.797     7.3      0.155      2.00      13.3     -1.23     30
======= ========= ======== ========== ========= ======== ========= ==========

Summing node with five taps at code 0 and three slicers:

======= ==== ========= ====== ========== =========== ====== =============
corner  Rt   bandwidth output trim range trim step   noise  offset change
        ohm  GHz       CM V   mV         mV (least)  mV rms mV/V
======= ==== ========= ====== ========== =========== ====== =============
tt      1324 20.0      0.385  -122/+121  3.85 (3.57) 2.08   +1.0
ss_hot  1426 16.0      0.349  -109/+108  3.44 (3.16) 2.39   +1.2
ss_cold 1672 17.4      0.370  -116/+116  3.68 (3.41) 2.25   +4.5
ff_cold 1022 25.0      0.407  -122/+120  3.83 (3.57) 1.84   -3.2
X1      1629 17.8      0.408  -134/+133  4.24 (3.95) 2.23   +2.8
X2      817  24.2      0.346  -90/+89    2.86 (2.63) 2.02   -3.0
X3      1070 18.5      0.348  -104/+103  3.28 (2.97) 1.99   +3.9
X4      1102 21.7      0.408  -102/+101  3.22 (3.04) 2.18   -8.1
======= ==== ========= ====== ========== =========== ====== =============

Data slicer threshold against trim code at the summing node's output common mode:

======= ===== ========= ========== =========== =========== ===========
corner  input threshold threshold  threshold   step        threshold
        CM V  code 0 mV code 21 mV code 127 mV mV (least)  change mV/V
======= ===== ========= ========== =========== =========== ===========
tt      0.385 -47.6     1.7        266.0       2.47 (2.19) 5.4
ss_hot  0.349 -48.0     2.2        264.6       2.46 (2.19) 6.7
ss_cold 0.370 -43.2     1.7        241.3       2.24 (1.97) 5.6
ff_cold 0.407 -51.4     1.6        295.1       2.73 (2.41) 5.4
X1      0.408 -48.0     1.7        262.7       2.45 (2.17) 4.9
X2      0.346 -51.7     2.1        289.4       2.69 (2.43) 6.6
X3      0.348 -47.4     3.0        266.7       2.47 (2.15) 9.2
X4      0.408 -51.4     1.2        290.6       2.69 (2.41) 3.9
======= ===== ========= ========== =========== =========== ===========

Clock path:

======= ========== =========== ========== ======== ============ ===========
corner  clock path ckbuf delay ckbuf skew ck0 duty deser launch ckbuf power
        ps         ps          ps         %        ps           uW
======= ========== =========== ========== ======== ============ ===========
tt      19.28      14.78       -0.08      50.8     8.65         51.5
ss_hot  26.31      19.27       -0.16      51.0     13.41        45.4
ss_cold 24.59      17.93       -0.14      51.0     13.21        44.1
ff_cold 15.82      12.05       -0.05      50.7     5.83         60.5
X1      21.90      16.47       -0.13      51.0     8.08         55.4
X2      18.49      13.82       -0.05      50.7     7.16         49.3
X3      23.54      18.25       -0.13      50.9     12.82        42.1
X4      15.90      12.57       -0.07      50.8     6.49         64.7
======= ========== =========== ========== ======== ============ ===========

Deserialiser:

======= =========== =========== ============ ============= =========== =====
corner  data errors flag errors setup margin latest launch ck625 delay power
        of bits     of bits     ps           ps            ps          uW
======= =========== =========== ============ ============= =========== =====
tt      0 of 104    0 of 52     384.3        13.2          19.8        68.8
ss_hot  0 of 104    0 of 52     377.2        18.0          27.6        61.2
ss_cold 0 of 104    0 of 52     378.8        17.3          25.6        58.5
ff_cold 0 of 104    0 of 52     388.5        10.1          15.1        80.8
X1      0 of 104    0 of 52     382.0        15.2          22.4        73.0
X2      0 of 104    0 of 52     385.7        11.8          18.1        67.8
X3      0 of 104    0 of 52     378.4        16.8          25.9        58.6
X4      0 of 104    0 of 52     387.9        10.7          15.8        83.9
======= =========== =========== ============ ============= =========== =====

At X3 the summing-node transresistance is 1070 ohm, 75 % of 1426 ohm at ss_hot, so it is within 25 % of ss_hot's.
