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
factorisation. The same 10 cycles (``/tmp`` probe decks, tt, one thread)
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

