# loctapline

loctapline is a 10 Gb/s NRZ receiver slice for accelerator-to-accelerator links over a board
trace and a short cable, designed on the ASAP7 predictive 7 nm FinFET PDK at 0.7 V. Its
equaliser is a 5-tap fractionally spaced analog transversal filter: four 50 ps delay cells,
each a third-order linear-phase OTA-C ladder whose floating inductor is a gyrator, give T/2 tap
spacing, and five Gilbert taps with sign-magnitude current DACs sum their currents at a
transimpedance node. Half-rate StrongARM slicers decide the data and a transistor 1:8
deserialiser hands 8-bit words to the logic at 1.25 GHz.

Release 0.1 is the lane in transistors at the typical corner. Its tap weights and clock phase
come from a least-squares fit to the pulse responses of the transistor blocks at the corner
(channel, termination, delay line, taps and summing node), not from the logic, which comes in
release 0.2 with the real-number model.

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

RESULTS_TABLE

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
