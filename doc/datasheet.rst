ARBOS datasheet
===============

ARBOS is a 256-bit single-port SRAM hard macro for IHP SG13G2, organised
as 16 words of 16 bits. It holds a sensor chip's samples while the rest of
the chip sleeps. The 6T cell is sized for read stability alone, because
every write is assisted: for a self-timed pulse the cell supply of every
column (VDDC) is lowered through a PMOS switch, so the written cell's
pull-ups give way. In sleep a PMOS header removes the periphery's supply
(VDDP), the array keeps its data on VDD, and an always-on sequencer brings
the periphery back in four staggered clock steps.

Every figure below names the run that made it and says whether it comes
from the model, the schematic or the extracted layout. "Extracted" means
that the drawn bitcell, switch or array was extracted and simulated, with
the periphery and sequencer simulated from their netlists and the
floorplan's estimated wire loads (signoff reports such rows as "met on the
schematic"). "Schematic" means that no drawn block was in the run. Unless a
figure names another run, it comes from ``.ci/run`` on a clean clone of
commit 2f44e25 (2026-12-26), whose figures are those of the CI run of
commit db68620 as well. The tables of timing, currents and sense amplifier
were not redrawn from the CI run of commit ce901aa, which changed the
whole-macro decks' integration and start and the cell benches' loads. Its
figures are in the README's Results table and move these by under 3%,
except the VDDC restore of the drawn array (0.419 ns at fs). The sense
amplifier has changed since, and its figures come from the runs that its
own section names. The
model's figures come from the ``model``
bench at tt (``signoff sim signoff/arbos.toml model --corner tt``, run on
commit eff4d70) unless they name another run. The plots are drawn by ``doc/plots.py`` from the runs that
each caption names, which ``make plots`` repeats.

Block diagram
-------------

.. code-block:: text

                 VDD (always-on)                              VDDP (gated)
    SLEEP     +-----------+ HDR_N[3:0] +--------------+
    RESET_N ->| arbos_seq |----------->| arbos_header |----> VDDP
    CLK ----->|           |--ISO, PRE_HOLD, READY
              +-----------+--> READY
    A[3:0] -> inreg -> arbos_decoder --WL[15:0]--> +--------------------------+
    EN, WE -> inreg -> arbos_ctrl                  |       arbos_array        |
                         |--PRE_N--> arbos_precharge -- BL/BLB  16 x 16 cells |
                         |--WEN----> arbos_writedrv --- BL/BLB                |
    D[15:0] -> inreg ----|------------^            |                          |
                         |--WAP----> arbos_iso --WA, WA_N--> 16 arbos_colsw   |
                         |--arbos_saedelay--SAE    +--------------------------+
    Q[15:0] <-- arbos_iso (Q AND NOT ISO) <-- arbos_senseamp <-- BL/BLB

A read and a write each take one clock cycle from the rising edge of CLK.
The input flops (``arbos_inreg``) capture A, D, EN and WE at the edge. The
control (``arbos_ctrl``) releases the precharge, raises the addressed word
line through the decoder, and fires the sense amplifiers from a delay
chain (``arbos_saedelay``). The sense amplifiers latch the bit-line split
and hold Q until the next read. A write drives the bit lines from the
write drivers while WA lowers every column's VDDC through ``arbos_colsw``
for the assist pulse.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - domain
     - function
   * - VDD, VSS
     - supply
     -
     - array, collapse switches, clamps, isolation and header
   * - VDDSEQ
     - supply
     -
     - sequencer; joined to VDD in the chip, kept apart so that the array's
       sleep current can be measured alone
   * - CLK
     - input
     - both
     - accesses start at the rising edge
   * - EN
     - input
     - VDDP
     - 1 starts an access; ignored while READY is 0
   * - WE
     - input
     - VDDP
     - 1 write, 0 read
   * - A[3:0]
     - input
     - VDDP
     - word address
   * - D[15:0]
     - input
     - VDDP
     - write data
   * - Q[15:0]
     - output
     - VDD
     - read data, held through writes and through sleep entry until ISO
       rises; 0 while ISO is 1 and after wake-up until the first read
   * - SLEEP
     - input
     - VDD
     - 1 requests sleep, sampled at the rising edge of CLK
   * - RESET_N
     - input
     - VDD
     - asynchronous reset of the sequencer to the asleep state. Must be low
       at power-up until VDD and VDDSEQ are within 0.95 to 1.32 V. READY is
       not valid before RESET_N has been low once
   * - READY
     - output
     - VDD
     - 1 when accesses are accepted

The reset at power-up is needed because the sequencer's flops power up in
any state, and READY, once at 1, stays at 1 while SLEEP is low. Without
it READY can read 1 while a header segment is still off, ISO clamps the
word lines and Q is gated to 0. A write started then is lost and a read
returns 0.

The input pins drive transistor gates only, so the host may hold any level
on them in sleep. CLK must run for four cycles after SLEEP rises and may
then stop.

RESET_N may fall while the macro is awake. It puts the sequencer in the
asleep state at once: READY falls, ISO rises, the word lines are clamped,
every VDDC returns to VDD, Q is gated to 0 and the header turns off, so the
periphery starts to discharge. The access in flight is cut. A word being
written when RESET_N falls holds undefined data afterwards, and every other
word keeps its data. The macro wakes up as after any sleep, READY rising
at the fifth rising edge of CLK with SLEEP low after RESET_N rises. In one
run outside CI (``make reset-awake``, tt, extracted array, RESET_N low for
4 ns from 0.5 ns after the edge of a write to word 5 and from 0.8 ns after
the edge of a read of word 9) word 5 kept its old data although its word
line had reached 1.0 V, and all 16 words read back correctly after each
wake-up.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - VDD, VDDSEQ
     - 1.08 to 1.32 V at up to 50 MHz; 0.95 to 1.32 V at up to 20 MHz
   * - temperature
     - -20 to 85 C
   * - process corners judged
     - tt, ss, ff, sf, fs (MOS), with the matching resistor and capacitor
       corners
   * - trim
     - none

The 0.85 V, 10 MHz point is a stretch condition. The checkerboard reads
without error there at every corner on the extracted array (Corner
crossings and supply sweeps, ``make sweeps``).

Timing
------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - condition and run
     - from
   * - setup of A, D, EN, WE to CLK
     - 0.3 ns (needed 0.255 ns)
     - pin edges of ``inreg_timing`` (below); worst at ss, -20 C, 0.95 V;
       rows ``input_setup``, every corner at 0.95 and 1.32 V
     - schematic
   * - hold of A, D, EN, WE after CLK
     - 0.3 ns (needed 0.159 ns)
     - pin edges of ``inreg_timing`` (below); worst at ss, -20 C, 0.95 V;
       row ``input_hold``
     - schematic
   * - read access, CLK to Q
     - at most 5 ns; 2.48 ns worst
     - ss, 1.08 V, -20 and 85 C; row ``read_access``
     - extracted
   * - read access at typical
     - 1.525 ns
     - tt, 1.2 V, 27 C; the model bench's own read
     - extracted
   * - sleep release to READY
     - at most 120 ns (six cycles); 100.02 ns worst
     - every corner, 50 MHz; row ``wake_time``
     - extracted
   * - clock period
     - 20 ns at 1.08 to 1.32 V, 50 ns at 0.95 V
     - checkerboard at every corner
     - extracted

Setup and hold are measured at the pins between 50% points by bisection of
each data edge against CLK (``inreg_timing``). The bench drives CLK
through the kit's ``sg13g2_buf_8`` and each input through
``sg13g2_buf_4``, both on VDD and from sources with 100 ps edges, with no
wire on the pins. CLK carries the control block and the clock inputs of
the sequencer's flops, A, D and WE their input flops, and EN its AND with
READY ahead of its flop. The stated 0.3 ns applies to pin edges as fast
as these. Slower input or clock edges, as from a small driver or a long
wire, need a longer setup, EN first, and 0.3 ns is not enough for them.
Every whole-macro bench changes its inputs exactly 0.3 ns after the edge.

.. image:: access.png

The access time against VDD above is the model's line (tt, 27 C, block
runs at five supplies) and the extracted macro's points: the access bench
at tt at both temperature ends, run outside CI at 1.08 and 1.32 V (50 MHz)
and 0.95 V (20 MHz), and the model bench's own read at 1.2 V, 27 C. The
model's figures are below, with the bit-line split at SAE that the read
current builds in the window from the word line's rise to SAE.

.. list-table:: read path, model, tt, 27 C
   :header-rows: 1

   * - VDD
     - CLK to Q
     - split at SAE
   * - 0.85 V
     - 3.63 ns
     - 582 mV
   * - 0.95 V
     - 2.61 ns
     - 697 mV
   * - 1.08 V
     - 1.90 ns
     - 833 mV
   * - 1.20 V
     - 1.52 ns
     - 950 mV
   * - 1.32 V
     - 1.27 ns
     - 1,063 mV

.. list-table:: read access time, extracted macro, access bench at tt
   :header-rows: 1

   * - VDD
     - -20 C
     - 85 C
   * - 0.95 V, 20 MHz
     - 2.71 ns
     - 2.62 ns
   * - 1.08 V, 50 MHz
     - 1.90 ns
     - 1.95 ns
   * - 1.32 V, 50 MHz
     - 1.22 ns
     - 1.34 ns

Sense amplifier
---------------

Each column's ``arbos_senseamp`` is a StrongARM latch whose four internal
nodes (SL, SR and the input pair's drains XL, XR) are reset to VDDP while
SAE is low, followed by a set-reset output latch that holds Q until the
next read. Its offset is found on the sense_offset bench
(``bench/sense_offset.sp``), which holds the amplifier
with its precharge and write driver on an 11.7 fF bit-line load, where each
threshold is the split at SAE found by bisection for the second of two
reads, once after a read of 0 and once after a read of 1. The offset is the
mean of the two thresholds, and the history is half their difference,
positive when the amplifier favours its previous output. Kickback and
SAE to Q come from the senseamp bench on the 16 extracted cells of the
column and the 30 other cells of their word lines. Every figure below is
from the schematic amplifier (with the extracted bitcell where a bench
holds it) on commit 5478e1b, from ``signoff sim`` of the named bench.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - condition and run
   * - offset sigma, 200 samples
     - 21.0 mV (samples' mean -1.1 mV)
     - tt; row ``sense_offset_sigma``
   * - offset sigma, 200 samples
     - 22.9 mV (samples' mean -3.5 mV)
     - ff, -20 C, 1.32 V; row ``sense_offset_sigma_fast_cold``
   * - nominal offset plus history, largest
     - 16.7 mV (-3.5 mV and -13.2 mV)
     - ff, -20 C, 1.32 V; 30 nominal runs below
   * - kickback, largest
     - 37.4 mV
     - ss and sf, 1.08 V, -20 C; row ``sense_kickback``, every corner
   * - SAE to Q at a 100 mV split
     - 0.740 ns
     - ss, -20 C, 0.95 V; row ``sense_delay_slow_low``

The samples' mean is the nominal offset plus the part of the mismatch that
does not average out. At ff, -20 C, 1.32 V the mean (-3.5 mV) equals the
nominal offset (-3.5 mV), and at tt it lies within its standard error
(1.5 mV for 200 samples at 21.0 mV) of the nominal -0.9 mV. The 20 samples
of the amplifier without the XL and XR resets had a mean of -33.3 mV
against +1.0 mV nominal, because the input pair then had almost no
integration time and the latch's own asymmetry reached the input. That
systematic part is gone. The rows judge the sigma only, and signoff's mean
statistic is meant for a figure of 0 or 1, so the mean and sigma above are
read from the runs' logs. ``.ci/run`` prints both for each corner after the
signoff run (``python3 bench/sense_pairs.py --samples-of
build/signoff/arbos/spec/sense_offset``), and ``python3
bench/sense_pairs.py FOLDER --summary`` does the same for folders of
``signoff sim``.

The nominal offset and history at every process corner, both temperature
ends and three supplies are below (``make sense-crossings``). Each
threshold is found to within 1 mV, so an offset printed as 0.0 lies within
1 mV of zero. The history is negative throughout, so the amplifier
favours the opposite of its previous output, and its threshold after a
read of 0 lies 5 to 28 mV (twice the history) below that after a read of 1.

.. list-table:: nominal offset / history (mV), sense_offset bench
   :header-rows: 1

   * - corner
     - 0.95 V
     - 1.08 V
     - 1.32 V
   * - tt, -20 C
     - 0.0 / -7.9
     - 0.0 / -9.6
     - -1.8 / -13.2
   * - tt, 85 C
     - 0.0 / -6.1
     - -1.8 / -7.9
     - -3.5 / -9.7
   * - ss, -20 C
     - 0.0 / -6.1
     - 0.0 / -7.9
     - -0.9 / -12.3
   * - ss, 85 C
     - 0.0 / -6.1
     - 0.0 / -7.9
     - -1.8 / -9.7
   * - ff, -20 C
     - 0.0 / -7.9
     - -0.9 / -10.5
     - -3.5 / -13.2
   * - ff, 85 C
     - -1.8 / -6.1
     - -2.7 / -7.0
     - -10.5 / -2.6
   * - sf, -20 C
     - 0.0 / -7.9
     - 0.0 / -9.7
     - -1.8 / -13.2
   * - sf, 85 C
     - -0.9 / -5.2
     - -1.8 / -6.1
     - -7.0 / -6.1
   * - fs, -20 C
     - 0.0 / -7.9
     - 0.0 / -9.6
     - -0.9 / -14.1
   * - fs, 85 C
     - 0.0 / -6.1
     - -0.9 / -8.7
     - -2.7 / -10.5

The reset of XL and XR and the larger latch NMOS moved the figures that
CI judges as below, worst over the corners where CI runs each, from the
clean-clone CI run of commit ce901aa to that of commit 68bf5e4 (extracted
array and bitcells, schematic amplifier).

.. list-table::
   :header-rows: 1

   * - figure
     - ce901aa
     - 68bf5e4
     - where
   * - read access time
     - 2.47 ns
     - 2.54 ns (2.50 ns at -20 C)
     - access, ss, 1.08 V, 85 C; now after a wake-up
   * - kickback
     - 33.7 mV
     - 37.1 mV
     - senseamp, ff then, sf and ss now
   * - SAE to Q at a 100 mV split
     - 0.673 ns
     - 0.739 ns
     - senseamp, ss, -20 C, 0.95 V
   * - smallest split at SAE
     - 715 mV
     - 742 mV
     - checkerboard, sf, 1.08 V

Split budget
~~~~~~~~~~~~

The three 400 mV split rows (``bitline_split``, ``access_split_slow`` and
``access_split_fast_cold``) must cover the largest threshold that a read
can meet. That budget is the samples' mean offset (absolute), 6 offset
sigma, the kickback, and the largest nominal offset plus history, each at
its worst over the runs above.

.. list-table::
   :header-rows: 1

   * - term
     - value
     - from
   * - samples' mean offset
     - 3.5 mV
     - ff, -20 C, 1.32 V, 200 samples
   * - 6 offset sigma
     - 137.2 mV
     - 6 x 22.9 mV, ff, -20 C, 1.32 V, 200 samples
   * - kickback
     - 38.9 mV
     - ss, 1.08 V, -20 C, commit c612a90
   * - nominal offset plus history
     - 16.7 mV
     - ff, -20 C, 1.32 V
   * - total
     - 196.3 mV
     - against 400 mV

The sigma was run at tt and at the crossing with the largest nominal offset
plus history, and the larger of the two stands for every corner. The
nominal offset and history were run at all 30 crossings, the kickback at
the five corners and at -20 C, 0.95 V. The kickback term is the largest
of any run on commit c612a90 (1.2 um latch NMOS, 34.3 to 38.9 mV, and
38.1 to 38.6 mV at -20 C, 0.95 V at every corner) and commit 5478e1b
(33.7 to 37.4 mV, and 36.8 mV at ss, -20 C, 0.95 V). A crossing's
kickback could exceed it by a few millivolts, which the 203.7 mV left
under 400 mV covers many times over. The 400 mV rows therefore hold the
budget at every corner and crossing, and the whole-macro benches' smallest
split at SAE is 715 mV (checkerboard, sf, 1.08 V, CI run of commit
ce901aa).

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - quantity
     - limit
     - value
     - condition and run
     - from
   * - active, alternating read and write on every bit
     - 120 uA
     - 80.1 uA
     - tt, 1.2 V, 27 C, 50 MHz; VDD and VDDSEQ together
     - extracted
   * - sleep, array, header, clamps and switches
     - 3 uA (stretch 1.5 uA)
     - 0.674 uA
     - ff, 1.32 V, 85 C, clock stopped
     - extracted
   * - sleep with every input pin high, VDD and pins together
     - 3 uA
     - 0.678 uA
     - ff, 1.32 V, 85 C; VDDP stays at 0.030 V
     - extracted
   * - sequencer leakage, from its library
     -
     - 39.4 nW
     - the kit's standard cells at the flow's corner
     - routed sequencer

Cell margins
------------

The read SNM is taken from the butterfly curves of the cell with its word
line and both bit lines at VDD. The hold SNM is that of an unselected
cell in a column whose VDDC is collapsed for a write, and I_W is the
N-curve's write current at that collapse level. Each row holds the margin
over the 25 mV floor at a mean of at least 0 and a sigma over mean of at
most 0.25 in 200 mismatch samples, which is mean minus 4 sigma of at
least 25 mV (I_W at least 0). The table gives the worst corner of each row
at 0.95 V (extracted cell, CI run).

.. list-table::
   :header-rows: 1

   * - margin
     - mean over the floor
     - sigma
     - sigma over mean (limit 0.25)
     - worst corner
   * - read SNM
     - 138.9 mV
     - 11.1 mV
     - 0.080
     - fs, 85 C
   * - hold SNM at the collapse level
     - 220.6 mV
     - 9.5 mV
     - 0.043
     - fs, 85 C
   * - I_W at the collapse level
     - 22.1 uA
     - 2.1 uA
     - 0.097
     - ss, -20 C

.. image:: butterfly.png

.. image:: ncurve.png

The butterfly curves (read) and the N-curve (write at the collapse level)
above are the nominal extracted cell at 0.95 V at the worst corner of each
row: the butterfly at fs, 85 C (read SNM 173.7 mV) and the N-curve at ss,
-20 C (I_W 23.9 uA), both from ``signoff sim`` with no samples.

Collapse in the macro
~~~~~~~~~~~~~~~~~~~~~

The checkerboard saves every column's VDDC and reports the lowest level of
each write. The table gives the deepest and the shallowest of its 32 writes
beside the level that the hold and N-curve benches solve for an unloaded
switch. The macro's collapse stays 7 to 26 mV above that level, so the
hold rows are judged at a slightly deeper collapse than the macro reaches.
Macro figures are from the CI run named in the README (extracted array),
bench levels from ``signoff sim signoff/arbos.toml hold --corner
tt,ss,ff,sf,fs --at vdd=1.08,1.32 --samples 0`` on commit ce901aa
(extracted cell and switch).

.. list-table::
   :header-rows: 1

   * - corner
     - VDD (V)
     - deepest write (V)
     - shallowest write (V)
     - hold and N-curve level (V)
   * - tt
     - 1.08
     - 0.784
     - 0.790
     - 0.774
   * - tt
     - 1.32
     - 0.914
     - 0.921
     - 0.900
   * - ss
     - 1.08
     - 0.823
     - 0.828
     - 0.816
   * - ss
     - 1.32
     - 0.951
     - 0.959
     - 0.942
   * - ff
     - 1.08
     - 0.733
     - 0.738
     - 0.718
   * - ff
     - 1.32
     - 0.863
     - 0.868
     - 0.842
   * - sf
     - 1.08
     - 0.779
     - 0.786
     - 0.771
   * - sf
     - 1.32
     - 0.907
     - 0.913
     - 0.895
   * - fs
     - 1.08
     - 0.780
     - 0.786
     - 0.769
   * - fs
     - 1.32
     - 0.913
     - 0.920
     - 0.896

Collapse at the weak cell's flip
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The collapse bench also prints VDDC of the weak column at the moment the
weak cell's nodes cross (``v_col_flip_v``), the level of an unloaded switch
held in its write state at the same moment (``iw_level_v``) and their
difference (``flip_gap_mv``). The unloaded level is the one that the nwrite
bench solves, so at 0.95 V it is the level at which the I_W rows are
judged. No row judges these figures.

The weak cell flips 0.41 to 0.82 ns after its word line rises at 0.95 V
(0.20 to 0.28 ns at 1.32 V), while VDDC is still falling. It therefore
flips with VDDC 115 to 210 mV above the I_W level at 0.95 V. The
checkerboard's lowest levels above do not show this, because VDDC keeps
falling after the flip. The gap costs little write current. With the cell
supply of copies of the nwrite run folders set to the flip level in place
of the switch's level (outside the project), nominal I_W moves by at most
0.06 uA at every 0.95 V point below except ff, 85 C, where it falls from
47.4 to 45.6 uA. At ss, -20 C, the worst corner of ``iw_mean``, it stays at
23.9 uA. The write itself is judged with the real pulse and switch by
``weak_cell_write``.

The figures are from ``signoff sim signoff/arbos.toml collapse --corner
tt,ss,ff,sf,fs --at vdd=0.95`` and ``--at vdd=1.32``, each corner at its
own temperature, and ``signoff sim signoff/arbos.toml collapse --corner tt
--at vdd=0.95 --at temp=-20,85``, on commit 629870f. The switches, the
array and the weak column's other 15 cells are extracted, and the periphery
is simulated from its schematics. The weak cell is the bench's schematic
copy of the bitcell with its thresholds shifted. At every point
``iw_level_v`` equals the nominal ``v_col_v`` of ``signoff sim
signoff/arbos.toml nwrite --corner tt,ss,ff,sf,fs --at vdd=0.95 --at
temp=-20,27,85 --samples 0`` (extracted cell and switch) to the printed
digits.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (C)
     - VDD (V)
     - VDDC at the flip (V)
     - unloaded switch level (V)
     - gap (mV)
   * - tt
     - 27
     - 0.95
     - 0.862
     - 0.704
     - 158.1
   * - tt
     - -20
     - 0.95
     - 0.856
     - 0.719
     - 137.5
   * - tt
     - 85
     - 0.95
     - 0.866
     - 0.684
     - 181.9
   * - ss
     - -20
     - 0.95
     - 0.861
     - 0.745
     - 116.1
   * - ff
     - 85
     - 0.95
     - 0.859
     - 0.649
     - 210.4
   * - sf
     - -20
     - 0.95
     - 0.817
     - 0.701
     - 115.2
   * - fs
     - 85
     - 0.95
     - 0.885
     - 0.698
     - 187.4
   * - tt
     - 27
     - 1.32
     - 1.218
     - 0.900
     - 317.5
   * - ss
     - -20
     - 1.32
     - 1.219
     - 0.942
     - 276.5
   * - ff
     - 85
     - 1.32
     - 1.212
     - 0.842
     - 370.0
   * - sf
     - -20
     - 1.32
     - 1.198
     - 0.895
     - 302.5
   * - fs
     - 85
     - 1.32
     - 1.233
     - 0.896
     - 336.2

Bit-fail model
--------------

The model (``model/arbos_model.py``, run as the ``model`` and
``model_margins`` benches) takes each margin of a cell as a normal variable:
each eye of the read butterfly, each eye of the hold butterfly at the
collapse level, and I_W of each write direction. Its mean is the nominal
block run at the corner. Its sigma is the root sum of squares of the
margin's sensitivity to each term of the kit's mismatch model times the
sigma of that term,

.. math::

   \sigma_M^2 = \sum_k \left(\frac{\partial M}{\partial p_k}\,
   \sigma_{p_k}\right)^2

The terms are those that the kit's statistical model draws for every
device, and the bench reads their coefficients from the kit's model files.
Threshold and mobility factor scale with the gate area, and width and
length have a fixed sigma.

.. list-table:: mismatch terms of the kit's low-voltage MOS
   :header-rows: 1

   * - term
     - NMOS
     - PMOS
     - sigma of one device
     - step of the cell runs
   * - threshold (``delvto``)
     - 3.9 mV um
     - 2.2 mV um
     - coefficient over :math:`\sqrt{WL}`
     - 10 mV
   * - mobility factor (``factuo``)
     - 0.5% um
     - 0.33% um
     - coefficient over :math:`\sqrt{WL}`
     - 2%
   * - width
     - 4 nm
     - 4 nm
     - coefficient
     - 10 nm
   * - length
     - 2 nm
     - 2 nm
     - coefficient
     - 5 nm

The sensitivities are central differences between copies of the cell in
the deck of the nominal cell, each with one term of one device raised or
lowered by its step. The hold and write margins also take the three
devices of the collapse switch, each varied switch setting the collapse
level of a cell of its own, because VDDC sets both margins and the
200-sample rows draw the switch's mismatch too. This linearisation is the
first step of the method of SRAM Read/Write Margin Enhancements Using
FinFETs, Section IV-A, which then searches iteratively for the most
probable failing point without assuming Gaussian statistics. The model
stops after the first step, so its tails are those of normal margins.

A cell fails a read when either eye of its butterfly closes, a write when
I_W of either direction is below zero, and a hold when either eye of the
hold butterfly at the collapse level closes. The cell's fail probability
is the union of the three, taken as independent, and so are the 256
cells. The read access time is the control path's CLK-to-SAE delay plus
the sense amplifier's SAE-to-Q delay, each fitted through block runs at
five supplies in the alpha-power form :math:`t = k V / (V - V_T)^\alpha`.

.. image:: bitfail.png

.. list-table:: log10 of the fail probability, model, tt, 27 C, extracted cell
   :header-rows: 1

   * - VDD
     - read, one cell
     - write, one cell
     - hold, one cell
     - any of 256 cells
   * - 0.85 V
     - -39.1
     - -15.9
     - -148.3
     - -13.5
   * - 0.95 V
     - -47.1
     - -26.5
     - -167.2
     - -24.1
   * - 1.08 V
     - -57.7
     - -45.8
     - -205.0
     - -43.4
   * - 1.20 V
     - -67.4
     - -67.2
     - -231.2
     - -64.6
   * - 1.32 V
     - -76.4
     - -89.9
     - -235.9
     - -74.0

The table comes from ``signoff sim signoff/arbos.toml model_margins
--corner tt --at vdd=0.85,0.95,1.08,1.2,1.32`` and the curve from the ``model``
bench at tt, both run on commit eff4d70, which give the
same figures.
The read figures carry a remaining error of the read sigma, about 5% eye
by eye and 8% on the smaller eye (Accuracy against the samples), which
would move the read-fail figure at 0.95 V from -47.1 to between -42.8 and
-40.5. The probabilities are far below anything that a test could
measure. They extrapolate a linear sensitivity to 8 sigma and beyond, so
they rank the failure modes and the supplies and are no yield figure.
Write is the first mode to fail at low supply at tt, and read at fs, 85 C
(-34.2 for read against -37.4 for write at 0.95 V, ``make model-corners``,
run on commit eff4d70).

The bench prints, for each supply, the mean and sigma of each eye and of
each write direction (``rsnm_upper_mean_mv_0v95``,
``rsnm_upper_sigma_mv_0v95`` and so on), from which each fail figure
follows as the normal tail of the eyes against zero. At tt, 0.95 V, 27 C
both read eyes are 210.9 mV with a sigma of 14.5 mV, a tail of 1e-47.4
each. The bench also prints the margin of the smaller eye over the 25 mV
floor (``rsnm_margin_mean_mv_0v95``, ``rsnm_margin_sigma_mv_0v95``, and
``iw_mean_ua_0v95`` for I_W, whose floor is zero), which is the figure
of the rsnm, hold and nwrite rows. Its mean is lower and its sigma smaller
than those of either eye, because the two eyes are negatively correlated,
so it is a comparison with the rows and not the source of the tail.

Accuracy against the samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's margins against the 200-sample rows at 0.95 V are below. Both
means are the smaller eye (or I_W direction) over the floor, 25 mV for
the SNM and zero for I_W, and both sigmas are that of the smaller eye.
The samples' figures come from the CI run. Four of its points were
obtained again on commit eff4d70, with the same figures:
the read SNM at tt, -20 and 85 C (``signoff sim signoff/arbos.toml rsnm
--samples 200 --corner tt --at vdd=0.95 --at temp=-20,85``), I_W at tt,
-20 C (``nwrite`` likewise at ``--at temp=-20``) and the hold SNM at fs,
85 C (``hold`` likewise at ``--corner fs --at temp=85``). The model's
figures come from ``make model-corners`` (the cell runs alone at each
corner and temperature, run on commit eff4d70). The
means agree within about 1 mV and 0.5 uA. The hold SNM sigma is within
5% at every point, the largest gaps being 4.7% at tt and ff, 85 C. The
read SNM sigma of the smaller eye is 7 to 9% below the samples, and the
I_W sigma of the smaller direction is 11 to 13% above them.

.. list-table:: margin of the smaller eye over the floor, mean and sigma, samples and model, 0.95 V
   :header-rows: 1

   * - corner
     - read SNM, samples
     - read SNM, model
     - hold SNM, samples
     - hold SNM, model
     - I_W, samples
     - I_W, model
   * - tt, -20 C
     - 183.4, 11.6 mV
     - 183.7, 10.7 mV
     - 273.4, 8.3 mV
     - 273.4, 8.2 mV
     - 32.3, 2.63 uA
     - 32.6, 2.96 uA
   * - tt, 85 C
     - 163.8, 11.3 mV
     - 164.0, 10.4 mV
     - 243.9, 7.8 mV
     - 243.9, 8.2 mV
     - 33.5, 2.31 uA
     - 33.7, 2.57 uA
   * - ss, -20 C
     - 188.0, 11.6 mV
     - 188.6, 10.8 mV
     - 281.8, 9.3 mV
     - 281.5, 9.5 mV
     - 22.1, 2.14 uA
     - 22.4, 2.41 uA
   * - ss, 85 C
     - 176.2, 11.3 mV
     - 176.6, 10.5 mV
     - 255.7, 8.8 mV
     - 255.6, 9.0 mV
     - 23.4, 1.89 uA
     - 23.6, 2.09 uA
   * - ff, -20 C
     - 175.3, 11.7 mV
     - 175.4, 10.7 mV
     - 262.1, 6.6 mV
     - 262.6, 6.8 mV
     - 45.5, 3.14 uA
     - 45.9, 3.52 uA
   * - ff, 85 C
     - 150.8, 11.2 mV
     - 151.0, 10.3 mV
     - 226.3, 6.6 mV
     - 226.8, 6.9 mV
     - 45.6, 2.67 uA
     - 45.8, 3.02 uA
   * - sf, -20 C
     - 206.8, 11.8 mV
     - 207.1, 10.8 mV
     - 275.2, 6.3 mV
     - 276.1, 6.4 mV
     - 26.8, 2.37 uA
     - 27.1, 2.66 uA
   * - sf, 85 C
     - 188.6, 11.4 mV
     - 189.0, 10.5 mV
     - 246.4, 6.0 mV
     - 247.0, 6.2 mV
     - 28.0, 2.08 uA
     - 28.3, 2.32 uA
   * - fs, -20 C
     - 160.3, 11.4 mV
     - 160.6, 10.5 mV
     - 246.1, 9.9 mV
     - 245.3, 9.8 mV
     - 38.4, 2.88 uA
     - 38.8, 3.22 uA
   * - fs, 85 C
     - 138.9, 11.1 mV
     - 139.0, 10.2 mV
     - 220.6, 9.5 mV
     - 220.0, 9.6 mV
     - 39.1, 2.49 uA
     - 39.4, 2.79 uA

The fail figures use each eye, not the smaller one, and eye by eye the
model agrees with the samples more closely. The table below takes each
eye of the same samples from their curves (``python3 bench/bitfail.py
samples BENCH FOLDER`` on the sample runs named above). The read SNM and
I_W sigmas of the model lie between those of the samples' two eyes or
directions, and the hold SNM sigma is 1 to 6% above them. The model puts
the correlation of the two read eyes at -0.45, against -0.43 and -0.49 in
the samples.

.. list-table:: sigma of each eye, samples and model, 0.95 V
   :header-rows: 1

   * - margin
     - corner
     - samples, two eyes
     - model, each eye
   * - read SNM
     - tt, -20 C
     - 14.2, 15.2 mV
     - 14.6 mV
   * - read SNM
     - tt, 85 C
     - 13.8, 15.1 mV
     - 14.4 mV
   * - hold SNM
     - fs, 85 C
     - 11.5, 11.1 mV
     - 11.7 mV
   * - I_W
     - tt, -20 C
     - 3.57, 3.38 uA
     - 3.45 uA

The difference on the smaller eye is therefore in the shape of the joint
distribution, which a linear model cannot follow. A normal pair with the
samples' own eye means, sigmas and correlation gives the smaller read eye
a sigma of 10.8 mV at tt, -20 C and 10.5 mV at 85 C, against 11.65 and
11.32 mV measured and 10.7 and 10.4 mV from the model. Two hundred
samples estimate a sigma to about 5%, and the two eyes of the same
samples differ by 7 to 9%, so the remaining error of the eye sigmas is
of that order. Its effect on the tail is large. At tt, 0.95 V, 27 C a
read-eye sigma 5% larger moves the read-fail figure from -47.1 to -42.8,
8% larger (the gap on the smaller eye) to -40.5, and 10% larger to -39.1.
For I_W the model is pessimistic on the smaller direction and lies
between the samples' two directions, so the write figures are not
optimistic.

The project row ``model_read_fail`` holds the read-fail figure at 0.95 V,
tt, 27 C to at most 1e-40. It is no yield need: it guards the cell's
ratio. The drawn cell meets it at 1e-47.1, about 9% of read sigma inside
the limit, while a cell with its pull-down and pass-gate widths exchanged
reaches 1e-24.2 and fails it (``signoff sim signoff/arbos.toml
model_margins --corner tt`` on a copy with the planted fault, run on the
working tree of this change). The row is judged on the ``model_margins``
bench, the cell runs alone at 0.95 V.

The model's access time at tt, 1.2 V, 27 C is 1.521 ns against
1.525 ns for the extracted macro's own read in the same bench, an error
of 0.24% against the row's 15% (row ``model_access``, ``model`` bench at
tt, run on commit eff4d70).

Wake-up
-------

.. image:: wake.png

The wake-up above is the wake bench at tt on the extracted array, run
outside CI on commit e586da1, the first to save the header controls (``signoff sim
signoff/arbos.toml wake --corner tt``). It starts from a long sleep with
VDDP at 0 V. After SLEEP falls, the sequencer turns the header segments on
at four successive clock edges (HDR_N0 to HDR_N3), VDDP rises mostly on the
first segment, and READY rises 99.89 ns after the release. The bench then
reads every word, enters sleep again, sleeps with the clock stopped, and
wakes and reads every word a second time.

Area
----

.. list-table::
   :header-rows: 1

   * - part
     - size
     - from
   * - bitcell
     - 3.96 um by 1.70 um (6.73 um2)
     - drawn
   * - array with its 16 collapse switches and ties
     - 63.4 um by 29.9 um; 1,935.1 um2 as signoff measures it
     - drawn, ``arbos_array.area_um2``
   * - periphery (decoder, column periphery, control, flops, header)
     - about 5,000 um2
     - estimate: 1,240 transistors at about 4 um2 each, not drawn
   * - sequencer
     - 561 um2 of standard cells (Yosys); the flow places them in a 96 um square trial block at 15% use
     - routed by the kit's flow

.. image:: arbos_array.png

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project, which
must then fail the named check.

.. list-table::
   :header-rows: 1

   * - fault
     - part
     - caught by
   * - pull-down and pass-gate widths exchanged (``cell_widths``)
     - bitcell, schematic and layout script
     - not by ``rsnm_spread``, which the exchanged cell still meets (design
       notes); ``model_read_fail`` catches it (``cell_widths_model``)
   * - MPC gate tied to WA instead of WA_N (``collapse_gate``)
     - collapse switch, schematic and layout script
     - ``sleep_current``
   * - substrate tie row dropped (``tie_row``)
     - layout script
     - the project's LU.b check of the drawn array
   * - substrate tie contacts of the bitcell left out (``tie_contacts``)
     - layout script
     - the project's LU.b check of the drawn array
   * - every header segment released on the first edge (``seq_all_segments``)
     - sequencer RTL
     - ``seq_sim``

Verification
------------

Every row of the specification is judged by ``signoff run
signoff/arbos.toml`` at the five corners with both temperature ends where
a row asks for them, and the drawn array by ``signoff run
signoff/arbos_array.toml`` (DRC, LVS, extraction and the extracted
array's own row). The whole macro, with every analog block as transistors
and the synthesised sequencer as the kit's standard cells, writes and reads
the checkerboard at every corner. The sequencer passes its self-checking
Icarus bench and a reset test, and the kit's OpenROAD flow routes it with
no violation and no negative slack at the slow and fast corners.

ARBOS has no feedback amplifier and no self-biased block: the sense
amplifier is a clocked StrongARM latch, and every bias is a supply or a
logic level. No stability or start-up row applies, so none is judged.

Runs outside CI are recorded with their commands: the corner crossings of
the specification's ranges and the supply sweeps (Corner crossings and
supply sweeps), the wake-up through a supply grid (``make droop``) and the
simulation settings (Simulation cost). Open items are listed in
``signoff/pending``.
