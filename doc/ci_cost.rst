CI run time and CPU cost
========================

The CI run (``bash .ci/run``) of commit c54891b took 2592 s of wall time and 16,780 s of user
and system time on 8 cores (its own log). Sign-off itself took 2149 s for the spec rows and
375 s for the three faults, which only start once every spec row is done. We aim at 30 minutes,
and a later machine may have 2 cores, so the CPU time counts as much as the wall time.

Where the CPU goes
------------------

The table lists every bench run of that sign-off (build/signoff/loctapline in its clone, commit
c54891b, schematic). Start and end are seconds after the first bench started, taken from the
times of each run's command line and log. The model bench prints its whole CPU time (cpu_s), and
the lane bench prints that of its transistor run alone (cpu_seconds). The other benches print
none, and their wall time is an upper bound on their CPU time only where they run one ngspice at
a time.

======================  ============  ======================  =====  =====  ====  ==============
run                     bench         corner                  start  end    wall  CPU s
======================  ============  ======================  =====  =====  ====  ==============
spec                    channel       tt                      905    911    6     --
spec                    taps          tt                      1331   1381   51    --
spec                    taps          ss_hot                  1369   1410   41    --
spec                    taps          ss_cold                 1382   1425   43    --
spec                    taps          ff_cold                 1385   1429   43    --
spec                    deser         tt                      1386   1527   141   --
spec                    deser         ss_hot                  1410   1540   130   --
spec                    deser         ss_cold                 1426   1549   124   --
spec                    deser         ff_cold                 1427   1551   124   --
spec                    clock_path    tt                      1429   1559   129   --
spec                    clock_path    ss_hot                  1492   1587   95    --
spec                    clock_path    ss_cold                 1527   1621   94    --
spec                    clock_path    ff_cold                 1540   1630   90    --
spec                    term          tt                      1549   1605   56    --
spec                    term          ss_hot                  1551   1599   48    --
spec                    term          ss_cold                 1559   1623   64    --
spec                    term          ff_cold                 1587   1630   43    --
spec                    delay_cell    tt                      0      399    399   --
spec                    delay_cell    ss_hot                  0      377    377   --
spec                    delay_cell    ss_cold                 0      408    408   --
spec                    delay_cell    ff_cold                 0      381    381   --
spec                    psrr          tt                      766    905    138   --
spec                    psrr          ss_hot                  823    973    150   --
spec                    psrr          ss_cold                 834    995    161   --
spec                    psrr          ff_cold                 869    1044   176   --
spec                    slicer_trim   tt                      377    766    389   --
spec                    slicer_trim   ss_hot                  381    834    452   --
spec                    slicer_trim   ss_cold                 399    868    469   --
spec                    slicer_trim   ff_cold                 408    823    415   --
spec                    model         tt                      911    1217   306   518
spec                    model         ss_hot                  973    1294   321   457
spec                    model         ss_cold                 996    1330   334   517
spec                    model         ff_cold                 1045   1385   341   491
spec                    lane          tt                      0      1369   1369  578 (ngspice)
spec                    lane          ss_hot                  0      1261   1261  548 (ngspice)
spec                    lane          ss_cold                 0      1427   1427  603 (ngspice)
spec                    lane          ff_cold                 0      1385   1385  585 (ngspice)
spec                    lane          ss_hot wire_scale 2     1218   2122   904   574 (ngspice)
spec                    lane          ss_cold wire_scale 2    1262   2149   887   588 (ngspice)
spec                    logic         tt                      1295   1492   197   --
lms_wrong_sign          logic         tt                      2150   2275   124   --
sumnode_trim_reversed   model         tt                      2150   2337   186   494
sumnode_trim_reversed   model         ss_hot                  2150   2340   190   461
sumnode_trim_reversed   model         ss_cold                 2337   2495   158   474
sumnode_trim_reversed   model         ff_cold                 2340   2491   151   443
dcell_xc_uncrossed      delay_cell    tt                      2151   2368   217   --
dcell_xc_uncrossed      delay_cell    ss_hot                  2151   2343   192   --
dcell_xc_uncrossed      delay_cell    ss_cold                 2343   2524   181   --
dcell_xc_uncrossed      delay_cell    ff_cold                 2368   2522   155   --
======================  ============  ======================  =====  =====  ====  ==============

Each bench runs several processes of its own at once:

- The lane bench measures every block for the model (four ngspice runs at once) beside its six
  tap-polarity pulse runs (two at once), builds the logic in Verilator, trains the eight noise
  seeds (four at once) and then runs the 210-bit transistor lane, one ngspice thread.
- The model bench makes the same block measurement and training, and then the odd-tap eyes and
  the statistical eye of the worst seed.
- slicer_trim, psrr and term run two ngspice decks at once, and the others one.

Sign-off starts eight runs at once (four lanes and four delay cells first) and starts the next
as one ends. The lane runs at wire_scale 2 started only at 1218 s and 1262 s, behind the model
benches, so from 1630 s to 2149 s they were the only runs and six cores stood idle. The faults
wait for the last spec row, and each runs its own sign-off with ``-j 2``. The critical path is
therefore a lane at one wire scale followed by a lane at the other, plus the faults.

The lane is most of the CPU time. Its transistor runs alone took 3476 CPU s (six runs, 2.8 CPU s
a simulated bit), its model part about as much again (each lane makes the block measurement and
the training that the model bench makes), and the sumnode_trim_reversed fault reruns the model
bench at four corners (1872 CPU s).

Cuts
----

We cut only solver settings, stop times and runs whose figures no row reads. No limit, seed
count, sigma, bit count, corner or row is changed, and every bench measures what it measured
before. Each cut was run with ``signoff sim signoff/loctapline.toml BENCH --corner C`` at tt and
ss_hot on commit 84a40a7, one pinned core a run beside other work on the machine (schematic).
The "before" figures are those of the c54891b sign-off run. Where CPU time is compared on the
same deck, both decks (the c54891b deck and a copy with the one option changed) were run alone
with ``ngspice -b`` on one pinned core of this machine (schematic).

Lane: reltol at ngspice's default
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The header of every deck carries ``reltol=1e-4`` from the configuration's [spice] options. The
lane's deck (its 210-bit run and its pulse runs) now sets ``reltol=1e-3`` in its own ``.options``
line, which ngspice applies after the header's (the run's option listing reads 0.001). The
largest step stays at 2 ps, so the 15 ps edges and the 100 ps UI are still resolved by the step
limit. The looser tolerance takes the run at tt from 13,796 time points to 12,162. The
model's chain check builds its pulse decks with the same function and takes the option too.

===========================  =========  =========
run                          before     after
===========================  =========  =========
tt deck alone, one core      541 CPU s  360 CPU s
ss_hot deck alone, one core  --         381 CPU s
tt in sign-off               578 CPU s  414 CPU s
ss_hot in sign-off           548 CPU s  381 CPU s
ss_hot at wire_scale 2       574 CPU s  418 CPU s
===========================  =========  =========

The transistor run falls from 2.8 to 2.0 CPU s a bit in sign-off. The figures below come from
the same codes before and after (at tt and ss_hot the c54891b decks rerun with the new option,
at wire_scale 2 the sign-off run, which picked the same seed and codes).

======================  =========  ========  ========  ======
figure                  corner     before    after     change
======================  =========  ========  ========  ======
eye height (mVppd)      tt         80.360    80.403    +0.043
eye height (mVppd)      ss_hot     55.909    55.943    +0.034
eye height (mVppd)      ss_hot x2  43.387    43.334    -0.053
eye width (UI)          tt         0.64037   0.64033   -0.00004
eye width (UI)          ss_hot     0.56936   0.56938   +0.00002
eye width (UI)          ss_hot x2  0.44146   0.44172   +0.00027
eye at clock (mVppd)    tt         70.439    70.424    -0.015
eye at clock (mVppd)    ss_hot     50.894    50.893    -0.001
eye at clock (mVppd)    ss_hot x2  40.930    40.915    -0.015
energy (pJ/bit)         tt         1.068823  1.068833  +0.001 %
energy (pJ/bit)         ss_hot     0.858343  0.858370  +0.003 %
energy (pJ/bit)         ss_hot x2  0.853817  0.853821  +0.000 %
model agreement (%)     tt         3.336     3.388     +0.052
model agreement (%)     ss_hot     1.688     1.627     -0.061
model agreement (%)     ss_hot x2  2.042     2.167     +0.125
======================  =========  ========  ========  ======

"ss_hot x2" is ss_hot at wire_scale 2. Errors stay at 0 in 160 bits everywhere. The largest move,
0.05 mV on the eye, is half the 0.1 mV that halving the step moves it (design notes), and
the closest row, eye_height_double_wire, keeps 3.3 mV over its 40 mV.

Lane: no tracking runs behind the seed choice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane trains the model's eight noise seeds to find the worst seed's codes, and each seed used
to run a second time with LMS left running (the tracking run), only for the settle time. The
lane printed that as ``model_settled``, which no row reads. The model bench still makes every
tracking run and holds the settle row at every corner, so the lane now trains each seed once and
no longer prints ``model_settled``. The seed is picked on the frozen eye and the final state
alone, as before.

The tracking runs took 76 to 84 CPU s a lane in c54891b (Verilator's own CPU counter, eight runs
a lane, 475 CPU s over the six lanes). At tt the lane picked the same seed (6) and the same codes
as c54891b, and the model's eye moved by 2 nV.

At ss_hot the sign-off run picked seed 7 where c54891b picked seed 1, with the same weights and
trims one or two codes apart (strim 33, etrim 23, otrim 23, rtrim 42 against 32, 21, 21, 40). The
eye width at those codes is 0.511 UI against 0.569 UI, still above its 0.4 UI, and the eye
height 55.92 mVppd. The cut is not the cause. The two runs' measured parameter files differ in
the seventh digit of the delay cell's fitted IIR, which moves the LMS trajectories, and seeds 1,
5 and 7 tie on the model's eye (56.7394 mVppd each). Trained again on the c54891b parameter file
without tracking runs, the eight seeds give exactly c54891b's heights and codes, and seed 1 is
picked again (a scratch script calling ``model.run_seeds`` with tracking off at ss_hot on
commit 84a40a7, 110 CPU s, model).

The tied seeds had frozen the same weights, and the model's eye height cannot see the
trims in which they differ. The model bench now breaks such a tie on the model's eye width at
zero threshold, which does see the summing node's trim, and takes the seed number only after
that (Real-number model, Model bench). Of the two seeds above, seed 1 of c54891b had strim 32
and seed 7 of the sign-off run had strim 33, with the narrower lane eye.

Lane: a shorter tap-polarity window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The six pulse runs that check each tap's sign used to run 1.8 ns after the launch. Every tap's
largest excursion lies 0.48 to 0.71 ns after the launch at all four corners of c54891b (tap 0 at
884 to 891 ps, tap 4 at 1094 to 1105 ps, the launch at 400 ps), and the opposite excursion is
0.15 mV at most, so the window is now 1.2 ns (``POLARITY_WINDOW``). The model's chain check keeps
its own 1.8 ns window. One pulse run took 24.7 CPU s before and 13.7 CPU s after, with the reltol change
(tt, decks alone on one core), so a lane saves about 65 CPU s. The peaks after the cut are the
same to 0.1 mV and 1 ps (tap 0 at tt 148.6 mV at 887 ps, tap 4 at ss_hot 68.3 mV at 1105 ps),
and tap_polarity_errors stays 0.

Deserialiser: the lane's solver settings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deserialiser deck ran on the Sparse solver with ngspice's default abstol and vntol. It now
takes the lane's settings (KLU, ``abstol=1e-10``, ``vntol=1e-5``, ``reltol=1e-3``). Alone on one
core its tt deck took 69.7 CPU s before and 54.0 after (KLU and the two tolerances alone gave
60.3). The sign-off runs took 60 CPU s at tt and 56 at ss_hot, post script included.

=========================  ======  ======  ======
figure (ps)                corner  before  after
=========================  ======  ======  ======
latency_spread_ps          tt      0.5551  0.5549
launch_delay_min_ps        tt      5.096   5.094
launch_delay_max_ps        tt      13.19   13.18
latency_spread_ps          ss_hot  0.6988  0.6985
launch_delay_max_ps        ss_hot  18.01   18.02
=========================  ======  ======  ======

Every other figure is unchanged, among them the setup margin (384.3 ps at tt, 377.2 ps at
ss_hot) and 0 errors in 104 data and 52 flag bits.

Looked at and left
~~~~~~~~~~~~~~~~~~

- **Faults.** sumnode_trim_reversed reruns the model bench at four corners (1872 CPU s). The
  logic bench runs on recorded parameters, so it cannot see a schematic fault. psrr trims the
  summing node on each of its seeds and costs less a corner, but no run has shown that the
  reversed DAC breaks its supply-rejection row rather than stopping the bench, so the fault
  stays on settle. The dcell fault already reruns the shortest bench that holds a delay-cell
  row.
- **Seeds side by side.** The model trains four seeds at once, and slicer_trim, psrr and term run
  two decks at once. More at once saves no CPU, and while the first eight runs are going every
  core is already busy.
- **The model bench's tracking runs** feed the settle row and stay.
- **The lane's block measurement** repeats the model bench's, but benches share no results.
- **clock_path** already runs on KLU with the looser tolerances, and its time goes into the
  five 1.3 ns runs of its sampling search.

Flow
----

The flow bench runs the stock ORFS flow on 2 cores, and the layout fault runs it again once the
spec rows are done, so its run time counts twice in the wall time. Detailed routing takes most of
it. We ran the bench three ways on commit e050baf's logic (the pipelined LMS), beside other work
on the machine, and looked at its steps' own times in the flow's logs:

====================================  =========  =========  ==============  ==============
run                                   wall       CPU        detailed route  setup, slow
====================================  =========  =========  ==============  ==============
2 cores, CORE_UTILIZATION 40          1622 s     2820 s     1117 s          +0.005 ns
2 cores, CORE_UTILIZATION 30 [#]_     1462 s     2620 s     1003 s          +0.001 ns
4 cores, CORE_UTILIZATION 40          952 s      2775 s     562 s           +0.005 ns
====================================  =========  =========  ==============  ==============

.. [#] With PLACE_DENSITY 0.50 against 0.60.

A sparser floorplan saves 7 % of the CPU but takes 34 % more core area and leaves less setup
margin, so it was not kept. On 4 cores the routed logic is the same to every printed digit
(16,257 cells, setup 5.318 ps at slow, hold 20.54 ps at fast, no violations), and the wall time
falls by 41 % for 2 % less CPU, so the bench now runs the flow on 4 cores. In sign-off this
matters most in the faults, where the layout fault's flow runs nearly alone.

Whole run after the cuts
------------------------

The cuts save about 320 CPU s a lane (about 180 on the transistor run, 65 on the pulse runs, 78
on the tracking runs), 1900 CPU s over the six lanes, and about 60 CPU s on the deserialiser
over four corners. These are estimates from the runs above, not a measured CI run.

=====================  ===============  =========================  =========================
figure                 c54891b          after the cuts, 8 cores    after the cuts, 2 cores
=====================  ===============  =========================  =========================
CPU, user and system   16,780 s         about 14,800 s (estimate)  about 14,800 s (estimate)
wall                   2592 s           about 2250 s (estimate)    about 7400 s (estimate)
=====================  ===============  =========================  =========================

On 8 cores the wall time is set by the lanes. A first-wave lane ends about 320 s earlier and the
wire_scale 2 lanes, which start behind the model benches, take about 250 s less wall time on
their own cores, so sign-off ends near 1800 s instead of 2149 s. The 375 s of faults and the 70
s of set-up and tests come on top, about 2250 s (37 minutes) in all. On 2 cores every process
waits its turn and the wall time is about half the CPU time, against about 8400 s for c54891b.
Neither reaches 30 minutes. The largest costs left are the lane's own block measurement and
training (about as much as a model bench, six times), the fault reruns of the model bench, and
the delay cell's code sweep, which runs again in the dcell fault.

Whole run of commit 48037c4
---------------------------

The ``.ci/run`` of commit 48037c4 (the pipelined logic, the flow on 4 cores) in a clean clone with
an empty HOME took 3542 s of wall time and 21,484 s of user and system time on 8 cores
(``/usr/bin/time`` over the whole run). Sign-off took 2327 s for the 43 spec rows and 1136 s for
the four faults, against 2431 s and 1461 s in the run of 09eb4f1. The flow ran 1310 s in the spec
(2966 CPU s, beside the other benches) and its fault ran it again. The CPU total grew by 2,755 s
against 09eb4f1's run. The flow accounts for about 1,400 s of that (16,257 cells against 14,706,
about 700 CPU s more a run, and it runs twice); the rest was not traced to a bench.

Even packed perfectly on 8 cores, 21,484 CPU s take 2,686 s (45 minutes), so the 30 minutes
aimed at need about 7,000 CPU s cut, a third of the run. What is left is the lanes' transistor
runs and their training (six lanes), the model benches and the fault reruns of the model and the
flow, and no cut found here buys that much without dropping a row, a seed or a corner. Three
attempts are recorded: the cuts above (commit 84a40a7), a sparser floorplan (not kept) and the
flow on 4 cores (kept).


Whole run of commit f5e23b9
---------------------------

The ``.ci/run`` of commit f5e23b9 (the psrr bench holding the summing-node trim at codes 16 and
48 as well) in a clean clone with an empty HOME took 3664 s of wall time and 21,882 s of user and
system time on 8 cores (``/usr/bin/time`` over the whole run). Sign-off took 2355 s for the 44
spec rows and 1241 s for the four faults. The 122 s of wall time and 398 CPU s more than the run
of 48037c4 were not traced to a bench.


Whole run of commit 218cd74
---------------------------

The ``.ci/run`` of commit 218cd74 (24 noise seeds at the slow corners in the model and lane
benches, the cursor target at 21 codes and the load trim in the summing node) in a clean clone
with an empty HOME took 5152 s of wall time and 31,329 s of user and system time
(``/usr/bin/time`` over the whole run). Sign-off took 3682 s for the 45 spec rows and 1366 s
for the four faults. A flow bench of the same commit ran on 4 of the 8 cores beside it for its
first 31 minutes, so its wall time is longer than the run alone would take.

The CPU total grew by 9,447 s against the run of f5e23b9, and it was not traced bench by bench.
By count, the 16 more seeds at each slow corner cost about 1,000 CPU s in each model bench and
about 500 in each of the four lanes that choose their codes at those corners, and the planted
trim fault runs the model bench again at the four corners, so the seeds account for up to
about 6,000 CPU s. Each lane's transistor run took 477 to 569 CPU s against 431 to 453; that
difference was not traced either.

