PYTHON ?= python3
CONFIG := signoff/arbos.toml

.PHONY: all netlists sequencer benches layout generate checkerboard test clean

all: netlists sequencer benches layout

# generated netlists and decks are committed beside their generators; the
# build types them out again so that signoff can compare the two
netlists:
	$(PYTHON) netlist/gen_array.py build/gen/arbos_array.sp

benches:
	$(PYTHON) bench/gen_macro.py build/gen/bench

# the drawn core, and the array netlist that its LVS holds it to
layout:
	$(PYTHON) layout/arbos_layout.py build/gds
	$(PYTHON) netlist/gen_array.py --drawn build/gen/arbos_array_drawn.sp

# rewrite the committed copies after changing a generator
generate:
	$(PYTHON) netlist/gen_array.py
	$(PYTHON) bench/gen_macro.py

# the sequencer, synthesised to kit standard cells
sequencer: build/netlist/arbos_seq.sp

build/netlist/arbos_seq.sp: rtl/arbos_seq.sv flow/synth_seq.ys flow/synth_seq.sh flow/seq_spice.py
	bash flow/synth_seq.sh

# the main job: one checkerboard and inverse at tt, 1.2 V, 27 C, 50 MHz
checkerboard: all
	signoff sim $(CONFIG) checkerboard --corner tt --at vdd=1.2 --at period_ns=20

# everything CI runs
test: all
	$(PYTHON) -m pytest -q tests
	bash tb/seq_sim.sh
	cat signoff/pending
	signoff run signoff/arbos_array.toml
	signoff run $(CONFIG)

clean:
	rm -rf build
