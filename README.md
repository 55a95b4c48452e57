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
that model from reset, through its trims and two rounds of LMS, with a 35 mV supply step. The
codes the logic holds at the end (weights, trims, delay and termination codes) are the codes the
transistor lane runs on, and its bench clock is the model's eye centre less the measured clock
path.

```
 bench TX ─ channel ─ 1 nF ─┬─ RXP/RXN pads (150 fF each)
 (600 mVppd, 100 ohm,       │
  15 ps edges)              TERM: 100 ohm L-pad to VCM, -6 dB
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

Each delay cell sets its delay with a 5-bit capacitor trim on its gyrator and output nodes
(dcode) at a current fixed by a V/R reference, and gcode trims its terminations. The codes are
recorded at each corner in `data/delay_codes.json`, and the error slicers' target level (DLEV)
in `data/target_levels.json`, both written to the registers before training.

## Results

Figures marked schematic are ngspice on the ASAP7 BSIM-CMG transistors with the stated wire
loads (no layout). Figures marked model come from the real-number model with the parameters
measured on those transistors at the same corner. Every figure below is from the run `sign-off`,
which is `signoff run signoff/loctapline.toml` as `.ci/run` made it in a clean clone with an
empty HOME (commit 2d8ba07, "Design note on the stalled trim sweep"). The lane runs compare 160
bits each, and a short noiseless transient proves no error rate.

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| PRBS7 errors at the deserialiser, of bits compared | 0 of 160 | 0 of 160 | 0 of 160 | 0 of 160 | 0 errors, 127 bits or more | schematic |
| eye height at the slicer input (mVppd) | 92.8 | 67.4 | 71.8 | 88.9 | 50 at the slow corners | schematic |
| eye width at the slicer input (UI) | 0.72 | 0.71 | 0.66 | 0.73 | 0.40 at the slow corners | schematic |
| eye height with doubled wire loads (mVppd) | | 68.4 | 89.8 | | 40 at the slow corners (stretch) | schematic |
| energy, clock buffer included (pJ/bit) | 1.35 | 1.08 | 1.01 | 1.76 | 2.0 at tt | schematic |
| model's eye height at the same codes (mVppd) | 84.1 | 62.0 | 68.7 | 76.2 | | model |
| model agreement on eye height | 9.3 % | 8.1 % | 4.4 % | 14.3 % | 20 % at most | model against schematic |
| tap codes w0 to w4 from the logic | -7 5 17 2 -11 | -8 7 21 2 -16 | -7 4 16 1 -10 | -7 5 15 3 -10 | within 23 of 31 | model |
| strim, etrim, otrim, rtrim from the logic | 32 21 21 45 | 33 22 22 42 | 33 22 22 50 | 32 22 21 41 | | model |
| dcode, gcode, DLEV (recorded) | 13, 5, 24 | 7, 3, 20 | 9, 6, 28 | 20, 5, 20 | codes two from either end | schematic and model |
| lane simulation, one ngspice thread | 845 CPU s, 4.0 s a bit | 858 CPU s, 4.1 s a bit | 861 CPU s, 4.1 s a bit | 865 CPU s, 4.1 s a bit | | schematic |
| ideal elements, unscaled passives, unloaded nets in the IP | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0 | schematic |

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| trims and LMS settled from reset, 35 mV supply step at word 8,192 (us) | 39.99 | 40.14 | 40.20 | 40.02 | 50 | model |
| eye height at the slicer input, noise off (mVppd) | 84.0 | 61.9 | 68.6 | 76.2 | | model |
| timing margin at an estimated 1e-12 error rate (UI) | 0.33 | 0.28 | 0.28 | 0.29 | 0.2 (stretch) | model; 3.4 to 4.1 mV rms noise, 0.3 ps rms jitter |
| logic bench: cases, failures | 13, 0 | | | | 6 cases or more, 0 failures | model |
| output bits unknown after reset | 0 | | | | 0 | Icarus |

The mismatch benches draw 20 fixed seeds at every corner, a threshold offset of 12 mV sigma at
two fins scaled as 1/sqrt(nfin/2) on every transistor. The slicer trim bench runs the logic's
trim sequence from TRIM_SUM to RETRIM2 on the measured front of each seed and measures the offset
left at the final codes on transistors. The supply-rejection bench puts a 2.5 GHz ripple on the
on-chip supply of termination, bias, delay line, taps and summing node, with no package or
decoupling in front, and divides it by the differential voltage it makes at the slicer input.

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| slicer offset after trim, worst of 20 seeds (mV) | 2.27 | 5.44 | 2.35 | 2.56 | 8 | schematic |
| trims that fail at a range end, of 100 a corner | 0 | 2 | 0 | 0 | | schematic |
| least distance of a trim from its range end (mV) | 0.0 | 0.0 | 1.7 | 6.3 | 8 (plan) | schematic |
| slicer input shift from the trained weights (mV) | 26.9 | 24.1 | 24.4 | 28.8 | | schematic |
| supply rejection at 2.5 GHz, worst of 20 seeds (dB) | 17.8 | 16.1 | 18.9 | 18.5 | 20 | schematic |
| the same with no mismatch (dB) | 39.1 | 38.1 | 33.1 | 46.2 | | schematic |

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| delay-cell group delay at 0.1 GHz (ps) | 50.51 | 50.03 | 50.47 | 49.55 | 47.5 to 52.5 | schematic |
| delay-cell group-delay ripple to 5 GHz (ps) | 2.09 | 2.82 | 3.33 | 0.98 | 5 | schematic |
| delay-cell DC gain (dB) | +0.16 | -0.65 | +0.16 | +0.55 | within 1 dB of tt | schematic |
| delay-cell compression at 300 mVppd (%) | 7.9 | 9.9 | 6.1 | 7.8 | | schematic |
| tap path gain has the sign of its weight at full scale | yes | yes | yes | yes | yes | schematic |
| deserialiser errors, of 104 data and 52 flag bits | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 | schematic |
| deserialiser setup margin to the capturing ck1g25 rise (ps) | 387.1 | 381.4 | 382.8 | 390.5 | 0 | schematic |
| ck0 duty cycle at the slicers (%) | 50.8 | 50.9 | 51.0 | 50.7 | 45 to 55 | schematic |
| channel loss at 5 GHz (dB) | 13.98 | | | | 13.5 to 14.5 | channel model |
| channel pulse against the FFT of S21 (% of peak) | 0.05 | | | | 5 | channel model |

The whole `.ci/run` took 58 minutes on 8 cores (3508 s), against the 30 minutes aimed at: set-up
and tests under 2 minutes (510 tests), the benches 49 minutes and the three faults 8 minutes,
each caught. The slicer trim bench costs about 18 CPU minutes a corner and the lanes about 14.
Its sign-off ends in SIGNOFF OPEN, and every row it leaves open stands in `signoff/pending` with
its reason: supply rejection, and the flow of release 1.0.

Open in this release, each in `signoff/pending` with its reason and attempts:

- Supply rejection misses 20 dB at every corner. Attempt 2 decoupled the bias nodes, the delay
  cell's output CMFB and the summing node's bias and CMFB, which removed the bias and delay-line
  paths. The summing node's own supply path, 16 to 18 dB alone, is left (design notes and the
  review of the plan in the design review).
- The slicer offsets after trim meet 8 mV, but RETRIM puts the trained weights' 24 to 29 mV
  shift of the slicer input on the slicers. The worst seed reaches a range end at tt and ss_hot,
  and at ss_hot one slicer fails its trim at one seed of 20. A summing-node null at the start of
  RETRIM is proposed and not built.
- The crossed corners are recorded in the design notes. At X3 the summing node loses half its
  transresistance to the taps, and at X2 the delay cell compresses 12.7 %.
- The margin table at wire scale 1 and 2 (`make margins`) is built and tested, and its first
  run has not been made. The sign-off run's doubled-wire eye is in the first table.

![Slicer input at tt on transistors](doc/img/eye_tt.png)

![Training trace on the model at tt](doc/img/training.png)

![Bathtub of the trained model at tt](doc/img/bathtub.png)

![Channel loss and pulse](doc/img/channel.png)

The training trace is written by `python3 -m loctapline.plots.training` and the bathtub by
`python3 -m loctapline.plots.bathtub`, from the run that `python3 -m loctapline.benches.model
--corner tt` leaves in `build/runs/model_tt`. The channel plot is written by
`python3 -m loctapline.plots.channel`, and `python3 -m loctapline.plots.eye` draws the eye of the
last `make lane` (`make plots` runs all four). The eye above was drawn from the sign-off run's
lane at tt (commit 2d8ba07), with `--source` pointing at its `eye.npz`.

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
dcode and gcode at each corner, written to `data/delay_codes.json`), `make trained-weights`
(the weights that the mismatch benches hold, written to `data/trained_weights.json`),
`make margins` (every margin at wire scale 1 and 2, written to `doc/margins.rst` and
`doc/img/margins.png`), `make deser-stimulus` (the PWL cards of `benches/deser.sp`),
`make budget` (loss, ripple and offset allotted over the link beside what the blocks measure),
`make lane-standins` and `make plots`.

Tools the project needs, as installed on the machine: ngspice 45 with the OSDI BSIM-CMG model
of the PDK, xschem, Verilator 5, Icarus Verilog 13, Yosys with read_slang, GNU make, Python 3.11
and `signoff`. The Python packages are in `requirements.txt`.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | leaf cells, one xschem schematic each, netlisted by `make netlist` |
| `xschem/` | the project's xschemrc and its `nfet` and `pfet` symbols |
| `spice/` | the levels above the leaves (`ffe.sp`, `rx_lane.sp`) and the behavioural stand-ins |
| `benches/` | ngspice decks of the block benches, the model's block measurements and the mismatch benches |
| `rtl/` | the logic, SystemVerilog, one block a file |
| `model/` | the real-number model and its closed-loop harness; `model/params/` holds the measured parameter sets, with their generator |
| `loctapline/` | benches, channel model, model measurement and loop, measurements, budget and plots (Python) |
| `data/` | recorded delay-cell codes and trained weights, with their generators, and the target level of each corner |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | interfaces, training, model, design review, design notes, plots |
| `tests/` | tests of the logic and of the measurement code; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
