# ARBOS

ARBOS is a 256-bit (16 words by 16 bits) single-port 6T SRAM hard macro for
IHP SG13G2. It is the sample buffer that stays powered while a duty-cycled
sensor chip sleeps. Writes use cell-supply collapse: during a write, every
column's cell supply (VDDC) is lowered through a PMOS switch for a self-timed
pulse, so the cell is sized for read stability alone. In sleep, a PMOS header
removes the supply of the periphery while the array holds its data, and an
always-on sequencer brings the periphery back in four staggered clock steps.

All circuits are hand-written ngspice netlists on the kit's `sg13_lv` MOS
devices, except the sequencer, which is SystemVerilog synthesised by Yosys to
the kit's standard cells and simulated as transistors in the whole-macro
benches.

The datasheet, `doc/datasheet.rst`, gives the pins, timing, currents, cell
margins, the model's bit-fail curve against VDD, the area and the planted
faults with the run behind each figure.

## Block diagram

```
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
```

## Ports

| pin | direction | domain | function |
|---|---|---|---|
| VDD, VSS | supply | | 0.95 to 1.32 V; array, collapse switches, clamps, isolation and header |
| VDDSEQ | supply | | sequencer; joined to VDD in the chip, kept apart to measure the array's sleep current alone |
| CLK | input | both | accesses start at the rising edge |
| EN | input | VDDP | 1 starts an access; ignored while READY is 0 |
| WE | input | VDDP | 1 write, 0 read |
| A[3:0] | input | VDDP | word address |
| D[15:0] | input | VDDP | write data |
| Q[15:0] | output | VDD | read data, held through writes and through sleep entry until ISO rises; 0 while ISO is 1 and after wake-up until the first read |
| SLEEP | input | VDD | 1 requests sleep, sampled at the rising edge |
| RESET_N | input | VDD | asynchronous reset of the sequencer to the asleep state. Must be low at power-up until VDD and VDDSEQ are within 0.95 to 1.32 V. READY is not valid before RESET_N has been low once |
| READY | output | VDD | 1 when accesses are accepted |

A, D, EN and WE must be stable from 0.3 ns before to 0.3 ns after the rising
edge of CLK, measured at the pins between the 50% points, from 0.95 to
1.32 V. These times hold for the pin edges of the `inreg_timing` bench,
which drives CLK through the kit's `sg13g2_buf_8` and each input through
`sg13g2_buf_4`, from sources with 100 ps edges and with no wire on the pins.
Slower input or clock edges, as from a small driver or a long wire, need a
longer setup, EN first, and 0.3 ns is not enough for them. The setup is
worst at ss, -20 C, 0.95 V, where the bench needs 0.255 ns (EN), and the
rows `input_setup` and `input_hold` hold both times to 0.3 ns at every
corner at 0.95 and 1.32 V. The hold also covers the 0.85 V stretch supply,
where a falling bit of A, D or WE needs 0.259 ns at ss, -20 C, but EN needs
0.41 ns of setup there (schematic, design notes). Every whole-macro bench
changes its inputs exactly 0.3 ns after the edge. SLEEP goes to the
sequencer's library flops, which the kit's flow times with SLEEP arriving up
to 4 ns after CLK. The input pins drive transistor gates only, so the host
may keep any level on them during sleep. CLK must run for four cycles after
SLEEP rises and may then stop.

## Results

The figures below come from `.ci/run` on a clean clone of this repository
at commit a79a6ae on 2026-12-27, run alone with `time` and an empty HOME
(86.7 minutes of wall time and 645.1 CPU-minutes on eight cores), unless a
row names another run. `signoff run signoff/arbos_array.toml` ended
SIGNOFF PASS and `signoff run signoff/arbos.toml` ended SIGNOFF OPEN: all
54 rows were met, and the one open item is the planted fault `cell_widths`,
which `rsnm_spread` does not catch (design notes); the same patch is
caught by `model_read_fail`. The stretch checkerboard at 0.85 V, 10 MHz,
which had stopped in the CI run of commit 68bf5e4, ran to its end with
gear integration below 0.9 V.
The datasheet, `doc/datasheet.rst`, gives
the figures in full.
**Extracted** marks a figure from the extracted bitcell, switch or
array, with the rest of the macro (periphery, sequencer) simulated from its
netlists with the floorplan's wire loads, which signoff reports as "met on
the schematic". **Schematic** marks a figure with no drawn block in it.
"Worst" is the worst value over the runs that the row names.

| row | limit | worst | where | from |
|---|---|---|---|---|
| checkerboard and inverse, bit errors (512 bits a run) | 0 | 0 | all ten runs, five corners at 1.08 and 1.32 V | extracted |
| function at typical, bit errors (512 bits) | 0 | 0 | tt, 1.2 V, 27 C | extracted |
| checkerboard at 0.85 V and 10 MHz (stretch) | 0 | 0 (gear below 0.9 V) | tt | extracted |
| read access time, clock edge to sense output | 5 ns | 2.54 ns | ss, 1.08 V, 85 C, after a wake-up | extracted |
| sleep release to READY | 120 ns | 100.02 ns | ss; wake at all five corners, access at ss, -20 and 85 C, and ff, -20 C | extracted |
| pattern read back after wake-up, bit errors (528 bits) | 0 | 0 | all five corners | extracted |
| active current, 50 MHz, alternating read and write | 120 uA | 84.3 uA | tt | extracted |
| sleep current | 3 uA (stretch 1.5 uA) | 0.674 uA | ff, 1.32 V, 85 C | extracted |
| read SNM over the 25 mV floor, mean of 200 samples | 0 mV | 138.9 mV | fs, 85 C, 0.95 V | extracted |
| read SNM margin sigma over mean | 0.25 | 0.080 | fs, 85 C, 0.95 V | extracted |
| write current I_W at the collapse level, mean of 200 samples | 0 uA | 22.1 uA | ss, -20 C, 0.95 V | extracted |
| I_W sigma over mean | 0.25 | 0.097 | ss, -20 C, 0.95 V | extracted |
| hold SNM over the floor at the collapse level, mean | 0 mV | 220.6 mV | fs, 85 C, 0.95 V | extracted |
| hold margin sigma over mean | 0.25 | 0.043 | fs, 85 C, 0.95 V | extracted |
| model read access time against the extracted macro | 15% | 0.22% (1.558 ns against 1.562 ns) | tt, 1.2 V, 27 C | model and extracted |
| sequencer: bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | RTL |
| sequencer: setup and hold slack, routing violations | 0 ns, 0 ns, 0 | 5.39 ns, 0.136 ns, 0 | kit flow, slow and fast libraries | routed sequencer |
| sequencer leakage, from its library | none | 39.4 nW | kit flow | routed sequencer |
| project: sense-amplifier offset sigma, 200 samples (mean) | 60 mV | 21.0 mV (-1.1 mV); 22.9 mV (-3.5 mV) | tt; ff, -20 C, 1.32 V | schematic amplifier |
| project: sense-amplifier kickback | 40 mV | 37.1 mV | sf and ss | extracted bitcells |
| project: SAE to Q at a 100 mV split | 1 ns | 0.739 ns | ss, -20 C, 0.95 V | extracted bitcells |
| project: smallest bit-line split at SAE | 400 mV | 742 mV | checkerboard, sf, 1.08 V | extracted |
| project: WL to precharge gap | 100 ps | 132.6 ps | access, ff, -20 C | extracted |
| project: 4-sigma weak cell written within the assist pulse | 1 | 1 | all five corners at 0.95 and 1.32 V | extracted |
| project: weak cell's written node over its partner's switching point as WL falls | 0 mV | 384.7 mV | sf, -20 C, 0.95 V | extracted |
| project: VDDC restored before WL falls, slack | 0 ns | 4.95 ns | ss, 0.95 V | extracted |
| project: lowest VDDC in the assist pulse | 0.45 V | 0.669 V | ff, 0.95 V | extracted |
| project: input setup and hold needed at the pins | 0.3 ns each | 0.255 ns, 0.159 ns | ss, -20 C, 0.95 V | schematic |
| project: sleep with every input high, VDD and pin current; VDDP | 3 uA; 0.2 V | 0.678 uA; 0.029 V | ff, 1.32 V, 85 C | extracted |
| project: Q edges from entry edge 2 to ISO; Q bits at 1 after wake-up | 0; 0 | 0; 0 | wake, all five corners | extracted |
| project: VDDC back within 5% after WA falls through arbos_iso, drawn array | 0.45 ns | 0.419 ns | fs | extracted |
| project: LU.b and wide-metal violations, drawn array | 0, 0 | 0, 0 | own check | drawn layout |
| project: log10 of the model's read-fail probability of one cell at 0.95 V | -40 | -47.1 | tt, 27 C | model |

The 24 whole-macro runs of the rows in that CI took 1,012,591 Newton
iterations in all, against 981,778 in the CI run of commit ce901aa, whose
access runs started awake and whose amplifier had no XL and XR reset. The
checkerboard and active decks start awake, the access and wake decks
asleep, and every whole-macro deck but the sleep decks uses trapezoidal
integration, with gear in the checkerboard below 0.9 V (Simulation cost).

The open items are listed in `signoff/pending`: the cell-width fault that
`rsnm_spread` misses, and the simulation-time budget of each whole-macro
run. Runs outside CI at the crossings of the specification's ranges and
the supply sweeps, which read without error at every corner at 0.95 V,
20 MHz and at 0.85 V, 10 MHz, are recorded in the Corner crossings and
supply sweeps document.

## Drawn array

The array, its 16 collapse switches and its ties are drawn by
`layout/arbos_layout.py` (`make layout`, GDS in `build/gds`) and judged by
`signoff run signoff/arbos_array.toml`: zero DRC errors, LVS match, and the
extracted array simulated at the five corners. The figures below are from
that run in the CI run named under Results.

| quantity | value |
|---|---|
| bitcell pitch | 3.96 um x 1.70 um (6.73 um2) |
| switch row | 2.70 um high, on the 3.96 um column pitch |
| array | 63.4 um x 29.9 um; 1935.1 um2 as signoff measures it, with the well overhangs |
| VDDC back within 5% of VDD after WA falls through arbos_iso, extracted | 0.419 ns worst (fs) against the row's 0.45 ns |
| LU.b and wide-metal violations, own check | 0 and 0 |

Cells are mirrored in both directions. A contacted P+ substrate-tie column
runs on every column boundary through the bitcells and the switch row, so
each cell ties VSS to the substrate inside itself. Every bitcell has an
n-well tie under its VDD rail, shared with its mirrored neighbour, and every
switch has one beside MPH.

Every bench of `signoff/arbos.toml` that holds the array or a bitcell
simulates the extraction: the cell benches (rsnm, hold, nwrite, collapse)
take the extracted bitcell and switch, and the whole-macro benches take the
extracted array. Their decks instance `arbos_periph` and `arbos_array` side
by side, exactly as `arbos_top` joins them, so that the `.ic` presets of the
cells reach the extracted array's nodes; a post script fails the run when a
checked cell does not start at its preset. The periphery keeps the wire
loads of the floorplan estimate. The extracted word line carries about
26 fF against the 9.6 fF of that estimate, and the word-line drivers are
sized for it.

![drawn array](doc/arbos_array.png)

## Sign-off

The project is judged by `signoff`, a tool that this project needs and does
not contain. `signoff run signoff/arbos.toml` runs every bench at the
corners of the locked limits and holds each figure to its row.
`signoff run signoff/arbos_array.toml` judges the drawn array: DRC, LVS,
extraction, and the rows on the extracted array. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed
in `signoff/pending`, which CI prints.

## Set-up and commands

The machine needs ngspice, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under
`$PDK_ROOT` and `signoff` on the path. Two commands do the rest:

```
make checkerboard    # the main job: one checkerboard and inverse at tt, 1.2 V, 27 C, 50 MHz
.ci/run              # installs the Python packages, builds, runs the tests and both signoff runs
make sweeps          # outside CI: the checkerboard at 0.95 V, 20 MHz and 0.85 V, 10 MHz, every corner
make model-corners   # outside CI: the model's cell margins at every corner, for the datasheet
make plots           # outside CI: the runs behind the datasheet's plots, and the plots
make reset-awake     # outside CI: RESET_N pulsed during a write and during a read while awake
make sense-pairs     # outside CI: the sense amplifier's offset with mismatch on one device group at a time
make sense-crossings # outside CI: its nominal offset and history at every corner, temperature end and supply
make long-checkerboard  # outside CI: twice the checkerboard at ss and sf (LONG= picks the settings)
```

`make checkerboard` is one whole-macro transient on one thread and takes
about 20 minutes (57,789 Newton iterations and 1,192 s of simulation on
2026-12-26, with seven other simulations on the machine). `.ci/run`
prints the iterations, time points and simulation time of every
whole-macro run at its end (`bench/cost.py`). `.ci/run` installs missing system tools with apt and the
Python packages of `requirements.txt` (KLayout's Python module among them)
into `build/venv`, then runs `make test`.

## Repository

| folder | contents |
|---|---|
| `netlist/` | one subcircuit for each block; `arbos_array.sp` is typed out by `gen_array.py`; `arbos_top.sp` joins `arbos_periph` to the array |
| `rtl/`, `tb/` | the sequencer and its Icarus testbench |
| `flow/` | synthesis of the sequencer, the script that types its SPICE netlist, and its place-and-route flow (`seq_flow.sh`) |
| `bench/` | ngspice decks and their post scripts; the whole-macro decks are typed out by `gen_macro.py`; `crossings.toml` adds the passive corners for runs outside CI |
| `layout/` | the layout script of the array, the own LU.b and wide-metal checks, and the plot script |
| `model/` | the bit-fail and access-time model, its cell and read-path runs, and the RSNM, N-curve and access-time extractors |
| `tests/` | extractor and rule-check tests, test inputs (`cases/`) and planted faults (`faults/`) |
| `signoff/` | the two configurations, the locked limits copy and the pending list |
| `doc/` | datasheet and its plots (`plots.py`), floorplan estimate, design notes, design review, simulation cost, crossings and sweeps, layout plots |
