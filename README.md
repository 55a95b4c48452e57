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

Figures marked schematic are ngspice on the ASAP7 BSIM-CMG transistors with the junctions of
each device's fingers and the stated wire loads (no layout). Figures marked model come from the
real-number model with the parameters measured on those transistors at the same corner. Every
figure below is from the run `sign-off`, which is `signoff run signoff/loctapline.toml` as
`.ci/run` made it in a clean clone with an empty HOME (commit 6cdae41), unless its row says
otherwise. The lane runs compare 160 bits each, and a short noiseless transient proves no error
rate.

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| PRBS7 errors at the deserialiser, of bits compared | 0 of 160 | 0 of 160 | 0 of 160 | 0 of 160 | 0 errors, 127 bits or more | schematic |
| eye height at the slicer input (mVppd) | 92.6 | 64.2 | 115.0 | 80.2 | 50 at the slow corners | schematic |
| eye width at zero threshold at the slicer input (UI) | 0.76 | 0.59 | 0.76 | 0.69 | 0.40 at the slow corners | schematic |
| eye height with doubled wire loads (mVppd) | | 64.6 | 87.7 | | 40 at the slow corners (stretch) | schematic |
| energy, clock buffer included (pJ/bit) | 1.07 | 0.86 | 0.82 | 1.40 | 2.0 at tt | schematic |
| model's eye height at the same codes (mVppd) | 101.1 | 71.8 | 128.3 | 81.8 | | model |
| model agreement on eye height | 9.2 % | 11.9 % | 11.6 % | 2.0 % | 20 % at most | model against schematic |
| tap codes w0 to w4 from the logic | -6 5 16 2 -10 | -6 6 17 1 -14 | -6 5 16 2 -10 | -6 5 15 2 -10 | | model |
| strim, etrim, otrim, rtrim from the logic | 32 22 22 46 | 33 23 23 43 | 32 22 22 58 | 32 22 22 42 | | model |
| dcode, gcode, DLEV (recorded) | 15, 4, 24 | 9, 2, 20 | 10, 4, 36 | 24, 5, 20 | codes two from either end | schematic and model |
| lane simulation, one ngspice thread | 1075 CPU s, 5.1 s a bit | 1020 CPU s, 4.9 s a bit | 1109 CPU s, 5.3 s a bit | 1057 CPU s, 5.0 s a bit | | schematic |
| ideal elements, unscaled passives, unloaded nets in the IP | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0 | schematic |
| transistors without junction geometry, gates other than 20 nm | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 | schematic |

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| trims and LMS settled from reset, 35 mV supply step at word 8,192 (us) | 41.24 | 41.21 | 41.24 | 41.24 | 50 | model |
| eye height at the slicer input, noise off (mVppd) | 101.1 | 71.8 | 128.3 | 81.8 | | model |
| eye width at zero threshold, noise off (UI) | 0.76 | 0.59 | 0.76 | 0.68 | | model |
| timing margin at an estimated 1e-12 error rate (UI) | 0.52 | 0.35 | 0.55 | 0.47 | 0.2 (stretch) | model |
| logic bench: cases, failures | 13, 0 | | | | 6 cases or more, 0 failures | model |
| output bits unknown after reset | 0 | | | | 0 | Icarus |

The mismatch benches draw 20 fixed seeds at every corner, a threshold offset of 12 mV sigma at
two fins scaled as 1/sqrt(nfin/2) over all the fins of a device. The slicer trim bench runs the
logic's own sequencer in Verilator from reset to DATA or FAIL on the measured front of each
seed, RETRIM and RETRIM2 nulling the summing node again with the weights held, and measures the
offset left at the final codes on transistors. A seed whose trims end in FAIL is counted in
`slicer_trim.failed_seeds` and kept out of the offset. The supply-rejection bench puts a 2.5 GHz ripple on the on-chip
supply of termination, bias, delay line, taps and summing node, with no package or decoupling in
front, and divides it by the differential voltage it makes at the slicer input. It first trims
each seed's summing node as the null that opens RETRIM leaves it (the data slicers' own offsets
are not in that null), and the row holds that figure. The figure at trim code 32 and the one
referred to the input are printed beside it.

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| slicer offset after trim, worst of 20 seeds (mV) | 2.69 | 2.32 | 2.23 | 2.40 | 8 | schematic |
| trim states ending in FAIL, over the 20 seeds | 0 | 0 | 0 | 0 | | schematic |
| slicer input shift from the trained weights, largest of 20 seeds (mV) | 41.6 | 32.0 | 40.3 | 45.2 | | schematic |
| least margin of any trim to its range end (mV) | 18.2 | 11.1 | 3.6 | 2.5 | | schematic |
| supply rejection at 2.5 GHz, trimmed, worst of 20 seeds (dB) | 22.90 | 25.06 | 22.50 | 21.66 | 20 | schematic |
| the same at summing-node trim code 32 (dB) | 23.14 | 22.36 | 20.84 | 22.64 | | schematic |
| differential input gain over supply gain, trimmed, worst seed (dB) | 19.49 | 19.57 | 20.29 | 18.15 | | schematic |

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| delay-cell group delay at 0.1 GHz (ps) | 49.33 | 50.13 | 49.14 | 50.24 | 47.5 to 52.5 | schematic |
| delay-cell group-delay ripple to 5 GHz (ps) | 1.38 | 2.16 | 0.91 | 1.71 | 5 | schematic |
| the same with 16 aF a fin of contact fringe: dcode, delay (ps), ripple (ps) | 9, 49.26, 3.38 | 3, 49.46, 4.02 | 5, 50.02, 3.22 | 19, 49.36, 3.14 | code 2 to 29, 47.5 to 52.5, 5 | schematic |
| delay-cell DC gain (dB) | -0.05 | -0.95 | +0.26 | +0.10 | within 1 dB of tt | schematic |
| delay-cell compression at 300 mVppd (%) | 3.6 | 4.8 | 3.2 | 3.4 | | schematic |
| least vds - vdssat of the taps and summing node at rest (mV) | 81.2 | 78.0 | 105.7 | 57.5 | 25 | schematic |
| tap path gain at full scale, and its sign | 2.46, yes | 2.08, yes | 2.74, yes | 2.31, yes | the weight's sign | schematic |
| deserialiser errors, of 104 data and 52 flag bits | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 | schematic |
| deserialiser setup margin to the capturing ck1g25 rise (ps) | 384.3 | 377.2 | 378.8 | 388.5 | 0 | schematic |
| ck0 duty cycle at the slicers (%) | 50.8 | 51.0 | 51.0 | 50.7 | 45 to 55 | schematic |
| channel loss at 5 GHz (dB) | 13.98 | | | | 13.5 to 14.5 | channel model |
| channel pulse against the FFT of S21 (% of peak) | 0.05 | | | | 5 | channel model |

The slicer trim bench allows six rounds of checks on the front a seed, since on the re-sized
summing node its model of the trim misses the front by up to 7 mV. In the sign-off run it met
every corner with no trim failing.

The `.ci/run` of commit 6cdae41 in a clean clone with an empty HOME passed `make test` (628
tests) and `make lint`. Its sign-off run met 36 of 40 spec items in 3663 s, every row of the
lane, the slicer offset, the taps' saturation margin and supply rejection at every corner among
them. The four it missed are the flow rows of release 1.0, each in `signoff/pending`, so the run
ends in SIGNOFF OPEN. The three planted faults were each caught (687 s). The whole run took 74
minutes of wall time (4421 s) and 7.3 CPU hours, read from the machine's counters over the run
with nothing else running, against the 30 minutes aimed at. At ss_hot and ff_cold the logic
froze other weights than in the sign-off run of commit 3e64e6e (w0 to w4 -6 6 17 1 -14 against
-7 5 18 1 -13 at ss_hot), although the re-built tap deck reads the same tap figures as the
earlier one to 0.005 % (scratch runs at tt and ss_cold): DATA freezes one sample of the
sign-sign dither (`lms_frozen_mean` in `signoff/pending`).

`make crossings` (commit 18076a4, `doc/crossings.rst`) runs each block's shortest bench at the
locked corners and the crossings X1 to X4, and every deck runs at every one. The summing node
keeps 75 % of its ss_hot transresistance at X3, and the taps and summing node keep 30 mV or more
beyond vdssat at every crossing.

Open in this release, each in `signoff/pending` with its reason:

- The summing node has no common-mode rejection of its own at 2.5 GHz. A common-mode sink on
  the bus was tried and made supply rejection worse, so it was left out, and supply rejection
  is met without it, carried by the saturated tap supply and loads.
- At X3 no gcode brings the delay cell within 1 dB of tt's gain; gcode 0 gives -1.55 dB.
- The re-sized delay cell keeps 4 mV beyond vdssat on its node 2 load at ss_hot. The
  saturation-margin row covers the taps and the summing node.
- The trims still null a muted state that DATA never runs in. This is for the calibration part,
  with the rest of the review's calibration faults.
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
| `benches/` | ngspice decks of the block benches, the model's block measurements and the mismatch benches, and the Verilator harness that runs the trim sequence for the slicer trim bench |
| `rtl/` | the logic, SystemVerilog, one block a file |
| `model/` | the real-number model and its closed-loop harness; `model/params/` holds the measured parameter sets, and `model/params/channels/` the tt set on channels of other loss, each with its generator |
| `loctapline/` | benches, channel model, model measurement and loop, measurements, budget and plots (Python) |
| `data/` | recorded delay-cell codes and trained weights with the target level the logic set, with their generators |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | interfaces, training, model, design review, design notes, plots |
| `tests/` | tests of the logic and of the measurement code; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
