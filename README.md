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
codes the logic holds at the end (weights, trims, delay and gm3 codes) are the codes the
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
empty HOME (commit "Target level 24 at tt by the rule recorded with the levels"). The lane runs
compare 160 bits each, and a short noiseless transient proves no error rate.

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| PRBS7 errors at the deserialiser, of bits compared | 0 of 160 | 0 of 160 | 0 of 160 | 0 of 160 | 0 errors, 127 bits or more | schematic |
| eye height at the slicer input (mVppd) | 94.6 | 68.2 | 102.0 | 61.2 | 50 at the slow corners | schematic |
| eye width at the slicer input (UI) | 0.71 | 0.72 | 0.77 | 0.65 | 0.40 at the slow corners | schematic |
| eye height with doubled wire loads (mVppd) | | 66.9 | 97.5 | | 40 at the slow corners (stretch) | schematic |
| energy, clock buffer included (pJ/bit) | 1.35 | 1.08 | 1.01 | 1.76 | 2.0 at tt | schematic |
| model's eye height at the same codes (mVppd) | 85.7 | 63.9 | 101.1 | 52.3 | | model |
| model agreement on eye height | 9.4 % | 6.3 % | 0.8 % | 14.6 % | 20 % at most | model against schematic |
| tap codes w0 to w4 from the logic | -7 5 18 2 -12 | -8 7 21 3 -15 | -6 5 16 2 -10 | -7 4 15 2 -10 | within 23 of 31 | model |
| strim, etrim, otrim, rtrim from the logic | 32 21 21 45 | 33 22 22 42 | 33 22 22 50 | 32 22 21 41 | | model |
| dcode, gcode, DLEV (recorded) | 13, 5, 24 | 7, 3, 20 | 9, 6, 28 | 20, 5, 20 | codes two from either end | schematic and model |
| lane simulation, one ngspice thread | 725 CPU s, 3.5 s a bit | 772 CPU s, 3.7 s a bit | 751 CPU s, 3.6 s a bit | 741 CPU s, 3.5 s a bit | | schematic |
| ideal elements, unscaled passives, unloaded nets in the IP | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0 | schematic |

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| trims and LMS settled from reset, 35 mV supply step at word 8,192 (us) | 39.99 | 40.14 | 40.20 | 40.02 | 50 | model |
| eye height at the slicer input, noise off (mVppd) | 85.5 | 63.9 | 101.1 | 52.1 | | model |
| timing margin at an estimated 1e-12 error rate (UI) | 0.34 | 0.31 | 0.42 | 0.16 | 0.2 (stretch) | model; 3.4 to 4.1 mV rms noise, 0.3 ps rms jitter |
| logic bench: cases, failures | 13, 0 | | | | 6 cases or more, 0 failures | model |
| output bits unknown after reset | 0 | | | | 0 | Icarus |

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| delay-cell group delay at 0.1 GHz (ps) | 50.53 | 50.07 | 50.48 | 49.57 | 47.5 to 52.5 | schematic |
| delay-cell group-delay ripple to 5 GHz (ps) | 2.04 | 2.74 | 3.27 | 0.94 | 5 | schematic |
| delay-cell DC gain (dB) | +0.17 | -0.63 | +0.16 | +0.55 | within 1 dB of tt | schematic |
| delay-cell compression at 300 mVppd (%) | 7.6 | 9.7 | 5.9 | 7.4 | | schematic |
| channel loss at 5 GHz (dB) | 13.98 | | | | 13.5 to 14.5 | channel model |
| channel pulse against the FFT of S21 (% of peak) | 0.05 | | | | 5 | channel model |

The whole `.ci/run` took 35 minutes on 8 cores (2109 s): set-up and tests 1.5 minutes, the
benches 29 minutes and the two faults 5 minutes. Its sign-off ends in SIGNOFF OPEN, and every
row it leaves open stands in `signoff/pending` with its reason: the mismatch runs of release
0.3 and the flow of release 1.0.

At every corner the lane runs on the codes that the logic found on the model at that corner. At
ff_cold the loop stopped at weights -7 4 15 2 -10, a 52 mVppd model eye, where the corner's
recorded parameters train to -7 5 17 2 -9 and 79 mVppd. A few codes of dither move the eye that
far (design notes), and the timing margin there, a stretch row, is 0.16 UI.

![Slicer input at tt on transistors](doc/img/eye_tt.png)

![Training trace on the model at tt](doc/img/training.png)

![Bathtub of the trained model at tt](doc/img/bathtub.png)

![Channel loss and pulse](doc/img/channel.png)

The training trace is written by `python3 -m loctapline.plots.training` and the bathtub by
`python3 -m loctapline.plots.bathtub`, from the run that `python3 -m loctapline.benches.model
--corner tt` leaves in `build/runs/model_tt`. The channel plot is written by
`python3 -m loctapline.plots.channel`, and `python3 -m loctapline.plots.eye` draws the eye of the
last `make lane` (`make plots` runs all four). The eye above was drawn from the sign-off run's
lane at tt, with `--source` pointing at its `eye.npz`.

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
dcode and gcode at each corner, written to `data/delay_codes.json`), `make budget` (loss,
ripple and offset allotted over the link beside what the blocks measure), `make lane-standins`
and `make plots`.

Tools the project needs, as installed on the machine: ngspice 45 with the OSDI BSIM-CMG model
of the PDK, xschem, Verilator 5, Icarus Verilog 13, Yosys with read_slang, GNU make, Python 3.11
and `signoff`. The Python packages are in `requirements.txt`.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | leaf cells, one xschem schematic each, netlisted by `make netlist` |
| `xschem/` | the project's xschemrc and its `nfet` and `pfet` symbols |
| `spice/` | the levels above the leaves (`ffe.sp`, `rx_lane.sp`) and the behavioural stand-ins |
| `benches/` | ngspice decks of the model's block measurements |
| `rtl/` | the logic, SystemVerilog, one block a file |
| `model/` | the real-number model and its closed-loop harness; `model/params/` holds the measured parameter sets, with their generator |
| `loctapline/` | benches, channel model, model measurement and loop, measurements, budget and plots (Python) |
| `data/` | recorded delay-cell codes, with their generator, and the target level of each corner |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | interfaces, training, model, design review, design notes, plots |
| `tests/` | tests of the logic and of the measurement code; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
