Design notes
============

Each failure met during the design is kept here with its cause and fix, newest last.

Lane bench
----------

- **Net names read as ngspice errors.** The first lane run stopped on lines such as
  ``error3 0`` in the operating-point listing. The run checker took any line starting with
  "error" as an ngspice error. It now ignores a word followed by a number, which is how a
  node listing reads.
- **Repeated time points.** ``wrdata`` writes a breakpoint twice, and the eye sampler rejects a
  time axis that does not increase. The reader keeps the later point of each pair and still
  fails on a time axis that goes backwards.
- **Driver PWL with a repeated point.** A first symbol that differs from the idle level put two
  points at the start time. The driver now drops the corner point when it would repeat.
- **Stand-in slicer held the wrong phase.** A voltage-controlled switch conducts when its control
  exceeds ``vt``, so the track switch drawn for "clock low" tracked while the clock was high, and
  the hold switch never closed. The control terminals and thresholds were corrected.
- **Stand-in slicer raced the deserialiser.** With no clock-to-q the slicer's output changed at the
  same instant as the deserialiser's clock edge. A 25 ps RC on the stand-in's output gives it the
  clock-to-q that the real StrongARM and SR latch have.
- **XSPICE flip-flops swallowed every bit.** ``d_dff`` and ``adc_bridge`` default to 1 ns delays,
  longer than the 200 ps clock period, so the stand-in deserialiser's outputs never moved. The
  delays are set to a few picoseconds.
- **Lane run too slow for CI.** The first transistor lane took about 0.15 s a time point, so a
  210-bit run would have taken an hour. ngspice's own counters showed 90 % of the time in device
  evaluation at 8.5 Newton iterations a point. With ``abstol=1e-10`` and ``vntol=1e-5`` it takes
  2 iterations a point and the slicer input moves by under 0.1 uV; KLU halves the factor time.
  The pulse runs also drop the deserialiser and clock buffer and hold the slicers in reset as the
  summing node's load.
