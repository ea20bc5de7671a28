Corner crossings and supply sweeps
==================================

Each signoff corner pairs a process corner with one temperature and one
passive corner. The ss and sf corners are cold with worst-case resistors and
capacitors, and ff and fs are hot with best-case ones. The specification's ranges also allow
the crossings that no corner reaches, and the supply goes down to 0.95 V at
20 MHz at every corner. These cases are run outside CI and recorded here,
failures included. Every figure below comes from a schematic run (kit
models, estimated wire loads, nominal devices without mismatch) in ngspice
on one thread. The runs were made in two passes. The first used the
netlists and benches of commit c432e8f, before the change to the input
flops and output latches, with the whole-macro decks at ``reltol=1e-3
cshunt=1e-17``; its results are kept in the sections after the next. The
second used commit 5967d51, the circuit of the CI run that the README
names, with the functional decks at ``reltol=3e-4 cshunt=1e-17`` and the
access bench at ``reltol=1e-4``, and repeated every bench whose circuit or
setting had changed: access, sleep, senseamp and the supply sweeps. The
cell and write-column benches had not changed, and were not run again.
A third pass, on the extracted layout, is recorded first below.

Third pass, extracted array
---------------------------

Commit 518d623 moved every bench that holds the array or the bitcell to the
extracted layout and widened the word-line drivers for the extracted word
line (design notes). The cell benches, the collapse bench, access at four
crossings and sleep at the two hot fast ones were run again on it, one
``signoff sim`` command a bench and crossing as described under Crossings
below (cell benches with ``--samples 0``). Every block works at every
crossing, and every figure lies within a few percent of the second pass
except the WL to precharge gap, which the heavier word line shortens.

.. list-table:: cell and write column, extracted bitcell and switch, nominal devices
   :header-rows: 1

   * - crossing
     - RSNM margin (mV)
     - hold margin (mV)
     - I_W (uA)
     - written, 4-sigma cell written
     - restore slack (ns)
     - weak cell's written-node margin (mV)
   * - ss cold low
     - 198.2
     - 288.0
     - 23.9
     - 1, 1
     - 4.98
     - 435.7
   * - ss cold high
     - 276.9
     - 374.4
     - 80.4
     - 1, 1
     - 7.27
     - 633.0
   * - ff hot low
     - 160.9
     - 233.7
     - 47.4
     - 1, 1
     - 5.89
     - 430.2
   * - sf cold low
     - 217.1
     - 282.8
     - 28.7
     - 1, 1
     - 5.87
     - 385.4
   * - sf hot low
     - 199.0
     - 253.8
     - 29.7
     - 1, 1
     - 5.13
     - 396.1
   * - fs cold low
     - 170.3
     - 251.9
     - 40.6
     - 1, 1
     - 5.91
     - 463.1
   * - fs hot low
     - 148.7
     - 226.6
     - 40.9
     - 1, 1
     - 5.12
     - 473.9
   * - ss_bcs
     - 229.8
     - 319.7
     - 41.4
     - 1, 1
     - 4.99
     - 435.5
   * - ff_wcs
     - 199.9
     - 301.9
     - 113.7
     - 1, 1
     - 5.88
     - 430.4

The collapse figures are those at 0.95 V, where each crossing is tightest.

.. list-table:: access (96 bits) and sleep, extracted array
   :header-rows: 1

   * - crossing
     - bit errors
     - access time (ns)
     - smallest split (mV)
     - WL to precharge gap (ps)
     - sleep current, array and sequencer (uA)
   * - ss cold low
     - 0
     - 3.796
     - 727
     - 268
     -
   * - ss cold high
     - 0
     - 1.474
     - 1,109
     - 176
     -
   * - sf cold low
     - 0
     - 2.723
     - 631
     - 235
     -
   * - ff hot low
     -
     -
     -
     -
     - 0.515, 0.179
   * - ff_wcs, 85 C, 1.32 V
     - 0
     - 1.124
     - 1,062
     - 171
     - 0.674, 0.244

The ff_wcs access point ran with ``--at temp=85``, and the bench's own rows
ran with it, at -20 C and 1.32 V (gap
134.0 ps, against 133.9 ps at ff) and at 1.08 V at both temperatures (gaps
161.4 and 208.2 ps). The other crossings of access and sleep, and the
senseamp bench, whose circuit did not change, were not run again.

Second pass, commit 5967d51
---------------------------

Every block works at every crossing. Each line is one ``signoff sim``
command of the form given under Crossings below, with ``--at vdd`` and
``--at temp`` set to the crossing's values, also at ss_bcs and ff_wcs, so
that one point runs for each crossing.

.. list-table:: access (96 bits), sleep and senseamp (nominal devices)
   :header-rows: 1

   * - crossing
     - bit errors
     - access time (ns)
     - smallest split (mV)
     - WL to precharge gap (ps)
     - sleep current, array and sequencer (uA)
     - SAE to Q (ns)
     - kickback (mV)
   * - ss cold low
     - 0
     - 3.779
     - 724
     - 329
     - 0.000216, 0.000139
     - 0.768
     - 27.6
   * - ss cold high
     - 0
     - 1.470
     - 1,090
     - 192
     - 0.00130, 0.000738
     - 0.338
     - 37.2
   * - ff hot low
     - 0
     - 1.985
     - 794
     - 282
     - 0.517, 0.179
     - 0.418
     - 33.7
   * - sf cold low
     - 0
     - 2.712
     - 634
     - 268
     - 0.00153, 0.00105
     - 0.595
     - 29.1
   * - sf hot low
     - 0
     - 2.613
     - 645
     - 329
     - 0.112, 0.0570
     - 0.579
     - 29.0
   * - fs cold low
     - 0
     - 2.795
     - 889
     - 267
     - 0.00153, 0.000705
     - 0.556
     - 32.9
   * - fs hot low
     - 0
     - 2.650
     - 869
     - 331
     - 0.0953, 0.0246
     - 0.540
     - 32.1
   * - ss_bcs, -20 C, 1.08 V
     - 0
     - 2.413
     - 942
     - 284
     - 0.000412, 0.000252
     - 0.488
     - 33.0
   * - ff_wcs, 85 C, 1.32 V
     - 0
     - 1.122
     - 1,044
     - 168
     - 0.678, 0.244
     - 0.236
     - 34.2

The access bench ran to its end at fs and 0.95 V at ``reltol=1e-4``, where
the first pass had stopped. The senseamp bench reads Q 2 ns after the SAE
source edge since the first pass (design notes), and the slow, cold, low
case is kept as the row ``sense_delay_slow_low``.

Crossings
---------

The crossings are the slow and cold corner at both ends of the supply, the
fast and hot corner at the lowest supply, the two skews at the lowest supply
at both temperature ends, and the passive corners set against the
transistors.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - VDD (V)
     - temperature (C)
     - resistors, capacitors, HBT
     - signoff arguments
   * - ss cold low
     - ss
     - 0.95
     - -20
     - wcs
     - ``--corner ss --at vdd=0.95 --at temp=-20``
   * - ss cold high
     - ss
     - 1.32
     - -20
     - wcs
     - ``--corner ss --at vdd=1.32 --at temp=-20``
   * - ff hot low
     - ff
     - 0.95
     - 85
     - bcs
     - ``--corner ff --at vdd=0.95 --at temp=85``
   * - sf cold low
     - sf
     - 0.95
     - -20
     - wcs
     - ``--corner sf --at vdd=0.95 --at temp=-20``
   * - sf hot low
     - sf
     - 0.95
     - 85
     - wcs
     - ``--corner sf --at vdd=0.95 --at temp=85``
   * - fs cold low
     - fs
     - 0.95
     - -20
     - bcs
     - ``--corner fs --at vdd=0.95 --at temp=-20``
   * - fs hot low
     - fs
     - 0.95
     - 85
     - bcs
     - ``--corner fs --at vdd=0.95 --at temp=85``
   * - ss_bcs
     - ss
     - 1.08
     - -20
     - bcs
     - ``--corner ss_bcs``
   * - ff_wcs
     - ff
     - 1.32
     - 85
     - wcs
     - ``--corner ff_wcs``

A corner's passive models cannot be set from the command line, so the last
two crossings are corners of their own in ``bench/crossings.toml``, which
includes ``signoff/arbos.toml`` and adds them. The other seven use
``signoff/arbos.toml``. Every result below was made by one command for one
bench at one crossing, from the project's root:

.. code-block:: sh

   signoff sim signoff/arbos.toml BENCH ARGUMENTS
   signoff sim bench/crossings.toml BENCH ARGUMENTS

with the arguments of the table above, and ``--samples 0`` added for rsnm,
hold, nwrite and senseamp, so that those benches run once on nominal
devices. Where the bench's own rows carry ``at`` lists, signoff also runs
those points at the crossing's corner. The extra points are recorded below
where they ran. With ``--samples 0`` the cell benches leave out their rows
and run at the crossing's own supply and temperature, so ss_bcs and ff_wcs
judge the cell at 1.08 V and 1.32 V.

Each block is judged by its shortest bench:

.. list-table::
   :header-rows: 1

   * - block
     - bench
   * - bitcell
     - rsnm, hold, nwrite
   * - collapse switch, write driver, precharge
     - collapse
   * - sense amplifier
     - senseamp
   * - header, isolation, clamps
     - sleep
   * - decoder, control, delay chain, input flops
     - access

Cell
~~~~

Margins over the specification's 25 mV floor, nominal devices. The hold and
N-curve benches solve V_COL from their own collapse switch.

.. list-table::
   :header-rows: 1

   * - crossing
     - RSNM margin (mV)
     - hold margin (mV)
     - V_COL (V)
     - I_W (uA)
   * - ss cold low
     - 198.2
     - 288.0
     - 0.745
     - 23.9
   * - ss cold high
     - 276.9
     - 374.4
     - 0.942
     - 80.4
   * - ff hot low
     - 160.9
     - 233.7
     - 0.649
     - 47.4
   * - sf cold low
     - 217.1
     - 282.8
     - 0.701
     - 28.7
   * - sf hot low
     - 199.0
     - 253.8
     - 0.667
     - 29.7
   * - fs cold low
     - 170.3
     - 251.9
     - 0.732
     - 40.6
   * - fs hot low
     - 148.7
     - 226.6
     - 0.698
     - 40.9
   * - ss_bcs (1.08 V)
     - 229.8
     - 319.7
     - 0.816
     - 41.4
   * - ff_wcs (1.32 V)
     - 199.9
     - 301.9
     - 0.842
     - 113.7

Every nominal margin is positive. The mismatch rows (mean minus 4 sigma)
were not run at the crossings.

Write column
~~~~~~~~~~~~

The collapse bench writes a product cell and a cell with every threshold
moved 4 sigma against the write. Its rows run at 0.95 and 1.32 V, so the
passive crossings ran at both.

.. list-table::
   :header-rows: 1

   * - crossing
     - write_ok, weak_write_ok
     - weak flip (ns)
     - restore slack (ns)
     - V_COL (V)
     - written-node margin, weak cell (mV)
   * - ss cold low
     - 1, 1
     - 0.854
     - 5.01
     - 0.751
     - 434.9
   * - ss cold high
     - 1, 1
     - 0.284
     - 7.31
     - 0.951
     - 631.6
   * - ff hot low
     - 1, 1
     - 0.428
     - 5.92
     - 0.654
     - 428.9
   * - sf cold low
     - 1, 1
     - 0.765
     - 5.90
     - 0.709
     - 384.8
   * - sf hot low
     - 1, 1
     - 0.673
     - 5.18
     - 0.679
     - 395.4
   * - fs cold low
     - 1, 1
     - 0.535
     - 5.92
     - 0.728
     - 461.8
   * - fs hot low
     - 1, 1
     - 0.493
     - 5.15
     - 0.700
     - 472.3
   * - ss_bcs, 0.95 V
     - 1, 1
     - 0.834
     - 5.02
     - 0.748
     - 434.5
   * - ss_bcs, 1.32 V
     - 1, 1
     - 0.276
     - 7.32
     - 0.946
     - 631.1
   * - ff_wcs, 0.95 V
     - 1, 1
     - 0.440
     - 5.91
     - 0.657
     - 429.3
   * - ff_wcs, 1.32 V
     - 1, 1
     - 0.221
     - 7.24
     - 0.858
     - 655.7

Every collapse row is met at every crossing. The written-node margin is the
figure of the row ``weak_written_node`` (next section).

Sense amplifier
~~~~~~~~~~~~~~~

Nominal devices, so the offset is the systematic part alone. The history is
the shift of the threshold with the previous decision.

.. list-table::
   :header-rows: 1

   * - crossing
     - offset (mV)
     - history (mV)
     - SAE to Q (ns)
     - kickback (mV)
   * - ss cold low
     - not printed
     - not printed
     - not printed
     - not printed
   * - ss cold high
     - 3.1
     - 44.8
     - 0.338
     - 37.2
   * - ff hot low
     - -1.9
     - -8.0
     - 0.418
     - 33.7
   * - sf cold low
     - -35.6
     - 60.3
     - 0.595
     - 29.1
   * - sf hot low
     - -31.1
     - 44.0
     - 0.579
     - 29.0
   * - fs cold low
     - -13.0
     - 52.1
     - 0.556
     - 32.9
   * - fs hot low
     - -12.2
     - 36.8
     - 0.540
     - 32.1
   * - ss_bcs
     - -7.7
     - 14.3
     - 0.488
     - 33.0
   * - ff_wcs
     - -4.2
     - -16.6
     - 0.236
     - 34.2

At ss, -20 C, 0.95 V the bench fails. Its threshold search after a read of 1
did not bracket the threshold, and both reads at a 100 mV split gave the
wrong output, so it printed no figure and its rows
``sense_kickback`` and ``sense_delay`` were not measured there. The bench
samples Q 0.8 ns after the edge of the SAE source, and at this crossing the
amplifier and its output latch take 0.62 ns (read of 1) and 0.77 ns (read
of 0) from SAE's own half point, to which the SAE buffer's delay adds. A
copy of the deck with Q read 3 ns after SAE, added as bench
``senseamp_late`` to a configuration outside the project that was not kept
(``signoff sim CONFIG senseamp_late --corner ss --at vdd=0.95 --at
temp=-20 --samples 0``), read correctly, with an offset of 2.1 mV, a
history of -8.8 mV, 0.77 ns from SAE to Q and 28 mV of kickback. The
amplifier works at this crossing, and the bench's fixed read time is what
fails. The access bench reads correctly at the same crossing. The senseamp
bench now reads Q 2 ns after the SAE source edge, and that version, on the
netlists with the new output latches, reads correctly at this crossing
(``signoff sim signoff/arbos.toml senseamp --corner ss --at vdd=0.95 --at
temp=-20 --samples 0``): offset 1.5 mV, history -6.3 mV, SAE to Q 0.77 ns,
kickback 28 mV, rows ``sense_kickback`` and ``sense_delay`` met.

Header, isolation and clamps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sleep current from VDD alone, clock stopped, array holding its pattern.

.. list-table::
   :header-rows: 1

   * - crossing
     - array, header, clamps, switches (uA)
     - sequencer (uA)
   * - ss cold low
     - 0.000216
     - 0.000139
   * - ss cold high
     - 0.00130
     - 0.000738
   * - ff hot low
     - 0.516
     - 0.179
   * - sf cold low
     - 0.00153
     - 0.00105
   * - sf hot low
     - 0.112
     - 0.0570
   * - fs cold low
     - 0.00153
     - 0.000705
   * - fs hot low
     - 0.0953
     - 0.0246
   * - ss_bcs
     - 0.000412
     - 0.000252
   * - ff_wcs
     - 0.677
     - 0.244

All are below the 3 uA of the specification's sleep row. At the five cold
crossings signoff reports the row as not measured, because a value about a
thousand times below the limit looks to it like a figure printed without
its unit prefix. The values are leakage at -20 C and are taken as printed
here.

Decoder, control, delay chain and input flops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The access bench writes and reads the nearest and farthest words with Q
toggling on every read, at the corner's 50 MHz clock.

.. list-table::
   :header-rows: 1

   * - crossing
     - bit errors (of 96)
     - access time (ns)
     - smallest split (mV)
     - WL to precharge gap (ps)
   * - ss cold low
     - 0
     - 3.780
     - 733
     - 330
   * - ss cold high
     - 0
     - 1.499
     - 1,097
     - 177
   * - ff hot low
     - 0
     - 1.999
     - 767
     - 248
   * - sf cold low
     - 0
     - 2.758
     - 672
     - 250
   * - sf hot low
     - 0
     - 2.664
     - 674
     - 313
   * - fs cold low
     - stopped at 172.6 ns
     -
     -
     -
   * - fs hot low
     - stopped at 212.5 ns
     -
     -
     -
   * - ss_bcs, -20 C
     - 0
     - 2.428
     - 952
     - 251
   * - ss_bcs, 85 C
     - 0
     - 2.499
     - 943
     - 305
   * - ff_wcs
     - 0
     - 1.147
     - 1,037
     - 158

The access rows carry their own supply and temperature lists, so at ss_bcs
the command also ran 1.08 V at 85 C. At ff_wcs those extra points (1.08 V at
both temperatures, 1.32 V at -20 C) were stopped before they finished, and
the crossing was run alone with ``--at vdd=1.32 --at temp=85``.

At fs and 0.95 V the access bench stopped at both temperature ends with
'timestep too small', at the whole-macro setting ``method=gear reltol=1e-3
cshunt=1e-17``. A check that can't run fails, so the committed deck has no
result there. A copy of the deck with ``reltol=1e-4`` (node shunt kept),
run through a configuration outside the project that adds it as bench
``access_tight``, gave:

.. list-table::
   :header-rows: 1

   * - crossing
     - bit errors (of 96)
     - access time (ns)
     - smallest split (mV)
     - WL to precharge gap (ps)
   * - fs cold low
     - 0
     - 2.756
     - 891
     - 269
   * - fs hot low
     - 0
     - 2.612
     - 871
     - 334

These come from ``signoff sim CONFIG access_tight --corner fs --at
vdd=0.95 --at temp=85`` and the same with ``temp=-20``, where CONFIG is
that configuration, which was not kept. The tighter
tolerance moves timing figures a little (see the design notes on the
whole-macro tolerance), so they show function and margins, not exact
times.

Written node after a write
--------------------------

In a write the driver pulls one bit line to VSS and leaves the other
precharged and floating. Until the cell flips, the old 0 discharges the
floating line through its pass gate (to 0.49 V in the collapse bench at ss,
-20 C, 0.95 V), and the new 1 is then written against that line with VDDC
collapsed. The N-curve bench holds the line at VDD and does not see this.
The collapse bench has the real column with its floating line, so it prints
``weak_written_margin_mv``: the written node (QB) of the 4-sigma weak cell at
the moment WL falls through half supply, less the switching point of the
inverter that it drives (the cell's Q pull-down and pull-up, with their
threshold shifts). The switching point comes from a copy of that inverter
in the bench with its gate tied to its drain, whose supply follows the
column's VDDC through a unity-gain controlled source, so the copy settles
at the switching point for the cell supply of each moment without loading
VDDC. At ss, -20 C, 0.95 V a DC sweep of the same inverter at the VDDC of
the WL fall (0.949 V) crosses its own input at 509.5 mV, against 509.8 mV
from the copy. The row ``weak_written_node`` holds the margin at 0 mV or
more at every corner at 0.95 and 1.32 V, and was run at each corner with
``signoff sim signoff/arbos.toml collapse --corner CORNER --at vdd=0.95,1.32``:

.. list-table::
   :header-rows: 1

   * - corner
     - margin at 0.95 V (mV)
     - margin at 1.32 V (mV)
     - switching point at 0.95 V (mV)
   * - tt, 27 C
     - 428.5
     - 639.7
     - 515.5
   * - ss, -20 C
     - 434.9
     - 631.6
     - 509.8
   * - ff, 85 C
     - 428.9
     - 655.1
     - 514.2
   * - sf, -20 C
     - 384.8
     - 592.7
     - 561.0
   * - fs, 85 C
     - 472.3
     - 690.0
     - 469.6

The margin is wide because the assist pulse ends and VDDC is back within
5% of VDD at least 5 ns before WL falls (row ``assist_restore``). The
written node then follows VDDC, and charges the floating line through its
pass gate until that turns off. The write driver is left as it is. The
weak cell's shifts are chosen against the write, which also weakens its
QB pass gate, and that helps here. A cell with a strong QB pass gate and
weak pull-ups was not simulated.

Supply droop at wake-up
-----------------------

The benches feed VDD from an ideal source. For one wake run the supply
goes through 5 ohm of series resistance to the macro's VDD, with 20 pF from
that node to VSS. The resistance stands for a supply pad, its bond wire and
a few millimetres of chip rail to a small macro, and the capacitance for
the pad and the rail's own capacitance near the macro, without added
decoupling. Both are on the weak side of what a sensor chip would have, so
the droop is not understated. VDDSEQ is joined to the same node, as in the
chip. The deck is a copy of the wake bench typed out by ``bench/wake_droop.py``,
which replaces the supply, saves the cells of words 0 and 15, and measures
the lowest VDD between each header step and the next edge; ``make droop``
types it out and runs it through ``bench/droop.toml``. The run recorded here
was made once, before the change to the input flops and output latches,
from a copy of that script in a scratch folder (``signoff sim droop.toml
wake_droop --corner tt``).

.. list-table::
   :header-rows: 1

   * - wake-up
     - edge 1 (mV)
     - edge 2 (mV)
     - edge 3 (mV)
     - edge 4 (mV)
   * - after the long sleep
     - 3.2
     - 2.5
     - 2.6
     - 2.8
   * - after the short sleep
     - 2.5
     - 2.5
     - 2.6
     - 2.8

The largest droop in the whole run was 6.3 mV. The run read 0 bit errors in
528 bits, READY rose 99.9 ns after the release, and none of the 32 probed
cells changed state (the smallest difference between Q and QB was
1.088 V). The droop stays small because the header opens in stages and
its first segment limits the inrush to about 0.7 mA (3.2 mV across 5 ohm). The run at ff,
1.32 V, 85 C was not made, for lack of time.

Supply sweeps
-------------

The specification allows 0.95 V at 20 MHz at every corner, and its stretch
row asks for 0.85 V at 10 MHz. ``make sweeps`` runs the checkerboard and
its inverse at both points at every corner, three runs at a time, each
sweep in its own folder under ``build/sweeps``:

.. code-block:: sh

   signoff sim signoff/arbos.toml checkerboard -j 3 --out build/sweeps/vdd_0.95 --corner tt,ss,ff,sf,fs --at vdd=0.95 --at period_ns=50
   signoff sim signoff/arbos.toml checkerboard -j 3 --out build/sweeps/vdd_0.85 --corner tt,ss,ff,sf,fs --at vdd=0.85 --at period_ns=100

Each corner keeps its own temperature and passives. The first two tables
are from the extracted array with the input flop's longer pin PMOS (design
notes, "Checkerboard at 0.85 V fails at ss and sf"), five runs side by side
on a copy of the tree that became commit 1b0116f. The 0.85 V runs used
the checkerboard deck at ``reltol=1e-4``, and the 0.95 V runs the same
deck with ``trtol=14`` (Simulation cost). The 0.95 V run at tt was
stopped by a machine restart and repeated on its own on a clone of commit
d9d81ca (2,065 s, 32,994 time points).

.. list-table:: 0.95 V, 20 MHz, extracted array, input flop of commit 1b0116f
   :header-rows: 1

   * - corner
     - bit errors (of 512)
     - smallest split (mV)
     - WL to precharge gap (ps)
   * - tt, 27 C
     - 0
     - 701
     - 249
   * - ss, -20 C
     - 0
     - 668
     - 271
   * - ff, 85 C
     - 0
     - 695
     - 235
   * - sf, -20 C
     - 0
     - 583
     - 239
   * - fs, 85 C
     - 0
     - 778
     - 261

.. list-table:: 0.85 V, 10 MHz (stretch), extracted array, input flop of commit 1b0116f
   :header-rows: 1

   * - corner
     - bit errors (of 512)
     - smallest split (mV)
     - WL to precharge gap (ps)
   * - tt, 27 C
     - 0
     - 586
     - 275
   * - ss, -20 C
     - 0
     - 546
     - 298
   * - ff, 85 C
     - 0
     - 600
     - 260
   * - sf, -20 C
     - 0
     - 454
     - 259
   * - fs, 85 C
     - 0
     - 690
     - 292

Every corner reads the pattern back at both supplies. The tables after
these are the earlier runs: from the extracted array with the old input
flop (commit 518d623, both lines of the target run side by side,
2026-12-26), and from the schematic array of the second pass (commit
5967d51), run with the target's lines one corner at a time. Both used the
functional decks at ``reltol=3e-4 cshunt=1e-17``.

.. list-table:: 0.95 V, 20 MHz, extracted array, commit 518d623
   :header-rows: 1

   * - corner
     - bit errors (of 512)
     - smallest split (mV)
     - WL to precharge gap (ps)
   * - tt, 27 C
     - 0
     - 713
     - 253
   * - ss, -20 C
     - 0
     - 675
     - 275
   * - ff, 85 C
     - 0
     - 696
     - 232
   * - sf, -20 C
     - 0
     - 582
     - 235
   * - fs, 85 C
     - stopped at 1.478 us
     -
     -

.. list-table:: 0.85 V, 10 MHz (stretch), extracted array, commit 518d623
   :header-rows: 1

   * - corner
     - bit errors (of 512)
     - smallest split (mV)
     - WL to precharge gap (ps)
   * - tt, 27 C
     - 0
     - 592
     - 282
   * - ss, -20 C
     - 256
     - -665
     - 309
   * - ff, 85 C
     - stopped at 2.952 us
     -
     -
   * - sf, -20 C
     - 280
     - -543
     - 267
   * - fs, 85 C
     - 0
     - 702
     - 291

The extracted array fails and stops where the schematic array did, with
the same patterns: at ss every read returns 0 and SAE fires on the last
write of each pattern, and at sf reads of odd words return their even
neighbour. Both failures come from the input flops, whose hold time at
0.85 V (0.362 ns at ss, 0.317 ns at sf) exceeded the 0.3 ns after which the
benches change the inputs; the design notes give the probe and the fix. The stops at fs, 0.95 V and ff, 0.85 V did not repeat at
``reltol=1e-4`` on the schematic, where both runs read 0 errors.

.. list-table:: 0.95 V, 20 MHz, schematic array
   :header-rows: 1

   * - corner
     - bit errors (of 512)
     - smallest split (mV)
     - WL to precharge gap (ps)
   * - tt, 27 C
     - 0
     - 785
     - 303
   * - ss, -20 C
     - 0
     - 728
     - 336
   * - ff, 85 C
     - 0
     - 803
     - 277
   * - sf, -20 C
     - 0
     - 638
     - 271
   * - fs, 85 C
     - stopped at 1.178 us
     -
     -

.. list-table:: 0.85 V, 10 MHz (stretch), schematic array
   :header-rows: 1

   * - corner
     - bit errors (of 512)
     - smallest split (mV)
     - WL to precharge gap (ps)
   * - tt, 27 C
     - 0
     - 669
     - 354
   * - ss, -20 C
     - 256
     - -647
     - 401
   * - ff, 85 C
     - stopped at 6.852 us
     -
     -
   * - sf, -20 C
     - 264
     - -548
     - 306
   * - fs, 85 C
     - 0
     - 783
     - 380

The runs marked stopped ended with "timestep too small". The first pass, at
``reltol=1e-3 cshunt=1e-17`` on commit c432e8f, reached the end of the
0.95 V sweep at ff alone (0 errors, 773 mV, 241 ps) and stopped with
"timestep too small" at the other four corners and at tt and ff at 0.85 V;
its ss, sf and fs runs at 0.85 V were stopped unfinished. As first written,
the target ran the second sweep only when the first passed; it now runs
both and fails if either does.
