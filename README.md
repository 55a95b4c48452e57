# loctapline

loctapline is a 10 Gb/s NRZ receiver slice for accelerator-to-accelerator links over a board
trace and a short cable, designed on the ASAP7 predictive 7 nm FinFET PDK at 0.7 V. Its
equaliser is a 5-tap fractionally spaced analog transversal filter: four 50 ps delay cells,
each a third-order linear-phase OTA-C ladder whose floating inductor is a gyrator, give T/2 tap
spacing, and five Gilbert taps with sign-magnitude current DACs sum their currents at a
transimpedance node. Half-rate StrongARM slicers decide the data and a transistor 1:8
deserialiser hands 8-bit words to the logic at 1.25 GHz. SystemVerilog logic trims the slicer
offsets and trains the five weights by sign-sign LMS.

The lane trains itself. At each corner the blocks are simulated in transistors, their figures
become the parameters of a real-number SystemVerilog model, and the real logic is run against
that model from reset, through its trims and three rounds of LMS, with a 35 mV supply step,
once for each of eight noise seeds, and of 24 at the slow corners, where the eye rows are
judged. The codes that the logic froze for the seed with the least
eye (weights, trims, delay codes and target level) are the codes the transistor lane runs on,
and its bench clock is the model's eye centre less the measured clock path.

```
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
```

Each delay cell sets its delay with a 5-bit capacitor trim on all three ladder nodes (dcode),
at a current fixed by a V/R reference, and gcode trims its resistor terminations. The codes are
recorded at each corner in `data/delay_codes.json` and written to the registers before training.
The error slicer's target level starts from the DLEV register's reset value at every corner, and
the logic sets the level it uses from the trained cursor weight. Every transistor
is drawn at the kit's 20 nm gate, in fingers of at most 12 fins, and carries the junction areas
and perimeters of its fingers.

## Results

The headline of `doc/datasheet.rst`, from the sign-off run of commit 218cd74 (`.ci/run` in a
clean clone with an empty HOME; the lane rows are schematic, settle and the worst frozen eye come
from the model, the flow rows from the kit's OpenROAD flow at its slow and fast corners):

| figure | worst of tt, ss_hot, ss_cold, ff_cold | limit | met |
|---|---|---|---|
| PRBS7 errors at the deserialiser, 160 bits a corner | 0 | 0 | yes |
| eye height at the slicer input (mVppd) | 69.3 (ss_hot) | 50 at the slow corners | yes |
| eye height with doubled wire loads (mVppd) | 59.6 (ss_hot) | 40 at the slow corners | yes |
| least frozen eye of the model over noise seeds 1 to 24 (mVppd) | 76.3 (ss_hot) | 50 at the slow corners | yes |
| trims and LMS settled from reset (us) | 40.63 (ss_hot, ff_cold) | 50 | yes |
| slicer offset after trim, 20 mismatch seeds (mV) | 3.86 (ff_cold) | 8 | yes |
| supply rejection at 2.5 GHz, 20 seeds (dB) | 20.90 (ss_cold) | 20 | yes |
| supply rejection, nominal devices, summing-node trim held at 16 and 48 (dB) | 29.03 (ff_cold, code 48) | 20 | yes |
| energy at tt (pJ/bit) | 1.09 | 2.0 | yes |
| logic setup slack after routing, slow and fast (ns) | 0.006 (slow) | 0 | yes |
| logic hold slack after routing (ns), route violations | 0.022, 0 | 0, 0 | yes |
| CI (`.ci/run` of 218cd74): wall time, CPU total | 86 minutes (5152 s), 8.7 CPU hours (31,329 s) | 30 minutes aimed at | no, pending |

Figures marked schematic are ngspice on the ASAP7 BSIM-CMG transistors with the junctions of
each device's fingers and the stated wire loads (no layout). Figures marked model come from the
real-number model with the parameters measured on those transistors at the same corner. Every
figure below is from the run `sign-off`, which is `signoff run signoff/loctapline.toml` as
`.ci/run` made it in a clean clone with an empty HOME (commit 218cd74), unless its row says
otherwise. The lane runs compare 160 bits each, and a short noiseless transient proves no error
rate.

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| PRBS7 errors at the deserialiser, of bits compared | 0 of 160 | 0 of 160 | 0 of 160 | 0 of 160 | 0 errors, 127 bits or more | schematic |
| eye height at the slicer input (mVppd) | 100.9 | 69.3 | 108.6 | 96.3 | 50 at the slow corners | schematic |
| eye width at zero threshold at the slicer input (UI) | 0.67 | 0.55 | 0.64 | 0.64 | 0.40 at the slow corners | schematic |
| eye height with doubled wire loads (mVppd) | | 59.6 | 90.2 | | 40 at the slow corners (stretch) | schematic |
| energy, clock buffer included (pJ/bit) | 1.09 | 0.87 | 0.82 | 1.42 | 2.0 at tt | schematic |
| model's eye height at the same codes (mVppd) | 112.3 | 76.5 | 115.6 | 98.4 | | model |
| noise seed whose codes the lane runs (least model eye of 8, of 24 at ss_hot and ss_cold) | 1 | 10 | 15 | 3 | | model |
| model agreement on eye height | 11.3 % | 10.4 % | 6.5 % | 2.2 % | 20 % at most | model against schematic |
| tap codes w0 to w4 from the logic | -8 5 20 2 -13 | -8 6 21 1 -16 | -8 4 19 2 -12 | -8 5 20 2 -13 | | model |
| strim, etrim, otrim, rtrim from the logic | 32 21 22 51 | 33 22 22 46 | 32 21 21 65 | 32 21 22 48 | | model |
| dcode, gcode (recorded), target level set by the logic | 15, 4, 30 | 9, 2, 23 | 10, 4, 44 | 24, 5, 26 | codes two from either end | schematic and model |
| lane simulation, one ngspice thread | 554 CPU s, 2.6 s a bit | 534 CPU s, 2.5 s a bit | 569 CPU s, 2.7 s a bit | 532 CPU s, 2.5 s a bit | | schematic |
| ideal elements, unscaled passives, unloaded nets in the IP | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0 | schematic |
| transistors without junction geometry, gates other than 20 nm | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 | schematic |

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| noise seeds trained | 8 | 24 | 24 | 8 | 24 at the slow corners | model |
| trims and LMS settled from reset, 35 mV supply step at word 8,192, worst seed (us) | 40.61 | 40.63 | 40.58 | 40.63 | 50 | model |
| frozen eye height, noise off, least over the seeds (mVppd) | 112.3 | 76.3 | 115.3 | 98.3 | 50 at the slow corners | model |
| spread of that eye over the seeds (mVppd) | 3.3 | 12.2 | 34.4 | 9.5 | | model |
| eye with w1 one code below and above its value (mVppd) | 94.9, 119.6 | 62.0, 83.9 | 93.5, 137.1 | 83.1, 103.9 | | model |
| eye with w3 one code below and above its value (mVppd) | 96.7, 117.5 | 65.9, 81.3 | 94.6, 134.9 | 84.1, 102.4 | | model |
| eye width at zero threshold, noise off, worst seed (UI) | 0.66 | 0.56 | 0.64 | 0.63 | | model |
| timing margin at an estimated 1e-12 error rate, worst seed (UI) | 0.48 | 0.37 | 0.48 | 0.46 | 0.2 (stretch) | model |
| logic bench: cases, failures, listed misses | 20, 0, 0 | | | | 6 cases or more, 0 failures | model |
| output bits unknown after reset | 0 | | | | 0 | Icarus |

The mismatch benches draw 20 fixed seeds at every corner, a threshold offset of 12 mV sigma at
two fins scaled as 1/sqrt(nfin/2) over all the fins of a device. The slicer trim bench runs the
logic's own sequencer in Verilator from reset to DATA or FAIL on the measured front of each
seed, each RETRIM nulling the summing node again with the weights held, and measures the offset
left at the final codes on transistors, with the five weights at their trained codes and the
input shorted by the termination's mute switch, as DATA runs. A seed whose trims end in FAIL is counted in
`slicer_trim.failed_seeds` and kept out of the offset. The supply-rejection bench puts a 2.5 GHz ripple on the on-chip
supply of termination, bias, delay line, taps and summing node, with no package or decoupling in
front, and divides it by the differential voltage it makes at the slicer input. It first trims
each seed's summing node as the null that opens RETRIM leaves it, with tap 0 at its code and
gm0 on (the data slicers' own offsets are not in that null), and the row holds that figure. The figure at trim code 32 and the one
referred to the input are printed beside it. A row of the project's own holds the rejection
with nominal devices and the summing-node trim held at codes 16 and 48, where the mismatch
run's seeds seldom trim; its worst is 29.03 dB at ff_cold at 48.

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| slicer offset after trim, worst of 20 seeds (mV) | 2.34 | 2.47 | 2.47 | 3.86 | 8 | schematic |
| seeds whose trims end in FAIL, of 20 | 0 | 0 | 0 | 0 | 0 | schematic |
| slicer input shift from the trained weights, largest of 20 seeds (mV) | 68.4 | 47.8 | 54.7 | 70.8 | | schematic |
| least margin of any trim to its range end (mV) | 8.0 | 7.7 | 8.0 | 13.8 | | schematic |
| supply rejection at 2.5 GHz, trimmed, worst of 20 seeds (dB) | 23.23 | 21.96 | 20.90 | 22.45 | 20 | schematic |
| the same at summing-node trim code 32 (dB) | 21.18 | 18.95 | 18.81 | 23.37 | | schematic |
| nominal devices, trim held at 16 and at 48, worse of the two (dB) | 32.99 (48) | 30.61 (48) | 37.46 (48) | 29.03 (48) | 20 (project row) | schematic |
| nominal devices at the trim's null (dB) | 60.13 | 53.12 | 57.47 | 59.96 | | schematic |
| differential input gain over supply gain, trimmed, worst seed (dB) | 22.60 | 18.16 | 20.58 | 21.84 | | schematic |

The termination carries a transmission gate across its output that shorts the input of DCELL1
and tap 0 while the logic mutes the lane. The term bench measures it beside a bare copy of the
L-pad, and again with 16 aF a fin of layout fringe on the switch.

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| leak of a live input past the closed switch at 2.5 GHz (%) | 1.63 | 2.15 | 1.90 | 1.36 | 3 | schematic |
| return loss at 5 GHz, switch open, bare L-pad, with fringe (dB) | -15.9, -18.5, -13.7 | -14.4, -16.2, -12.6 | -14.4, -16.2, -12.6 | -15.8, -17.9, -13.9 | | schematic |
| loss the open switch adds at 5 GHz (dB) | 0.12 | 0.14 | 0.14 | 0.10 | | schematic |
| mute rise to the switch closed (ns) | 0.43 | 0.61 | 0.54 | 0.33 | | schematic |

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| delay-cell group delay at 0.1 GHz (ps) | 49.33 | 50.13 | 49.14 | 50.24 | 47.5 to 52.5 | schematic |
| delay-cell group-delay ripple to 5 GHz (ps) | 1.38 | 2.16 | 0.91 | 1.71 | 5 | schematic |
| the same with 16 aF a fin of contact fringe: dcode, delay (ps), ripple (ps) | 9, 49.26, 3.38 | 3, 49.46, 4.02 | 5, 50.02, 3.22 | 19, 49.36, 3.14 | code 2 to 29, 47.5 to 52.5, 5 | schematic |
| delay-cell DC gain (dB) | -0.05 | -0.95 | +0.26 | +0.10 | within 1 dB of tt | schematic |
| delay-cell compression at 300 mVppd (%) | 3.6 | 4.8 | 3.2 | 3.4 | | schematic |
| least vds - vdssat of the taps and summing node at rest (mV) | 81.1 | 78.8 | 106.9 | 57.7 | 25 | schematic |
| tap path gain at full scale, and its sign | 2.47, yes | 2.09, yes | 2.74, yes | 2.32, yes | the weight's sign | schematic |
| deserialiser errors, of 104 data and 52 flag bits | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 | schematic |
| deserialiser setup margin to the capturing ck1g25 rise (ps) | 384.3 | 377.2 | 378.8 | 388.5 | 0 | schematic |
| ck0 duty cycle at the slicers (%) | 50.8 | 51.0 | 51.0 | 50.7 | 45 to 55 | schematic |
| channel loss at 5 GHz (dB) | 13.98 | | | | 13.5 to 14.5 | channel model |
| channel pulse against the FFT of S21 (% of peak) | 0.05 | | | | 5 | channel model |

The slicer trim bench allows six rounds of checks on the front a seed, since on the re-sized
summing node its model of the trim misses the front by up to 7 mV. In the sign-off run it met
every corner with no trim failing.

The `.ci/run` of commit 218cd74 in a clean clone with an empty HOME passed `make test` (929
tests) and `make lint`. Its sign-off met all 45 spec items in 3682 s, the four flow rows among
them, and caught all four planted faults, the layout fault among them (1366 s). Its last line is
`SIGNOFF PASS`, and no locked row is open. The whole `.ci/run` took 86 minutes of wall time
(5152 s) and 8.7 CPU hours (31,329 s of user and system time of its processes), against the 30
minutes aimed at; a flow bench of the same commit ran beside it for its first 31 minutes.

The LMS update runs in five registered stages, so the routed logic meets ck625 at the slow
corner (`doc/flow.rst`, `doc/training.rst`). The logic trains the cursor to 21 codes and sets
the error slicer's level from it. One code of an odd tap still moves the slow-corner eye by
about 14 mV, so the model bench and the lane's choice of codes train 24 noise seeds at the slow
corners, and the eye rows hold the least of them.

The weights carry the taps' and the delay line's mismatch offsets to the slicer input, so the
summing node's null drifts while LMS trains. Each ADAPT stops LMS after every 1,024 of its words
for a short null of the summing node (a track, 90 words with the input muted) and moves its trim
half the change found, so that an offset that falls as the weights grow no longer makes the
passes overshoot. The logic bench's shift cases, -26.1 and +43.4 mV at ss_hot, the extremes of
the mismatch run, both end within two codes of the unshifted run (`doc/training.rst`).

`make crossings` (commit 18076a4, `doc/crossings.rst`) runs each block's shortest bench at the
locked corners and the crossings X1 to X4, and every deck runs at every one. The summing node
keeps 75 % of its ss_hot transresistance at X3, and the taps and summing node keep 30 mV or more
beyond vdssat at every crossing.

Open in this release, each in `signoff/pending` with its reason:

- Supply rejection meets 20 dB at every corner with the taps at the codes that noise seed 1
  trains, but at the largest codes that training reaches over seeds 1 to 24 it reads 19.85 dB
  at ss_cold. The cursor target of 21 codes, which gives the slow-corner eye its margin,
  carries more of the delay line's ripple to the slicer input (`doc/design_notes.rst`,
  Slow-corner eye and the cursor target).
- A weight step across a tap's 16-unit segment (tap 2 from 15 to 16) disturbs the slicer
  input by 29.4 mV at ss_hot against a 56.0 mVppd eye, because that segment's tail gates charge
  far more slowly than the lower ones let go (`make weight-step` on commit 89422dd, schematic).
  vbf dips by at most 0.61 mV, and a one-unit step is clean. The trained w4 now sits at -14 to
  -16, beside that segment on tap 4.
- The summing node has no common-mode rejection of its own at 2.5 GHz, and its CMFB output
  device and the bias amplifier's pair sit in triode at ss_hot. Three sizings of each are
  recorded in `doc/design_notes.rst`, and neither is reachable by sizing.
- The delay cell's output common-mode loop has 1.5 to 4.2 dB of gain, its node 2 load keeps 4 mV
  beyond vdssat at ss_hot, and at X3 no gcode brings it within 1 dB of tt's gain. A re-sized
  cell met all three on its own benches, but its sign-off run (commit 7e7b02f) missed supply
  rejection at ss_cold (18.96 dB against 20), so the product keeps the earlier cell.
- On the model the cursor on tap 0 would give about twice the trained eye; the logic trains it
  on tap 2 (`doc/design_note.rst`, Tap spacing).
- CI takes longer than the 30 minutes aimed at (`doc/ci_cost.rst`).

The release run (`signoff run signoff/loctapline.toml --release`) was made in the same clone of
commit 48037c4 after its `.ci/run`: 43 of 43 spec items in 2169 s and 4 of 4 faults in 1021 s,
every figure the same as in the `.ci/run`, last line `SIGNOFF PASS` (3196 s of wall time, 19,754
CPU s). The release bars judge the locked rows, and none of them is open. The design items above
stay open in `signoff/pending` all the same.

`make margins` on commit 3246045 (`doc/margins.rst`, `doc/img/margins.png`) ran every margin at
wire scale 1 and 2 at the four corners, reading the sign-off run's logs where that run made the
bench. Every run passed with 0 lane errors. Doubled wire loads cost 0.3 to 18.0 mVppd of eye
(44.4 mVppd at ss_hot) and 0.01 to 0.16 UI of width, move the delay by up to 1.5 ps and the
ripple by up to 0.7 ps, and leave supply rejection, the offset after trim and the energy within
0.6 dB, 0.3 mV and 0.003 pJ/bit. The cells of that commit are those of the table above. Its logic
had no tracks in ADAPT, and its lanes ran on codes that differ from the present ones by up to two
codes at ss_hot and ss_cold (the sign-off run of c54891b gives 43.4 and 70.1 mVppd with doubled
wire loads at those corners); `make margins` has not been run again.

![Margin scan at wire scale 1 and 2](doc/img/margins.png)

![Slicer input at tt on transistors](doc/img/eye_tt.png)

![Slicer input at ss_hot on transistors](doc/img/eye_ss_hot.png)

![Slicer input at ss_cold on transistors](doc/img/eye_ss_cold.png)

![Training trace on the model at tt](doc/img/training.png)

![Bathtub of the trained model at tt](doc/img/bathtub.png)

![Channel loss and pulse](doc/img/channel.png)

The training trace is written by `python3 -m loctapline.plots.training` and the bathtub by
`python3 -m loctapline.plots.bathtub`, from the run that `python3 -m loctapline.benches.model
--corner tt` leaves in `build/runs/model_tt`, and `python3 -m loctapline.plots.eye` draws the eye
of the last `make lane`. The plots above and the eyes at the two slow corners
(`doc/img/eye_ss_hot.png`, `doc/img/eye_ss_cold.png`) were drawn from the sign-off run of commit
218cd74 with `--source` pointing at its model bench at tt (the trace of noise seed 1, the worst,
and its bathtub) and its lanes (`eye.npz`). The short blips of strim in ADAPT are its tracks. The channel plot is written by
`python3 -m loctapline.plots.channel` (`make plots` runs all four).

## Running it

Two commands set up and run everything on a fresh machine with the tools listed below:

```
make lane    # the lane at typical: venv, netlists, model, training, PRBS7 run, every lane figure
make test    # venv, netlists, logic lint and the project's tests
```

`.ci/run` installs the packages it uses, runs `make test`, then `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`. `signoff` is the project's sign-off
command and a tool the project needs. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means every failing item is listed in `signoff/pending` with its reason.

Longer runs are make targets: `make signoff` (every bench at every corner), `make model` (the
model bench at tt), `make logic` (the logic bench), `make model-params` (the parameter sets of
every corner that the logic bench runs on, in `model/params/`), `make code-sweep` (delay-cell
dcode and gcode at each corner, and again with the layout's contact fringe, written to
`data/delay_codes.json`), `make trained-weights`
(the weights that the mismatch benches hold, written to `data/trained_weights.json`),
`make margins` (every margin at wire scale 1 and 2, written to `doc/margins.rst` and
`doc/img/margins.png`), `make deser-stimulus` (the PWL cards of `benches/deser.sp`),
`make deser-timing` (the deserialiser's launch window and ck625 offset at every locked corner,
written to `data/deser_timing.json`), `make flow` (the logic through the kit's OpenROAD flow,
`doc/flow.rst`, `doc/img/flow_layout.png`),
`make budget` (loss, ripple and offset allotted over the link beside what the blocks measure),
`make design-note` (the operating points, margins, node capacitances and common-mode loop gains
of `doc/design_note.rst`, written to `data/design_note.json`), `make weight-step` (tap 2 stepped
by one code under PRBS7 at every locked corner, written to `data/weight_step.json` and
`doc/img/weight_step.png`), `make lane-standins` and `make plots`.

Tools the project needs, as installed on the machine: ngspice 45 with the OSDI BSIM-CMG model
of the PDK, xschem, Verilator 5, Icarus Verilog 13, Yosys with read_slang, OpenROAD-flow-scripts for asap7 in
`$FLOW_HOME` (`/opt/orfs/flow`) with KLayout's Python module in `$PYTHON_EXE`, GNU make, Python 3.11
and `signoff`. The Python packages are in `requirements.txt`.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | leaf cells, one xschem schematic each, netlisted by `make netlist` |
| `xschem/` | the project's xschemrc and its `nfet` and `pfet` symbols |
| `spice/` | the levels above the leaves (`ffe.sp`, `rx_lane.sp`) and the behavioural stand-ins |
| `benches/` | ngspice decks of the block benches, the model's block measurements and the mismatch benches, and the Verilator harness that runs the trim sequence for the slicer trim bench |
| `rtl/` | the logic, SystemVerilog, one block a file |
| `flow/` | the logic's design configuration, SDC and step scripts for the OpenROAD flow |
| `model/` | the real-number model and its closed-loop harness; `model/params/` holds the measured parameter sets, and `model/params/channels/` the tt set on channels of other loss, each with its generator |
| `loctapline/` | benches, channel model, model measurement and loop, measurements, budget and plots (Python) |
| `data/` | recorded delay-cell codes, trained weights with the target level the logic set, the deserialiser's timing for the flow, and the design note's operating points and loop gains, with their generators |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | interfaces, training, model, design review, design notes, the design note on headroom, sizing and common-mode feedback, plots |
| `tests/` | tests of the logic and of the measurement code; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
