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
commit db68620 as well. The model's figures come from the ``model``
bench at tt (``signoff sim signoff/arbos.toml model --corner tt``) on
commit 6b8b461. The plots are drawn by ``doc/plots.py`` from the runs that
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
     - asynchronous reset of the sequencer to the asleep state
   * - READY
     - output
     - VDD
     - 1 when accesses are accepted

The input pins drive transistor gates only, so the host may hold any level
on them in sleep. CLK must run for four cycles after SLEEP rises and may
then stop.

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
     - worst at ss, -20 C, 0.95 V; rows ``input_setup``, every corner at
       0.95 and 1.32 V
     - schematic
   * - hold of A, D, EN, WE after CLK
     - 0.3 ns (needed 0.159 ns)
     - worst at ss, -20 C, 0.95 V; row ``input_hold``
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
each data edge against CLK (``inreg_timing``). Every whole-macro bench
changes its inputs exactly 0.3 ns after the edge.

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

Bit-fail model
--------------

The model (``model/arbos_model.py``, run as the ``model`` bench) takes
each margin of a cell as a normal variable. Its mean is the nominal block
run at the corner, and its sigma is the root sum of squares of each
device's threshold sensitivity times that device's threshold sigma,

.. math::

   \sigma_M^2 = \sum_i \left(\frac{\partial M}{\partial V_{T,i}}\,
   \frac{A_{VT}}{\sqrt{W_i L_i}}\right)^2

with the kit's mismatch coefficient :math:`A_{VT}` (3.9 mV um for NMOS,
2.2 mV um for PMOS), which is the sensitivity method of SRAM Read/Write
Margin Enhancements Using FinFETs, Section IV-A. A cell fails a read when
either eye of its butterfly closes, a write when I_W of either direction
is below zero, and a hold when either eye of the hold butterfly at the
collapse level closes. The three are taken as independent, and so are the
256 cells. The read access time is the control path's CLK-to-SAE delay
plus the sense amplifier's SAE-to-Q delay, each fitted through block runs
at five supplies in the alpha-power form :math:`t = k V / (V - V_T)^\alpha`.

.. image:: bitfail.png

.. list-table:: log10 of the fail probability, model, tt, 27 C
   :header-rows: 1

   * - VDD
     - read, one cell
     - write, one cell
     - hold, one cell
     - any of 256 cells
   * - 0.85 V
     - -40.8
     - -16.9
     - -176.7
     - -14.5
   * - 0.95 V
     - -49.7
     - -29.2
     - -198.9
     - -26.8
   * - 1.08 V
     - -62.1
     - -54.5
     - -247.2
     - -52.1
   * - 1.20 V
     - -74.5
     - -88.2
     - -281.4
     - -72.1
   * - 1.32 V
     - -87.5
     - -136.5
     - -277.9
     - -85.0

The probabilities are far below anything that a test could measure. They
extrapolate a linear sensitivity to 9 sigma and beyond, and the mismatch
of mobility, width and length is left out, so they rank the failure modes
and the supplies and are no yield figure. Write is the first mode to fail
at low supply at tt, and read at fs, 85 C (-36.5 for read against -42.6
for write at 0.95 V, ``make model-corners``).

The project row ``model_read_fail`` holds the read-fail figure at 0.95 V,
tt, 27 C to at most 1e-40. It is no yield need: it guards the cell's ratio,
which the drawn cell meets at 1e-49.7, while a cell with its pull-down and
pass-gate widths exchanged reaches 1e-25.3 (model bench on a copy with the
planted fault) and fails it.

The model's means and sigmas against the 200-sample rows at 0.95 V are
below (model: ``make model-corners``, the cell runs alone at each corner
and temperature; samples: the CI run). The means agree within about 1 mV and
0.5 uA. The model is optimistic for the read and hold SNM, whose sigmas it
puts 8 to 15% below the samples'. The kit also varies mobility, width and
length, which the model leaves out, and this is the likely cause. For I_W
it is 5 to 9% pessimistic. The bench reads I_W at a point of its sweep,
which can step between the threshold-shifted copies and add to their
sensitivities.

.. list-table:: mean over the floor and sigma, samples and model, 0.95 V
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
     - 183.9, 10.4 mV
     - 273.4, 8.3 mV
     - 273.5, 7.2 mV
     - 32.3, 2.63 uA
     - 32.7, 2.84 uA
   * - tt, 85 C
     - 163.8, 11.3 mV
     - 164.2, 10.1 mV
     - 243.9, 7.8 mV
     - 244.0, 7.0 mV
     - 33.5, 2.31 uA
     - 33.8, 2.42 uA
   * - ss, -20 C
     - 188.0, 11.6 mV
     - 188.7, 10.7 mV
     - 281.8, 9.3 mV
     - 281.6, 8.4 mV
     - 22.1, 2.14 uA
     - 22.5, 2.33 uA
   * - ss, 85 C
     - 176.2, 11.3 mV
     - 176.8, 10.3 mV
     - 255.7, 8.8 mV
     - 255.7, 7.8 mV
     - 23.4, 1.89 uA
     - 23.7, 2.00 uA
   * - ff, -20 C
     - 175.3, 11.7 mV
     - 175.7, 10.2 mV
     - 262.1, 6.6 mV
     - 262.8, 5.7 mV
     - 45.5, 3.14 uA
     - 46.0, 3.35 uA
   * - ff, 85 C
     - 150.8, 11.2 mV
     - 151.3, 9.8 mV
     - 226.3, 6.6 mV
     - 227.1, 5.8 mV
     - 45.6, 2.67 uA
     - 46.0, 2.83 uA
   * - sf, -20 C
     - 206.8, 11.8 mV
     - 207.3, 10.6 mV
     - 275.2, 6.3 mV
     - 276.2, 5.4 mV
     - 26.8, 2.37 uA
     - 27.2, 2.57 uA
   * - sf, 85 C
     - 188.6, 11.4 mV
     - 189.2, 10.2 mV
     - 246.4, 6.0 mV
     - 247.2, 5.1 mV
     - 28.0, 2.08 uA
     - 28.4, 2.20 uA
   * - fs, -20 C
     - 160.3, 11.4 mV
     - 160.8, 10.2 mV
     - 246.1, 9.9 mV
     - 245.3, 8.8 mV
     - 38.4, 2.88 uA
     - 38.9, 3.08 uA
   * - fs, 85 C
     - 138.9, 11.1 mV
     - 139.3, 9.8 mV
     - 220.6, 9.6 mV
     - 220.1, 8.5 mV
     - 39.1, 2.49 uA
     - 39.5, 2.63 uA

The model's access time at tt, 1.2 V, 27 C is 1.521 ns against
1.525 ns for the extracted macro's own read in the same bench, an error
of 0.25% against the row's 15% (row ``model_access``).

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
