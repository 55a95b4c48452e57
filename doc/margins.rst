Margins with doubled wire loads
===============================

Every wire load of the delay cells, the dummy stage and the summing node is multiplied by
wire_scale. We run each bench at wire_scale 1 and 2 at the four locked corners and list
how every margin moves. The eye is taken at the slicer input on the transistor lane, on
the codes that the logic trains on the model measured at the same wire scale. Supply
rejection and the offset after trim are the worst over the 20 mismatch seeds, with the
taps at the weights recorded at wire_scale 1.

This file and ``data/margins.json`` are written by ``make margins`` (``python3 -m loctapline.margins``). The run recorded here started at 2026-12-22 06:11 UTC on commit 3246045, and every figure comes from the schematic. Where a bench ran in a signoff run (its build/signoff/loctapline folder), its figures are read from that run's log, and the other benches run standalone. The figures come from commit 3246045.

=================  ======  =======  ============  ============  ======
figure             unit    corner   wire scale 1  wire scale 2  change
=================  ======  =======  ============  ============  ======
eye height         mVppd   tt       80.4          63.3          -17.0
eye height         mVppd   ss_hot   52.9          44.4          -8.5
eye height         mVppd   ss_cold  88.4          70.4          -18.0
eye height         mVppd   ff_cold  75.3          75.0          -0.3
eye width          UI      tt       0.640         0.556         -0.084
eye width          UI      ss_hot   0.593         0.432         -0.161
eye width          UI      ss_cold  0.665         0.558         -0.106
eye width          UI      ff_cold  0.587         0.573         -0.014
delay              ps      tt       49.33         50.21         +0.88
delay              ps      ss_hot   50.13         51.66         +1.53
delay              ps      ss_cold  49.14         50.55         +1.41
delay              ps      ff_cold  50.24         50.96         +0.72
delay ripple       ps      tt       1.38          1.67          +0.29
delay ripple       ps      ss_hot   2.16          2.71          +0.55
delay ripple       ps      ss_cold  0.91          1.60          +0.69
delay ripple       ps      ff_cold  1.71          1.96          +0.25
supply rejection   dB      tt       22.4          22.4          +0.0
supply rejection   dB      ss_hot   22.0          21.8          -0.2
supply rejection   dB      ss_cold  22.6          22.0          -0.6
supply rejection   dB      ff_cold  21.0          21.3          +0.4
offset after trim  mV      tt       2.13          2.43          +0.30
offset after trim  mV      ss_hot   2.45          2.52          +0.07
offset after trim  mV      ss_cold  2.47          2.42          -0.05
offset after trim  mV      ff_cold  2.91          2.70          -0.22
energy             pJ/bit  tt       1.069         1.072         +0.003
energy             pJ/bit  ss_hot   0.855         0.857         +0.002
energy             pJ/bit  ss_cold  0.809         0.812         +0.003
energy             pJ/bit  ff_cold  1.404         1.404         -0.000
=================  ======  =======  ============  ============  ======

Lane bits compared at the deserialiser: tt at 1: 0 errors in 160 bits; tt at 2: 0 errors in 160 bits; ss_hot at 1: 0 errors in 160 bits; ss_hot at 2: 0 errors in 160 bits; ss_cold at 1: 0 errors in 160 bits; ss_cold at 2: 0 errors in 160 bits; ff_cold at 1: 0 errors in 160 bits; ff_cold at 2: 0 errors in 160 bits.

Every run was made and none failed.
