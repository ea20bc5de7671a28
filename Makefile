PYTHON ?= python3
CONFIG := signoff/arbos.toml

.PHONY: all netlists sequencer benches layout generate checkerboard test clean

all: netlists sequencer benches layout

# generated netlists and decks are committed beside their generators; the
# build types them out again so that signoff can compare the two
netlists:
	$(PYTHON) netlist/gen_array.py build/gen/arbos_array.sp

# the awake decks preset the synthesised sequencer's flops, so they follow its netlist
benches: sequencer
	$(PYTHON) bench/gen_macro.py build/gen/bench

# the drawn core: bitcell, collapse switch and array, extracted by signoff in both configurations
layout:
	$(PYTHON) layout/arbos_layout.py build/gds

# rewrite the committed copies after changing a generator
generate: sequencer
	$(PYTHON) netlist/gen_array.py
	$(PYTHON) bench/gen_macro.py

# the sequencer, synthesised to kit standard cells
sequencer: build/netlist/arbos_seq.sp

build/netlist/arbos_seq.sp: rtl/arbos_seq.sv flow/synth_seq.ys flow/synth_seq.sh flow/seq_spice.py
	bash flow/synth_seq.sh

# the main job: one checkerboard and inverse at tt, 1.2 V, 27 C, 50 MHz
checkerboard: all
	signoff sim $(CONFIG) checkerboard --corner tt --at vdd=1.2 --at period_ns=20

# supply sweeps outside CI, every corner: 0.95 V at 20 MHz and the 0.85 V
# stretch at 10 MHz. Each sweep has its own folder because a run empties it,
# and the second sweep runs even when the first fails.
.PHONY: sweeps
sweeps: all
	status=0; \
	signoff sim $(CONFIG) checkerboard -j 3 --out build/sweeps/vdd_0.95 --corner tt,ss,ff,sf,fs --at vdd=0.95 --at period_ns=50 || status=1; \
	signoff sim $(CONFIG) checkerboard -j 3 --out build/sweeps/vdd_0.85 --corner tt,ss,ff,sf,fs --at vdd=0.85 --at period_ns=100 || status=1; \
	exit $$status

# wake-up with VDD through 5 ohm and 20 pF, outside CI
droop: all
	$(PYTHON) bench/wake_droop.py 5 20p build/droop/wake_droop.sp
	signoff sim bench/droop.toml wake_droop --corner tt --out build/droop/run

# RESET_N pulsed during a write and during a read while awake, outside CI
.PHONY: reset-awake
reset-awake: all
	$(PYTHON) bench/gen_macro.py build/reset reset_awake
	signoff sim bench/reset.toml reset_awake --corner tt --out build/reset/run

# the long checkerboard at ss and sf, outside CI, with the integration settings tried on it:
# LONG is long_checkerboard (the CI settings), long_checkerboard_shunt or long_checkerboard_gear
LONG ?= long_checkerboard
.PHONY: long-checkerboard
long-checkerboard: all
	$(PYTHON) bench/gen_macro.py build/long long_checkerboard long_checkerboard:shunt long_checkerboard:gear \
	  checkerboard:shunt checkerboard:gear checkerboard:tight
	signoff sim bench/long.toml $(LONG) -j 2 --corner ss,sf --out build/long/$(LONG)

# the model's cell margins at every corner at 0.95 V and both temperature ends, outside CI
.PHONY: model-corners
model-corners: all
	signoff sim bench/model_corners.toml model_cells -j 4 --out build/model_corners --corner tt,ss,ff,sf,fs --at vdd=0.95 --at temp=-20,85

# the sense amplifier's offset with kit mismatch on one device group at a time, tt, outside CI
.PHONY: sense-pairs
sense-pairs: all
	$(PYTHON) bench/sense_pairs.py build/sense_pairs --samples 40

# nominal offset and history of the sense amplifier at every corner, both temperature ends and
# three supplies, outside CI
.PHONY: sense-crossings
sense-crossings: all
	signoff sim $(CONFIG) sense_offset -j 3 --samples 0 --out build/sense_crossings --corner tt,ss,ff,sf,fs --at temp=-20,85 --at vdd=0.95,1.08,1.32

# the runs behind the datasheet's plots, outside CI, into build/datasheet, then the plots
DATASHEET := build/datasheet
.PHONY: plots
plots: all
	signoff sim $(CONFIG) model --corner tt --out $(DATASHEET)/model
	signoff sim $(CONFIG) access -j 2 --corner tt --at vdd=1.08,1.32 --at period_ns=20 --out $(DATASHEET)/access_50mhz
	signoff sim $(CONFIG) access --corner tt --at vdd=0.95 --at period_ns=50 --out $(DATASHEET)/access_20mhz
	signoff sim $(CONFIG) rsnm --corner fs --at vdd=0.95 --at temp=85 --samples 0 --out $(DATASHEET)/rsnm
	signoff sim $(CONFIG) nwrite --corner ss --at vdd=0.95 --at temp=-20 --samples 0 --out $(DATASHEET)/nwrite
	signoff sim $(CONFIG) wake --corner tt --out $(DATASHEET)/wake
	$(PYTHON) -m venv build/venv-doc
	build/venv-doc/bin/pip install -q -r doc/requirements.txt
	build/venv-doc/bin/python doc/plots.py --model $(DATASHEET)/model/spec/model/tt/command.log \
	  --access $(DATASHEET)/access_50mhz/spec/access/* $(DATASHEET)/access_20mhz/spec/access/* \
	  --rsnm $(DATASHEET)/rsnm/spec/rsnm/* --nwrite $(DATASHEET)/nwrite/spec/nwrite/* --wake $(DATASHEET)/wake/spec/wake/tt

# everything CI runs. The drawn array's sign-off uses at most five cores, so it runs
# beside the tests and the start of the macro's; its log is printed when it ends, and
# either failing fails the target.
ARRAY_LOG := build/signoff_arbos_array.log
test: all
	status=0; \
	signoff run signoff/arbos_array.toml > $(ARRAY_LOG) 2>&1 & array=$$!; \
	{ $(PYTHON) -m pytest -q tests && bash tb/seq_sim.sh && cat signoff/pending && \
	  signoff run $(CONFIG); } || status=1; \
	wait $$array || status=1; \
	echo "signoff run signoff/arbos_array.toml"; cat $(ARRAY_LOG); \
	[ $$status -eq 0 ]
	$(PYTHON) bench/sense_pairs.py --samples-of build/signoff/arbos/spec/sense_offset
	$(PYTHON) bench/cost.py build/signoff/arbos

clean:
	rm -rf build
