Real-number model
=================

The model is SystemVerilog with real numbers, one block a file in ``model/``. It runs the lane
from the bench driver to the deserialiser at 16 samples a UI (6.25 ps), and the logic closes
its offset trims and sign-sign LMS around it. Every parameter comes from block simulations of
the transistor cells at the same corner, written to a parameter file that the model reads at
time zero (``+params=FILE``).

Every edge of the internal ``tick`` is one sample. Each block computes its output from its
input and its state within the sample, and updates its state on the edge, so the chain from
driver to slicer adds no delay of its own. Symbol ``k`` is launched at ``k`` UI. The driver sits
at 0 V for the first 4 UI, as the transistor lane does, and then sends PRBS7
(x^7 + x^6 + 1, register 0x7F).

Blocks
------

``ΔV`` is the supply step away from the corner supply, and ``t`` the time from power-up.

==============  ==================  ================================================================
block           file                equation
==============  ==================  ================================================================
channel         ``rx_channel.sv``   ``y[m] = sum_j s[k - D - j] h[16 j + p]`` with ``k`` the symbol
                                    and ``p`` the phase of sample ``m``. ``h`` is ``front_pulse``
                                    moved late by the part of ``channel_delay_s`` below one UI, and
                                    ``D`` is the whole UI of the delay.
termination     ``rx_term.sv``      high-pass ``y = x - c``, ``c += (T_s / coupling_tau_s) y``,
                                    then ``y (1 - exp(-t / vcm_tau_s))``; the line takes
                                    ``mute_leak y`` while ``mute`` is high (``rx_model.sv``)
delay cell      ``rx_dcell.sv``     ``u = f(x) (1 + dcell_gain_per_v ΔV)`` with ``f`` the DC curve,
                                    then the third-order IIR (transposed direct form II)
tap             ``rx_tap.sv``       ``i = tap_gm[c] g(x) (1 + tap_gm_per_v ΔV)`` with ``g`` the
                                    large-signal shape at code +31 and ``c`` the signed code
summing node    ``rx_sumnode.sv``   ``sum_rt_ohm`` times the sum of the tap currents through two
                                    bilinear poles, plus ``sum_trim[strim]`` and
                                    ``sum_supply_v_per_v ΔV``
slicer          ``rx_slicer.sv``    one when ``v + n > sa_threshold[trim] + sa_threshold_per_v ΔV``
deserialiser    ``rx_deser.sv``     word ``j`` holds symbols ``8j`` to ``8j + 7``
==============  ==================  ================================================================

Notes on the blocks:

- Mute scales the termination output ahead of DCELL1 and tap 0 by ``mute_leak``, flat in
  frequency, because the switch across the output leaves that much of a live input there. DCELL1's
  gm0 and tap 0 keep running at their codes, so their offsets stay in the trimmed state.
- The curves are copied onto a uniform grid of 1025 points at time zero and held flat beyond
  their last measured point.
- Each slicer samples its symbols at ``k UI + t_c + clock_offset_s`` with Gaussian jitter of
  ``clock_jitter_s``, by linear interpolation between the two samples around that instant.
  ``n`` is the summing node's output noise of the current sample (``sum_noise_v`` rms) plus the
  slicer's own decision noise (``sa_noise_v`` rms), both seeded from ``+seed``.
- ck1g25 falls 2 UI after the sampling instant of the last bit of a word. The word, the error
  nibble and ck625 change ``deser_launch_s`` later, rounded up to the next sample, and ck1g25
  rises 4 UI after it falls.
- The VCM pole acts on the differential signal only as the power-up factor above. The supply
  step does not move it, because each block's supply sensitivity was measured with VCM
  following the supply.
- The delay cell's IIR is used as fitted, so the model holds only at the recorded dcode and
  gcode of its corner. The dcode and gcode inputs are checked for unknown bits and otherwise
  ignored.

Sampling phase
--------------

At time zero the model runs the linear path (small-signal slopes of the curves) over
``front_pulse`` with tap 2 at +16 and the others at zero, which is how ADAPT starts. The peak of
that pulse, refined by a parabola through its neighbours, plus ``channel_delay_s`` is the cursor
delay ``t_c``: from the launch of a symbol to its sampling instant. The model prints it with the
clock path on its first line.

After training, the eye centre is found again. The trained codes are run open loop over a
PRBS7 pattern with noise off, and the phase of the largest inner height from the lane's eye
measurement is added to ``t_c``. The bench clock phase for the transistor lane is that centre
less ``sa_clock_path_s``, measured from the driver's launch of a symbol to the 50 % point of the
``ck0`` source edge that samples it.

Plusargs
--------

========================  ========  ===========================================================
plusarg                   default   meaning
========================  ========  ===========================================================
``+params=FILE``          required  parameter file of the corner
``+seed=N``               1         seed of noise and jitter
``+noise=0|1``            1         0 turns off noise and jitter
``+supply_step_word=N``   none      rising edge of ck625 at which the step is applied, 0 for time zero
``+supply_step_v=V``      0         signed step
``+clock_offset_s=T``     0         sampling phase from ``t_c``
``+settled=0|1``          0         1 starts from the operating point, VCM and coupling charged
``+pattern=prbs|pulse``   prbs      pulse sends a single +1 symbol at 4 UI
``+offset_sum_v=V``       0         added offset at the summing node output
``+offset_even_v=V``      0         added threshold of SA_EVEN (also ``_odd_``, ``_error_``)
``+weight_offsetK_v=V``   0         summing-node offset a code of tap K (0 to 4), signed code
========================  ========  ===========================================================

Closed loop
-----------

``model/loop_top.sv`` holds the model and ``rx_logic``. In loop mode it releases reset at 1 ns,
before the first word clock, writes DCODE and GCODE of the corner through the register port,
then reads PRBS_ERRORS and DLEV_USED in turn, each every four words. DLEV keeps its reset value
unless ``+dlev=N`` is given, ``+track=1`` sets CTRL.track, and ``+adapt_words``,
``+adapt2_words`` and ``+adapt3_words`` write the lengths of the three ADAPT states. It writes
one trace line a word: word, state, fail cause, the five signed weights, the four trims, the PRBS
error count, mute and the level in use.
Words are counted in ck625 cycles from reset release. The supply step is applied at word 8,192,
down at tt and ff_cold and up at ss_hot and ss_cold.

In open mode the same harness holds the codes given as plusargs (``+w0`` to ``+w4`` signed,
``+strim``, ``+etrim``, ``+otrim``, ``+rtrim``) and writes the slicer input every sample, so one
Verilator build serves both.

The checks are immediate assertions:

=====================================================  =========================================
check                                                  where
=====================================================  =========================================
no unknown bit on any code input                       ``rx_model``, every word
slicer input finite and within +-10 V                  ``rx_model``, every word (fatal)
dcode and gcode equal the written values by word 64    ``loop_top``
state never FAIL                                       ``loop_top``
DATA reached by word 31,250                            ``loop_top``
no weight at +-31 for 1,024 words in DATA              ``loop_top``
=====================================================  =========================================

The loop checks are counted rather than fatal, so a run that goes wrong still writes its whole
trace and its settle figure fails plainly. The bench prints their count as
``loop_assertion_errors``.

Settle time
-----------

Every seed is run twice from reset: the product run, with LMS held in DATA, and a tracking run
with CTRL.track set, where LMS keeps running. The final value of a weight is the mode of the
tracking run's last 5,000 words (a tie goes to the value held at the end). The settle word is the
first word from which every tracking weight stays within two codes of its final value while the
product run is in DATA and its PRBS error count no longer rises. The product run's frozen weights
must each lie within two codes of the final values, or the run is not settled. The settle time is
that word times 1.6 ns. A run that has not settled by its last word reads as its length plus one
word (above the 50 us limit for the standard 40,000-word run).

Statistical eye
---------------

The timing margin is an estimate, not a simulated error rate. The trained codes are run open
loop with a single +1 symbol, noise off, at the supply after the step, and the quiescent slicer
input is taken out to leave the pulse response. Then, at each of 101 phases across one UI:

- every other UI of the record is an ISI term, and the symbols are independent, equiprobable
  and +-1, so their sum is built as a histogram (50 uV bins);
- the noise is Gaussian with the rms of ``sum_noise_v`` and ``sa_noise_v`` together
  (``noise_mv``);
- the jitter is Gaussian with ``clock_jitter_s`` (``clock_jitter_ps``), taken by a 9-point
  Gauss-Hermite average over the sampling instant;
- each data slicer decides against its own threshold at its trained code, and the error rate
  of a phase is the worse of ones and zeros.

The timing margin is the widest run of phases at or below 1e-12, with its ends interpolated in
the logarithm of the rate, and the worse of SA_EVEN and SA_ODD. Nonlinear ISI is only as
accurate as superposition of the pulse allows.

Model bench
-----------

``python3 -m loctapline.benches.model`` runs the measurement step at its corner (through
``Corner.from_env()`` under signoff, or with ``--corner NAME``) and builds the harness once.
On that parameter file and build it trains for 40,000 words with the supply step under each of
the noise seeds 1 to 8, or 1 to 24 at the slow corners (ss_hot and ss_cold), four seeds at a
time (``--workers``), each seed in its own folder (``seed1`` and on) with its product run
(``loop``) and tracking run (``track``). Every seed's frozen codes are run open loop with noise
off for the eye. One code of an odd tap moves the slow-corner eye by about 14 mV, so the slow
corners, where the eye rows are judged, train enough seeds that one freezing an odd tap a code
low is among them. The lane bench chooses its codes from the same seeds.

The frozen eye depends on the seed through the dither that each ADAPT averages. We take the worst
seed for every figure that describes one trained lane: eye, timing margin and codes. The settle
time is the worst over the seeds. The worst seed is chosen in three steps:

- Every seed whose frozen eye height lies within 0.1 mV of the least height is a candidate.
- Among the candidates, the narrowest eye width at zero threshold is found, and every candidate
  within 0.01 UI of it stays.
- The lowest seed number that stays is the worst seed.

Seeds often freeze the same five weights and differ only in their trims and DLEV, and then their
heights are equal to the last bit. The height is the lowest one less the highest zero at the
slicer input, so the summing node's trim, which adds a constant there, cancels out of it, and the
slicer trims and DLEV do not reach the slicer input at all. The width is taken at the zero
threshold that the transistor lane's eye is measured at, so it does see the summing node's trim.
The narrower eye is the worse one for the lane. A tie is therefore broken on a figure that the
lane will see, and two heights or widths that differ only in their last digits always fall in
the same band unless one of them lies right at its edge.

We ran the bench at ss_hot and tt on commit 5462a27 (``signoff sim signoff/loctapline.toml model
--corner ss_hot``, then ``--corner tt``, model on freshly measured parameters). Both show such
ties, though neither falls at the least eye:

======  ==========  ===============  ========================================================
corner  worst seed  eye, width       equal heights
======  ==========  ===============  ========================================================
ss_hot  7           56.7398 mVppd,   seeds 3, 4, 6 and 8 at 61.4559 mVppd with w0 to w4 =
                    0.516 UI         -6 5 16 1 -13. Seed 6 has etrim 22 against 23 and reads
                                     0.539 UI like seeds 3 and 4. Seed 8 alone has strim 32
                                     against 33, and lower slicer trims, and reads 0.599 UI.
tt      6           77.4836 mVppd,   seeds 1 and 4 at 78.6599 mVppd (etrim and DLEV apart,
                    0.630 UI         both 0.619 UI), seeds 3 and 5 at 92.8820 mVppd
                                     (rtrim and DLEV apart, both 0.665 UI)
======  ==========  ===============  ========================================================

The next height above the worst lies 1.32 mV higher at ss_hot and 1.18 mV higher at tt, so the
width did not decide either choice.

A seed that ends outside DATA or has an assertion error is a measured failure: it reads as not
settled and counts in ``failed_seeds``. The failed seeds are then ranked alone by the same three
steps, so one of them is the worst seed and the lane runs its codes. A seed whose run stops or
leaves no finite eye height or width cannot be judged and fails the bench with an ``Error:``
line after the per-seed figures are printed.

At the worst seed's codes, each odd tap is also moved by -2, -1, +1 and +2 codes (held within
-31 to 31) and the eye is measured again, noise off. The odd taps settle at the mean of their
neighbours rather than at a direction of their own, and these eyes show what that costs.

The bench prints:

==============================  =============================================================
figure                          meaning
==============================  =============================================================
``eye_height_worst_mv``         least frozen eye over the eight seeds
``eye_height_spread_mv``        largest frozen eye less the least
``worst_seed``                  seed chosen by the three steps above
``seeds``                       seeds trained and measured
``eye_height_seedN_mv``         frozen eye of seed N
``eye_width_seedN_ui``          width of that eye at zero threshold
``seedN_weight0`` ..            frozen weights and trims of seed N
``seedN_rtrim``
``seedN_dlev``                  level the logic set for seed N (DLEV_USED)
``seedN_settle_us``             settle time of seed N
``odd_tapK_minus2_eye_mv`` ..   eye with weight K (1 or 3) moved by -2, -1, +1 or +2 codes
``odd_tapK_plus2_eye_mv``
``settle_us``                   settle time from reset release, the worst seed's
``settled``                     1 when every seed meets the rule above inside the run
``settle_worst_seed``           seed of that settle time
``cpu_s``                       CPU seconds of the bench and its runs
``eye_height_mv``               inner eye height at the slicer input over four PRBS7 periods,
                                noise off, the lane's measurement
``eye_width_ui``                width of the same eye open at zero threshold
``timing_margin_ui``            statistical eye width at an estimated 1e-12
``clock_jitter_ps``             jitter assumed there
``noise_mv``                    noise assumed there
``cursor_delay_ps``             ``t_c`` from the starting pulse
``eye_centre_ps``               trained eye centre
``clock_path_ps``               ``sa_clock_path_s``
``bench_clock_delay_ps``        eye centre less the clock path
``weight0`` .. ``weight4``      trained signed weights
``strim`` .. ``rtrim``          trained trims
``dcode``, ``gcode``            codes written at the start
``dlev``                        level the logic set (DLEV_USED)
``final_state``                 state at the end of the run
``loop_assertion_errors``       loop checks that failed
==============================  =============================================================

Every figure from ``eye_height_mv`` down is taken on the worst seed, and the printout says
which seed that is in a comment line ahead of them.

``loctapline.benches.model.lane_comparison(corner, folder)`` trains the same eight seeds, picks
the worst by the same steps and returns its seed, its codes, the bench clock phase and the
model's eye height on the 210-bit run that the transistor lane sends, measured exactly as the
lane measures its own.

The harness takes 45 to 55 s to build with Verilator on two jobs, longer than the 10 to 20 s we
aimed at, because the Verilator runtime and the timing scheduler are compiled with every build.
A 40,000-word run takes about 30 s, so the eight seeds add about a minute on four cores to a
bench that used to train once. On recorded parameters the whole bench took 83 s at tt and 89 s
at ss_hot on an 8-core machine shared with other runs, against 57 s for one seed.

.. image:: img/training.png

``python3 -m loctapline.plots.training`` draws the trace of seed 1 of the tt run and
``python3 -m loctapline.plots.bathtub`` the statistical eye of its worst seed, from the folder
that the model bench leaves.

.. image:: img/bathtub.png

Agreement with the transistors
------------------------------

The lane bench (``python3 -m loctapline.benches.lane``) trains the logic on the model at its
corner through ``lane_comparison`` and runs the corner's transistor lane with exactly the codes
of the worst seed (printed as ``model_seed``), its bench clock at the model's eye centre less the
clock path. Both eyes are measured by the lane's eye measurement on the same 210-bit PRBS7 run
and the same bits, with the model's noise off. Each height is the largest inner height at the slicer input over one UI of phases
centred on the model's eye centre. The agreement is

``model_agreement_pct = 100 x |model eye height - transistor eye height| / transistor eye height``

and the specification allows at most 20 %. A closed transistor eye leaves it undefined, so the
bench fails after printing its other figures.

Parameters
----------

Every parameter is measured again at the corner by ``python3 -m loctapline.model.measure``
(``--corner NAME`` on the netlists that ``make netlist`` builds, or through
``Corner.from_env()`` under signoff). The decks are plain ngspice files in ``benches/``. Each
instantiates the leaf cells by name and is fed from ``{vdd}``, and the step puts the corner's
header and netlist behind its title line. Files that the step writes into the run folder are
included for the channel (``channel.sub``), the recorded ``dcode`` and ``gcode``
(``codes.inc``) and the search settings of the slicer and clock decks. We run at most four decks
at once, each in its own folder. A run that fails, a figure that is missing and a fit or check
that misses its tolerance all stop the step, and no file is written.

Normal sources and loads
~~~~~~~~~~~~~~~~~~~~~~~~

- Data reaches a delay cell or a tap through 25 ohm a side (the L-pad's shunt leg) and a slicer
  through 1 kohm a side (about the summing node's output resistance).
- A delay cell drives the next cell, its dummy load and a tap into the summing node. The summing
  node carries five taps on its input and three StrongARMs on its output, clock low.
- Clocks come from 0 to ``vdd`` pulses with 15 ps edges through 50 ohm.
- Supply sensitivities are taken 35 mV either side of ``vdd``, with ``vcm`` and the code levels
  following the supply.

Measurements
~~~~~~~~~~~~

=======================  ==============  ========================================================
parameter                deck            circuit, stimulus and reading
=======================  ==============  ========================================================
``front_pulse``          ``front.sp``    bench driver, channel without its T line, coupling
                                         capacitors shorted (altered to 1 F), ``term`` loaded
                                         by DCELL1, DCELL2, the dummy load and tap 0 into the
                                         summing node. Transient of one +1 symbol, 8 ns, read
                                         every 6.25 ps from the driver's first edge.
``channel_delay_s``      none            the T line's ``td`` in ``loctapline/channel.py``
``coupling_tau_s``       ``front.sp``    AC at the termination output with 1 nF and with 1 F;
                                         ``tau = Re(r) / (w Im(r))`` of their ratio ``r``,
                                         median over the points where ``|r|`` is 0.3 to 0.95
``vcm_tau_s``            ``front.sp``    35 mV supply step with the capacitors in place; time
                                         to 63.2 % of the change of ``vcm`` after 8 us
``mute_leak``            ``term.sp``     AC at 2.5 GHz from the 100 ohm line, same loads as
                                         ``front.sp``; ``|outp - outn|`` with ``mute`` high
                                         over that with ``mute`` low
``dcell_curve_*``        ``dcell.sp``    DC sweep of the input, -0.3 to +0.3 V in 10 mV steps
``dcell_iir_*``          ``dcell.sp``    AC, 10 MHz to 40 GHz, 50 points a decade, at the
                                         recorded codes, fitted over 0.1 to 20 GHz
``dcell_gain_per_v``     ``dcell.sp``    gain at 10 MHz at both supplies
``tap_gm``               ``tap.sp``      slope over +-5 mV of the current that the tap under
                                         test draws from the bus, through 0 V sense sources,
                                         other taps at code 0; the gm of one unit at each
                                         magnitude bit and at 31 of either sign,
                                         interpolated in the magnitude (it falls by about
                                         1.8 % from 1 to 31 units), times the code
``tap_curve_*``          ``tap.sp``      DC sweep at +31, -0.3 to +0.3 V, less the current at
                                         zero input, divided by the full-scale gm
``tap_gm_per_v``         ``tap.sp``      full-scale gm at both supplies
``sum_rt_ohm``,          ``sumnode.sp``  AC current of 1 A drawn out of ``inn`` and into ``inp``
``sum_poles_hz``                         of the summing node, trim 32; two real poles and the
                                         low-frequency value fitted over 10 MHz to 40 GHz
``sum_trim``             ``sumnode.sp``  operating point at codes 0, 1, 2, 4, 8, 16, 32 and 63
                                         with the taps at code 0 and their inputs at ``vcm``
``sum_supply_v_per_v``   ``sumnode.sp``  offset at code 32 at both supplies
``sum_noise_v``          ``sumnode.sp``  ``.noise`` at ``outp - outn``, 1 MHz to 20 GHz
``sa_threshold``         ``slicer.sp``   threshold loop (below) at codes 0, 8, .. 120 and 127
``sa_threshold_per_v``   ``slicer.sp``   threshold loop at code 21 at both supplies
``sa_clock_path_s``      ``clock.sp``    ``ckbuf``, three StrongARMs and ``deser``; data steps
                                         of 20 mV at offsets that the deck searches itself,
                                         15 over -30 to 130 ps, then 10 over the bracket left
``deser_launch_s``       ``clock.sp``    median delay from a fall of ``ck1g25`` to the data and
                                         error outputs that move after it
``sa_noise_v``           none            stated, 1.0 mV rms (below)
``clock_jitter_s``       none            0.3 ps rms, stated by the specification
=======================  ==============  ========================================================

Tables built from bit weights
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tap and trim DACs switch unit cells, so their tables are built from the zero code and the
measured weight of each bit. For the tap this is done for either sign. Codes that are not needed
for the build are measured as checks: +31, +21 and -11 for the tap, which must agree within 1 %
of full scale, and 63, 21 and 42 for the trim, which must agree within half a mean step. We do
this because every operating point costs about 2 s of ngspice here, and a DC sweep across the
codes stalls.

Delay-cell IIR
~~~~~~~~~~~~~~

The third-order IIR at 6.25 ps is fitted to the cell's AC response by Steiglitz-McBride
iteration, refined on the complex error and scaled to unity DC gain, so the DC curve carries the
gain. Its poles must lie inside the unit circle. Over 0.1 to 5 GHz its group delay must stay
within 1.5 ps and its gain within 0.3 dB of the cell's. At tt it stays within 0.1 ps and
0.005 dB.

Slicer threshold
~~~~~~~~~~~~~~~~

Each StrongARM in ``slicer.sp`` has its own supply, clock and input loop. A current source
charges a 1 pF node against each decision with a step that starts at 100 mV a cycle and decays
with a time constant of 0.35 ns, so the input settles on the threshold within about fifteen
cycles of 200 ps. The threshold is the mean of the loop's input over the last cycle of 3.6 ns,
and the loop must have settled within 0.2 mV there. Twenty-one loops run in three decks of
seven. The table over codes 0 to 127 is a cubic spline through the seventeen measured codes,
because the trim DAC is a resistor network and the threshold is a smooth function of the code.
Codes 21 and 100 are measured as checks and must agree within 0.5 mV. With every 16th code
measured instead, code 56 missed by 0.53 mV at ss_hot. The loops start from the nominal
(code - 21) x 1.9 mV of the block interfaces (section "Slicers and deserialiser"), which only
sets where the search begins.

Clock path
~~~~~~~~~~

One run of ``clock.sp`` puts a step at a set offset after each of five bench clock edges, in
alternate directions, and reads SA_EVEN 180 ps after each edge. A step before the sampling
instant gives the new level. Three runs spread fifteen offsets over -30 to +130 ps, and two more
spread ten over the bracket that they leave, so the instant is found within about 0.5 ps. A
reference step at 67.5 ps, away from every clock edge, gives the delay from the data source to
the slicer pins, which is added.

Known limits
~~~~~~~~~~~~

- ``sa_noise_v`` is stated, not measured: 1.0 mV rms input-referred, like the 0.3 ps of clock
  jitter. ngspice carries no device noise in a transient and has no periodic noise analysis,
  and the StrongARM's integration window has no DC operating point for ``.noise``. The timing
  margin is an estimate under this figure, and the bench prints the total noise it assumed.
- The clock path is referred to the zero crossing of the data at the pins, not to the slicer's
  own threshold. With a 10 ps edge of 20 mV this leaves about 0.5 ps per mV of threshold.
- The slicer probes load ``q`` only with its wire, because their next stage is the loop. The
  clock-path deck loads the slicers with ``deser``.
