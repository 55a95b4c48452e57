Datasheet
=========

loctapline is a 10 Gb/s NRZ receiver slice for accelerator-to-accelerator links over a board
trace and a short cable, on the ASAP7 predictive 7 nm FinFET PDK at 0.7 V. A 100 ohm L-pad
terminates the line and sets the input common mode. The equaliser is a 5-tap fractionally
spaced analog transversal filter: four 50 ps OTA-C delay cells (third-order linear-phase
ladders whose floating inductor is a gyrator) give T/2 tap spacing, and five Gilbert taps with
6-bit sign-magnitude current DACs sum at a transimpedance node. Half-rate StrongARM slicers
decide the data, and a transistor 1:8 deserialiser hands 8-bit words to the logic at 1.25 GHz.
The SystemVerilog logic trims the offsets of the summing node and the three slicers and trains
the five weights by sign-sign LMS. The IP is pre-layout. Every figure below comes from
schematics with junction geometry and stated wire loads, from the real-number model built on
them, or from the project's channel model, and each table says which.

::

   bench TX ─ channel ─ 1 nF ─┬─ RXP/RXN pads (150 fF each)
   (600 mVppd, 100 ohm,       │
    15 ps edges)              TERM: 100 ohm L-pad to VCM, -6 dB, mute switch across its output
                              │
                              ├──────────────── tap 0 ─┐
                              DCELL1 ── tap 1 ─────────┤
                              DCELL2 ── tap 2 ─────────┤   five GILBERT taps, 6-bit sign-magnitude
                              DCELL3 ── tap 3 ─────────┤
                              DCELL4 ── tap 4 ─────────┘
                                └─ DLOAD (dummy input)   SUMNODE (transimpedance, offset trim)
                                                           │ slicer input
               CK0/CK180 5 GHz ─ CKBUF ─ SA_EVEN, SA_ODD, SA_ERROR (StrongARM, trim DACs)
                                                           │
                                          DESER 1:8 data, 1:4 error, ck1g25, ck625
                                                           │
        logic: 8:16 gearbox (625 MHz), bring-up sequencer, offset trims, sign-sign LMS,
               PRBS7 generator and checker, registers (dcode, gcode, weights, trims, dLev)

The IP is two parts. The analog die is the subcircuit ``rx_die`` in ``spice/rx_lane.sp``
(termination, bias, delay line, taps, summing node, slicers, clock buffer, deserialiser and
on-die decap). The logic is ``rx_logic`` in ``rtl/``. The wrapper ``rx_lane`` adds only the
package model of the testbench.

Headline
--------

The worst figure over tt, ss_hot, ss_cold and ff_cold, from the sign-off run of commit 218cd74
(``.ci/run`` in a clean clone with an empty HOME, last line ``SIGNOFF PASS``). The lane rows are
schematic, settle and the frozen eye come from the model, and the flow rows from the kit's
OpenROAD flow at its slow and fast corners. Every row is in Results below.

==========================================================  ==========================  ======================
figure                                                      worst                       limit
==========================================================  ==========================  ======================
PRBS7 errors at the deserialiser, 160 bits a corner         0                           0
eye height at the slicer input, mVppd                       69.3 (ss_hot)               50 at the slow corners
eye height with doubled wire loads, mVppd                   59.6 (ss_hot)               40 at the slow corners
least frozen eye of the model, 24 noise seeds, mVppd        76.3 (ss_hot)               50 at the slow corners
trims and LMS settled from reset, us                        40.63 (ss_hot, ff_cold)     50
slicer offset after trim, 20 mismatch seeds, mV             3.86 (ff_cold)              8
supply rejection at 2.5 GHz, 20 seeds, dB                   20.90 (ss_cold)             20
supply rejection, trim held at 16 and 48, dB                29.03 (ff_cold)             20
energy at tt, pJ/bit                                        1.09                        2.0
logic setup slack after routing, ns                         0.006 (slow)                0
logic hold slack after routing, ns                          0.022 (fast)                0
CI wall time and CPU total (``.ci/run``, 8 cores)           5152 s, 31,329 CPU s        30 minutes aimed at
==========================================================  ==========================  ======================

Pins
----

Analog die
~~~~~~~~~~

A bus ``name[k:0]`` is written in the netlist as separate pins ``namek`` .. ``name0``, most
significant bit first. Every code pin is a static logic level (0 V or VDD) driven by a logic
output (next table), which changes on ``ck625``.

==================================  ===  ========  =====================================================
pin                                 dir  domain    meaning
==================================  ===  ========  =====================================================
``rxp``, ``rxn``                    in   analog    line input after the 1 nF coupling capacitors, 100 ohm
                                                   differential, 150 fF of pad and ESD a side
``ckp``, ``ckn``                    in   5 GHz     half-rate sampling clock, complementary, 0 to VDD
``dcode[4:0]``                      in   ck625     delay-cell capacitor trim, higher code longer delay
``gcode[2:0]``                      in   ck625     delay-cell termination trim, nominal at 4
``mute``                            in   ck625     high closes the switch across the termination output
``t0w[5:0]`` .. ``t4w[5:0]``        in   ck625     tap weights, sign-magnitude (bit 5 sign, bits 4..0
                                                   magnitude)
``strim[5:0]``                      in   ck625     summing-node offset trim, higher code raises the
                                                   slicer input
``etrim[6:0]``, ``otrim[6:0]``      in   ck625     SA_EVEN and SA_ODD threshold trims, zero at code 21
``rtrim[6:0]``                      in   ck625     SA_ERROR threshold, its null plus the target level
``data[7:0]``                       out  ck1g25    deserialised word, ``data0`` earliest, launched on the
                                                   falling edge of ``ck1g25``
``error[3:0]``                      out  ck1g25    error-slicer decisions, ``error k`` taken with
                                                   ``data 2k``
``ck1g25``                          out  clock     1.25 GHz word clock, divided from ``ck0``
``ck625``                           out  clock     625 MHz logic clock, divided from ``ck1g25``
``slp``, ``sln``                    out  analog    slicer input (summing-node output), for observation
``vdd``                             in   supply    0.7 V die supply
``vss``                             in   supply    ground and substrate
==================================  ===  ========  =====================================================

The deserialiser's dividers have no reset, so the phase of ``ck625`` against the word stream
is arbitrary. The logic finds the word boundary itself.

Logic
~~~~~

``rst_n`` is asserted asynchronously and released through a two-flop synchroniser in each clock
domain. Every output comes from a register and is known from reset.

============================================  ===  =====  ========  ==========================================
port                                          dir  width  domain    meaning
============================================  ===  =====  ========  ==========================================
``ck1g25``                                    in   1      clock     word clock from the deserialiser
``ck625``                                     in   1      clock     logic clock from the deserialiser
``rst_n``                                     in   1      async     reset, active low
``data_word``                                 in   8      ck1g25    ``data7..data0``, ``data0`` earliest
``error_word``                                in   4      ck1g25    ``error3..error0``
``reg_sel``, ``reg_enable``, ``reg_write``    in   1      ck625     register port controls
``reg_addr``                                  in   6      ck625     word address
``reg_wdata``                                 in   16     ck625     write data
``reg_rdata``                                 out  16     ck625     read data
``dcode``                                     out  5      ck625     to the die's ``dcode[4:0]``
``gcode``                                     out  3      ck625     to the die's ``gcode[2:0]``
``mute``                                      out  1      ck625     to the die's ``mute``
``weight0`` .. ``weight4``                    out  6      ck625     to ``t0w[5:0]`` .. ``t4w[5:0]``
``strim``                                     out  6      ck625     to ``strim[5:0]``
``etrim``, ``otrim``, ``rtrim``               out  7      ck625     to the three slicer trims
``state``                                     out  4      ck625     sequencer state (codes below)
``fail_cause``                                out  4      ck625     zero unless the state is FAIL
============================================  ===  =====  ========  ==========================================

The ports of each leaf cell are listed in Block interfaces, section Ports.

Registers
---------

The register port is APB-like. A transfer is a setup cycle (``reg_sel`` high, ``reg_enable``
low) followed by an access cycle (both high), with no wait states. A write takes effect at the
end of the access cycle. Read data is registered in the setup cycle and holds through the access
cycle. Addresses not listed read zero and ignore writes, and writes to read-only registers are
ignored. Every count is in ``ck625`` words of 1.6 ns.

=======  ============  ======  =====  ======  ======  ====================================================
address  register      field   width  reset   access  meaning
=======  ============  ======  =====  ======  ======  ====================================================
0x00     CTRL          0       1      1       rw      enable: while low the sequencer is held in RESET
0x00     CTRL          1       1      0       w       restart: a one sends the sequencer to RESET from any
                                                      state, FAIL included (reads 0)
0x00     CTRL          2       1      0       rw      track: LMS keeps running in DATA
0x01     DCODE         4:0     5      15      rw      delay-cell capacitor trim
0x02     GCODE         2:0     3      4       rw      delay-cell termination trim
0x03     DLEV          6:0     7      20      rw      starting error-slicer target, in trim codes above its
                                                      null
0x04     LMS_STEP      9:0     10     64      rw      sign products for one weight step (0 acts as 1)
0x05     LEAK          7:0     8      16      rw      leakage in sixteenths of a sign product a block for
                                                      each code of weight
0x08     WEIGHT0       5:0     6      0       r       tap 0 weight, sign-magnitude as on its pin
0x09     WEIGHT1       5:0     6      0       r       tap 1 weight
0x0A     WEIGHT2       5:0     6      0       r       tap 2 weight (cursor)
0x0B     WEIGHT3       5:0     6      0       r       tap 3 weight
0x0C     WEIGHT4       5:0     6      0       r       tap 4 weight
0x0D     STRIM         5:0     6      32      r       summing-node trim in use
0x0E     ETRIM         6:0     7      21      r       SA_EVEN trim in use
0x0F     OTRIM         6:0     7      21      r       SA_ODD trim in use
0x10     RTRIM         6:0     7      21      r       SA_ERROR trim in use
0x11     STATUS        3:0     4      0       r       sequencer state
0x11     STATUS        7:4     4      0       r       fail cause
0x11     STATUS        11:8    4      0       r       state in which the failure was raised
0x12     PRBS_ERRORS   15:0    16     0       r       PRBS7 checker errors in DATA, saturating at 65,535
0x13     BIAS_WORDS    15:0    16     3750    rw      words of BIAS_WAIT
0x14     ADAPT_WORDS   15:0    16     6000    rw      LMS words of ADAPT
0x15     ADAPT2_WORDS  15:0    16     8000    rw      LMS words of ADAPT2
0x16     TRIM_TIMEOUT  15:0    16     1024    rw      words a trim state, or a phase of a RETRIM, may take
0x17     ADAPT3_WORDS  15:0    16     4000    rw      LMS words of ADAPT3
0x18     DLEV_USED     6:0     7      20      r       target level in use, DLEV until the end of ADAPT2
                                                      sets it
=======  ============  ======  =====  ======  ======  ====================================================

DCODE and GCODE reset to the codes recorded for tt. The delay cell's codes depend on supply and
temperature as well as on process. The code sweep records them at the locked corners (tt 15
and 4, ss_hot 9 and 2, ss_cold 10 and 4, ff_cold 24 and 5) and ``make crossing-codes`` at the
crossings (X1, ss at 0.735 V and 0 C, 11 and 5; X2, ff at 0.665 V and 100 C, 20 and 1; X3, ss
at 0.665 V and 100 C, 17 and 0; X4, ff at 0.735 V and 0 C, 12 and 7), and a part's codes must
be written before the sequencer leaves BIAS_WAIT. The model harness
writes them four words after reset release. Alternatively CTRL.enable is cleared, the codes
written and enable set again.

Weights are sign-magnitude: bit 5 set is negative and bits 4..0 are the magnitude, 0 to 31.
A higher ``etrim``, ``otrim`` or ``rtrim`` raises that slicer's threshold from zero at code 21,
and the data slicers use codes 0 to 42. ``rtrim`` is at most 127. The step is 1.6 to 2.9 mV a
code over the 20 mismatch seeds and the four corners (schematic, slicer_trim bench of the
sign-off run of commit 218cd74).

Bring-up sequence
-----------------

The sequencer leaves RESET by itself while CTRL.enable is set, which is its reset value. It mutes
the input for every trim, so the taps and the delay line run at their codes and their offsets are
trimmed out as DATA sees them. It then trains the weights in three rounds of LMS, each followed
by a retrim at the frozen weights, and enters DATA. Every trim is a binary search that waits 8
words for each new code and then weighs 64 decisions (8 words of 8). A search over 64 codes takes
7 steps and 114 words with its handshake, and one over a slicer's 43 codes takes 6 or 7 steps
(98 or 114 words).

The word counts below are those of the RTL, and the measured lengths are from the logic bench's
trace of each locked corner in the logic bench at tt on commit e050baf
(``python3 -m loctapline.benches.logic``, RTL in Verilator around the model). A word is 1.6 ns.

====  ==========  ==============================  ===============  ====  =========================
code  state       length in words                 time (us)        mute  fail causes it can raise
====  ==========  ==============================  ===============  ====  =========================
0     RESET       2 (synchroniser included)       0.003            on    none
1     BIAS_WAIT   BIAS_WORDS (3,750)              6.000            on    none
2     TRIM_SUM    342, time-out 1,024             0.547, 1.638     on    1, 7
3     TRIM_EVEN   98 or 114, time-out 1,024       0.157 or 0.182   on    2, 7
4     TRIM_ODD    98 or 114, time-out 1,024       0.157 or 0.182   on    3, 7
5     TRIM_ERROR  98 or 114, time-out 1,024       0.157 or 0.182   on    4, 5, 7
6     ADAPT       6,000 + 3 x 90 + 25 = 6,295     10.072           off   6
7     RETRIM      636 to 684, 1,024 a phase       1.018 to 1.094   on    2, 3, 4, 5, 7
8     ADAPT2      8,000 + 5 x 90 + 46 = 8,496     13.594           off   6
9     RETRIM2     636 to 684, 1,024 a phase       1.018 to 1.094   on    2, 3, 4, 5, 7
11    ADAPT3      4,000 + 1 x 90 + 25 = 4,115     6.584            off   6
12    RETRIM3     636 to 684, 1,024 a phase       1.018 to 1.094   on    2, 3, 4, 5, 7
10    DATA        until restart or enable low                      off   none
15    FAIL        until restart or enable low                      on
====  ==========  ==============================  ===============  ====  =========================

The ADAPT lengths are the LMS words of the register, the tracks (90 words each, muted for 82 of
them) and the freeze. With the reset values DATA is entered 25,346 to 25,394 words
(40.55 to 40.63 us) after reset release at the four corners, against the specification's
31,250 words (50 us).

=====  ================================================================================
cause  meaning
=====  ================================================================================
0      none
1      summing-node null at an end of its range in TRIM_SUM, decisions unbalanced
2      SA_EVEN trim at an end of its range, decisions unbalanced
3      SA_ODD trim at an end of its range, decisions unbalanced
4      SA_ERROR null at an end of its range, decisions unbalanced
5      SA_ERROR null plus the level in use above 127
6      rounded mean of the cursor weight (tap 2) zero or below at the end of an ADAPT
7      a trim state, or a phase of a RETRIM, ran past TRIM_TIMEOUT words
=====  ================================================================================

A search fails only when its final code sits at an end of its range with more than 48 of the
64 decisions asking to go further.

- TRIM_SUM nulls the summing node against each of the three slicers, with the slicer trims at
  code 21 and every weight at zero, and sets strim to the midpoint of the lowest and highest
  null. The time-out covers the three searches together.
- TRIM_EVEN and TRIM_ODD trim the two data slicers on their own decisions. TRIM_ERROR finds the
  error slicer's null and sets RTRIM to the null plus DLEV.
- ADAPT loads +16 on tap 2 and zero on the other taps, unmutes the input and runs sign-sign LMS
  for ADAPT_WORDS words (below). ADAPT2 and ADAPT3 start from the frozen weights with the sums
  cleared.
- Each RETRIM returns the three slicer trims to code 21 and nulls the summing node again with
  the weights held, as TRIM_SUM does, then trims the three slicers in turn. A summing-node null
  at a range end is kept without a failure here, because the slicers take the rest and fail at
  their own ends. The word count restarts when the slicers' phase begins, so each phase has the
  whole time-out. From RETRIM2 on, RTRIM is the null plus DLEV_USED.

Tracks
~~~~~~

The taps and the delay line carry their mismatch offsets to the slicer input in proportion to
the weights, so the summing node's null drifts while LMS trains. Each ADAPT therefore stops LMS
after every 1,024 of its LMS words, outside the last 2,048 that the means average, and tracks
the null. At the reset lengths this gives tracks at LMS words 1,024, 2,048 and 3,072 of ADAPT,
at 1,024 to 5,120 of ADAPT2 and at 1,024 of ADAPT3.

- The input is muted and strim is searched against SA_EVEN in a window of 8 codes below and 7
  above its code, cut at 0 and 63, with the slicer trims held. The search takes 82 words, and a
  result at a window end is kept.
- strim moves half the change found, truncated toward its old code, so a change of one code
  moves nothing.
- The input is unmuted and LMS resumes after 8 pipeline words. The word count, the LMS sums and
  the means' totals hold through the track, so the length registers count LMS words only.

A track raises no fail cause and has no time-out of its own. DATA has no tracks.

Freeze
~~~~~~

During the last 2,048 LMS words of each ADAPT every weight is added into a total at each 64-word
block end (32 block ends). At the last word LMS stops and each weight is loaded with the rounded
mean of its total, halves away from zero. This takes 25 words. At the end of ADAPT2 the level is
set first from the cursor's total, DLEV_USED = round(DLEV x 21 x count / total), held between 8
and 127 less the error slicer's null of RETRIM, and every weight is then scaled by DLEV_USED /
DLEV, so the cursor lands near 21 codes. This takes 46 words. A cursor whose rounded mean is
zero or below raises cause 6, and no division by it is made.

DATA and CTRL.track
~~~~~~~~~~~~~~~~~~~

In DATA the input is unmuted, the weights, the trims and the level are held, and the PRBS7
checker counts from 8 words after entry into PRBS_ERRORS (cleared outside DATA). DATA is left
only by a restart or by clearing CTRL.enable. It makes no tracks and no check of the cursor.

With CTRL.track set, LMS keeps running on the weights in DATA from 8 words after entry, with its
leakage, but without tracks, averaging or freeze, and strim and the slicer trims stay where
RETRIM3 left them. The bit changes nothing outside DATA. Its reset value is 0, and the sign-off
figures hold LMS in DATA. The model bench sets it in a second run of each seed only to measure
the settle time. Note that with a weight shift on the slicer input, LMS left running settles on
the far side of the answer from the frozen weights (Logic and training, section Tracks in ADAPT).

FAIL
~~~~

FAIL mutes the input and holds the state in which the failure was raised in STATUS[11:8], which
tells a failure in a RETRIM from one in the first trims. The weights and trims stay as they were.
FAIL is left only by a restart or by clearing CTRL.enable, and every trim returns to its zero
code in RESET.

What LMS trains
---------------

The error slicer samples with SA_EVEN against +dLev, so LMS updates only on even bits decided as
one. For the even bit ``n`` the regressors are:

- taps 0, 2 and 4: ``d[n+1]``, ``d[n]`` and ``d[n-1]``,
- taps 1 and 3: the common sign of the two decisions they sit between (``d[n+1]`` and ``d[n]``,
  ``d[n]`` and ``d[n-1]``), with no update where those differ.

LMS therefore trains three directions, the equalised response at the cursor and one UI either
side of it. An odd tap has no regressor of its own. Before leakage its sum of sign products is
exactly the mean of its two neighbours' sums, so with the leakage proportional to each weight it
settles near the mean of its neighbours. The leakage also pins the two directions that the
regressors leave free. The logic bench's odd-tap case compares w1 and w3 with a least-squares
reference from the model's pulse responses at tt (5.0 and 3.7 codes against the trained 6 and 2,
with the same sign).

The model bench measures the eye at the worst seed's frozen codes with each odd tap moved one and
two codes either side, noise off (sign-off run of commit 218cd74,
``python3 -m loctapline.benches.model``, model, 552 UI of PRBS7 a measurement):

=======  ===========  =====  =====  =====  =====  =====
corner   frozen eye   tap    -2     -1     +1     +2
         mVppd               mVppd  mVppd  mVppd  mVppd
=======  ===========  =====  =====  =====  =====  =====
tt       112.3        w1     77.3   94.9   119.6  124.7
                      w3     81.0   96.7   117.5  121.3
ss_hot   76.3         w1     47.7   62.0   83.9   89.4
                      w3     55.5   65.9   81.3   84.0
ss_cold  115.3        w1     71.6   93.5   137.1  145.9
                      w3     74.0   94.6   134.9  141.9
ff_cold  98.3         w1     67.7   83.1   103.9  107.8
                      w3     69.9   84.1   102.4  105.7
=======  ===========  =====  =====  =====  =====  =====

At every corner the model's eye opens as either odd tap moves up and closes as it moves down,
and the largest eye within two codes is at +2 on both odd taps. The neighbours' mean is
therefore not the model's best code for an odd tap. Two codes up would add 9.5 to 30.6 mVppd
on w1 and 7.4 to 26.6 mVppd on w3, and one code down takes 14.3 to 21.9 mVppd off w1. A
regressor of the odd taps' own is not built in this release. The cursor target of 21 codes
keeps the slow-corner eye at 62.0 mVppd on the model with w1 a code low.

Operating conditions
--------------------

==================  ==========================================================================
condition           value
==================  ==========================================================================
supply              VDD 0.70 V +- 5 % (0.665 to 0.735 V), reaching the die through 0.1 ohm and
                    0.5 nH in each rail in the testbench, with 50 pF and a damped 200 pF of
                    on-die decap
temperature         0 to 100 C
process             ASAP7 BSIM-CMG tt, ss and ff, every gate 20 nm, resistors and capacitors
                    ideal and spread by 15 % and 10 % (rscale, cscale)
data rate           10 Gb/s NRZ (UI 100 ps), PRBS7 in the lane and model runs
far-end driver      600 mVppd into 100 ohm (1.2 V open circuit), 15 ps edges
channel             25 cm of FR-4 and 0.4 m of twinax as an RLGC ladder with skin and dielectric
                    loss, 14 dB down at 5 GHz (13.5 to 14.5 dB allowed), 1 nF coupling
                    capacitors at the receiver, 150 fF a pad
input swing         at most 300 mVppd at the termination output, into the delay line and
                    tap 0, after the L-pad's 6 dB (Block interfaces, section Signal levels at
                    0.70 V)
reference clock     ``ckp``/``ckn`` at 5 GHz, complementary 0 to VDD square waves through 50 ohm
                    with 15 ps edges. There is no clock recovery in this release, and the phase
                    is set outside the IP (below).
==================  ==========================================================================

The locked corners of the sign-off configuration are:

=======  =======  =====  ===  ======  ======  ==========
corner   process  VDD    T    rscale  cscale  wire_scale
                  V      C
=======  =======  =====  ===  ======  ======  ==========
tt       tt       0.700  25   1.00    1.00    1
ss_hot   ss       0.665  100  1.15    1.10    1
ss_cold  ss       0.665  0    1.15    1.10    1
ff_cold  ff       0.735  0    0.85    0.90    1
=======  =======  =====  ===  ======  ======  ==========

The doubled-wire row runs the lane at ss_hot and ss_cold with wire_scale 2, which doubles every
wire load of the delay cells, the dummy stage and the summing node. The four crossings of the
supply, temperature and passive ranges (X1 to X4) are covered by each block's shortest bench
only, on commit 18076a4 (Design notes, section Crossed corners), and no lane, model or
mismatch run has been made there.

The testbenches place the clock at the model's eye centre less the measured clock path, which is
15.8 ps at ff_cold, 19.3 ps at tt, 24.6 ps at ss_cold and 26.3 ps at ss_hot (schematic, lane
bench of the sign-off run of commit 218cd74). The duty cycle of ``ck0`` at the slicers is 50.7 to
51.0 %. The model's timing margin assumes 0.3 ps rms of clock jitter. In the logic bench the
lane still trains to DATA with no PRBS error when sampled 12.5 ps early or late (model).

Results
-------

Every value below is from the sign-off run of commit 218cd74, which is
``signoff run signoff/loctapline.toml`` as ``.ci/run`` made it in a clean clone with an empty
HOME. The last column names the bench of ``signoff/loctapline.toml`` that printed the figure.
The benches lane, model, logic, delay_cell, term, psrr and slicer_trim are the commands
``python3 -m loctapline.benches.BENCH``, and channel, taps, deser and clock_path are ngspice
decks under ``benches/`` with the post script of the same name. A value in parentheses is
printed by the run at a corner where its row is not held. A transient proves no error rate, so
each transient row gives the bits it simulated.

Source is one of: schematic (ngspice on the schematics), model (the real-number model, with its
parameters measured on the schematics at the same corner, and the RTL in Verilator), channel
model, and netlist (a count over the schematic netlist).

.. list-table::
   :header-rows: 1
   :widths: 20 10 9 9 9 9 9 25

   * - row
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - source
     - bench, bits simulated, status
   * - PRBS7 errors at the deserialiser, typical (lane_prbs_errors_typical)
     - 0 errors
     - 0
     -
     -
     -
     - schematic
     - lane, 210 bits simulated and 160 compared, met
   * - bits compared, typical (lane_prbs_bits_typical)
     - 127 or more
     - 160
     -
     -
     -
     - schematic
     - lane, 210 bits simulated, met
   * - PRBS7 errors at the deserialiser (lane_prbs_errors)
     - 0 errors
     - 0
     - 0
     - 0
     - 0
     - schematic
     - lane, 210 bits simulated and 160 compared a corner, met
   * - bits compared (lane_prbs_bits)
     - 127 or more
     - 160
     - 160
     - 160
     - 160
     - schematic
     - lane, 210 bits simulated a corner, met
   * - eye height at the slicer input, mVppd (eye_height)
     - 50 or more
     - (100.9)
     - 69.3
     - 108.6
     - (96.3)
     - schematic
     - lane, 210 bits, met
   * - eye width at zero threshold, UI (eye_width)
     - 0.40 or more
     - (0.67)
     - 0.55
     - 0.64
     - (0.64)
     - schematic
     - lane, 210 bits, met
   * - energy per bit, clock buffer included, pJ/bit (energy)
     - 2.0 or less
     - 1.09
     - (0.87)
     - (0.82)
     - (1.42)
     - schematic
     - lane, 210 bits, met
   * - eye height with doubled wire loads, mVppd (eye_height_double_wire)
     - 40 or more
     -
     - 59.6
     - 90.2
     -
     - schematic
     - lane at wire_scale 2, 210 bits, met (stretch row)
   * - model against schematic on eye height, % (model_agreement)
     - 20 or less
     - 11.3
     - 10.4
     - 6.5
     - 2.2
     - model and schematic
     - lane, the same 210 bits in both, met
   * - ideal elements in the IP (ideal_elements)
     - 0
     - 0
     - 0
     - 0
     - 0
     - netlist
     - lane, met
   * - passives not following rscale or cscale (unscaled_passives)
     - 0
     - 0
     - 0
     - 0
     - 0
     - netlist
     - lane, met
   * - leaf nets with no wire load (unloaded_nets)
     - 0
     - 0
     - 0
     - 0
     - 0
     - netlist
     - lane, met
   * - transistors without junction geometry (devices_without_junctions)
     - 0
     - 0
     - 0
     - 0
     - 0
     - netlist
     - lane, met
   * - gates other than 20 nm (illegal_gates)
     - 0
     - 0
     - 0
     - 0
     - 0
     - netlist
     - lane, met
   * - delay-cell group delay at 0.1 GHz, ps (delay_value)
     - 47.5 to 52.5
     - 49.33
     - 50.13
     - 49.14
     - 50.24
     - schematic
     - delay_cell, AC, met
   * - delay-cell group-delay ripple to 5 GHz, ps (delay_ripple)
     - 5 or less
     - 1.38
     - 2.16
     - 0.91
     - 1.71
     - schematic
     - delay_cell, AC, met
   * - dcode picked with 16 aF a fin of fringe (fringe_code)
     - 2 to 29
     - 9
     - 3
     - 5
     - 19
     - schematic
     - delay_cell, AC, met
   * - group delay at that code, ps (fringe_delay)
     - 47.5 to 52.5
     - 49.26
     - 49.46
     - 50.02
     - 49.36
     - schematic
     - delay_cell, AC, met
   * - ripple at that code, ps (fringe_ripple)
     - 5 or less
     - 3.38
     - 4.02
     - 3.22
     - 3.14
     - schematic
     - delay_cell, AC, met
   * - slicer offset after trim, worst of 20 seeds, mV (slicer_offset)
     - 8 or less
     - 2.34
     - 2.47
     - 2.47
     - 3.86
     - schematic
     - slicer_trim, ramp transients and the trim sequence in Verilator, no data bits, met
   * - seeds whose trims end in FAIL (slicer_failed_seeds)
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic
     - slicer_trim, met
   * - mismatch seeds, slicer trim run (slicer_offset_seeds)
     - 20 or more
     - 20
     - 20
     - 20
     - 20
     - schematic
     - slicer_trim, met
   * - threshold sigma at two fins, slicer trim run, mV (slicer_offset_sigma)
     - 12 or more
     - 12
     - 12
     - 12
     - 12
     - schematic
     - slicer_trim, met
   * - supply rejection at 2.5 GHz, trimmed, worst of 20 seeds, dB (supply_rejection)
     - 20 or more
     - 23.23
     - 21.96
     - 20.90
     - 22.45
     - schematic
     - psrr, AC, met
   * - mismatch seeds, supply rejection run (supply_rejection_seeds)
     - 20 or more
     - 20
     - 20
     - 20
     - 20
     - schematic
     - psrr, met
   * - threshold sigma at two fins, supply rejection run, mV (supply_rejection_sigma)
     - 12 or more
     - 12
     - 12
     - 12
     - 12
     - schematic
     - psrr, met
   * - supply rejection at 2.5 GHz, nominal devices, summing-node trim held at 16 and at 48,
       worse of the two, dB (supply_rejection_held_trim; run of commit f5e23b9)
     - 20 or more
     - 32.99
     - 30.61
     - 37.46
     - 29.03
     - schematic
     - psrr, AC, not met at ff_cold (code 48; 20.86 at code 16)
   * - tap path gain has the weight's sign (tap_polarity)
     - 1
     - 1
     - 1
     - 1
     - 1
     - schematic
     - taps, AC, met
   * - least vds - vdssat of taps and summing node at rest, mV (saturation_margin)
     - 25 or more
     - 81.1
     - 78.8
     - 106.9
     - 57.7
     - schematic
     - taps, operating points, met
   * - deserialiser data errors (deser_data_errors)
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic
     - deser, 104 data bits in 14.1 ns, met
   * - deserialiser error-flag errors (deser_flag_errors)
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic
     - deser, 52 flag bits, met
   * - word setup margin to the capturing ck1g25 rise, ps (deser_setup_margin)
     - 0 or more
     - 384.3
     - 377.2
     - 378.8
     - 388.5
     - schematic
     - deser, 104 data bits, met
   * - ck0 duty cycle at the slicers, % (clock_duty)
     - 45 to 55
     - 50.83
     - 50.96
     - 51.00
     - 50.72
     - schematic
     - clock_path, 1.3 ns of clock, met
   * - mute switch leak at 2.5 GHz, % (mute_leak)
     - 3 or less
     - 1.63
     - 2.15
     - 1.90
     - 1.36
     - schematic
     - term, AC, met
   * - channel loss at 5 GHz, dB (channel_loss)
     - 13.5 to 14.5
     - 13.98
     -
     -
     -
     - channel model
     - channel, AC, met
   * - channel pulse against the FFT of S21, % of peak (channel_pulse)
     - 5 or less
     - 0.05
     -
     -
     -
     - channel model
     - channel, one pulse in 11.5 ns, met
   * - trims and LMS settled from reset with a 35 mV supply step, worst seed, us (settle)
     - 50 or less
     - 40.61
     - 40.63
     - 40.58
     - 40.63
     - model
     - model, 40,000 words (640,000 bits) a run, a product and a tracking run for each of 8
       seeds, 24 at ss_hot and ss_cold, met
   * - least frozen eye over the seeds, noise off, mVppd (model_eye_worst)
     - 50 or more
     - (112.3)
     - 76.3
     - 115.3
     - (98.3)
     - model
     - model, 552 UI of PRBS7 a seed after training, met
   * - noise seeds trained for the frozen eye (model_eye_seeds)
     - 24 or more
     - (8)
     - 24
     - 24
     - (8)
     - model
     - model, met
   * - timing margin at an estimated 1e-12 error rate, worst seed, UI (timing_margin)
     - 0.2 or more
     - 0.48
     - 0.37
     - 0.48
     - 0.46
     - model
     - model, statistical eye from one pulse with 0.3 ps rms jitter and 2.1 to 2.6 mV rms
       noise, an estimate, met (stretch row)
   * - logic bench failures (logic_bench)
     - 0
     - 0
     -
     -
     -
     - model
     - logic, 20 cases of up to 40,000 words, each corner's parameters inside, met
   * - logic bench cases (logic_cases)
     - 6 or more
     - 20
     -
     -
     -
     - model
     - logic, met
   * - output bits unknown after reset (logic_reset)
     - 0
     - 0
     -
     -
     -
     - RTL in Icarus
     - logic, 400 words from reset, met
   * - detailed-route violations of the logic (flow_violations)
     - 0
     - 0 (16,779 cells, 43.5 % utilisation); flow bench, slow and fast
     -
     -
     -
     -
     - met
   * - worst setup slack, slow and fast corners, ns (flow_setup_slack)
     - 0 or more
     - 0.006 (slow 0.006, fast 0.365); flow bench, slow and fast
     -
     -
     -
     -
     - met
   * - worst hold slack, slow and fast corners, ns (flow_hold_slack)
     - 0 or more
     - 0.022 (slow 0.058, fast 0.022); flow bench, slow and fast
     -
     -
     -
     -
     - met
   * - on-chip variation derate, early and late, % (flow_derate)
     - 5 or more
     - 5, read back from the flow's final SDC; flow bench, slow and fast
     -
     -
     -
     -
     - met

signoff counts 45 items in this run and met all 45. The two stretch rows are met and gate
nothing.

Trained codes
~~~~~~~~~~~~~

The lane runs on the codes that the logic froze on the model for the seed with the least eye
(sign-off run of commit 218cd74, lane and model benches). The weights are signed codes.

============================  ==============  ==============  ==============  ==============
code                          tt              ss_hot          ss_cold         ff_cold
============================  ==============  ==============  ==============  ==============
w0 to w4                      -8 5 20 2 -13   -8 6 21 1 -16   -8 4 19 2 -12   -8 5 20 2 -13
strim, etrim, otrim, rtrim    32 21 22 51     33 22 22 46     32 21 21 65     32 21 22 48
dcode, gcode (recorded)       15, 4           9, 2            10, 4           24, 5
DLEV_USED                     30              23              44              26
noise seed of the least eye   1 of 8          10 of 24        15 of 24        3 of 8
============================  ==============  ==============  ==============  ==============

Open items
----------

These stand in ``signoff/pending`` with their reasons. Every locked row is met.

- Supply rejection meets 20 dB at every corner with the taps at the codes that noise seed 1
  trains, but at the largest codes that training reaches over seeds 1 to 24 it reads 19.85 dB
  at ss_cold. The larger weights of the cursor target carry more of the delay line's ripple
  to the slicer input (design notes).
- A weight step across a tap's 16-unit segment (tap 2 from 15 to 16) moves the slicer
  input by 29 to 65 mV for about 3 UI, because that segment's tail gates charge through one fin
  (``make weight-step``, design notes). The trained w4 sits at -14 to -16, beside that segment
  on tap 4, and DATA's tracking mode can make such a step. The tap cell is not repaired yet.
- The summing node's CMFB output device and the bias amplifier's pair sit in triode at ss_hot,
  and the summing node has no common-mode rejection of its own at 2.5 GHz. Three sizings of each
  are recorded, and neither is reachable by sizing (design notes).
- The delay cell's output common-mode loop has 1.5 to 4.2 dB of gain, it keeps 4 mV beyond
  vdssat on its node 2 load at ss_hot at rest, and at crossing X3 no gcode brings it within 1 dB
  of tt's gain (-1.55 dB). A re-sizing met all three on the cell but cost supply rejection at
  ss_cold (18.96 dB against 20) in its sign-off run, so it is not in the product.
- On the model the cursor on tap 0 with one post-cursor tap would give about twice the trained
  eye (``doc/design_note.rst``, Tap spacing); the logic trains the cursor on tap 2.
- The whole CI run takes longer than the 30 minutes aimed at (``doc/ci_cost.rst``).
