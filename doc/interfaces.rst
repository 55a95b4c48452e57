Block interfaces
================

Every leaf cell is an xschem schematic in ``cells/``, netlisted by ``make netlist``
into ``build/netlist/CELL.spice``. The levels above the leaves (``spice/ffe.sp`` and
``spice/rx_lane.sp``) are plain SPICE. The subcircuit port order is the order of the
``iopin`` instances in the schematic, and it is the order given in the tables below.

Conventions
-----------

- Devices are ASAP7 BSIM-CMG instances drawn with the project symbols ``nfet.sym`` and
  ``pfet.sym`` (``N1 d g s b nmos_lvt l=20n nfin=4``). Bodies go to ``vss`` (n) and ``vdd`` (p).
- Nets are joined with ``lab_pin`` labels placed on the device pins, so a schematic reads
  as a net list with its devices laid out by function.
- Resistors are written ``'R*rscale'`` and capacitors ``'C*cscale'``. The global parameters
  ``vdd``, ``rscale``, ``cscale`` and ``wire_scale`` come from the corner header.
- Every net of a leaf, ports included, carries one wire-load capacitor to ``vss`` named
  ``Cw_NET``. ``vss`` is the reference and has none.

  ========================================  ====================================
  net                                       wire load
  ========================================  ====================================
  local net inside a cell                   0.15 fF
  input port, code bit, ``vdd``             0.15 fF (the local stub)
  output port driving another block         1 fF
  summing-node input bus (in ``sumnode``)   3 fF
  clock branch (``ck0``, ``ck180`` in ``ckbuf``)  3 fF
  ========================================  ====================================

  Every load is multiplied by ``cscale``. Those of ``dcell``, ``dload`` and ``sumnode``
  are also multiplied by ``wire_scale``.
- Code bits are logic levels, 0 V or ``vdd``, named ``BUSk`` with ``k`` the bit weight
  (``w5`` is the most significant bit of ``w``).

Signal levels at 0.70 V
-----------------------

=====================  ==========================================================
node                   level
=====================  ==========================================================
termination output     common mode ``vcm`` (0.71 VDD, about 0.50 V), 300 mVppd at most
delay-line nodes       common mode held at ``vcm`` by each cell's CMFB
summing-node inputs    set by ``sumnode``, about 0.36 to 0.45 V
slicer input           ``sumnode`` output, common mode 0.40 V +- 0.05 V
clocks                 0 to ``vdd``, 5 GHz
=====================  ==========================================================

Polarity
--------

With a positive weight (``w5`` = 0) a rise of ``inp - inn`` at a tap's input raises
``outp - outn`` at the summing-node output. Locally:

- ``gilbert``: with ``w5`` = 0 and ``inp > inn``, the current drawn into the ``outn`` pin
  rises above that drawn into ``outp``. The differential transconductance
  ``(I(outn) - I(outp)) / (v(inp) - v(inn))`` is 2 mS at magnitude 31 and scales with the
  magnitude ``w4..w0``. ``w5`` = 1 inverts it. Both tails together stay constant over the
  code, so the common-mode current drawn from the summing node does not move.
- ``sumnode``: current drawn out of ``inn`` (relative to ``inp``) raises ``outp - outn``.
  The transresistance ``(v(outp) - v(outn)) / (I_out(inn) - I_out(inp))`` is about 1 kohm.

Ports
-----

=========  =====================================================================  ===========================================
cell       ports, in order                                                        function
=========  =====================================================================  ===========================================
term       rxp rxn outp outn vcm vdd vss                                          L-pad, 25 ohm series and 25 ohm shunt a side
                                                                                  to ``vcm``; VCM divider of 0.5 kohm Thevenin
                                                                                  with decap; 150 fF pad capacitance on
                                                                                  ``rxp`` and ``rxn``
bias       dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0                 constant-gm reference with start-up
           vbd vbg vbf vdd vss
dcell      inp inn outp outn vcm mute vbd vbg vdd vss                             third-order OTA-C delay cell, 50 ps;
                                                                                  ``mute`` high turns gm0 off
dload      inp inn vcm vbd vdd vss                                                dummy gm0 input stage behind DCELL4
gilbert    inp inn outp outn w5 w4 w3 w2 w1 w0 vbf vdd vss                        sign-magnitude tap
sumnode    inp inn outp outn trim5 trim4 trim3 trim2 trim1 trim0 vbf vdd vss      transimpedance summing node, offset trim
strongarm  inp inn clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss     StrongARM slicer, trim DAC, SR latch
ckbuf      ckp ckn ck0 ck180 vdd vss                                              clock buffer, 5 GHz
deser      d_even d_odd e_even ck0 ck180 data7 data6 data5 data4 data3 data2      1:8 data, 1:4 error, dividers
           data1 data0 error3 error2 error1 error0 ck1g25 ck625 vdd vss
=========  =====================================================================  ===========================================

Bias outputs
------------

``vbf`` is the gate voltage of a diode-connected ``nmos_lvt`` (``l=20n nfin=2``) that carries
20 uA, fixed over ``dcode``. ``gilbert`` and ``sumnode`` mirror their tails from it.
``vbd`` and ``vbg`` serve the delay cells: ``vbd`` scales every delay-cell current by
0.6 + dcode/31 of nominal, and ``vbg`` carries the gm3 current, trimmed further by
``gcode`` over +-20 %.

Slicers and deserialiser
------------------------

- A StrongARM samples on the rising edge of ``clk``. ``q`` is high when
  ``v(inp) - v(inn)`` exceeds the threshold set by ``trim6..trim0``, and holds through the
  cycle (SR latch). The threshold is about ``(code - 21) x 1.9 mV``: code 21 is zero, the
  data slicers use codes 0 to 42 (+-40 mV), and the error slicer reaches +200 mV.
- SA_EVEN and SA_ERROR sample on ``ck0``, SA_ODD on ``ck180``.
- ``deser`` builds the word from ``d_even`` (bits 0, 2, 4, 6) and ``d_odd`` (bits 1, 3, 5, 7);
  ``data0`` is the earliest bit of the word and ``data1`` was sampled half a clock cycle after
  it. ``error k`` is the error decision taken with ``data 2k``. Words and ``ck625`` are
  launched on the falling edge of ``ck1g25``, so the logic captures them on its rising edge
  with half a cycle of margin. The dividers have no reset, so the word boundary is found by
  correlation.
