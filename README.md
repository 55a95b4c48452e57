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

Each delay cell sets its delay with a 5-bit capacitor trim on all three ladder nodes (dcode),
at a current fixed by a V/R reference, and gcode trims its resistor terminations. The codes are
recorded at each corner in `data/delay_codes.json`, and the error slicers' target level (DLEV)
in `data/target_levels.json`, both written to the registers before training. Every transistor
is drawn at the kit's 20 nm gate, in fingers of at most 12 fins, and carries the junction areas
and perimeters of its fingers.

## Results

Figures marked schematic are ngspice on the ASAP7 BSIM-CMG transistors with the junctions of
each device's fingers and the stated wire loads (no layout). Figures marked model come from the
real-number model with the parameters measured on those transistors at the same corner. Every
figure below is from the run `sign-off`, which is `signoff run signoff/loctapline.toml` as
`.ci/run` made it in a clean clone with an empty HOME (commit b5aad49). The lane
runs compare 160 bits each, and a short noiseless transient proves no error rate.

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| PRBS7 errors at the deserialiser, of bits compared | 0 of 160 | 0 of 160 | 0 of 160 | 0 of 160 | 0 errors, 127 bits or more | schematic |
| eye height at the slicer input (mVppd) | 85.0 | 61.0 | 86.5 | 85.9 | 50 at the slow corners | schematic |
| eye width at zero threshold at the slicer input (UI) | 0.69 | 0.62 | 0.68 | 0.74 | 0.40 at the slow corners | schematic |
| eye height with doubled wire loads (mVppd) | | 46.2 | 74.8 | | 40 at the slow corners (stretch) | schematic |
| energy, clock buffer included (pJ/bit) | 1.21 | 0.97 | 0.91 | 1.57 | 2.0 at tt | schematic |
| model's eye height at the same codes (mVppd) | 83.3 | 60.9 | 87.6 | 75.8 | | model |
| model agreement on eye height | 1.9 % | 0.2 % | 1.2 % | 11.8 % | 20 % at most | model against schematic |
| tap codes w0 to w4 from the logic | -7 5 18 2 -12 | -8 7 22 2 -17 | -6 4 15 2 -10 | -7 5 18 3 -11 | | model |
| strim, etrim, otrim, rtrim from the logic | 32 21 21 46 | 33 22 22 42 | 32 21 21 50 | 32 21 21 42 | | model |
| dcode, gcode, DLEV (recorded) | 15, 4, 24 | 9, 2, 20 | 10, 4, 28 | 24, 5, 20 | codes two from either end | schematic and model |
| lane simulation, one ngspice thread | 1042 CPU s, 5.0 s a bit | 1009 CPU s, 4.8 s a bit | 1070 CPU s, 5.1 s a bit | 1072 CPU s, 5.1 s a bit | | schematic |
| ideal elements, unscaled passives, unloaded nets in the IP | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0 | schematic |
| transistors without junction geometry, gates other than 20 nm | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 | schematic |

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| trims and LMS settled from reset, 35 mV supply step at word 8,192 (us) | 41.11 | 41.29 | 41.11 | 41.11 | 50 | model |
| eye height at the slicer input, noise off (mVppd) | 83.3 | 60.9 | 87.6 | 75.8 | | model |
| eye width at zero threshold, noise off (UI) | 0.69 | 0.63 | 0.69 | 0.74 | | model |
| timing margin at an estimated 1e-12 error rate (UI) | 0.33 | 0.25 | 0.32 | 0.35 | 0.2 (stretch) | model; 3.3 to 4.0 mV rms noise, 0.3 ps rms jitter |
| logic bench: cases, failures | 13, 0 | | | | 6 cases or more, 0 failures | model |
| output bits unknown after reset | 0 | | | | 0 | Icarus |

The mismatch benches draw 20 fixed seeds at every corner, a threshold offset of 12 mV sigma at
two fins scaled as 1/sqrt(nfin/2) over all the fins of a device. The slicer trim bench runs the
logic's trim sequence from TRIM_SUM to RETRIM2 on the measured front of each seed, RETRIM and
RETRIM2 nulling the summing node again with the weights held, and measures the offset left at
the final codes on transistors. The supply-rejection bench puts a 2.5 GHz ripple on the on-chip
supply of termination, bias, delay line, taps and summing node, with no package or decoupling in
front, and divides it by the differential voltage it makes at the slicer input. The run below
held the summing-node trim at code 32. The bench now trims each seed first, as the null that
opens RETRIM leaves it, and reads 26.03 dB at tt and 21.87 dB at ss_hot in standalone runs.

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| slicer offset after trim, worst of 20 seeds (mV) | 2.63 | 2.83 | 2.16 | 2.56 | 8 | schematic |
| trim states ending in FAIL, over the 20 seeds | 0 | 0 | 0 | 0 | | schematic |
| slicer input shift from the trained weights, largest of 20 seeds (mV) | 38.4 | 29.8 | 29.0 | 40.9 | | schematic |
| least margin of any trim to its range end (mV) | 10.3 | 5.7 | 4.1 | 2.3 | | schematic |
| supply rejection at 2.5 GHz, worst of 20 seeds (dB) | 20.48 | 14.62 | 16.88 | 18.48 | 20 | schematic |

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| delay-cell group delay at 0.1 GHz (ps) | 49.45 | 50.25 | 49.25 | 50.38 | 47.5 to 52.5 | schematic |
| delay-cell group-delay ripple to 5 GHz (ps) | 1.43 | 2.21 | 0.97 | 1.77 | 5 | schematic |
| the same with 16 aF a fin of contact fringe: dcode, delay (ps), ripple (ps) | 9, 49.39, 3.48 | 3, 49.58, 4.09 | 5, 49.59, 3.28 | 19, 49.50, 3.22 | code 2 to 29, 47.5 to 52.5, 5 | schematic |
| delay-cell DC gain (dB) | -0.05 | -0.95 | +0.26 | +0.10 | within 1 dB of tt | schematic |
| delay-cell compression at 300 mVppd (%) | 3.6 | 4.8 | 3.2 | 3.4 | | schematic |
| tap path gain has the sign of its weight at full scale | yes | yes | yes | yes | yes | schematic |
| deserialiser errors, of 104 data and 52 flag bits | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 | schematic |
| deserialiser setup margin to the capturing ck1g25 rise (ps) | 384.3 | 377.2 | 378.8 | 388.5 | 0 | schematic |
| ck0 duty cycle at the slicers (%) | 50.8 | 51.0 | 51.0 | 50.7 | 45 to 55 | schematic |
| channel loss at 5 GHz (dB) | 13.98 | | | | 13.5 to 14.5 | channel model |
| channel pulse against the FFT of S21 (% of peak) | 0.05 | | | | 5 | channel model |

The `.ci/run` of commit b5aad49 in a clean clone with an empty HOME passed `make test` (548
tests) and ran every bench and fault in 79 minutes on 8 cores (4766 s wall, 8.1 CPU hours of
the machine with nothing else running), against the 30 minutes aimed at. It ended in SIGNOFF
OPEN: 34 of 39 spec items met, the three planted faults each caught, and every item left open
listed in `signoff/pending` (supply rejection at three corners, and the four flow rows of
release 1.0). The run before it, of commit 5fe5849, gave the same figures and missed only the
uncrossed-pair fault, because the delay-cell bench printed its fringe sweep's gain-window miss as
an error line and signoff voided the run's ripple at ss_hot (design notes).

Open in this release, each in `signoff/pending` with its reason and attempts:

- Supply rejection misses 20 dB at ss_hot, ss_cold and ff_cold (it meets at tt). The summing
  node's own supply path is 12.8 to 18.6 dB alone, and the re-sized delay line terminates node 1
  with resistors to vdd, so its common mode follows the supply. Common-mode rejection in the
  summing node is the next attempt.
- The re-sized delay cell keeps 4 mV beyond vdsat on its node 2 load at ss_hot, and the tap
  DACs sit below vdsat at rest. Both are for the taps and summing node part.
- The trims still null a muted state that DATA never runs in, and the slicer trim bench runs a
  Python copy of the trim sequence rather than the logic itself. Both are for the calibration
  part, with the rest of the review's calibration faults.
- `make crossings` runs each block at the locked corners and the crossings X1 to X4
  (`doc/crossings.rst`). At X3 the summing node keeps 586 ohm, 63 % of its transresistance at
  ss_hot where 75 % is held, and no delay-cell gcode comes within 1 dB of tt's gain.
- The margin table at wire scale 1 and 2 (`make margins`) is built and tested, and its first
  run has not been made. The sign-off run's doubled-wire eye is in the first table.

![Slicer input at tt on transistors](doc/img/eye_tt.png)

![Training trace on the model at tt](doc/img/training.png)

![Bathtub of the trained model at tt](doc/img/bathtub.png)

![Channel loss and pulse](doc/img/channel.png)

The training trace is written by `python3 -m loctapline.plots.training` and the bathtub by
`python3 -m loctapline.plots.bathtub`, from the run that `python3 -m loctapline.benches.model
--corner tt` leaves in `build/runs/model_tt`. Those above come from a run on the recorded
parameters (`--params model/params/tt.txt`), which trains the same codes as the sign-off run's
model at tt. The channel plot is written by
`python3 -m loctapline.plots.channel`, and `python3 -m loctapline.plots.eye` draws the eye of the
last `make lane` (`make plots` runs all four). The eye above was drawn from the sign-off run's
lane at tt (commit b5aad49), with `--source` pointing at its `eye.npz`.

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
