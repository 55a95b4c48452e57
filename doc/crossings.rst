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

The tables below come from commit 2213abf. The run took 89 CPU minutes
and 30 minutes of wall time with 3 simulations at once.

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
tt      24.7 0.987   20.9 134
ss_hot  20.8 1.005   21.6 123
ss_cold 20.3 0.982   16.0 107
ff_cold 30.5 0.987   23.8 159
X1      22.5 0.987   17.6 118
X2      28.1 1.004   29.5 167
X3      27.6 0.988   29.6 170
X4      22.6 0.989   16.5 114
======= ==== ======= ==== ======

Delay cell at the codes recorded for each corner and crossing:

======= ===== ===== ===== ====== =========== ======= =======
corner  dcode gcode delay ripple compression DC gain current
                    ps    ps     %           dB      mA
======= ===== ===== ===== ====== =========== ======= =======
tt      15    4     49.45 1.42   3.6         -0.05   3.09
ss_hot  9     2     50.25 2.21   4.8         -0.95   2.57
ss_cold 10    4     49.25 0.97   3.2         +0.26   2.46
ff_cold 24    5     50.38 1.77   3.4         +0.10   3.86
X1      11    5     49.65 1.43   2.7         +0.02   2.80
X2      20    1     50.08 2.12   5.9         -0.49   3.57
X3      17    0     49.43 2.21   4.2         -1.55   3.33
X4      12    7     49.06 2.38   3.8         +0.24   2.91
======= ===== ===== ===== ====== =========== ======= =======

At X3 the code sweep finds no gcode within 1.0 dB of -0.05 dB (gains -1.55, -1.89, -2.23, -2.55, -2.86, -3.16, -3.46, -3.74), so the cell runs there at the gcode whose gain lies nearest tt's.

Taps into the summing node (path gain and compression at full scale, 300 mVppd):

======= ========= ======== ========== ========= ======== =========
corner  gm at +31 tap      tap        path gain path     gm change
        mS        compr. % current mA at +31    compr. % 1/V
======= ========= ======== ========== ========= ======== =========
tt      1.935     6.4      0.510      2.08      13.5     -0.18
ss_hot  1.543     4.5      0.431      1.49      9.8      +0.18
ss_cold 1.695     5.8      0.378      2.28      11.9     +0.41
ff_cold 2.284     7.2      0.624      1.98      14.2     -0.89
X1      1.717     6.2      0.444      2.29      12.7     -0.11
X2      2.068     4.9      0.626      1.40      11.0     -0.42
X3      1.854     3.9      0.498      1.11      7.1      +0.52
X4      1.697     7.0      0.462      1.72      12.8     -1.88
======= ========= ======== ========== ========= ======== =========

Summing node with five taps at code 0 and three slicers:

======= ==== ========= ====== ========== =========== ====== =============
corner  Rt   bandwidth output trim range trim step   noise  offset change
        ohm  GHz       CM V   mV         mV (least)  mV rms mV/V
======= ==== ========= ====== ========== =========== ====== =============
tt      1039 21.8      0.398  -84/+83    2.65 (2.48) 3.65   +1.1
ss_hot  937  17.9      0.376  -70/+70    2.22 (2.05) 3.18   +3.3
ss_cold 1326 18.7      0.378  -77/+77    2.45 (2.28) 3.84   +3.5
ff_cold 822  28.4      0.418  -80/+79    2.51 (2.38) 3.34   -1.9
X1      1299 19.2      0.418  -89/+88    2.81 (2.65) 3.94   +1.5
X2      635  26.3      0.375  -70/+69    2.20 (2.03) 2.90   +0.3
X3      586  23.1      0.374  -52/+52    1.66 (1.51) 2.33   +3.8
X4      937  24.8      0.418  -66/+66    2.10 (2.02) 3.58   -4.6
======= ==== ========= ====== ========== =========== ====== =============

Data slicer threshold against trim code at the summing node's output common mode:

======= ===== ========= ========== =========== =========== ===========
corner  input threshold threshold  threshold   step        threshold
        CM V  code 0 mV code 21 mV code 127 mV mV (least)  change mV/V
======= ===== ========= ========== =========== =========== ===========
tt      0.398 -44.4     1.6        245.9       2.29 (2.02) 5.2
ss_hot  0.376 -41.1     1.9        223.6       2.08 (1.87) 6.3
ss_cold 0.378 -41.0     1.6        227.0       2.11 (1.82) 5.5
ff_cold 0.418 -48.5     1.5        276.8       2.56 (2.24) 5.2
X1      0.418 -45.6     1.6        246.9       2.30 (2.03) 4.8
X2      0.375 -43.4     1.7        242.3       2.25 (2.00) 5.9
X3      0.374 -40.8     2.6        227.1       2.11 (1.83) 8.2
X4      0.418 -48.7     1.1        273.5       2.54 (2.24) 3.8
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

At X3 the summing-node transresistance is 586 ohm, 63 % of 937 ohm at ss_hot, so it is not within 25 % of ss_hot's.
