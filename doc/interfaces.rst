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

  ==============================================  ==========================
  net                                             wire load
  ==============================================  ==========================
  local net inside a cell                         0.15 fF
  input port, code bit, ``vdd``                   0.15 fF (the local stub)
  output port driving another block               1 fF
  summing-node input bus (in ``sumnode``)         3 fF
  clock branch (``ck0``, ``ck180`` in ``ckbuf``)  3 fF
  ==============================================  ==========================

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
  ``(I(outn) - I(outp)) / (v(inp) - v(inn))`` is about 1.9 mS at magnitude 31 at tt and
  scales with the magnitude ``w4..w0``. ``w5`` = 1 inverts it. A tap draws current only for the
  units that its magnitude turns on, so the common-mode current drawn from the summing node
  follows the sum of the magnitudes, and the summing node's common-mode feedback holds its
  output against it.
- ``sumnode``: current drawn out of ``inn`` (relative to ``inp``) raises ``outp - outn``.
  The transresistance ``(v(outp) - v(outn)) / (I_out(inn) - I_out(inp))`` is about 1 kohm.

Ports
-----

=========  =====================================================================  ===========================================
cell       ports, in order                                                        function
=========  =====================================================================  ===========================================
term       rxp rxn outp outn vcm mute vdd vss                                     L-pad, 25 ohm series and 25 ohm shunt a side
                                                                                  to ``vcm``; VCM divider of 0.5 kohm Thevenin
                                                                                  with decap; 150 fF pad capacitance on
                                                                                  ``rxp`` and ``rxn``; ``mute`` high closes a
                                                                                  transmission gate across ``outp`` and
                                                                                  ``outn``
bias       vbd vbf vdd vss                                                        V/R reference with start-up
dcell      inp inn outp outn vcm mute dcode4 dcode3 dcode2 dcode1 dcode0           third-order OTA-C delay cell, 50 ps;
           gcode2 gcode1 gcode0 vbd vdd vss                                       ``mute`` high turns gm0 off (tied low in
                                                                                  every instance)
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
20 uA. ``gilbert`` and ``sumnode`` mirror their tails from it. ``vbd`` serves the delay cells
and carries 0.25 VDD / (7.0 kohm x rscale), 24.5 uA at tt, so the cells' Gm follows the
resistors as their degeneration does.

Inside ``dcell``, ``dcode`` switches binary capacitor banks on nodes 1, 2 and 3, each 4 % of
its node's ladder capacitance a code (higher code, longer delay), at a fixed current. ``gcode``
switches binary resistor branches on both terminations in steps of 5 % of their conductance,
0.80 to 1.15 of nominal, with nominal at code 4.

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

Logic
-----

``rx_logic`` (``rtl/rx_logic.sv``) runs on ``ck625`` except for the gearbox's first register,
which captures each deserialiser word on the rising edge of ``ck1g25``. ``rst_n`` is asserted
asynchronously and released through a two-flop synchroniser in each clock domain. Every output
comes from a register, and every output is known from reset on.

============================================  ===  =====  ==============================================
port                                          dir  width  function
============================================  ===  =====  ==============================================
``ck1g25``                                    in   1      word clock from ``deser``
``ck625``                                     in   1      logic clock from ``deser``
``rst_n``                                     in   1      reset, active low
``data_word``                                 in   8      ``data7..data0``, ``data0`` earliest
``error_word``                                in   4      ``error3..error0``
``reg_sel``, ``reg_enable``, ``reg_write``    in   1      register port controls
``reg_addr``                                  in   6      word address
``reg_wdata``                                 in   16     write data
``reg_rdata``                                 out  16     read data
``dcode``                                     out  5      delay-bias code
``gcode``                                     out  3      termination trim code
``mute``                                      out  1      closes the termination's mute switch
``weight0`` .. ``weight4``                    out  6      tap weights, sign-magnitude
``strim``                                     out  6      summing-node trim
``etrim``, ``otrim``                          out  7      SA_EVEN and SA_ODD trims
``rtrim``                                     out  7      SA_ERROR trim, its null plus the level in use
``state``                                     out  4      sequencer state
``fail_cause``                                out  4      zero unless the state is FAIL
============================================  ===  =====  ==============================================

Codes
~~~~~

- Weights are sign-magnitude, as the taps take them: bit 5 set is negative, and bits 4..0 are the
  magnitude (0 to 31). Every weight stays at its code while ``mute`` is high, tap 0 included.
- A higher ``strim`` draws more trim current out of the summing node's ``inn``, which raises
  ``outp - outn`` at the slicer input. The trim sweep of the model bench's summing-node deck
  (``benches/sumnode.sp``, recorded by ``make model-params`` in ``model/params/tt.txt``) at tt,
  with every weight at zero, gives -118.2 mV at code 0, +1.8 mV at code 32 and +117.9 mV at
  code 63.
- A higher ``etrim``, ``otrim`` or ``rtrim`` raises that slicer's threshold by about 1.9 mV a
  code, from zero at code 21. The data slicers use 0 to 42. ``rtrim`` is the error slicer's null
  plus the level in use (DLEV, then DLEV_USED from the end of ADAPT2), at most 127.
- A slicer that decides too many ones therefore needs a higher slicer code, or a lower
  ``strim``. The trim search depends on these two signs, and the model must keep them.
- In the logic's 16-bit word, bit 0 is the earliest, even bits come from SA_EVEN and odd bits
  from SA_ODD, and error bit k was taken with data bit 2k.

Register port
~~~~~~~~~~~~~

A transfer is a setup cycle (``reg_sel`` high, ``reg_enable`` low) followed by an access cycle
(both high), with no wait states. A write takes effect at the end of the access cycle. Read data
is registered in the setup cycle and is valid through the access cycle. Unlisted addresses read
zero and ignore writes, as do writes to read-only registers.

=========  ============  ====  =====  ====================================================
address    register      type  reset  contents
=========  ============  ====  =====  ====================================================
0x00       CTRL          rw    1      bit 0 enable, bit 1 restart (reads 0), bit 2 track
0x01       DCODE         rw    15     [4:0] delay code
0x02       GCODE         rw    4      [2:0] termination trim code
0x03       DLEV          rw    20     [6:0] starting error-slicer target, trim codes above
                                      its null
0x04       LMS_STEP      rw    64     [9:0] sign products for one weight step (0 acts as 1)
0x05       LEAK          rw    16     [7:0] leakage in sixteenths of a sign product a block
                                      for each code of weight
0x08-0x0C  WEIGHT0..4    r     0      [5:0] weight, sign-magnitude as on its port
0x0D       STRIM         r     32     [5:0]
0x0E       ETRIM         r     21     [6:0]
0x0F       OTRIM         r     21     [6:0]
0x10       RTRIM         r     21     [6:0]
0x11       STATUS        r     0      [3:0] state, [7:4] fail cause, [11:8] state that failed
0x12       PRBS_ERRORS   r     0      [15:0] checker errors in DATA, saturating
0x13       BIAS_WORDS    rw    3750   words of BIAS_WAIT
0x14       ADAPT_WORDS   rw    6000   words of ADAPT
0x15       ADAPT2_WORDS  rw    8000   words of ADAPT2
0x16       TRIM_TIMEOUT  rw    1024   words a trim state may take before FAIL
0x17       ADAPT3_WORDS  rw    4000   words of ADAPT3
0x18       DLEV_USED     r     20     [6:0] level in use, DLEV until the end of ADAPT2 sets it
=========  ============  ====  =====  ====================================================

- DCODE and GCODE reset to the codes recorded for tt. The bench writes the codes recorded for
  its corner before the sequencer leaves BIAS_WAIT.
- While enable is low the sequencer is held in RESET, with the trims at their zero codes and the
  weights at zero. A restart sends it to RESET from any state, FAIL included.
- With track set, LMS keeps running in DATA. It is off at reset, and the product holds LMS in
  DATA. The model bench sets it in a second run of each seed to measure the settle time.

States and fail causes
~~~~~~~~~~~~~~~~~~~~~~

=====  ==========
code   state
=====  ==========
0      RESET
1      BIAS_WAIT
2      TRIM_SUM
3      TRIM_EVEN
4      TRIM_ODD
5      TRIM_ERROR
6      ADAPT
7      RETRIM
8      ADAPT2
9      RETRIM2
10     DATA
11     ADAPT3
12     RETRIM3
15     FAIL
=====  ==========

=====  ================================================================
code   fail cause
=====  ================================================================
0      none
1      summing-node null at an end of its range in TRIM_SUM, decisions unbalanced
2      SA_EVEN trim at an end of its range, decisions unbalanced
3      SA_ODD trim at an end of its range, decisions unbalanced
4      SA_ERROR null at an end of its range, decisions unbalanced
5      SA_ERROR null plus the level in use (DLEV, or DLEV_USED from RETRIM2) above 127
6      rounded mean of the cursor weight (tap 2) zero or negative at the end of an ADAPT
7      a trim state (or either phase of a RETRIM) ran past TRIM_TIMEOUT words
=====  ================================================================

STATUS[11:8] holds the state in which the failure happened, which tells a failure in a RETRIM
from one in the first trims.
