Simulation cost
===============

Every whole-macro deck simulates about 3,300 transistors: the 1,536 of the
array and its 48 switch devices, 1,240 in the periphery, the sequencer's 21
standard cells (340 transistors), and the bench's input buffers and Q
loads. Each run uses one thread. The decks save only the vectors that their
post script reads, so memory stays near the size of the loaded netlist
(about 285 MB). The model evaluation of the kit's PSP transistors takes
about 90% of the analysis time, so the cost follows the number of Newton
iterations, and through them the number of time points.

Settings
--------

.. list-table::
   :header-rows: 1

   * - decks
     - start
     - integration and tolerance
     - node shunt
     - step limit
   * - checkerboard
     - awake
     - trap, ``reltol=1e-4 trtol=14``; gear below 0.9 V
     - ``cshunt=1e-17`` (0.01 fF on every node)
     - a twentieth of the period: 1 ns at 50 MHz, 5 ns at 10 MHz
   * - access
     - asleep, VDDP discharged
     - trap, ``reltol=1e-4``
     - none
     - 100 ps
   * - active
     - awake
     - trap, ``reltol=3e-4``
     - ``cshunt=1e-17``
     - 1 ns
   * - wake
     - asleep, VDDP discharged
     - trap, ``reltol=1e-4 trtol=14``
     - ``cshunt=1e-17``
     - 200 ps
   * - sleep, sleep_high
     - asleep, VDDP discharged
     - gear, ``reltol=3e-4``
     - ``cshunt=1e-17``
     - 200 ps

An awake deck starts in the state that follows READY: VDDP at VDD, the
sequencer's flops in the run state, the input flops holding the pins'
levels, EN's flop at 0 and every sense amplifier's output latch cleared,
all set with ``.ic`` (the sequencer's flops through their slave latch nodes,
read from its synthesised netlist). Its accesses start at edge 0. The post
script fails an awake run whose READY or VDDP is low at edge 0, because the
``.ic`` alone sets time zero, and one in which READY falls. The wake bench
judges the wake-up at every corner at the corner's own temperature, and
the access bench wakes the macro at ss at both temperature ends and at ff,
-20 C (the weakest header and the largest in-rush) before its reads, for
about 5,400 more Newton iterations a run than the awake start (19,948
against 14,518 at ss, -20 C). The access bench's 100 ps step limit carries
its wake-up without the node shunt. The 200 ps step limit that the VDDP
ramp needs (design notes, "Step limit: timestep too small during wake-up
at sf") stays on the wake bench.

Every deck uses KLU, which takes half the time of the default solver here,
and starts every cell from ``.ic`` values. The design notes record why the
tolerances were chosen ("Timestep too small in the whole-macro runs").

Awake start, step limit and integration
---------------------------------------

Each change below was run beside the deck of commit b69866b at the same
corner (``signoff sim`` of that commit in one folder and of the variant
decks in another, extracted array, one thread each, six to eleven
simulations sharing the eight cores, so the seconds are loaded figures).
Iterations and time points are ngspice's own counts from ``rusage all``.

.. list-table::
   :header-rows: 1

   * - bench and corner
     - deck
     - figures
     - iterations
     - accepted, rejected points
     - seconds
   * - checkerboard, tt, 1.08 V
     - b69866b: asleep, gear, 200 ps
     - 0 errors in 512 bits, split 827.9 mV, gap 212.7 ps
     - 91,042
     - 18,482, 5,559
     - 2,420
   * - the same
     - awake, gear, 200 ps
     - 0 errors in 512 bits
     - 86,493
     - 17,369, 5,359
     - 2,394
   * - the same
     - awake, gear, 1 ns
     - 0 errors, split 827.6 mV, gap 212.7 ps
     - 77,772
     - 14,133, 5,314
     - 2,180
   * - the same
     - awake, trap, 1 ns
     - 0 errors, split 814.6 mV (-1.6%), gap 207.1 ps (-2.6%)
     - 56,743
     - 10,253, 3,070
     - 1,648
   * - checkerboard, ss, 1.08 V
     - awake, gear, 1 ns
     - 0 errors in 512 bits, split 812.1 mV, gap 225.8 ps
     - 80,913
     - 14,537, 5,371
     - 2,464
   * - the same
     - awake, trap, 1 ns
     - stopped at 352.3 ns (design notes)
     -
     -
     -
   * - the same
     - awake, trap with the node shunt, 1 ns (kept)
     - 0 errors, split 812.8 mV, gap 213.5 ps (-5.5%)
     - 58,381
     - 10,386, 3,220
     - 1,980
   * - checkerboard, sf, 1.08 V
     - awake, gear, 1 ns
     - 0 errors in 512 bits, split 728.6 mV, gap 205.7 ps
     - 81,195
     - 14,542, 5,566
     - 2,496
   * - the same
     - awake, trap with the node shunt, 1 ns (kept)
     - 0 errors, split 715.0 mV (-1.9%), gap 200.0 ps (-2.8%)
     - 58,647
     - 10,477, 3,220
     - 1,214
   * - checkerboard, tt, 1.2 V
     - awake, trap with the node shunt, 1 ns (kept)
     - 0 errors in 512 bits, split 931.1 mV, gap 183.8 ps
     - 57,789
     - 10,476, 3,217
     - 1,192
   * - access, ss, 1.08 V, -20 C
     - b69866b: asleep, gear, 100 ps
     - 0 errors in 96 bits, t_access 2.4528 ns, split 875.0 mV, gap
       226.7 ps
     - 25,371
     - 6,150, 1,435
     - 534
   * - the same
     - awake, gear, 100 ps
     - 0 errors, t_access 2.4335 ns (-0.8%), split 874.8 mV, gap 227.3 ps
     - 18,837
     - 4,341, 1,161
     - 519
   * - the same
     - awake, trap, 100 ps (kept)
     - 0 errors, t_access 2.4182 ns (-1.4%), split 866.8 mV, gap 222.1 ps
     - 14,518
     - 3,594, 714
     - 406
   * - wake, tt
     - b69866b: gear, 200 ps
     - 0 errors in 528 bits, t_ready 99.891 ns, split 936.7 mV, gap
       188.3 ps
     - 55,385
     - 12,482, 2,858
     - 1,491
   * - the same
     - trap, 200 ps
     - 0 errors, t_ready 99.889 ns, split 936.2 mV, gap 190.4 ps; stopped
       at ss (design notes)
     - 44,874
     - 10,511, 1,812
     - 1,281
   * - the same
     - trap with the node shunt, 200 ps (kept)
     - 0 errors, t_ready 99.889 ns, split 937.9 mV, gap 184.0 ps (-2.3%)
     - 44,763
     - 10,489, 1,806
     - 924
   * - wake, ss and sf
     - trap with the node shunt, 200 ps (kept)
     - 0 errors in 528 bits, t_ready 100.02 and 99.94 ns
     - 44,981 and 44,686
     - 10,291 and 10,376, 1,798 and 1,782
     - 917 and 930
   * - active, tt
     - b69866b: asleep, gear, ``reltol=3e-4``, 200 ps
     - 0 errors in 144 bits, i_active 80.12 uA, split 967.8 mV, gap
       187.8 ps
     - 25,689
     - 5,685, 1,425
     - 533
   * - the same
     - awake, trap, 1 ns (kept)
     - 0 errors in 144 bits, i_active 80.56 uA, split 939.2 mV, gap
       189.1 ps
     - 14,248
     - 2,616, 745
     - 304
   * - checkerboard, 0.85 V, 10 MHz, tt
     - b69866b (its CI run)
     - 0 errors
     - 139,298
     - 44,631
     -
   * - the same
     - awake, gear, 1 ns
     - 0 errors in 512 bits, split 594.0 mV, gap 281.2 ps
     - 87,428
     - 18,072, 4,697
     - 2,343
   * - the same
     - awake, trap, 1 ns
     - 0 errors in 512 bits, split 579.6 mV (-2.4%), gap 257.5 ps (-8.4%)
     - 65,909
     - 14,171, 2,530
     - 1,866
   * - the same
     - awake, trap with the node shunt, 1 ns (kept)
     - 0 errors in 512 bits, split 585.9 mV (-1.4%), gap 259.9 ps (-7.6%)
     - 65,857
     - 14,179, 2,535
     - 1,344

The awake start alone saves 5% of the checkerboard's iterations, because
only six of its 72 cycles went to the wake-up. The longer step limit that
it allows saves another 10% at 50 MHz and half of the 10 MHz run, whose
accepted points were mostly set by the limit in the idle part of each
cycle. Trapezoidal integration takes a quarter fewer iterations again and
rejects fewer points. It moves the access time by 1.4%, within the 2% that
the access and model rows can take. It shortens the WL to precharge gap by
2 to 6% at 50 MHz and by 8% at 0.85 V, 10 MHz, where no row judges the gap,
and it moves the split by under 2.5%. Without the node shunt it stopped the
checkerboard and the wake bench at ss, 1.08 V, and ran every other corner
(``signoff run signoff/arbos.toml`` on a clone of commit a46d04f); with the
shunt both ran at ss (design notes, "Trapezoidal integration stops at ss,
1.08 V"). The access bench needs no shunt at its 100 ps limit.

Long sequence at ss and sf
--------------------------

``long_checkerboard`` (outside CI, ``make long-checkerboard``) runs twice
the checkerboard's accesses on the awake start: the checkerboard and its
inverse written and read back in rising address order, as in CI, and then
both again in falling address order with each word read back on the edge
after its write, which flips every cell on every write. That is 128
accesses and one idle cycle (2.58 us at 50 MHz). Its figures are the
checkerboard's, and it saves no VDDC. ``bench/long.toml`` holds it with each
setting below, and the CI checkerboard deck with the same settings
(``checkerboard_shunt``, ``checkerboard_gear``, ``checkerboard_tight``).

The runs below were made on the extracted array with the circuit of commit
c9623ce (decks of commit 7dd4723), at 1.08 V, -20 C, 50 MHz, one thread
each with six to fourteen simulations sharing the eight cores
(``signoff sim bench/long.toml BENCH --corner C --out FOLDER``). Iterations
and points are ngspice's own counts from ``rusage all``. Split is the
smallest bit-line split at SAE, gap the smallest WL to precharge gap.

.. list-table::
   :header-rows: 1

   * - bench and corner
     - setting
     - end and figures
     - iterations
     - accepted, rejected points
   * - long_checkerboard, ss
     - trap, ``reltol=1e-4 trtol=14 cshunt=1e-17``, 1 ns (CI)
     - ran to its end: 0 errors in 1,024 bits, split 833.2 mV, gap
       212.7 ps
     - 115,554
     - 20,607, 6,407
   * - the same
     - trap, ``cshunt=1e-16``, otherwise as CI
     - stopped at 412.4 ns: 0 errors in 64 bits, split 872.4 mV, gap
       234.6 ps up to the stop (850.6 mV and 213.7 ps at the CI setting
       over the same 21 cycles)
     - 42,272
     - 3,513, 1,173
   * - the same
     - gear, otherwise as CI
     - ran to its end: 0 errors in 1,024 bits, split 842.6 mV, gap
       228.7 ps (842.6 mV and 229.7 ps over the first 65 cycles)
     - 160,459
     - 28,923, 10,624
   * - checkerboard, ss (the CI deck)
     - trap, CI setting
     - 0 errors in 512 bits, split 845.1 mV, gap 212.7 ps, the same as the
       first 65 cycles of the long run
     - 58,153
     - 10,362, 3,181
   * - the same
     - gear, otherwise as CI
     - 0 errors in 512 bits, split 842.6 mV, gap 229.7 ps
     - 80,468
     - 14,521, 5,268
   * - checkerboard, sf (the CI deck)
     - gear, otherwise as CI
     - 0 errors in 512 bits, split 758.4 mV, gap 206.9 ps
     - 81,506
     - 14,555, 5,620

The CI setting ran the long sequence to its end at ss, where a held-out
sequence of 160 accesses had stopped on the amplifier before commit
c9623ce, and the ten times larger shunt stopped it after 21 cycles, so
the size of the shunt does not decide whether a trapezoidal run stops
(design notes, "Larger node shunt stops the long checkerboard at ss").
The larger shunt also moved the gap by 10% where it ran, and was not
taken. Gear with the CI shunt and step also ran it at ss, for 39% more
iterations than the CI setting, with a gap 16 ps (7.5%) longer. On the CI
checkerboard deck (``checkerboard_gear``) gear costs 38% more iterations at
ss, and moves the gap by +17 ps and the split by -2.5 mV. On that circuit
the long sequence was not run at sf: the run with the larger shunt there
was ended unfinished to free its core.

The sense amplifier was then resized (cross-coupled NMOS 1.4 um by 0.3 um,
commit 5478e1b), which moves the latch events near which every stop fell.
The long sequence was run again at ss and sf with the CI setting on that
amplifier (``make long-checkerboard``, decks of commit 7dd4723 with the
amplifier netlist of commit 3f84f87, which is the one of the CI run below,
extracted array, two runs beside each other with at most two other
simulations on the machine).

.. list-table::
   :header-rows: 1

   * - bench and corner
     - setting
     - end and figures
     - iterations
     - accepted, rejected points
   * - long_checkerboard, ss
     - trap, ``reltol=1e-4 trtol=14 cshunt=1e-17``, 1 ns (CI)
     - ran to its end: 0 errors in 1,024 bits, split 833.9 mV, gap
       212.7 ps
     - 115,929
     - 20,598, 6,498
   * - long_checkerboard, sf
     - the same
     - ran to its end: 0 errors in 1,024 bits, split 742.2 mV, gap
       199.7 ps
     - 115,915
     - 20,945, 6,366

The CI setting runs twice the checkerboard to its end at ss and sf on the
amplifier that CI simulates, so the CI decks keep it. Because a
trapezoidal stop depends on the step history, gear with the same shunt and
step stays the measured fallback for a deck that stops, at about 38% more
iterations. Taking it on every checkerboard run would raise CI's
whole-macro iterations by about 270,000, past the 1,100,000 that the CI
time allows.

Integration bias on the WL to precharge gap
-------------------------------------------

Trapezoidal integration gave a WL to precharge gap 2 to 8% shorter than
gear at every point compared above. To tell which is nearer, the CI
checkerboard deck was run beside the same deck at ``reltol=1e-5`` with all
else unchanged (``checkerboard_tight`` in ``bench/long.toml``), at tt,
1.2 V, 27 C, 50 MHz, on the extracted array (decks of commit 7dd4723, one
thread each).

.. list-table::
   :header-rows: 1

   * - setting
     - figures
     - iterations
     - accepted, rejected points
   * - trap, ``reltol=1e-4 trtol=14 cshunt=1e-17``, 1 ns (CI)
     - 0 errors in 512 bits, split 964.3 mV, gap 183.8 ps
     - 57,917
     - 10,481, 3,239
   * - trap, ``reltol=1e-5 trtol=14 cshunt=1e-17``, 1 ns
     - 0 errors in 512 bits, split 959.8 mV, gap 186.2 ps
     - 121,093
     - 23,310, 9,000

At the CI tolerance the gap reads 2.4 ps (1.3%) short of the tighter run
and the split 4.4 mV (0.5%) high. The bias is therefore under 2% at this
corner, against 84 ps of margin over the 100 ps row. The 2 to 8% found
against gear on earlier circuits is larger than this, so part of it is
gear's own, although no gear run was made at this corner on this circuit.
The tighter run costs 2.1 times the iterations.

Tolerance against a tighter run
-------------------------------

Each comparison below changes the tolerance alone, except where a row
names another circuit. Rows that name the extracted array ran on it, the
others on the schematic array. Times in seconds are of one run on a machine
running six to eight simulations.

.. list-table::
   :header-rows: 1

   * - bench and corner
     - setting
     - figures
     - time points
   * - access, ss, 1.08 V, -20 and 85 C, ff, -20 C (circuit of commit
       c432e8f)
     - ``reltol=1e-5 cshunt=1e-17``, 50 ps step (reference)
     - t_access 2.393 and 2.423 ns at ss, 0.981 ns at ff
     -
   * - the same
     - ``reltol=1e-4``, 100 ps step (second CI run of 2026-12-25)
     - t_access 2.44 ns at ss, 85 C, 0.7% above the reference
     - 7,286
   * - access, ss, 1.08 V, -20 and 85 C (commit 5967d51)
     - ``reltol=1e-5 cshunt=1e-17``, 50 ps step (reference)
     - t_access 2.434 and 2.465 ns
     - 16,738 and 15,789
   * - the same
     - ``reltol=1e-4``, 100 ps step (CI run below)
     - t_access 2.441 and 2.476 ns, 0.3% and 0.5% above the reference
     - 7,705 and 7,351
   * - access, tt, 1.08 V, -20 C (the signoff notes)
     - ``reltol=1e-3 cshunt=1e-17`` against ``1e-4``
     - t_access 1.918 against 1.864 ns (2.9%), gap 205 against 224 ps
     - 278 against 446 s
   * - checkerboard, tt, 1.08 V (this commit's circuit)
     - ``reltol=1e-4``
     - 0 errors in 512 bits, split 906.2 mV, gap 250.5 ps; 33.8 CPU-min
     - 30,137
   * - the same
     - ``reltol=3e-4 cshunt=1e-17`` (CI run below)
     - 0 errors in 512 bits, split 911.6 mV (+0.6%), gap 252.6 ps
       (+0.8%); 23.4 CPU-min
     - 21,386
   * - wake, tt and ss (circuit of commit c432e8f)
     - ``reltol=1e-4`` (second CI run of 2026-12-25)
     - t_ready 100.1 ns at ss, 0 errors in 528 bits
     - 18,670 and 19,336
   * - the same
     - ``reltol=3e-4 cshunt=1e-17``
     - t_ready 99.9 and 100.1 ns, 0 errors in 528 bits
     - 13,952 and 13,956
   * - checkerboard, ss, 1.08 V, extracted array (commit bc2a3ca)
     - ``reltol=1e-4``
     - 0 errors in 512 bits, split 805.4 mV, gap 225.2 ps; 2,277 s
     - 30,975
   * - the same
     - ``reltol=1e-4 trtol=14``
     - 0 errors in 512 bits, split 813.6 mV (+1.0%), gap 225.5 ps
       (+0.1%); 1,867 s
     - 24,472
   * - wake, ss, extracted array (commit bc2a3ca)
     - ``reltol=1e-4``
     - t_ready 100.01 ns, 0 errors in 528 bits, split 805.3 mV, gap
       225.4 ps; 1,479 s
     - 19,191
   * - the same, with the input flop of commit 1b0116f
     - ``reltol=1e-4 trtol=14``
     - t_ready 100.02 ns, 0 errors in 528 bits, split 812.4 mV (+0.9%),
       gap 229.2 ps (+1.7%); 1,379 s
     - 15,668
   * - checkerboard, sf, 1.08 V (the signoff notes, schematic array)
     - ``reltol=1e-4``
     - 0 errors in 512 bits; 2,004 s
     - 31,018
   * - checkerboard, sf, 1.08 V, extracted array, input flop of commit
       1b0116f
     - ``reltol=1e-4 trtol=14``
     - 0 errors in 512 bits, split 727.7 mV, gap 205.4 ps; 2,123 s
     - 24,787
   * - checkerboard, fs, 1.08 V and ff, 1.32 V, the same circuit
     - ``reltol=1e-4 trtol=14``
     - 0 errors in 512 bits; split 879.1 and 991.7 mV, gap 226.8 and
       170.6 ps; 1,717 and 1,732 s
     - 22,708 and 23,995
   * - wake, fs, the same circuit
     - ``reltol=1e-4 trtol=14``
     - t_ready 99.94 ns, 0 errors in 528 bits; 1,075 s
     - 14,722
   * - checkerboard, 0.85 V, 10 MHz, tt, extracted array, input flop of
       commit 1b0116f
     - ``reltol=1e-4``
     - 0 errors in 512 bits, split 585.8 mV, gap 274.9 ps; 3,412 s
     - 55,757
   * - the same
     - ``reltol=1e-4 trtol=14``
     - 0 errors in 512 bits, split 596.9 mV (+1.9%), gap 279.1 ps
       (+1.5%); 2,826 s
     - 49,290
   * - checkerboard, 0.85 V, 10 MHz, tt (circuit of commit c432e8f)
     - ``reltol=1e-4`` against ``3e-4 cshunt=1e-17``
     - 0 errors in both; split 669.5 mV and gap 350.1 ps at ``3e-4``
     - 55,923 against 46,873

The access bench keeps ``reltol=1e-4``, which lies within 0.7% of the
reference on both circuits, because ``1e-3`` moved its access time by 2.9%, more than the
2% that a row of the specification and the model can take. On the
functional benches ``3e-4`` moves the split and the WL to precharge gap by
under 1%, against margins of 383 mV over the 400 mV split row and
68 ps over the 100 ps gap row (checkerboard, sf, 1.32 V), and saves 26 to 31% of
the time points. ``1e-3`` with the shunt saved half of them but stopped
three of the runs (design notes).

CI run
------

``.ci/run`` on a clean clone of commit 5967d51 (``time``, empty HOME) ended
with SIGNOFF PASS for the drawn array and SIGNOFF OPEN for the macro, 46 of
47 rows met and the model row pending. It took 114 minutes of wall time and
547 minutes of CPU time. During that run the supply sweeps and crossings of
the Corner crossings document and one comparison run shared the eight
cores, with 11 to 13 processes running most of the time, so the wall time
is far above that of CI on an idle machine. Its CPU time, divided by the
eight cores, puts an idle run at no less than 69 minutes. A clean-clone run
of commit 1063a6a, before the tolerance change and with the rows ordered
longest first, took 77.3 minutes of wall time for 595 CPU-minutes.

The CPU times below were sampled from each ngspice process every 20 s
during that run, so they carry the slowdown of the crowded machine and
are high by an unknown share.

.. list-table::
   :header-rows: 1

   * - run
     - CPU time (min)
     - time points
   * - checkerboard, 12 runs at 50 MHz
     - 21.8 to 26.8 (tt, 1.2 V, the slowest)
     - 19,731 to 22,738
   * - checkerboard, 0.85 V, 10 MHz, tt
     - 40.1
     - 46,586
   * - wake, five corners
     - 15.0 to 17.0
     - 13,129 to 14,097
   * - access, ss at -20 and 85 C, ff at -20 C
     - 8.4 to 8.8
     - 7,351 to 7,825
   * - active, tt
     - 9.0
     - 7,150
   * - sleep and sleep_high, ff
     - 1.1 to 1.3
     - 1,212 to 1,241

Extracted array
---------------

The extracted array adds about 5,700 wiring capacitors and no nodes beyond
those of the cells, and it costs little. The runs below are single-bench
runs at the extracted array (``signoff sim signoff/arbos.toml BENCH
--corner C`` at commit d386e77, six to eight runs sharing the eight cores,
timed with ``/usr/bin/time``). The checkerboard at 1.08 V, the wake,
active and sleep_high runs and the access run at ss were made just before
that commit's word-line driver change.

.. list-table::
   :header-rows: 1

   * - run
     - CPU time (min)
     - time points
   * - checkerboard, tt, 1.08 V
     - 24.5
     - 20,715
   * - checkerboard, ff, sf and tt at 1.32 V
     - 23.7, 26.8 and 26.4
     - 21,290, 22,078 and 21,785
   * - wake, tt
     - 15.5
     - 13,918
   * - access, tt and ss, 1.08 V, -20 C
     - 8.3 and 8.1
     - 7,576 (tt)
   * - active, tt
     - 8.5
     - 7,030
   * - sleep_high, tt
     - 1.4
     -

Each Newton iteration takes about 19 ms, as on the schematic array, and
the number of time points stays within 3% of the schematic runs.

Model bench
-----------

The ``model`` bench runs at tt in CI. Its cell runs hold 49 to 73 shifted
copies of the cell and switch in each deck and take about 10 s a supply,
its read-path runs (two decks at five supplies) about 185 s, and its own
read of the extracted macro, the access sequence with its wake-up, runs as a second
ngspice process beside them. The project row ``model_read_fail`` reads the
``model_margins`` bench, the cell runs alone at 0.95 V, which takes about
14 s, so the planted fault ``cell_widths_model`` reruns that bench and no
longer adds the macro read to the end of CI.

Budget
------

``.ci/run`` on a clean clone of commit ce901aa (awake decks, trapezoidal
integration), run alone on the eight cores with ``time`` and an empty HOME,
took 88.3 minutes of wall time and 600.3 CPU-minutes (user 592.3, system
8.0). It ended SIGNOFF PASS for the drawn array and SIGNOFF OPEN for the
macro, with all 49 rows met and only the planted fault ``cell_widths``
open. Its 23 whole-macro runs took 981,778 Newton iterations, 197,810
accepted and 49,759 rejected time points in all (``bench/cost.py``), 64.7%
of the 1,517,683 iterations of the CI run of commit b69866b, which meets
the target of two thirds. Each 50 MHz checkerboard took 52,584 to 61,051
iterations and 19.0 to 24.8 minutes of simulation, the 10 MHz run 65,857
and 23.9 minutes, each wake run about 44,000 and 17.4 to 18.7 minutes.

The 60-minute target for the wall time is missed. The rows of the macro
took 76.7 minutes and its planted faults 8.3 minutes. The whole-macro runs
ended about 56 minutes into the macro's run. The rest was set by short
runs queued behind them: the senseamp bench, which now loads its word lines
with 30 extracted cells and costs about twice as much (26 runs), the
collapse bench on the extracted array, ``inreg_timing``, and then the
rerun of the 2,000 read-SNM samples of ``rsnm_spread`` for the planted fault
``cell_widths``, which ran on two cores for most of its 8 minutes. The
model's fault no longer reruns the macro read. The wall time and the
per-run budget of 20 minutes stay in ``signoff/pending`` under
``sim-time-budget``.

``.ci/run`` on a clean clone of commit 68bf5e4 (access runs asleep, the
resized sense amplifier and its own offset bench), run alone in the same
way, took 104.3 minutes of wall time and 748.2 CPU-minutes (user 740.1,
system 8.1). The drawn array passed, the macro's 54 rows were met with only
``cell_widths`` open, and the run then failed in ``bench/cost.py`` on the
stopped 0.85 V checkerboard (design notes, "Trapezoidal integration stops
the 0.85 V checkerboard"). Its 23 whole-macro runs took 1,067,704 Newton
iterations, 132,932 of them in the stopped run. Each 50 MHz checkerboard
took 52,232 to 60,769 iterations, as before, but 26.7 to 34.0 minutes of
simulation, and each wake run 43,620 to 46,348 iterations in about 25
minutes, so this machine took about 35% longer per iteration than the one
of the ce901aa run. The access runs took 19,547 to 20,043 iterations with
their wake-up. The macro's rows took 91.0 minutes and the planted faults
8.7. The 400 samples of the offset rows took 27.1 minutes of ngspice in
all (13.6 at tt and 13.5 at ff, -20 C), against about 99 CPU-minutes for
the 20 samples and six nominal runs of the old senseamp bench. The
checkerboard deck now takes gear below 0.9 V, which was run at 0.85 V
alone and not in a full CI run.

``.ci/run`` on a clean clone of commit a79a6ae, run alone in the same way,
took 86.7 minutes of wall time and 645.1 CPU-minutes (user 639.8, system
5.3), within the 90-minute budget. The drawn array passed, the macro's 54
rows were met with only ``cell_widths`` open, and the cost report ran to
its end. The changes since 68bf5e4 cut simulation without dropping a run,
a corner or a sequence, so every row and review finding keeps the run that
covered it:

- the checkerboard takes gear below 0.9 V and a step limit of a twentieth
  of the period (1 ns at 50 MHz as before, 5 ns at 10 MHz): the 0.85 V,
  10 MHz run took 75,242 iterations and 35.4 minutes and read 0 errors in
  512 bits, with a split of 613.9 mV and a gap of 283.1 ps;
- the array restore bench of the drawn array takes a 20 ps step limit in
  place of its 2 ps print step: the array's rows took 74 s against 215 s,
  with ``t_restore_ns`` within 0.4 ps at every corner (0.4189 ns at fs);
- the cell benches' post script reads its curves in plain Python, about
  0.1 CPU-second less for each of the 6,000 cell runs of the rows and the
  2,000 of the planted fault ``cell_widths``, which took 332 s against
  523 s for the planted faults;
- ``make test`` runs the drawn array's sign-off beside the tests and the
  start of the macro's, and prints its log when it ends.

The macro's rows took 80.4 minutes and its planted faults 5.5. The 24
whole-macro runs took 1,012,591 Newton iterations, 203,055 accepted and
52,169 rejected time points. Every whole-macro run at 50 MHz took the same
number of iterations as in the 68bf5e4 run and 2 to 16% less time
(checkerboards 23.0 to 32.8 minutes, wake runs 22.5 to 25.3, access runs
9.1 to 11.6), the first eight checkerboards 12 to 15% less. Of the 17.6
minutes gained, about 9 come from the changes (the array's sign-off beside
the macro's about 3.5, the planted faults 3.2, the cell runs' post script
about 2) and the rest from this machine's speed on the same iterations, so
on the machine of the 68bf5e4 run this CI would take about 95 minutes.
The 400 offset samples took 23.8 minutes of ngspice (12.0 at tt, 11.8 at
ff, -20 C). Looser step control, tried first, stopped runs at ss, sf and
fs (design notes, "Looser step control stops the whole-macro runs
again").

``.ci/run`` on a clean clone of commit ddf0297, which changes only
documents since a79a6ae, run alone in the same way on another day, took
127.6 minutes of wall time and 944.9 CPU-minutes (user 937.0, system 7.9),
over the 90-minute budget. It met the same 54 rows with only
``cell_widths`` open, the drawn array passed, and every whole-macro run took
exactly the iterations of the a79a6ae run (1,012,591 in all), with the
same offset figures (21.01 mV at tt, 22.87 mV at ff, -20 C). Each run
took about 46% more CPU time for the same work (checkerboards 38.4 to
44.2 minutes, the 10 MHz run 54.3, wake runs 30.0 to 33.1, the 400 offset
samples 40.6 minutes of ngspice), so the machine alone set the difference.
The macro's rows took 117.5 minutes and its planted faults 8.6. The budget
therefore holds only on a machine about as fast as that of the a79a6ae
run.

Earlier CI runs
~~~~~~~~~~~~~~~


The budget is 20 CPU-minutes for each whole-macro run at 50 MHz, and
60 minutes of CI wall time on eight cores before the array is extracted in
the whole-macro runs (90 minutes after). The wake, access, active and sleep
runs are within the 20 minutes. The checkerboard is not: 21.8 to 26.8
CPU-minutes, about 30% less than at ``reltol=1e-4``, and the 10 MHz run
takes 40.1 minutes against the 40 in proportion to its length. The CI wall
time on an idle machine was not measured in this change; the estimate above
(at least 69 minutes) misses the 60-minute target. Both stay in
``signoff/pending`` under ``sim-time-budget``.

The landing CI run of the commit after 5967d51 (the schematic array) took
70.3 minutes (4,219 s) on the machine that judged it.

``.ci/run`` on a clean clone of commit 574e6f2 (extracted array, functional
decks at ``reltol=3e-4``), run alone on the eight cores with ``time`` and an
empty HOME, took 74.7 minutes of wall time and 565.8 CPU-minutes (user
560.6, system 5.2). It ended SIGNOFF PASS for the drawn array and SIGNOFF
FAIL for the macro, because the two runs at ss named above stopped; every
row that was measured was met. The settings of the next commit, which take
those two decks to ``reltol=1e-4``, add an estimated 100 to 130
CPU-minutes, about 13 to 16 minutes of wall time, and were not timed in a
whole CI run.

``.ci/run`` on a clean clone of commit db68620 (functional decks at
``reltol=1e-4 trtol=14``), run with ``time`` and an empty HOME, took 92.6
minutes of wall time and 651.6 CPU-minutes (user 645.4, system 6.2). It
ended SIGNOFF PASS for the drawn array and SIGNOFF OPEN for the macro,
with only ``model_access`` open. The machine was not idle: up to three
block simulations of under two minutes each and one 14-minute model run
on one thread ran beside it, about 30 CPU-minutes in all. The runs of
that CI took these times on one thread each:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - time points
     - simulation time (s)
   * - checkerboard, 50 MHz, 1.08 and 1.32 V
     - 11 (ten corners and tt, 1.2 V)
     - 22,451 to 25,658
     - 1,934 to 2,397
   * - checkerboard, 0.85 V, 10 MHz (stretch)
     - 1 (tt)
     - 49,290
     - 3,400
   * - wake
     - 5
     - 15,201 to 15,668
     - 1,199 to 1,312 (tt, ss, ff)
   * - access
     - 3
     - 7,223 to 7,585
     - 548 to 569 (ss)

Every checkerboard at 50 MHz takes 32 to 40 CPU-minutes against the
20-minute budget, and the whole CI takes 92.6 minutes against the 90 of
the end of the extracted-array work, with the 120 minutes that a landing
allows still 27 minutes away. The whole-macro runs that start last (the
wake runs at sf and fs, the access runs and the active run) set the end,
because the 0.85 V run and the ten checkerboards hold every core for the
first 35 to 57 minutes. Both stay in ``signoff/pending`` under
``sim-time-budget``.

``.ci/run`` on a clean clone of commit 2f44e25, which adds the model
bench and the cell-width faults, run alone on the eight cores with
``time`` and an empty HOME, took 89.2 minutes of wall time and 640.3
CPU-minutes (user 633.3, system 7.0): 77.3 minutes for the rows of the
macro, 9.5 minutes for its planted faults, and the rest for the build, the
tests and the drawn array. It ended SIGNOFF PASS for the drawn array and
SIGNOFF OPEN for the macro, with every row met and only the planted fault
``cell_widths`` open. On the idle machine the CI time is within the 90
minutes. Each checkerboard at 50 MHz still takes 26.5 to 32.7
minutes of simulation against its 20 (44.9 for the 0.85 V run, and 17.8
to 21.1 for the wake runs), so ``sim-time-budget`` stays in
``signoff/pending`` for the runs.

Five attempts to loosen the tolerance further are recorded in the design
notes: ``reltol=1e-3`` with many options, ``itl4=100``, ``reltol=3e-4``
without the node shunt, ``reltol=1e-3`` with the node shunt, and
``reltol=3e-4`` with the node shunt. The first three stopped with
"timestep too small"; the fourth ran some of the runs in half the time
points and stopped three others; the fifth stopped two runs at ss once the
array was extracted. ``trtol=14`` at ``reltol=1e-4`` is the setting kept.
