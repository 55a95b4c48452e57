# loctapline

loctapline is a 10 Gb/s NRZ receiver slice for accelerator-to-accelerator links over a board
trace and a short cable, designed on the ASAP7 predictive 7 nm FinFET PDK at 0.7 V. Its
equaliser is a 5-tap fractionally spaced analog transversal filter: four 50 ps delay cells,
each a third-order linear-phase OTA-C ladder whose floating inductor is a gyrator, give T/2 tap
spacing, and five Gilbert taps with sign-magnitude current DACs sum their currents at a
transimpedance node. Half-rate StrongARM slicers decide the data and a transistor 1:8
deserialiser hands 8-bit words to the logic at 1.25 GHz.

Release 0.1 is the lane in transistors at the typical corner. Its tap weights come from a
least-squares fit to the pulse responses of the transistor blocks at the corner (channel,
termination, delay line, taps and summing node), and its bench clock phase is that fit's eye
centre less the clock-path delay measured on a clock buffer and StrongARM bench at the same
corner. They do not come from the logic, which arrives in release 0.2 with the real-number model.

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
```

## Results

Every figure below comes from the schematic (ASAP7 BSIM-CMG transistors with the stated wire
loads, no layout), at the typical corner (tt, 0.70 V, 25 C) unless a corner is named, from the
run named in the last column. The lane runs compare 160 bits each; a short noiseless transient
proves no error rate.

| figure | value | limit | run |
|---|---|---|---|
| PRBS7 errors at the 1:8 deserialiser | 0 of 160 bits | 0, at least 127 bits | `python3 -m loctapline.benches.lane --corner tt` |
| eye height at the slicer input | 187 mVppd (170 mVppd at the clock phase) | at least 50 (slow corner) | same lane run |
| eye width at the slicer input | 0.85 UI | at least 0.40 (slow corner) | same lane run |
| energy, clock buffer included | 1.06 pJ/bit | at most 2.0 | same lane run |
| ideal elements, unscaled passives, unloaded nets in the IP | 0, 0, 0 | 0 | same lane run |
| tap codes from the fit (tap 0 to 4) | -13, +31, +20, -28, +3 | | same lane run |
| clock-path delay, bench clock to sampling instant | 17.6 ps | | same lane run (ckbuf and StrongARM bench) |
| lane simulation cost | 793 CPU s for 210 bits, 3.8 s a bit | | same lane run, one ngspice thread |
| PRBS7 errors, eye height and width at ss_hot | 0 of 160, 119 mVppd, 0.82 UI | 0; at least 50 mVppd and 0.40 UI | `signoff run signoff/loctapline.toml` (the CI run) |
| the same at ss_cold | 0 of 160, 218 mVppd, 0.83 UI | 0; at least 50 mVppd and 0.40 UI | same sign-off run |
| the same at ff_cold | 0 of 160, 212 mVppd, 0.86 UI | 0 | same sign-off run |
| eye height with doubled wire loads, ss_hot and ss_cold | 123 and 208 mVppd | at least 40 (stretch) | same sign-off run |
| whole sign-off run on 8 cores | 20 minutes | CI aims at 30 | same sign-off run |
| channel loss at 5 GHz | 13.98 dB | 13.5 to 14.5 | `signoff sim signoff/loctapline.toml channel --corner tt` |
| channel pulse against the FFT of S21 | 0.05 % of the peak | at most 5 % | same channel run |
| delay-cell group delay at 0.1 GHz | 49.9 ps (dcode 12, gcode 2) | 47.5 to 52.5 | `python3 -m loctapline.benches.delay_cell --corner tt` |
| delay-cell group-delay ripple to 5 GHz | 0.34 ps | at most 5 | same delay-cell run |
| delay-cell compression at 300 mVppd | 5.2 % | | same delay-cell run |

The lane bench is the one that `signoff run` calls, here run on the netlists that `make netlist`
builds. `signoff run` repeats every lane figure at ss_hot, ss_cold and ff_cold and prints it in CI; the
rows not met yet are listed in `signoff/pending` with their reasons. At those corners
the delay cell cannot reach 50 ps within its dcode range (55 to 56 ps at the slow corners, 42 ps
at ff_cold), so `delay_value` is met only at tt. The model, the logic, the mismatch benches and
the flow come in release 0.2.

![Channel loss and pulse](doc/img/channel.png)

The channel plot is written by `python3 -m loctapline.plots.channel`, the eye by
`python3 -m loctapline.plots.eye` from the waveform that `make lane` leaves (`make plots` runs
both).

![Eye at the slicer input, tt](doc/img/eye_tt.png)

## Running it

Two commands set up and run everything on a fresh machine with the tools listed below:

```
make lane    # the lane at typical: venv, netlists, fit, PRBS7 run, prints every lane figure
make test    # venv, netlists and the project's tests
```

`.ci/run` installs the packages it uses, runs `make test`, then `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is listed in
`signoff/pending` with its reason.

Longer runs are make targets: `make signoff` (every bench at every corner), `make code-sweep`
(delay-cell dcode and gcode at each corner, written to `data/delay_codes.json`),
`make lane-standins` (the lane on the behavioural stand-ins of `spice/standins.sp`) and
`make plots`.

Tools the project needs, as installed on the machine: ngspice 45 with the OSDI BSIM-CMG model
of the PDK, xschem, GNU make, Python 3.11 and `signoff`, the sign-off command. The Python
packages are in `requirements.txt`.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | leaf cells, one xschem schematic each, netlisted by `make netlist` |
| `xschem/` | the project's xschemrc and its `nfet` and `pfet` symbols |
| `spice/` | the levels above the leaves (`ffe.sp`, `rx_lane.sp`) and the behavioural stand-ins |
| `loctapline/` | benches, channel model, measurements and plots (Python) |
| `data/` | recorded delay-cell codes, with their generator |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | interfaces, design review, design notes, plots |
| `tests/` | tests of the measurement code; `tests/cases/` holds inputs written here |
