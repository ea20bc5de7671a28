Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
and a second time later from the specification and the plan alone. Each
finding below gives the failing case, its severity, the fix, and the test or
run that covers it. Rows, benches and figures are those of the signoff
configuration and its included limits. The benches and rows of CI named below
ran in ``.ci/run`` on a clean clone of commit 2f44e25, which met every row,
and a run outside CI is named with its command.
Where a cover is not built yet, its item stands in the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - O1
     - Input latches open on the falling edge let the next address and data
       reach the array while the written word's WL and collapsed VDDC were
       still active.
     - blocker
     - Positive-edge input flops (``arbos_inreg``). Inputs change only at the
       rising edge.
     - checkerboard: every input changes 0.3 ns after the edge, exactly the
       stated hold time (T2); ``bit_errors`` at every corner.
   * - O2
     - The read WL was ended through WLEN, which also fed SAE, so SAE could
       fire on writes and overwrite Q.
     - major
     - SAE set-reset latch in ``arbos_ctrl``, set on reads only and cleared
       while CLK is low. WL is gated by WLEN and the latch.
     - checkerboard and access: ``sae_errors`` counts reads without exactly
       one SAE pulse and writes with any, ``q_write_changes`` counts Q edges
       in write cycles. Rows ``sae_once_per_read`` and ``q_held_on_write``.
   * - O3
     - Sleep entry cut short an access accepted on the entry edge.
     - major
     - READY falls first, PRE_HOLD one edge later, then ISO, then the header.
       EN is ANDed with READY ahead of its flop.
     - wake: the first entry edge carries a write to word 3, and the read of
       all words after the second wake-up expects the new value.
   * - O4
     - Sense margin left out kickback and had no bench.
     - minor
     - Merged with L2.
     - senseamp (``kickback_mv``), see L2.
   * - O5
     - Q was not 0 while READY was 0.
     - minor
     - Q is gated with ISO in ``arbos_iso`` (second review, R4), and ISO
       clears the output latches (third review, T3), so Q is 0 from ISO
       rising until the first read after wake-up.
     - wake: ``q_before_first_read`` (row ``q_zero_after_wake``), see T4.
   * - L1
     - The whole-macro rows never ran at slow-hot or fast-cold.
     - major
     - The access bench is a short functional test with bit errors, split
       and overlap.
     - access at ss, 1.08 V, -20 and 85 C (row ``read_access`` and
       ``access_errors_slow``), and at ff, -20 C (project rows
       ``access_fast_cold_errors`` and ``access_fast_cold_overlap``).
   * - L2
     - Sense-amplifier offset was checked nowhere. A minimum input pair has
       about 40 mV of offset sigma.
     - major
     - Input pair of 1.5 um by 0.4 um. A senseamp bench with mismatch and the
       real bit-line load.
     - senseamp (``offset_mv`` with mismatch samples, row
       ``sense_offset_sigma``). The checkerboard and access benches print
       ``min_split_mv`` at SAE, held by row ``bitline_split`` to at least
       6 sigma of the offset limit plus the kickback limit.
   * - L3
     - Sleep entry was never simulated, and the sleep bench could start with
       metastable cells.
     - major
     - The wake bench starts from a long sleep, goes through a real entry, a
       short sleep with the clock stopped and a second wake-up, reading all
       words after each. Every deck sets the state of every cell.
     - wake (``bit_errors``, ``bits_compared``), sleep (every cell preset in
       the deck).
   * - L4
     - Clamps on the bit lines fought the forced precharge.
     - minor
     - Only word lines are clamped.
     - ``arbos_decoder`` has the WL clamps, ``arbos_precharge`` has none;
       sleep current at ff.
   * - L5
     - Same as O5.
     - minor
     - See O5.
     - See O5.
   * - B1
     - Whole-circuit runs were 3 to 5 times over the time budget.
     - blocker
     - KLU solver, step limit, saved nodes only, ``minutes`` on the long
       benches.
     - The Simulation cost document; the 20 minute budget is missed and
       listed as pending.
   * - B2
     - Mean minus 4 sigma was checked only in a goal.
     - blocker
     - The cell benches print their margin over the 25 mV floor, and the
       rows hold its mean and its sigma over mean at each corner.
     - rsnm, hold (``rsnm_margin_mv``, ``hold_margin_mv``).
   * - B3
     - The model could not get a sigma.
     - major
     - Sigmas from device sensitivities and the kit's mismatch coefficients.
     - model: copies of the extracted cell and switch with their threshold,
       mobility, width and length shifted in the rsnm, hold and nwrite decks
       at five supplies (``model/cellruns.py``, fourth review, E1); the
       datasheet compares its sigmas with the 200-sample rows at every
       corner (``make model-corners``). Rows ``model_access`` and
       ``model_read_fail``.
   * - B4
     - Active current left out the keeper current during writes.
     - major
     - Self-timed assist pulse from ``arbos_saedelay``.
     - active prints the totals of VDD and VDDSEQ. The keepers' share was
       itemised on the schematic array only (``i_keeper_ua`` 3.54 uA at tt, CI run of
       5967d51); extraction renumbers the devices, so no probe reaches them
       in the extracted array.
   * - B5
     - Fault 2 was aimed at runs that might not fail.
     - major
     - The MPC-gate fault targets ``sleep_current``.
     - not built yet (pending list, ``fault-collapse-gate``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The assist pulse was sized on a nominal cell, so a cell 4 sigma weak
       could pass the I_W rows and still not be written before VDDC returns.
     - major
     - The collapse bench writes a second column whose written cell has
       every threshold shifted by 4 sigma of kit mismatch in the direction
       that slows the write, with the pulse from the product delay chain.
     - collapse: ``weak_write_ok`` at every corner and at 0.95 and 1.32 V
       (row ``weak_cell_write``).
   * - R2
     - I_W and hold SNM could be judged at different collapse levels.
     - major
     - In each sample the nwrite and hold benches solve the unloaded VDDC of
       their own ``arbos_colsw`` and hold VDDC at that value for the whole
       sweep.
     - nwrite and hold print ``v_col_v``; the rows ``iw_mean``,
       ``iw_spread``, ``hold_mean`` and ``hold_spread``.
   * - R3
     - A decoder that aliases words passes a checkerboard, because every
       second word holds the same value.
     - major
     - Every preset pattern holds each row's address and its complement, so
       no two rows are equal.
     - wake and access read words preset to distinct values; the
       checkerboard starts from a distinct pattern as well.
   * - R4
     - A read accepted on the edge that samples SLEEP returned 0, because Q
       was gated with READY.
     - major
     - Q is gated with ISO, which rises two edges after READY falls.
     - wake: the second entry edge carries a read of word 7, and its data is
       compared at the next edge.
   * - R5
     - Releasing SLEEP during entry was undefined, and completing the entry
       misses the six-cycle limit.
     - major
     - SLEEP sampled low during entry, before the header opens, jumps to
       wake-up step 4 and then step 5.
     - seq_sim releases SLEEP after each entry edge and checks READY within
       six cycles (``failures``).

Third review
------------

The third review read the netlists, the benches and one waveform set of the
first whole-macro runs. Every figure below is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - A, D and WE reached the drain of the master pass gate's PMOS in
       ``arbos_inreg``, whose body is VDDP. A host that keeps its bus levels
       in sleep forward-biased those junctions and charged the collapsed
       VDDP to 1.136 V (ff, 1.32 V, 85 C, every input high), and the pins
       fed 1.53 uA into the periphery.
     - major
     - The master of ``arbos_inreg`` is a clocked inverter whose input
       devices take the pin on their gates, and the slave is a clocked
       inverter as well, so Q keeps the polarity of D. CLK and EN already
       reached gates only in ``arbos_ctrl``. Every pin of the macro now
       drives gates only.
     - sleep_high: every input pin high, SLEEP high, clock stopped high;
       ``i_vdd_pins_ua`` (VDD plus the pin currents, read from sense
       sources between each driver and its pin) held to 3 uA by row
       ``sleep_pins_high``, and ``vddp_v`` held to 0.2 V by row
       ``sleep_pins_vddp``, both at ff. Fixed: 0.682 uA and 0.032 V. The
       old flop gives 2.08 uA and 1.136 V, so only the VDDP row fails it.
   * - T2
     - The input hold time was set by CK and tested at one fixed delay, and
       no setup or hold time was stated.
     - minor
     - Setup and hold of A, D, WE and EN are stated as 0.3 ns each at the
       pins. They were characterised at ss and ff, 0.95 and 1.32 V, -20 and
       85 C, and were worst at ss, -20 C, 0.95 V: setup 0.257 ns (EN,
       margin 0.043 ns) and hold 0.243 ns (D and WE, margin 0.057 ns).
       Every whole-macro bench changes its inputs 0.3 ns after the edge.
       The 0.85 V sweep later failed at ss and sf on a 0.36 ns hold, and
       the flop's pin PMOS was made narrower and longer: hold 0.259 ns at
       ss, 0.85 V, 0.159 ns at ss, 0.95 V, EN setup 0.255 ns at ss,
       0.95 V (design notes, "Checkerboard at 0.85 V fails at ss and
       sf").
     - inreg_timing: bisection of each data edge against CLK on the clock
       buffer of ``arbos_ctrl`` and the flops, rows ``input_setup`` and
       ``input_hold`` (max 0.3 ns) at every corner at 0.95 and 1.32 V;
       the search at ss and ff, both supplies and both temperature ends
       (``signoff sim signoff/arbos.toml inreg_timing --corner ss,ff --at
       vdd=0.95,1.32 --at temp=-20,85``). The access bench at ss, -20 C,
       0.95 V, 20 MHz reads with the new input time: 0 errors in 96 bits,
       t_access 3.77 ns, at ``reltol=1e-4``.
   * - T3
     - PRE_HOLD cleared the sense amplifiers' output latches after sleep
       entry edge 2, so Q fell one edge before ISO.
     - minor
     - ISO clears the output latches in ``arbos_senseamp``. Q now holds the
       last read until ISO gates it to 0, and the latch is held at 0 while
       VDDP returns, so Q reads 0 after wake-up until the first read.
     - wake: ``q_entry_changes`` counts Q edges from entry edge 2 until ISO
       rises, row ``q_held_to_iso`` (max 0). At tt: 16 with the old
       circuit, 0 after the fix.
   * - T4
     - The table said that the wake bench compares Q after each wake-up
       before the first read, and no script did.
     - minor
     - The wake post script counts the Q bits at 1 between READY rising
       and the edge of the first read after each wake-up.
     - wake: ``q_before_first_read``, row ``q_zero_after_wake`` (max 0),
       with tests on an ideal macro (a stuck bit after either wake-up, a
       pulse inside and outside the window, a READY that never rises).
   * - T5
     - In a write the bit line that the driver does not pull floats. The old
       0 of the written cell pulls it down (to 0.49 V in the collapse bench
       at ss, -20 C, 0.95 V), and the new 1 is written against it while WL
       is high and VDDC is collapsed. The N-curve bench holds that line at
       VDD and cannot see it.
     - minor
     - None needed. The assist pulse ends and VDDC is back at VDD more than
       5 ns before WL falls, so the written node of the 4-sigma weak cell
       stands at least 385 mV above its partner inverter's switching point
       when WL falls (sf, -20 C, 0.95 V). The write driver is unchanged.
     - collapse: ``weak_written_margin_mv``, the weak cell's QB at the WL
       fall minus the switching point of its own Q inverter (with its
       threshold shifts, supplied at the VDDC of that moment). Row
       ``weak_written_node``, at least 0 mV at every corner at 0.95 and
       1.32 V.
   * - T6
     - Every bench feeds VDD from an ideal source, so the header's inrush
       into the discharged periphery never droops the array's supply.
     - minor
     - None needed. With VDD through 5 ohm and 20 pF, the array's VDD droops
       by at most 3.2 mV at a header step and 6.3 mV over the whole wake
       run at tt. No cell changes state.
     - wake deck with the supply network, once outside CI at tt (Corner
       crossings and supply sweeps, Supply droop at wake-up): 0 bit errors
       in 528 bits, no probed cell flipped. Not run at ff, 1.32 V, 85 C.

Fourth review
-------------

The fourth review read the macro after every row was met with the array
extracted: the layout script and its rule check, the model, its tests and
the datasheet, and the netlists, benches and post scripts. It made short
runs on edited copies, and no whole-macro run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - The model's read and hold sigmas were 8 to 15% below the 200-sample
       rows, and the curve was shown without that error. A read sigma 15%
       larger moves the read-fail figure at 0.95 V past the -40 of
       ``model_read_fail``.
     - major
     - The model takes sensitivities to every term that the kit's mismatch
       model draws (threshold, mobility factor, width and length), with
       coefficients read from the kit's model files, and the hold and write
       margins also vary the collapse switch's three devices, which move
       V_COL in the sampled rows. The hold sigma is now within 5% of the
       samples at all ten points. The read sigma of the smaller eye stays 7
       to 9% low, while each eye's sigma and the eyes' correlation agree with
       the samples, so the rest lies in the shape of the joint distribution.
       The datasheet states that error beside the curve with its effect on
       the tail. ``model_read_fail`` is kept and met at -47.1 (-49.7
       before).
     - ``model_margins`` (the cell runs alone at 0.95 V, tt), row
       ``model_read_fail``. ``signoff sim bench/model_corners.toml
       model_cells --corner tt,ss,ff,sf,fs --at vdd=0.95 --at temp=-20,85``
       against the 200-sample rows (datasheet, Model against the samples).
   * - E2
     - Exchanging the hold and write labels, doubling a printed sigma or
       taking the largest failure instead of the union all passed the model's
       tests. A zero sigma gave minus infinity, which passes the row.
     - minor
     - A known tail for each failure mode, the printed eye sigmas checked,
       the union checked against the largest mode, and a margin without
       spread refused.
     - ``tests/test_bitfail.py``, ``tests/test_arbos_model.py``.
   * - E3
     - The bench printed the mean and sigma of the smaller eye only, from
       which the printed tail cannot be reproduced, and the datasheet's model
       means had the 25 mV floor subtracted without saying so.
     - minor
     - Each eye's mean and sigma are printed, and the smaller eye's margin
       over the floor under its own name. The datasheet says which is which.
     - ``tests/test_bitfail.py``, ``model_margins``.
   * - E4
     - The model cited Section IV-A of SRAM Read/Write Margin Enhancements
       Using FinFETs as its method, which searches iteratively without
       assuming Gaussian statistics, while the model linearises once.
     - minor
     - Cited as the first step of that method, in the model and the
       datasheet.
     - Read in ``model/arbos_model.py`` and the datasheet.
   * - E5
     - The model-corner figures named no commit, and the hold sigma at fs,
       85 C was 9.5 mV in one table and 9.6 mV in another.
     - minor
     - Every model figure in the datasheet names the command and commit that
       made it. The hold sigma is 9.5 mV in both tables.
     - ``signoff sim signoff/arbos.toml hold --samples 200 --corner fs --at
       vdd=0.95 --at temp=85``: 9.548 mV.
   * - E6
     - The own LU.b check let one contact validate a whole tie strip: a
       merged P+ region that touched any contact counted as a tie over its
       whole length. With the tie contact of each bitcell row removed, every
       column's 30 um tie strip was contacted only in the switch row, 32 N+
       pieces lay up to 28.6 um from a tie contact, and the check reported 0.
     - minor
     - A tie grows only from the part of each contact that lies on P+ Activ
       outside the n-well, and reaches 6 um along its own Activ (LU.d1, the
       largest extension of a substrate tie's Activ beyond its contact).
       LU.b's 20 um is measured from that reach.
     - ``tests/test_rule_check.py``: the review's strip contacted at one
       end and at both ends, the reach at 26.13 and 26.33 um, a U-shaped
       tie, and a contact beside the P+ against one on it. Planted fault
       ``tie_contacts`` (the bitcell's tie contacts left out) fails row
       ``lu_b`` with 32 violations; the drawn array reads 0.
   * - E7
     - The own wide-metal check cut a wide line's side at every corner and
       measured each piece's run apart, so a 0.40 by 1.9 um Metal1 line with
       a 10 nm bump at mid-side, 0.21 um from a neighbour, reported 0.
     - minor
     - The run is measured in the band beside the whole wide part of the
       line, one band for each direction that its sides face. Metal in the
       band counts only across a gap from the side, so the line's own bumps
       are left out.
     - ``tests/test_rule_check.py``: the review's case at 0.21 and 0.22 um,
       a notched neighbour, a jogged side, own bumps with no neighbour, a
       notch of one line. The drawn array has no line above the width
       thresholds, so its 0 in ``array_rules`` tests nothing by itself.
   * - E8
     - The VDDC restore row drove WA through a 2.96 um pull-down against
       1.2 um in ``arbos_iso``, and turned MPC off before MPH turned on, the
       reverse of the macro, so its 0.376 ns at fs was optimistic against the
       0.45 ns row.
     - minor
     - The array bench drives WA and WA_N through ``arbos_iso`` itself, with
       WAP and ISO from kit buffers. The restore time rose by 0.02 to
       0.06 ns at every corner and stays met, so no size changed.
     - ``array_restore`` at tt, ss, ff, sf and fs on the extracted array:
       0.326, 0.411, 0.267, 0.333 and 0.419 ns (0.295, 0.353, 0.247, 0.290
       and 0.376 ns before).
   * - E9
     - The collapse bench loaded CK and CKB with the old flop's 13.2 um of
       gate, WA with 9.6 fF against 27 fF extracted, and added estimated
       wire on extracted cells (VDDC 20 fF against 10.5 fF, WL0 35 fF
       against 26 fF). The senseamp bench added 7.6 fF on each bit line of
       the extracted cells.
     - minor
     - The collapse bench simulates the extracted array with the real
       precharge, write drivers, sense amplifiers, isolation and 22 input
       flops, and the weak column beside it adds one column to the word line
       and the assist controls. The senseamp bench drops the bit-line wire
       and loads its word lines with 15 extracted cells each. Wires of the
       schematic periphery keep estimates, each with its length stated.
     - ``collapse`` at five corners at 0.95 and 1.32 V: every row met,
       V_COL 11 to 33 mV lower (worst 0.670 V at ff, 0.95 V), restore slack
       4.95 ns, written-node margin 384.7 mV. ``senseamp``: offset sigma
       56.9 mV over 20 samples at tt (48.7 mV before, another draw of the
       mismatch because the deck's devices changed), kickback up to 33.7 mV
       (ff, 25.9 mV before), SAE to Q 0.673 ns at ss, -20 C, 0.95 V.
   * - E10
     - No whole-macro deck saved VDDC, so the collapse that the macro reaches
       was never recorded, and I_W is judged at the DC level of an unloaded
       switch, which VDDC has not reached when the weak cell flips.
     - minor
     - The checkerboard saves the 16 VDDC rails and prints the lowest VDDC of
       the deepest and of the shallowest write (each write's own in
       ``vddc_writes.txt`` in its run folder). At every corner the macro's
       collapse stays 7 to 26 mV above the level that the hold and N-curve
       benches solve (ff, 1.08 V: 0.733 to 0.738 V against 0.718 V), so
       the hold rows are judged at a slightly deeper collapse than the macro
       reaches. I_W is judged at a much deeper collapse than the weak cell
       sees when it flips (115 to 210 mV at 0.95 V, datasheet, Collapse at
       the weak cell's flip).
       The write itself is judged with the real pulse and switch by
       ``weak_cell_write``.
     - checkerboard: ``vddc_write_min_v`` and ``vddc_write_max_v`` at every
       corner at 1.08 and 1.32 V; ``signoff sim signoff/arbos.toml hold
       --corner tt,ss,ff,sf,fs --at vdd=1.08,1.32 --samples 0`` for the
       bench level (datasheet, Collapse in the macro). Tests on an ideal
       macro.
   * - E11
     - Stale size reasons: ``arbos_senseamp`` gave 7 mV and 0.2 ns as
       reasons against 48.7 mV and 0.764 ns measured, and ``arbos_iso`` and
       the floorplan assumed a 48 um array against 63.4 um drawn.
     - minor
     - The sense amplifier's reasons give 0.67 ns SAE to Q at ss, -20 C,
       0.95 V and 57 mV offset sigma, most of it from devices other than the
       input pair, and the unsupported claims on the latch devices are
       removed. ``arbos_iso`` gives WA's and WA_N's extracted wire (27 and
       25 fF) and the restore time. The floorplan states the drawn array and
       its 63.4 um strap run. The write-driver and precharge reasons were
       checked against runs and hold (bit line discharged in 0.300 ns at ss,
       1.08 V; restored in 0.29 ns).
     - Read against the netlists and the runs named in the fix.
   * - E12
     - Traced through the netlists, RESET_N falling during a write turns
       precharge on three gate stages after PRE_HOLD, while WL and WEN fall
       after five, so the word being written is at risk, and the datasheet
       did not say what RESET_N does while the macro is awake.
     - minor
     - The datasheet states it (Pins): the access in flight is cut, a word
       being written holds undefined data, every other word keeps its data,
       and the macro wakes up as after a sleep.
     - ``make reset-awake`` (outside CI, tt, extracted array): RESET_N low
       for 4 ns from 0.5 ns after the edge of a write to word 5 and from
       0.8 ns after the edge of a read of word 9. Word 5 kept its old data
       with its word line at 1.0 V, and all 16 words read back correctly
       after each wake-up (``reset_in_write_other_errors`` and
       ``reset_in_read_other_errors`` 0).
   * - E13
     - Coupling in the drawn cell: Q's Metal1 runs under the VDDC rail and
       QB's under VDD, 83 aF against 24 aF to VDDC, so a low Q takes 14% of
       VDDC's restore step; like bit lines of neighbouring columns couple
       816 aF, 11.4% of a bit line.
     - minor
     - None now. Both are in every extracted whole-macro run, which reads
       without error at every corner. They are margins to take when the
       cell is next drawn (a VSS shield beside BLB fits in the 410 nm free
       on the tie column).
     - checkerboard and wake at every corner on the extracted array.

Fifth review
------------

The fifth review read the change that made room in CI (awake decks,
trapezoidal integration and the repairs E1 to E13) with its netlists,
benches, post scripts and documents, beside the clean-clone CI run of
commit 046ca85, and ran no simulation of its own. The CI rows named below
ran in ``.ci/run`` on a clean clone of commit 68bf5e4, which met all 54
rows and then failed in its cost report on the stopped 0.85 V stretch run
(design notes, "Trapezoidal integration stops the 0.85 V checkerboard"),
and again, with the same figures and the stretch run at its end, on a
clean clone of commit a79a6ae, which passed in 86.7 minutes (Simulation
cost).

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - ``arbos_senseamp`` reset only SL and SR, so XL and XR sat near
       VDDP - Vtn when SAE rose, the input pair had almost no integration
       time and the latch's own mismatch reached the input. The 20-sample
       offset row could not tell 48.7 from 56.9 mV against its 60 mV limit,
       the samples' mean was -33.3 mV against +1.0 mV nominal, and the
       400 mV split budget left out the history.
     - major
     - SAE-gated PMOS reset XL and XR as well. Runs with mismatch on one
       device group at a time (``make sense-pairs``) showed the
       cross-coupled NMOS setting 31.4 of the 32.8 mV, so they are 1.4 um
       by 0.3 um in place of 0.6 um by 0.2 um (design notes). The offset
       has its own bench, ``sense_offset`` (the amplifier with its
       precharge and write driver on the column's bit-line capacitance, one
       four-cycle transient a step of both threshold searches), judged on
       200 samples at tt (``sense_offset_sigma``) and at ff, -20 C, 1.32 V
       (``sense_offset_sigma_fast_cold``), the crossing of the largest
       nominal offset plus history. CI prints the samples' mean beside the
       sigma. The split budget (mean offset, 6 sigma, kickback, nominal
       offset and history) is written beside the split rows and in the
       datasheet, 196.3 mV against 400 mV.
     - ``sense_offset`` at tt and ff, -20 C, 200 samples each;
       ``senseamp`` (kickback, SAE to Q) at every corner and at ss, -20 C,
       0.95 V; ``make sense-crossings`` (30 nominal crossings) and
       ``make sense-pairs`` outside CI. ``tests/test_sense_pairs.py``.
   * - C2
     - The awake start removed the whole-macro wake-ups at slow-hot (the
       weakest header) and fast-cold (the largest in-rush), no deck wrote as
       the first access after READY, and the awake check read VDDP at time
       zero, which the deck's own ``.ic`` sets.
     - major
     - The access sequence starts asleep again and wakes the macro before its
       reads, so the three access runs (ss at -20 and 85 C, ff at -20 C)
       judge their reads after a wake-up, and new project rows
       ``access_wake_time_slow``, ``access_wake_time_fast_cold``,
       ``access_wake_vddp_slow`` and ``access_wake_vddp_fast_cold`` hold
       their release-to-READY time and VDDP at wake-up edge 4 to the limits
       of the wake rows. The wake bench's second wake-up writes word 12
       first, and the word is read back with the rest. The awake check reads
       READY and VDDP at edge 0 and fails an awake run in which READY falls
       before any RESET_N pulse.
     - access at ss, both temperature ends, and ff, -20 C; wake at every
       corner. Tests on an ideal macro: READY or VDDP low at edge 0, a
       deck judged at edge 0 and not at time zero, and READY falling in an
       awake run.
   * - C3
     - The settings table gave the checkerboard and wake decks no node
       shunt, which both carry, and the integration method's bias on the
       WL to precharge gap (2 to 8% shorter than under gear) had no tighter
       reference.
     - minor
     - The table gives ``cshunt=1e-17`` for both decks. One trapezoidal
       checkerboard at ``reltol=1e-5`` beside the CI deck at tt, 1.2 V gives
       a gap of 186.2 against 183.8 ps, so the CI deck reads the gap 1.3%
       short (Simulation cost, "Integration bias on the WL to precharge
       gap").
     - ``signoff sim bench/long.toml checkerboard_tight --corner tt --at
       vdd=1.2`` beside the CI checkerboard, outside CI.
   * - C4
     - The collapse that the weak cell sees when it flips was not recorded,
       so the gap between it and the level of the I_W rows was unknown at
       0.95 V.
     - minor
     - The collapse bench prints VDDC of the weak column when the weak
       cell's nodes cross (``v_col_flip_v``), the level of an unloaded
       switch at that moment (``iw_level_v``, the level of the I_W rows) and
       the gap. At 0.95 V the cell flips with VDDC 115 to 210 mV above the
       I_W level, while VDDC is still falling, and nominal I_W at the flip
       level differs by at most 0.06 uA except at ff, 85 C (47.4 against
       45.6 uA) (datasheet, Collapse at the weak cell's flip).
     - collapse at every corner at 0.95 and 1.32 V.
   * - C5
     - ``doc/crossings.rst`` named two runs by an absolute path of the
       machine, and ``flow/seq_spice.py`` read the kit from a fixed path.
     - minor
     - The runs are named by their commands. The sequencer scripts, the
       layout plot script and ``.ci/run`` take the kit from PDK_ROOT alone
       and stop with a message when it is unset or does not hold the kit.
     - ``tests/test_seq_spice.py``; ``make sequencer`` gives a
       byte-identical netlist.
   * - C6
     - A held-out sequence of 160 accesses stopped at ss, 1.08 V, -20 C
       under the CI decks' trapezoidal integration, so the CI runs at ss
       passed by an unmeasured margin.
     - major
     - A sequence of the project's own, ``long_checkerboard`` (twice the
       checkerboard, the second pass in falling address order with each word
       read back after its write), is typed out by the generator with any
       setting. On the amplifier of commit c9623ce the CI setting ran it at
       ss and the ten times larger shunt stopped it after 21 cycles, so the
       shunt does not decide a stop and was not taken (it also moved the
       gap by 10%). Gear ran it at ss for 39% more iterations. On the
       resized amplifier that CI simulates, the CI setting ran it to its end
       at ss and sf with 0 errors in 1,024 bits each, so the CI decks keep
       it, and gear is the measured fallback (Simulation cost, "Long
       sequence at ss and sf"; design notes).
     - ``make long-checkerboard`` at ss and sf, outside CI, decks of commit
       7dd4723 with the amplifier of commit 3f84f87; ``bench/long.toml``
       holds the variants. Tests of the generator's variants.
   * - C7
     - The documents asked for no RESET_N at power-up, when READY may start
       at 1, and named no input edges behind the 0.3 ns setup and hold.
     - major
     - Datasheet (Pins, Timing) and README state both.
     - documents only
