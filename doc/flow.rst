Logic through the OpenROAD flow
===============================

The receiver logic (``rtl/``, top ``rx_logic``) goes through the kit's stock
OpenROAD-flow-scripts flow for asap7, installed in ``$FLOW_HOME``. We keep only our own
design configuration in ``flow/``, and the flow runs where it is installed with its work
folder under ``build/``. The flow bench (``python3 -m loctapline.benches.flow``, signoff
bench ``flow``, ``make flow``) runs the flow from synthesis to the final report, reads its
reports, and prints the four figures that the specification's rows judge:

========================== =================================================== ==========
figure                     read from                                           limit
========================== =================================================== ==========
``flow.route_violations``  last count of the detailed router's log             at most 0
``flow.setup_slack_ns``    worst of the slow and fast corners, after extraction at least 0
``flow.hold_slack_ns``     worst of the slow and fast corners, after extraction at least 0
``flow.derate_pct``        least early or late derate in the flow's final SDC  at least 5
========================== =================================================== ==========

It also prints the constraints it used, each corner's slack, the cell count, area and
utilisation, and the wall and CPU time of the run. A missing report, or a line that
cannot be read, ends the bench with an error and no figure.

Flow
----

- Synthesis reads the SystemVerilog with the slang front end built into yosys
  (``SYNTH_HDL_FRONTEND = slang``) and maps to the slow Liberty (``CORNER = WC``).
- Every later step times the slow and fast corners together (``CORNERS = slow fast``,
  ``$(WC_NLDM_LIB_FILES)`` and ``$(BC_NLDM_LIB_FILES)``), so repair sees both.
- The clock tree is built first and timing is repaired after it, with the SDC read again
  in ``flow/post_cts.tcl`` (``SKIP_CTS_REPAIR_TIMING = 1``). The SDC sets propagated clocks
  only once ``::clock_tree_built`` is set.
- Repair keeps 20 ps of setup and hold margin. It works on the worst path only
  (``TNS_END_PERCENT = 0``) and skips its last gasp, so a run that cannot close still
  ends in minutes.
- ``flow/final_report.tcl`` runs in the final report's session, on the parasitics
  extracted by OpenRCX, and writes each corner's worst setup and hold slack to
  ``6_corners.rpt`` and its worst paths to ``6_setup_CORNER.rpt`` and ``6_hold_CORNER.rpt``.
- The flow's ``make lvs`` fails as installed, so it is not run, and neither is its DRC.

The slow corner is the kit's SS Liberty at 0.63 V and 100 C, and the fast one its FF
Liberty at 0.77 V and 25 C. Both supplies lie outside the specification's 0.665 to
0.735 V.

Floorplan
---------

The core is square, at 40 % utilisation with a 2 um margin, and global placement aims at
60 % local density. The pins are placed by the flow on M4 and M5, and the power grid is
the platform's own (M1, M2, M5, M6).

Constraints
-----------

``flow/rx_logic.sdc`` is in ps and fF. Both clocks come from the transistor
deserialiser, and we declare them as related clocks on their ports:

- ``ck1g25``, with the period and high time measured at the deserialiser's output.
- ``ck625``, at twice the period, rising on the falling edge of ``ck1g25``. Its delay
  after that edge is given as source latency, early and late, so that every corner's
  offset lies inside.

The words (``data_word``, ``error_word``) leave the deserialiser on the falling edge of
``ck1g25`` and are taken on the next rise, so their input delays count from the falling
edge. The gearbox's 24 bits from the ``ck1g25`` registers into the ``ck625`` word
register form a half-cycle path, which is timed like any other.

The deserialiser's figures come from ``data/deser_timing.json``, which ``make
deser-timing`` (``python3 -m loctapline.deser_timing``) writes. It runs
``benches/deser.sp`` with ``loctapline.benches.deser``, as the ``deser`` bench does, at
tt, ss_hot, ss_cold and ff_cold on the schematic, and refuses a corner where the words
come out wrong. We keep a committed file rather than running the deck inside the flow
bench for two reasons. The flow bench stays free of SPICE and of corners, so it runs
once, and the same constraints can be read and reviewed in the repository. The file
carries a hash of ``cells/deser.sch`` and ``benches/deser.sp``, and the flow bench
fails when either has changed since, so the constraints cannot go stale silently.

The SDC has one falling edge of ``ck1g25``, the latest over the corners, and every
other time is placed against it so that the window holds each corner's own edge and
delays. The values below come from the file as committed (``make deser-timing``,
schematic, run on commit 7c1305d with the generator of the commit that added it).

======== ========= ======== =========== =========== ===========
corner   period    high     launch min  launch max  ck625 delay
         ps        ps       ps          ps          ps
======== ========= ======== =========== =========== ===========
tt       800.005   402.516  5.096       13.186      19.767
ss_hot   799.988   404.784  8.217       18.014      27.558
ss_cold  799.990   403.859  7.658       17.322      25.623
ff_cold  800.018   401.432  3.171       10.066      15.117
======== ========= ======== =========== =========== ===========

======================================== ========= ===========================================
SDC value                                ps        rule
======================================== ========= ===========================================
``ck1g25`` period                        799.988   least over the corners
``ck1g25`` falling edge                  404.784   latest
word input delay, ``-min``               -0.181    earliest word against that edge
word input delay, ``-max``               18.014    latest word against that edge
``ck625`` source latency, early          11.765    earliest ``ck625`` rise against that edge
``ck625`` source latency, late           27.558    latest ``ck625`` rise against that edge
======================================== ========= ===========================================

The other ports have no measured partner, so we chose their budgets:

- The register port (``reg_*``) belongs to a host that runs on ``ck625``. Inputs arrive
  and ``reg_rdata`` must settle within half a ``ck625`` cycle (800 ps), with 0 ps as the
  earliest time.
- The codes and status to the analog and the pins (``dcode``, ``gcode``, ``mute``,
  ``weight0`` to ``weight4``, the trims, ``state``, ``fail_cause``) are levels that no
  block samples. They must still settle within half a ``ck625`` cycle so that a code and
  ``mute`` change together.
- ``rst_n`` is asynchronous and each clock has its own synchroniser, so the port has a
  400 ps bound to the synchronisers (``set_max_delay -ignore_clock_latency``) and no hold
  check.
- Inputs are driven by ``BUFx2_ASAP7_75t_R``, and every output carries 2 fF.
- Clock uncertainty is 10 ps for setup and 5 ps for hold, and the derate is 5 %, early
  (0.95) and late (1.05), on cells and nets.

Results
-------

We ran the flow bench on commit e050baf (``python3 -m loctapline.benches.flow --folder
build/runs/flow`` on 2 cores, beside other runs on the same machine). The figures come from
the flow's synthesised and routed netlist, with parasitics extracted by OpenRCX:

================================= ============ ==========================
figure                            value        row
================================= ============ ==========================
route violations                  0            met
worst setup slack, slow           0.005 ns     met (worst of the two)
worst setup slack, fast           0.361 ns
worst hold slack, slow            0.058 ns
worst hold slack, fast            0.021 ns     met (worst of the two)
derate                            5 %          met
cells (with tree and repair)      16,257
cell area                         1,874 um2
core area                         4,283 um2
utilisation                       43.8 %
wall time                         1,622 s
CPU time                          2,820 s
================================= ============ ==========================

The sign-off run of commit 218cd74 (``.ci/run`` in a clean clone) ran the present logic, with
the cursor target at 21 codes and the level's product in two registered steps, through the
bench on 4 cores: 16,779 cells, 1,924 um2 of cells in 4,419 um2 of core (43.5 %), no route
violation, 0.006 ns of setup slack at the slow corner (0.365 ns fast) and 0.022 ns of hold
slack at the fast corner (0.058 ns slow). The picture below is drawn from that run.

The first runs missed setup at the slow corner by 1.518 ns on the LMS update, which went from
the word register through the sign products, the block sum, the step and the means' totals in
one clock. The update now runs in five registered stages (``doc/training.rst``), and the trim
search, the PRBS count and the means' products were re-timed with it. Before placement every
``ck625`` path then keeps 136 ps at the slow corner. After routing the worst setup path is
the register port's write (``reg_addr`` to ``registers.lms_step``): its inputs may change
0 ps after the clock, so hold repair at the fast corner puts a chain of buffers on them,
and those and the 800 ps input budget leave 5 ps at the slow corner.

The detailed router started from about 2,800 violations and ended with none after five
iterations. It takes most of the run's time.

.. image:: img/flow_layout.png

Fault
-----

``tests/faults/flow_derate_swapped.patch`` swaps the early and late derates in the SDC
(1.05 early, 0.95 late), a slip that leaves the flow running and makes every check
optimistic. The signoff fault ``flow_derate_swapped`` expects the row ``flow_derate`` to
fail.

We applied the patch to a copy of commit 860374c and ran the flow bench there
(``python3 -m loctapline.benches.flow --folder build/runs/flow``, 1,314 s of wall time on
2 cores). The flow finished, and the run stopped at its last step, the run record,
because the copy is not a git checkout; the bench of commit b264792, which records such a
run without a commit, then read the same reports with ``--reports``. The written SDC
carries ``set_timing_derate -early 1.0500`` and ``-late 0.9500``, so ``flow.derate_pct``
is -5 and the row fails. The swap also hides timing: the slow corner's setup slack reads
-1.214 ns against -1.517 ns with the right derates, while routing stays clean.
