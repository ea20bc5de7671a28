Design notes
============

Each entry is a failure met while designing ARBOS, with its cause and the fix
that was made.

Cells metastable in the whole-macro operating point
---------------------------------------------------

The first whole-macro run found all 256 cells at Q = QB = 0.49 V in its DC
operating point, drawing 0.7 mA from VDD at tt. A symmetric latch has an
equilibrium at its midpoint, and the Newton solve from zero lands there.
Every whole-macro deck now sets both nodes of every cell with ``.ic``, and
the periphery supply VDDP starts at 0 V as after a long sleep.

Whole-macro transient far over its time budget
----------------------------------------------

A probe of 10 cycles at tt with a 10 ps step limit did not finish in
11 minutes of CPU time, so a 72-cycle checkerboard would have taken hours.
ngspice limits the internal step to the print step when no step limit is
given, and the default sparse solver spends most of each iteration in the
factorisation. The same 10 cycles (probe decks outside the project, tt, one thread)
took 372 s with the default solver and a 100 ps limit, 207 s with KLU, and
145 s with KLU and a 1 ns limit, of which 20 s is the operating point. The
whole-macro decks use KLU, a 1 ns step limit where they check function and
current, and 100 ps on the access bench, which times edges. The tolerance
had to be tightened again later (next note), and the 1 ns limit became
200 ps (see the note on the step limit below).

Timestep too small in the whole-macro runs
------------------------------------------

With ``reltol=1e-3`` the whole-macro runs stopped with "timestep too small"
at fixed points: at tt, 1.08 V, the checkerboard at 511.7 ns and the access
bench (-20 C) at 171.5 ns, both while SAE fired on a read; the wake bench
at 33.4 ns, while VDDP came up after edge 1; the active bench at 351 ns, on
a read. The node named is always the first internal node of the deck (the
reset buffer), so it does not point at the cause. The stop came at the same
time under trapezoidal and gear integration, with KLU and with the default
solver, and with a node shunt, a larger ``vntol``, ``abstol`` or ``gmin``.
Gear integration with ``reltol=1e-4`` ran each of these benches to its end
(checkerboard at tt, 1.08 V: 0 errors in 512 bits), so every whole-macro
deck uses it. It costs about three times the time points of the looser
setting (see the simulation cost).

Two later tries to loosen it failed as well. With ``reltol=1e-3`` and
``itl4=100``, the access bench at tt, 1.08 V, -20 C stopped at 171.8 ns
after 1,414 Newton iterations on its last time point, so the stop is a
Newton solve that does not converge, not a step that is merely cut short.
With ``reltol=3e-4``, the access bench ran to its end (0 errors, access
time 1.889 ns against 1.864 ns at ``1e-4``, and a quarter fewer Newton
iterations), but the checkerboard and wake benches at tt and ss, 1.08 V,
stopped at 36.0 and 43.8 ns, during the first wake-up (``signoff sim signoff/arbos.toml checkerboard wake --corner tt,ss
--at vdd=1.08``). Every whole-macro deck therefore stayed at ``1e-4``.

A fourth try added a node shunt, ``reltol=1e-3 cshunt=1e-17``, which had
run the access bench at tt, 1.08 V, -20 C and the checkerboard at sf,
1.08 V to their ends. Over the checkerboard rows (``signoff sim
signoff/arbos.toml checkerboard access wake active sleep``, schematic) it
stopped again: the checkerboard at tt, 1.08 V at 551.8 ns, at ss, 1.08 V at
1.39 us, and the 0.85 V, 10 MHz checkerboard at 3.15 us. A probe of the
first stop (every node saved from 546 ns) shows the even columns' sense
amplifier output latches flipping at that point, QB rising from 0 to 0.47 V
in one step, with 1,313 Newton iterations on the last time point. The SR
latch regenerates within a few picoseconds, and at ``1e-3`` the last
accepted point is too loosely converged for any shorter step to follow it.
At ``reltol=3e-4`` with the same shunt, the runs that had stopped, and the
wake bench at tt and ss, which had stopped at ``3e-4`` without the shunt,
ran to their ends with every figure met and 26 to 30% fewer time points
than at ``1e-4``. The checkerboard, wake, active and sleep decks now use
that setting. The access bench stays at ``1e-4``, because its access time
moved by 2.9% at ``1e-3`` (see the simulation cost).

Late sense enable and slow read path
------------------------------------

The first access run (tt, 1.08 V, 85 C) read correctly, but SAE fired
1.3 ns after the word line, when the bit line had fallen by 1.06 V, and the
access time was 3.3 ns, far above the 2.5 ns target for ss. The clock buffer
took 0.34 ns to CK, the address settle delay 0.54 ns more, and the sense
trigger chain of six long-channel stages 1.1 ns. The clock buffer was made
twice as strong, the settle delay cut to two stages, the WLEN gates widened
and the sense trigger cut to two stages. The same run then gave 1.84 ns.

Precharge on before the write word line was off
-----------------------------------------------

After that change, the access run showed PRE_N falling through 90% of VDD
40 to 60 ps before the word line of a write fell through 10%. Read word lines
end early through the SAE latch, but a write word line falls only from the
falling clock edge, through the decoder, while PRE_N followed WLEN by four
minimum inverters. The four stages now have 0.35 um channels.

SAE pulse while VDDP returned
-----------------------------

In the first access run SAE rose 7 ns after wake-up edge 1, as VDDP came
back. The SAE latch powers up in either state and was cleared only by the
low clock phase. PRE_HOLD, which is high throughout wake-up, now clears it
as well.

Word line too close behind precharge release
--------------------------------------------

With the shorter settle delay, the checkerboard at tt (1.2 and 1.32 V) had
only 75 to 78 ps between PRE_N rising through 90% of VDD and the first WL
rising through 10%, against the 100 ps that every corner needs. The two
settle-delay stages now have 0.4 um channels.

Sense-amplifier offset above the plan's estimate
------------------------------------------------

The plan expected the offset sigma to fall well below the 40 mV of a
minimum input pair once the pair was enlarged. With the input pair at
1.5 um by 0.4 um, 20 mismatch samples at tt (``signoff sim signoff/arbos.toml
senseamp --corner tt --samples 20``, schematic) give 51.7 mV. From the kit's
mismatch coefficient the pair alone has about 5 mV of threshold sigma, so
most of the offset is expected to come from the smaller cross-coupled latch
devices (0.6 um by 0.2 um NMOS, 0.4 um by 0.2 um PMOS); no run has
separated the contributions. The read path
lets the bit-line split grow to about 0.9 V before SAE fires, so the split
rows (400 mV, that is 6 times the 60 mV offset row plus the 40 mV kickback
row) hold with margin. Larger latch devices would cut the offset and slow
SAE to Q; that trade is left to the sizing pass that follows the layout.

Step limit: timestep too small during wake-up at sf
---------------------------------------------------

The first CI run (``signoff run signoff/arbos.toml`` on a clean clone) lost
three whole-macro runs at ``reltol=1e-4``: the checkerboard at sf, 1.08 V
(36.6 ns), the wake bench at sf, and the 0.85 V, 10 MHz checkerboard at tt.
All three stopped during the first wake-up. In a probe of the same kind of
stop (wake bench at tt, 1.08 V, ``reltol=3e-4``, 36.0 ns, every node saved)
VDDP stood at 0.63 V and the precharge devices were charging the 32 bit
lines from it; ngspice had been taking steps of about 0.5 ns on that slow
ramp, and the Newton solve of the next step did not converge at any step
size. With a 200 ps limit the same three runs pass that point; the
checkerboard, wake and sleep decks now take 200 ps, as the active bench
already did. In the second CI run every whole-macro run ended, with all
rows met, at the cost of 12 to 15% more time points on the checkerboard.

A 1 ns limit still fails with the node shunt. A probe of the checkerboard
at sf, 1.08 V, -20 C (``reltol=1e-3 cshunt=1e-17``, every node saved from
30 ns) stopped at 36.3 ns. ngspice had grown its step to 0.6 to 0.8 ns on
the smooth VDDP ramp. In the last two accepted steps VDDP went from 0.65
to 0.73 V while a node of the sense-trigger chain and all 32 bit lines
moved by 0.1 to 0.25 V in each step, as the periphery's first stages
resolved from their unpowered state. From that point no step converged. The limit is therefore kept at
200 ps, which crosses the ramp in steps short enough for each stage's
resolution to be followed.

Input pins powering the collapsed periphery
-------------------------------------------

With every input pin held high in sleep (``signoff sim signoff/arbos.toml
sleep_high --corner ff``, schematic), the flop of commit c432e8f let VDDP
rise from 0 V to 1.136 V within the 224 ns run, and the pins supplied
1.535 uA, still falling as VDDP charged (1.25 uA at the end). Each of A, D
and WE reached the drain of the master pass gate's PMOS, whose body is
VDDP, so its junction to the well was forward-biased while VDDP was
collapsed, and its channel was on while CK sat near 0 V. The master is now a
clocked inverter with the pin on the gates of its outer devices, and the
slave a clocked inverter too, which keeps Q at the polarity of D with the
same number of stages. The same run then gives VDDP 0.032 V and 6.5 nA
from all 25 pins together. CLK and EN reached gates only already.

The sum of VDD and pin currents was 2.08 uA with the old flop, under the
3 uA of the sleep current limit, because the periphery that the pins power
leaks little at 1.1 V. The current row therefore does not catch this fault,
and the VDDP level is held by its own row (0.2 V at ff, against 1.136 V
with the old flop).

Hold time of the clocked-inverter flop
--------------------------------------

The master stays open to a falling data bit until CK rises, two buffer
stages after CLK, and to a rising bit until CKB falls, one stage after CLK.
The hold is therefore set by a falling data bit, 0.243 ns at ss, -20 C,
0.95 V for D and WE (``signoff sim signoff/arbos.toml inreg_timing
--corner ss,ff --at vdd=0.95,1.32 --at temp=-20,85 -j 2``, schematic), and
about half that at 1.32 V. EN passes through its AND with READY first, so
its hold is 0.081 ns and its setup 0.257 ns, while A, D and WE need under
0.06 ns of setup. The stated setup and hold are both 0.3 ns, and the
whole-macro benches now change their inputs exactly 0.3 ns after the edge
(0.25 ns before, counted to the middle of the source's ramp).

The same search on the pass-gate flop of commit c432e8f (``signoff sim
signoff/arbos.toml inreg_timing --corner ss --at vdd=0.95 --at temp=-20``,
schematic) gives a hold of 0.266 ns, a setup of 0.168 ns (EN) and a clock
to Q of 0.679 ns, against 0.243, 0.257 and 0.791 ns for the clocked
inverters. The new flop is 0.11 ns slower from CLK to Q at that corner,
partly because its clocked devices add about 9 um of gate to each of CK and
CKB across the 22 flops. The address settle delay in ``arbos_ctrl`` was
set for the old flop, and was checked again only by the access run at ss,
-20 C, 0.95 V.

Search bench on the whole periphery was too slow
------------------------------------------------

The first setup and hold deck held the sequencer, the decoder, 16 write
drivers and all 22 flops, about 1,100 devices, and one 34.5 ns transient
took 55 s at ss, 0.95 V with a 50 ps step limit. A search takes 13 of them
at each corner. The flops under test and ``arbos_ctrl`` are now simulated
whole, and the other loads are MOS gates of the same sizes: the clock
devices of the 18 other flops (read from the flop's netlist, so they follow
it), the clock inverters of the sequencer's 8 flops on CLK, and the
predecoder and write-driver inputs on the flops' outputs. One transient
then takes 7.8 s, and a whole search about 1.5 minutes.

ngspice outside signoff finds no PSP model
-------------------------------------------

A search deck run by hand with ``ngspice -b`` stopped with "Unable to find
definition of model ... sg13g2_lv_nmos_psp". signoff loads the kit's OSDI
models through a ``.spiceinit`` in its own run folder, found through
``SPICE_USERINIT_DIR``, which the command bench inherits. The search
therefore runs its transients from inside the signoff command, and a deck
run by hand needs ``SPICE_USERINIT_DIR`` set to that folder.

Access runs stop after the input time moved
-------------------------------------------

With the inputs moved to 0.3 ns after the edge, the access bench stopped
with "timestep too small" at ss, 1.08 V, 85 C (292.35 ns) and at ss, 0.95 V,
-20 C, 50 ns period (728.5 ns), both a few nanoseconds after edge 14, in the
read of word 15 (``signoff sim signoff/arbos.toml access --corner ss --at
vdd=1.08 --at temp=85``, schematic). The circuit of commit c432e8f stops at
the same point under the new decks (292.30 ns), while the decks of that
commit run to the end on it (t_access 2.502 ns, 0 errors). The stop
therefore follows the input timing of the deck, not the new flop or the
output clear, and is the non-converging Newton solve already seen at
``reltol=1e-3``. The access bench runs at ``reltol=1e-4`` for its timing in
any case, and the 0.95 V, 50 ns deck at that setting runs to the end in
704 s with 0 errors in 96 bits and an access time of 3.770 ns.

Drawn array: DRC and LVS on the way to a clean core
---------------------------------------------------

The first layouts of ``layout/arbos_layout.py`` failed DRC and LVS in
several small ways, each fixed in the script (``signoff run
signoff/arbos_array.toml``, extracted layout):

- Merging every layer's shapes also dropped the text labels, so LVS found
  no ports. Only the drawn layers are merged now.
- The n-well tie's Activ was 0.30 by 0.30 um, under the Act.d minimum area.
  It is 0.30 by 0.42 um.
- The Metal1 landings of the bitcell's gate contacts came 0.165 um from the
  well-tie pad and 0.17 um from the VDDC via pad (M1.b). They are 0.16 um
  wide with 0.05 um end caps.
- The two VSS rails of a lone bitcell were joined only through the
  substrate, which LVS refuses. A Metal1 strap on the tie column and via
  stacks at the four corners join them.
- The word-line contact's Metal1 landing had 0.061 um2 (M1.d). It is
  0.30 by 0.30 um.
- The switch had five errors (pSD.c, M1.c1, M1.d, pSD.c1, M1.b), each an
  enclosure offset or a missing end cap.
- LVS of the array refused the estimated ``cparasitic`` wire loads of
  ``netlist/arbos_array.sp`` as ideal elements. The array netlist no longer
  carries them, since every bench now simulates the extracted array.

VDDC restore bench on the drawn array
-------------------------------------

A 2 ns assist pulse left VDDC at 0.905 V at tt, short of its 0.842 V
collapse level, so the restore time depended on the pulse length rather
than on the rail. The array bench now holds the pulse for 5 ns.

Extracted wire loads above the floorplan estimate
-------------------------------------------------

The extraction of the drawn array gives about 26 fF on each word line and
27 and 25 fF on WA and WA_N, against 9.6 fF in the schematic's estimate,
10.5 fF on each VDDC against 7.6 fF, and 6.9 fF on each bit line against
7.6 fF. The drawn cell is 3.96 um wide against the 3.0 um of the estimate,
so the array is 63 um wide instead of 48 um.

Word-line driver too small for the extracted array
--------------------------------------------------

With the whole-macro benches moved to the extracted array (decoder of
commit e3c5d9e), every run still read without errors, but the WL to
precharge gap at the end of a write fell from 266.6 ps (schematic, access,
ss, 1.08 V, -20 C, CI run of 5967d51) to 152.1 ps, and to 127.0 ps at tt,
1.08 V, -20 C (``signoff sim signoff/arbos.toml access --corner tt --at
vdd=1.08 --at temp=-20``, extracted array). The smallest bit-line split fell
by 100 to 190 mV on every bench. A write's word line falls from the falling
clock edge through the decoder, and precharge follows WLEN through a fixed
chain, so a slower word-line fall eats the gap directly. The row driver was
sized for the estimated 25 fF (9.6 fF of wire and 32 pass gates) and now
drives about 40 fF. It is now 2.0/1.0 um instead of 1.2/0.6 um, which gives
back the old edge rate. The same access run then gave a gap of 187.3 ps and
a split of 882.9 mV (778.8 mV before), and at ff, -20 C 161.1 ps (1.08 V)
and 133.9 ps (1.32 V, schematic 143.1 ps), all with 0 errors.

Timestep too small at ss on the extracted array
-----------------------------------------------

The CI run of commit 574e6f2 (``.ci/run`` on a clean clone), the first with
the extracted array in every whole-macro run, lost two runs at
``reltol=3e-4 cshunt=1e-17``: the checkerboard at ss, 1.08 V stopped with
'timestep too small' at 1.132 us and the wake bench at ss at 132.3 ns. The
node named is again the reset buffer's. The same settings had run both
benches at ss on the schematic array, and every other corner on the
extracted one. The checkerboard and wake decks now run at ``reltol=1e-4``
without the shunt, the setting of the access bench, which ran every
whole-macro bench at every corner in the second CI run of 2026-12-25. The
two lost runs were run again at that setting (``signoff sim
signoff/arbos.toml checkerboard --corner ss --at vdd=1.08 --at
period_ns=20`` and ``signoff sim signoff/arbos.toml wake --corner ss``,
extracted array). Both ran to the end. The checkerboard read 0 errors in
512 bits, with a smallest split of 805 mV and a WL to precharge gap of
225 ps, in 30,975 time points (2,277 s on a shared machine). The wake bench
reached READY in 100.0 ns and read 0 errors in 528 bits, in 19,191 time
points (1,479 s).

At ``1e-4`` the two decks cost about a third more than at ``3e-4`` and
would take CI to about 90 minutes. Because the stops are Newton solves that
do not converge, the step control was loosened alone: ``trtol=14``, twice
the default, with ``reltol=1e-4`` kept. The same two runs, the
checkerboard at sf, 1.08 V and fs, 1.08 V, at ff, 1.32 V, the wake bench
at sf and fs, the 0.85 V, 10 MHz checkerboard at tt and the 0.95 V,
20 MHz checkerboard at every corner ran to their ends with it and read 0
errors. Where a run was made at both settings, the split and the WL to
precharge gap moved by under 2% (Simulation cost, Corner crossings and
supply sweeps).

Sense-amplifier bench fails at ss, -20 C, 0.95 V
------------------------------------------------

At the slow and cold crossing at 0.95 V the senseamp bench printed no
figure (``signoff sim signoff/arbos.toml senseamp --corner ss --at vdd=0.95
--at temp=-20 --samples 0``). Its threshold search after a read of 1 never
bracketed the threshold, and both reads at a 100 mV split were reported
wrong. The bench samples Q 0.8 ns after the edge of the SAE source, while
the amplifier and its output latch take 0.62 ns (read of 1) and 0.77 ns
(read of 0) from SAE's own half point, and SAE itself arrives late through
its buffer at this supply. A copy of the deck with Q read 3 ns after SAE ran
correctly at the same crossing: offset 2.1 mV, history -8.8 mV, SAE to Q
0.77 ns, kickback 28 mV. The amplifier therefore works there, and the
failure is the bench's fixed read time. The bench now reads Q 2 ns after
the SAE source edge, and reads correctly at this crossing (offset 1.5 mV,
SAE to Q 0.77 ns, kickback 28 mV).

Access bench stops at fs, 0.95 V
--------------------------------

The access bench at fs and 0.95 V stopped with 'timestep too small' at
172.6 ns (-20 C) and 212.5 ns (85 C), at the whole-macro setting
``method=gear reltol=1e-3 cshunt=1e-17``. The node named is the reset
buffer's, the first internal node of the deck, as in the earlier stops at
``reltol=1e-3``. A copy of the deck at ``reltol=1e-4`` (node shunt kept) ran
to its end at both temperatures, with 0 errors in 96 bits, access times of
2.76 ns (-20 C) and 2.61 ns (85 C), smallest splits of 891 and 871 mV, and
WL to precharge gaps of 269 and 334 ps. The block works at fs and 0.95 V,
and the stop is the simulator's. The access bench now runs at
``reltol=1e-4`` in any case (see the simulation cost), and these crossings
were run again at that setting (Corner crossings and supply sweeps).

Checkerboard at 0.85 V fails at ss and sf
-----------------------------------------

The 0.85 V, 10 MHz checkerboard at ss, -20 C (``signoff sim
signoff/arbos.toml checkerboard --corner ss --at vdd=0.85 --at
period_ns=100``) read 256 of 512 bits wrong, on the schematic array
(commit 5967d51) and on the extracted array (commit 518d623) alike. Every
read returned 0, the last read of each pattern returned F0F0, and SAE fired
on the last write of each pattern. At sf, -20 C the same sweep read 264
(schematic) and 280 (extracted) bits wrong, most of them reads of an odd
word that returned its even neighbour. The run at tt passes.

The cause is the hold time of the input flops. The master of
``arbos_inreg`` stays open to a falling bit until CK rises, and CK comes
two buffer stages after CLK. At 0.85 V the second stage is slow, and the
flop's own hold search (``signoff sim signoff/arbos.toml inreg_timing
--corner ss,sf,tt --at vdd=0.85``, schematic, commit e3c5d9e) needs
0.362 ns for a falling bit at ss, 0.317 ns at sf and 0.248 ns at tt, while
the benches change every input 0.3 ns after the edge. A probe of the ss run
shows CK rising 660 ps after the edge and the A0 flop's master flipping to
0.84 V when the pin falls at 287 ps. At ss every 1 that was written is
followed by a falling data pin, so every write stored 0000; at each
pattern's last write WE falls, so the flop took a read, which is the SAE
pulse seen, and word 15 kept its start value F0F0. At sf only the address
flops lost their bit (A0 after every odd address, A1 and A2 after 3, 7 and
11).

The stated 0.3 ns hold is characterised from 0.95 to 1.32 V, the
specification's supply range, and held there at every corner (rows
``input_setup`` and ``input_hold``), but the stretch supply needs 0.36 ns.
A first candidate fix doubled the CK driver's PMOS and halved the flop's
pin PMOS. It brought the hold at ss, 0.85 V to 0.253 ns, but it also moved
CK, and with it the word line, about 76 ps earlier at tt, which the WL to
precharge gap at ff, -20 C, 1.32 V (133.9 ps against the 100 ps row) might
not absorb.

The fix taken delays the data instead of the clock. The pin PMOS of the
master (``xmdp``) is narrower and longer, so a falling bit charges M1 later,
and CK, the word line and the clock to Q stay where they were (1.2298 ns at
ss, 0.85 V, against 1.2297 ns). The setup of A, D and WE grows by the same
delay, and the EN setup at 0.95 V, which passes through the AND with READY
first, binds. Four sizes were searched (``signoff sim signoff/arbos.toml
inreg_timing --corner ss,sf --at vdd=0.85,0.95``, schematic):

.. list-table::
   :header-rows: 1

   * - pin PMOS W/L (um)
     - hold at 0.85 V, ss and sf (ns)
     - hold at 0.95 V, ss (ns)
     - EN setup at 0.95 V, ss (ns)
   * - 0.60/0.13 (before)
     - 0.362, 0.317
     - 0.243
     - 0.257
   * - 0.30/0.13
     - 0.297, 0.288
     - not run
     - not run
   * - 0.30/0.20
     - 0.270, 0.253
     - 0.169
     - 0.242
   * - 0.30/0.22 (taken)
     - 0.259, 0.245
     - 0.159
     - 0.255
   * - 0.30/0.25
     - 0.239, 0.230
     - 0.144
     - 0.275
   * - 0.30/0.30
     - 0.202, 0.206
     - 0.113
     - 0.308

0.30/0.22 um leaves about 40 ps of margin on both sides of the stated
0.3 ns: 41 ps of hold at ss, 0.85 V and 45 ps of setup at ss, 0.95 V. With
it the 0.85 V, 10 MHz checkerboard on the extracted array (``signoff sim
signoff/arbos.toml checkerboard --corner tt,ss,ff,sf,fs --at vdd=0.85 --at
period_ns=100``, ``reltol=1e-4``) read 0 errors in 512 bits at every
corner, with the smallest split 454 mV at sf and the smallest WL to
precharge gap 259 ps at sf (Corner crossings and supply sweeps).

Two simulator stops of the sweeps were run again on the schematic with
``reltol=1e-4`` (node shunt kept) and did not repeat: the checkerboard at
ff, 0.85 V, 10 MHz read 0 errors in 512 bits (split 701 mV, gap 322 ps,
54,842 time points), and at fs, 0.95 V, 20 MHz 0 errors in 512 bits (split
870 mV, gap 333 ps, 38,287 time points). The circuit works there, and the
stop is the simulator's at ``3e-4``.

Exchanged cell widths pass the read-SNM spread row
--------------------------------------------------

The planted fault ``cell_widths`` gives the bitcell pull-downs of 0.20 um
and pass gates of 0.40 um, in the schematic and in the layout script, so
the cell ratio falls from 2 to 0.5. It was expected to fail
``rsnm_spread``. It does not. The extracted faulty cell (``signoff sim
signoff/arbos.toml rsnm --at vdd=0.95``, run on a copy with the patch
applied) keeps a read SNM of 118 to 207 mV at the five corners and both
temperature ends, against 174 to 242 mV for the drawn cell, and its 200
samples at tt, 85 C give a margin of 113.0 mV with a sigma of 11.7 mV, a
sigma over mean of 0.103 against the row's 0.25 (0.069 for the drawn cell).

The cause is the pass gate's source-follower action at 0.95 V. As the
read lifts the node at 0, the pass gate's gate-source voltage falls with
it, so the read disturbance settles below the partner inverter's
switching point even with a pull-down half the pass gate's width. The
read SNM loses about 45 mV and stays far above the 25 mV floor.

The fault entry aimed at ``rsnm_spread`` stays in the configuration as a
listed miss in ``signoff/pending``. A second entry aims the same patch at
the project row ``model_read_fail``, the model's read-fail probability of
one cell at 0.95 V, which moves from about 1e-50 to about 1e-25 with the
exchanged widths (model at tt, 27 C, run on the patched copy). With every
mismatch term of the kit in the model it moves from 1e-47.1 to 1e-24.2
(``model_margins`` on the patched copy).

Access-time model off by 5% with a quadratic fit
------------------------------------------------

The first model fitted each read-path delay as a quadratic in VDD through
the five block runs. Its access time at tt, 1.2 V was 1.450 ns against
1.525 ns for the extracted macro's read in the same bench (``signoff sim
signoff/arbos.toml model --corner tt``), an error of 4.9%, although the
block runs alone summed to 1.519 ns there. A quadratic cannot follow a
delay that rises steeply towards the threshold, so the fit was 4 to 5% off
at the middle supplies. Each delay is now fitted in the alpha-power form
:math:`k V / (V - V_T)^\alpha`, and the discharge rate as
:math:`k (V - V_T)^\alpha`, which pass within 0.2% of every block run.

Model bench shadowed the model package
--------------------------------------

The bench script was first named ``bench/model.py``. The post scripts put
``bench/`` ahead of the project root on the module path, so ``import
model`` found the script instead of the package and failed. The script is
``bench/bitfail.py``; the bench keeps the name ``model``.

Read-path deck: a preset on a port was ignored
----------------------------------------------

The first column deck of the model preset the sense amplifier's output Q
with ``.ic`` on a node that is a port of ``arbos_senseamp``. ngspice
printed a warning and went on from its own operating point, so the run
looked valid. ``model/pathruns.py`` now presets inner nodes only, checks
each cell's starting state, and fails the run on any "non-existent node"
or error line in the log.

Model sigmas below the samples
------------------------------

The model's hold sigma was 8 to 15% below the 200-sample rows and its read
sigma 8 to 9% below. Two terms were missing. The kit's mismatch model draws
mobility, width and length as well as threshold, and the sampled hold and
N-curve benches also draw the collapse switch's three devices, which move
V_COL by a sigma of 7 to 7.6 mV. The model solved V_COL with a nominal
switch. The cell runs now shift every term of every cell and switch device
and let each shifted switch set the level of its own cell. The hold sigma
went from 7.16 to 8.24 mV at tt, 27 C, 0.95 V and is within 5% of the
samples at all ten points. The mobility factor has no instance parameter in
the kit's subcircuit, so it is set with ``alter`` on the PSP instance ahead
of the operating point.

The read sigma of the smaller eye stays 7 to 9% low. Each eye's sigma and
the correlation of the two eyes agree with the samples, and a normal pair
built from the samples' own moments gives the same low figure, so the rest
lies in the shape of the joint distribution, which a single linearisation
cannot follow. The datasheet states it beside the curve: read sigmas 5 to
8% larger move the read-fail figure at 0.95 V from -47.1 to between -42.8
and -40.5.

The first cheap bench for ``model_read_fail`` shared the name
``model_cells`` with the bench of ``make model-corners``, whose runs at other
corners then judged the row there and failed the target. The row's bench is
``model_margins``.

Own LU.b check counted whole tie strips
---------------------------------------

The check took every merged P+ region that touched a contact as a tie over
its whole length, so a 30 um strip contacted at one end covered N+ up to
28.6 um from its contact, and the array passed with the bitcells' tie
contacts removed. A tie now grows only from contacts on P+ Activ and
reaches 6 um along its Activ, the layout rules' limit on how far a
substrate tie's Activ may extend beyond its contact (LU.d1). Growing that
reach in 0.5 um steps with a 512-point circle took 29 s on the array, so
the steps use 64 points, which is exact along the axes and at most 7 nm
short over 6 um on a diagonal. The check takes about 2 s.

Own wide-metal check split at corners
-------------------------------------

Runs were measured per edge pair after the wide line's side had been cut at
every corner of the drawn metal, so a 10 nm bump or jog broke a 1.9 um run
into two runs under 1 um. The check now measures each neighbour's extent in
the band beside the whole wide part.

Cell benches on the extracted array
-----------------------------------

Driving the array through ``arbos_iso`` raised the VDDC restore time by
0.02 to 0.06 ns at every corner, to 0.419 ns at fs against the 0.45 ns row.
WA falls one stage before WA_N rises, so MPH turns on while MPC still
conducts, and the 1.2 um pull-down of WA is weaker than the old bench's
driver. No size was changed.

With the whole extracted array in the collapse bench, ngspice held its step
to the 5 ps print step and one run took 16.8 minutes. KLU and a 20 ps step
limit bring it to about 92 s, and no figure moved by more than 0.2 ps or
0.2 mV (tt, 0.95 V).

Adding the word lines' 30 extracted cells to the senseamp bench changed the
order of the kit's mismatch draws, so every sample's offset moved. The
offset sigma over 20 samples was 48.7 mV in one draw and 56.9 mV in the
next, within the sampling error of 20 samples (about 16%) and 3.1 mV below
the 60 mV row. Kickback rose by 5 to 8 mV at every corner, a real effect of
removing the 7.6 fF bit-line estimate.

Trapezoidal integration stops at ss, 1.08 V
-------------------------------------------

The awake decks with trapezoidal integration at ``reltol=1e-4 trtol=14``
ran at every corner in one ``signoff run signoff/arbos.toml`` on a clone of
commit a46d04f, except two runs at ss: the checkerboard at 1.08 V stopped
with 'timestep too small' at 352.3 ns and the wake bench at 372.3 ns, each
about 2.3 ns after the edge of a read, where the sense amplifiers' output
latches regenerate. That is the point where the looser tolerances stopped
under gear integration (note above), and the named node is again the reset
buffer's. The access bench, at a 100 ps step limit, read without a stop at
ss at both temperatures and at ff, -20 C with the same integration.

Three settings were run on the checkerboard at ss, 1.08 V beside it
(``signoff sim`` of variant decks, extracted array). Gear with the 1 ns
limit ran to the end in 80,913 iterations (0 errors in 512 bits, split
812.1 mV, gap 225.8 ps), and so did it at sf, 1.08 V (81,195).
Trapezoidal integration at the default ``trtol`` of 7 passed the point of
the stop and was ended unfinished to free its core. Trapezoidal
integration at ``trtol=14`` with the node shunt ``cshunt=1e-17`` (0.01 fF on
every node) ran to the end in 58,381 iterations, with 0 errors, a split of
812.8 mV and a gap of 213.5 ps. The same setting ran the wake bench at ss,
sf and tt in about 44,800 iterations each, against 55,385 for gear at tt,
with READY at the same time within 0.01 ns and 0 errors in 528 bits. The
checkerboard and wake decks take it. The shunt had run the access bench
and checkerboard at looser tolerances before (signoff notes) and adds a
capacitance far below any node's own.

Sense-amplifier offset set by the cross-coupled NMOS
----------------------------------------------------

With only SL and SR reset, the input pair's drains XL and XR charged
through the cross-coupled NMOS to about VDDP - Vtn, so the latch's own
mismatch reached the input nearly undivided: 56.9 mV of offset sigma in 20
samples at tt, with a samples' mean of -33.3 mV against +1.0 mV for the
nominal amplifier. Commit c9623ce resets XL and XR with SAE as well. The
offset was then run with the kit's mismatch on one device group at a time.
The sg13_lv subcircuits draw their threshold, mobility, width and length
mismatch only when the instance parameter ``mm_ok`` is 1 (its default), so
``bench/sense_pairs.py`` (``make sense-pairs``) writes a copy of the
sense_offset deck whose amplifier is a renamed copy of ``arbos_senseamp``
with ``mm_ok=0`` on every device outside the group. Devices outside the
amplifier keep their mismatch, and the group "none" gives their share. Each
group ran 40 samples at tt (schematic amplifier, 11.7 fF bit-line load).
The first column is the netlist of commit c9623ce on an earlier version of
the bench (trapezoidal integration at the default tolerance, nine search
steps, buffered PRE_N and ISO), the second the netlist and bench of commit
5478e1b (``python3 bench/sense_pairs.py build/sense_pairs/5478e1b
--samples 40 input cross_nmos none``).

.. list-table:: offset sigma with mismatch on one group, tt, 40 samples
   :header-rows: 1

   * - group
     - devices
     - c9623ce (mV)
     - 5478e1b (mV)
   * - input pair
     - xmil, xmir
     - 8.5
     - 9.0
   * - cross-coupled NMOS
     - xmnl, xmnr
     - 31.4
     - 18.1
   * - cross-coupled PMOS
     - xmpl, xmpr
     - 2.4
     - not run
   * - resets of SL, SR, XL and XR
     - xmcl, xmcr, xmxl, xmxr
     - 2.3
     - not run
   * - output latch, set and clear
     - xmsq, xmsb, xmkqn, xmkqp, xmkbn, xmkbp, xmclr
     - 2.3 (39 runs)
     - not run
   * - tail
     - xmt
     - 0.2
     - not run
   * - outside the amplifier
     - none
     - 0.2
     - 0.4

The groups add in quadrature to 32.8 mV, and the cross-coupled NMOS
(0.6 um by 0.2 um) set it. With the second column's input pair and latch
NMOS and the first column's other groups they add to 20.6 mV, against
21.0 mV in the 200 samples of the row at tt. Sizes were tried on the whole amplifier with 40
samples each at tt on the earlier bench versions. Latch NMOS of 1.2 um by
0.2 um gave 18.8 mV, 1.2 um by 0.4 um 17.7 mV, 1.2 um by 0.3 um 16.9 mV
and 1.6 um by 0.2 um 17.7 mV. An input pair of 3.0 um by 0.2 um alone gave
25.2 mV, and together with the 1.2 um NMOS 16.5 mV, but it would add gate
to drain capacitance and so kickback, which is already near its row (next
note). Commit c612a90 took 1.2 um by 0.2 um, and 200 samples then gave
25.3 mV at tt and 27.3 mV at ff, -20 C, 1.32 V, over the 25 mV target,
so commit 5478e1b makes them 1.4 um by 0.3 um. The 200-sample rows now
give 21.0 mV at tt and 22.9 mV at ff, -20 C, 1.32 V (Sense amplifier in
the datasheet). SAE to Q at a 100 mV split at ss, -20 C, 0.95 V went from
0.672 ns (c9623ce) to 0.731 ns (c612a90) and 0.740 ns (5478e1b). The
samples' mean no longer departs from the nominal offset by more than its
standard error.

Kickback near its row after the XL and XR resets
------------------------------------------------

With XL and XR at VDDP when SAE rises, the input pair's drains swing by
nearly the whole supply during the decision, and their gate-drain
capacitance couples the difference onto the bit lines. On commit 5478e1b
the senseamp bench prints a kickback of 37.4 mV at ss and at sf, 36.1 mV at
tt, 34.7 mV at ff and 33.7 mV at fs (nominal), against 33.7 mV at most
before the XL and XR resets and the 40 mV row. At ss, -20 C, 0.95 V the
bench gave 38.3 mV with the 0.6 um by 0.2 um latch NMOS, 38.3 mV at
1.2 um by 0.2 um and 36.8 mV at 1.4 um by 0.3 um. No size was changed for
kickback alone, and the split budget counts the largest figure of any run.
The common mode moves more. In the long checkerboard's waveforms at ss
(amplifier of commit c9623ce), the high bit line of every column fell from
about 1.12 V to 0.82 to 0.86 V within about 0.3 ns of SAE rising. That
comes after the decision, so no split is judged on it, and the reads that
follow it read without error in every whole-macro run. The restore level
of the bit lines before the next word line was not measured on its own.

Offset bench too slow for 200 samples
-------------------------------------

The senseamp bench found the offset by two bisections of 13 transients each
on the 16 extracted cells of the column and the 30 other cells of their
word lines, about 3.8 CPU-minutes a sample. The offset now has its own
bench, ``bench/sense_offset.sp``. Ideal current sources take the place of
the accessed cell, because the word line is off before SAE and only the
split matters, and the 16 cells' bit-line load is a capacitor of 11.7 fF,
from the split that a 4 uA pull builds on the extracted cells at tt. The
amplifier keeps its precharge, write driver, SAE buffer and the other
columns' SAE load. One transient of four cycles (a read of 0, a test read,
a read of 1, a test read) makes one step of both threshold searches, and
seven steps on plus or minus 3 uA (about 125 mV) give each threshold to
within 1 mV. With the 16 extracted cells in place of the capacitor
(a copy of the deck, nominal, commit 5478e1b) the offset and history moved
by 0.02 and 0.03 mV at tt and by 0.04 and 0.23 mV at ff, -20 C, 1.32 V,
while the run took 13.9 s against 4.5 s, so the bench keeps the
capacitor.

The first version used trapezoidal integration at the default tolerance.
A test read close to the threshold leaves the latch metastable, and 3 runs
in 40 stopped with 'timestep too small' at the PRE_N buffer while one
resolved, and at ``reltol=1e-4`` 1 run in 40 still did. Against a run at
``reltol=1e-5`` with a 20 ps step limit, looser settings moved a sample's
offset by up to 5 mV, while gear integration at ``reltol=1e-4`` stayed
within 0.4 mV (39.85 against 39.48 mV, and 29.22 against 29.26 mV). The
bench uses gear at ``reltol=1e-4`` with the node shunt, and its PRE_N, ISO
and write-driver inputs are ideal sources, which cut the devices from 49 to
36. On commit 5478e1b the 200 samples at tt took 760 s of ngspice time
and those at ff, -20 C, 1.32 V 753 s, 3.8 s a sample with ngspice's
start-up, or 25.2 CPU-minutes for both rows (``/usr/bin/time`` gave 748 s
of user time for the second ``signoff sim``, one run at a time on a machine
shared with other runs). A nominal run at each of the 30 crossings took
3.3 s.

Without the offset search the senseamp bench still took 219 s a run at ss,
-20 C, 0.95 V. Its two reads at a 100 mV split ran with a 2 ps step limit
over the whole 23 ns. A 10 ps limit halves the run to 104 s, and moved SAE
to Q by under 0.1% and kickback by 0.18 to 0.48 mV, always down (ss at
-20 C, 0.95 V and 1.08 V, and ff), so the bench now takes it. The kickback
figures above are from the 2 ps setting.

Larger node shunt stops the long checkerboard at ss
---------------------------------------------------

A held-out sequence of 160 accesses had stopped at ss, 1.08 V, -20 C with
the checkerboard's settings (trapezoidal, ``reltol=1e-4 trtol=14
cshunt=1e-17``, 1 ns) at 2.361 us, and had run with ``cshunt=1e-16``. On the
sense amplifier of commit c9623ce, the project's own ``long_checkerboard``
(128 accesses) behaved the other way round at ss. The CI setting ran it to
its end with 0 errors in 1,024 bits. ``cshunt=1e-16`` stopped with
'timestep too small' at 412.4 ns, 1.9 ns after edge 20 (a read of word 4
that flips every Q bit), with 1,313 Newton iterations on the last time
point. In the saved waveforms SAE had just reached VDDP, one bit line of
each column was below 10 mV, and no Q had moved by 1 mV: the stop falls where
the sense amplifiers' output latches regenerate, as in the earlier stops at
looser tolerances. The node named is again the reset buffer's first
internal node, which stays at 0 V because its input is a constant supply,
so it does not point at the cause.

Where a trapezoidal run stops therefore depends on the step history, and
moving the shunt only moves the stop. Up to the stop, the larger shunt
also lengthened the WL to precharge gap from 213.7 to 234.6 ps (+10%) and
the split from 850.6 to 872.4 mV, far more than any tolerance change
measured before. It was not taken, and the CI decks keep their setting.
Gear with the CI shunt and step ran the same sequence to its end at ss
with 0 errors in 1,024 bits, for 39% more iterations (Simulation cost,
"Long sequence at ss and sf").

With the resized amplifier of commit 3f84f87, the CI setting ran the long
sequence to its end at ss and at sf (0 errors in 1,024 bits each), so the
CI decks keep it and gear stays the fallback for a deck that stops.

Trapezoidal integration stops the 0.85 V checkerboard
-----------------------------------------------------

In the clean-clone CI run of commit 68bf5e4 the stretch checkerboard at
0.85 V, 10 MHz, tt stopped with 'timestep too small' at 6.354 us, 3.6 ns
after the edge of its last read, where the output latches regenerate,
after 132,932 Newton iterations (the whole run took 65,857 on the
amplifier before the XL and XR resets). The stretch row gates nothing, so
signoff met all 54 rows, and the CI run failed in its cost report, which
refuses a stopped run. Every 50 MHz checkerboard and wake run of that CI
and the long checkerboard at ss and sf ran to their ends. The checkerboard
deck now switches to gear integration when its supply is below 0.9 V
(``option method=gear`` in its control block), which is the measured
fallback of the long-sequence runs and which ran the 0.85 V checkerboard
before (Simulation cost). The 50 MHz decks keep trapezoidal integration.
With it the 0.85 V run read 0 errors in 512 bits in 86,132 iterations,
with a split of 613.9 mV and a gap of 282.9 ps (``signoff sim
signoff/arbos.toml checkerboard --corner tt --at vdd=0.85 --at
period_ns=100``, run alone, not in a full CI run). In the clean-clone CI
run of commit a79a6ae, with gear and the step limit of a twentieth of the
period (note below), it ran to its end with 0 errors in 512 bits in 75,242
iterations.


Looser step control stops the whole-macro runs again (CI time)
--------------------------------------------------------------

The clean-clone CI of commit 68bf5e4 took 104.3 minutes against the 90 of
the budget, and its macro rows kept all eight cores busy from start to
end, so only less simulation shortens it. Five settings were tried on an
eight-cycle slice of the checkerboard at tt, 1.2 V (the CI deck with its
stop at 8 cycles, one thread each, seven slices sharing the cores), against
7,694 Newton iterations and 1,832 time points for the CI setting:
``reltol=2e-4`` took 5,897 iterations (-23%), ``reltol=3e-4`` 5,058 (-34%),
``trtol=28`` 5,986 (-22%), ``chgtol=1e-13`` 4,366 (-43%),
``abstol=1e-10`` changed nothing, and ``reltol=1e-3`` stopped at 31.1 ns.
The two that loosen only the step control, and the wake bench with a longer
step limit, were then run over whole decks
(``python3 bench/gen_macro.py build/long checkerboard:chg wake:chg
checkerboard:trtol28 wake:trtol28 wake:step1n``, then ``signoff sim
bench/long.toml BENCH --corner ...`` with ``--at period_ns=20`` or 100,
extracted array):

- ``chgtol=1e-13`` stopped the checkerboard with 'timestep too small' at
  ss, 1.08 V at 20.4 ns and at tt, 1.08 V at 80.3 ns.
- ``trtol=28`` stopped the checkerboard at ss, 1.08 V at 372.4 ns, the
  wake bench at ss at 192.1 ns and the 0.85 V, 10 MHz checkerboard (gear)
  at 2.154 us.
- The wake bench with the checkerboard's 1 ns step limit in place of its
  200 ps stopped at fs at 34.9 ns and at sf at 37.0 ns, during the first
  wake-up, as the step-limit note above found.

Each stop names the reset buffer's node and falls where a regenerating
latch or the VDDP ramp meets a longer step, as in the earlier notes, so the
CI decks keep ``reltol=1e-4 trtol=14`` and their step limits. CI time was
cut where no figure moves instead: the array restore bench takes a 20 ps
step limit (3.4 minutes a run before, figures within 0.4 ps), the cell
benches' post script reads its curves in plain Python (0.08 s a run
against 0.19 s, most of it NumPy's import, the same figures on 1,200 CI
run folders), and the drawn array's sign-off runs beside the tests and the
macro's. The checkerboard's step limit is now a twentieth of the clock
period, the same 1 ns at 50 MHz and 5 ns over the idle part of the 10 MHz
cycles: the 0.85 V, 10 MHz run at tt (``signoff sim bench/long.toml
checkerboard_tp20 --corner tt --at vdd=0.85 --at period_ns=100``, on an
uncommitted variant deck that the committed CI deck now equals, so that
``signoff sim signoff/arbos.toml checkerboard --corner tt --at vdd=0.85
--at period_ns=100`` repeats it) read
0 errors in 512 bits in 75,242 iterations against 86,132 with 1 ns, with a
split of 613.9 mV (613.9) and a gap of 283.1 ps (282.9). The 0.95 V,
20 MHz sweep of ``make sweeps`` now takes 2.5 ns steps there and has not
been run with them.
