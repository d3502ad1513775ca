# tunrosc

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists wires layout model views layout-report sim logic flow cal xschem test check-netlists pytest signoff plots crossings mismatch-steps jitter-transient clean

all: netlists layout model

# generated netlists
netlists: ip/tunrosc_trim.spice

ip/tunrosc_trim.spice: ip/tunrosc_trim.py
	$(PYTHON) ip/tunrosc_trim.py

# layout, drawn by Magic from the kit's device generators
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SOURCES := layout/tunrosc.tcl $(filter-out ip/tunrosc_wires.spice,$(wildcard ip/*.spice))

layout: build/layout/tunrosc.gds

# Magic in batch mode exits 0 after a script error, so the log is read as well.
build/layout/tunrosc.gds: $(LAYOUT_SOURCES)
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/tunrosc.tcl </dev/null >build/layout/magic.log 2>&1
	@if [ ! -s $@ ] || grep -q "^Error" build/layout/magic.log; then \
		grep -m 5 "rror" build/layout/magic.log; echo "layout: Magic did not write $@" >&2; exit 1; fi

# The schematic's estimated wire loads are the extracted capacitance of each net.
build/extracted/tunrosc.spice: build/layout/tunrosc.gds
	signoff extract signoff/tunrosc_layout.toml tunrosc

wires: build/extracted/tunrosc.spice
	$(PYTHON) ip/tunrosc_wires.py

# Verilog-A model
model: build/model/tunrosc.osdi

build/model/tunrosc.osdi: model/tunrosc.va
	mkdir -p build/model
	openvaf model/tunrosc.va -o $@

# LEF and Liberty views of the drawn cell
KIT_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
VIEW_INPUTS := build/views/tunrosc.lef build/model/tunrosc.osdi benches/pincap.sp benches/standby.sp \
	tunrosc/liberty.py flow/osc_clock.tcl signoff/tunrosc.toml

views: build/views/tunrosc.lef build/views/tunrosc_slow.lib build/views/tunrosc_fast.lib

build/views/tunrosc.lef: build/layout/tunrosc.gds layout/lef.tcl
	mkdir -p build/views
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lef.tcl </dev/null >build/views/lef.log 2>&1
	@if [ ! -s $@ ] || grep -q "^Error" build/views/lef.log; then \
		grep -m 5 "rror" build/views/lef.log; echo "views: Magic did not write $@" >&2; exit 1; fi

# Each flow corner takes the transistor corner nearest its kit Liberty.
build/views/tunrosc_slow.lib: VIEW_CORNER := ss_cold
build/views/tunrosc_slow.lib: KIT_CORNER := ss_n40C_1v60
build/views/tunrosc_fast.lib: VIEW_CORNER := ff_hot
build/views/tunrosc_fast.lib: KIT_CORNER := ff_n40C_1v95

build/views/tunrosc_%.lib: $(VIEW_INPUTS)
	rm -f $@
	signoff sim signoff/tunrosc.toml pincap standby --corner $(VIEW_CORNER) -j 1 \
		--out build/views/$(VIEW_CORNER) >build/views/$(VIEW_CORNER).log 2>&1 \
		|| { tail -n 5 build/views/$(VIEW_CORNER).log; echo "views: signoff sim failed at $(VIEW_CORNER)" >&2; exit 1; }
	$(PYTHON) -m tunrosc.liberty --run build/views/$(VIEW_CORNER) --corner $(VIEW_CORNER) \
		--lef build/views/tunrosc.lef --kit-liberty $(KIT_LIBERTY)/sky130_fd_sc_hd__$(KIT_CORNER).lib \
		--clock flow/osc_clock.tcl --output $@

# layout picture and ring-node capacitance table for the datasheet
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout-report: build/extracted/tunrosc.spice
	$(PYTHON) doc/layout.py caps build/extracted/tunrosc.spice
	$(KLAYOUT_PYTHON) doc/layout.py png build/layout/tunrosc.gds doc/figures/layout.png

# the whole oscillator at the typical corner
# signoff sim exits non-zero on a missed row as well as on a failed run, so every
# bench runs and the target fails at the end, naming them.
sim: layout model
	@failed=""; for bench in function current duty; do \
		echo "signoff sim signoff/tunrosc.toml $$bench --corner tt"; \
		signoff sim signoff/tunrosc.toml $$bench --corner tt || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "sim: a row missed or a run failed in:$$failed" >&2; exit 1; fi

# trim search in Icarus
logic:
	$(PYTHON) benches/logic.py

# trim search through the OpenROAD flow
flow:
	bash flow/run.sh

# oscillator and trim search placed and routed together, with the datasheet picture
cal: views
	bash flow/cal/run.sh doc/figures/cal_routed.png

# function testbench drawn in xschem, on the schematic at tt
xschem:
	$(PYTHON) xschem/tunrosc_tb.py build/xschem

# tests and sign-off
test: check-netlists views pytest xschem layout model signoff

check-netlists: build/extracted/tunrosc.spice
	mkdir -p build/check
	$(PYTHON) ip/tunrosc_trim.py --output build/check/tunrosc_trim.spice
	cmp ip/tunrosc_trim.spice build/check/tunrosc_trim.spice
	$(PYTHON) ip/tunrosc_wires.py --output build/check/tunrosc_wires.spice
	cmp ip/tunrosc_wires.spice build/check/tunrosc_wires.spice

pytest:
	$(PYTHON) -m pytest -q

signoff: layout model views
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

# datasheet curves from the last full sign-off run
plots:
	$(PYTHON) doc/plots.py

# corner crossings, run once outside CI
crossings:
	$(PYTHON) benches/crossings.py $(CROSSINGS_FLAGS)

# all 32 codes on the mismatch samples at tt and ff_hot, run outside CI
MISMATCH_FLAGS ?= -j 4

mismatch-steps: layout model
	$(PYTHON) benches/mismatch_steps.py $(MISMATCH_FLAGS)

# trim search clocked by the transistors at the extreme corners, run outside CI
.PHONY: cosim-corners

cosim-corners: layout model
	@failed=""; for corner in ss_cold ff_hot; do \
		echo "signoff sim signoff/tunrosc.toml cosim --corner $$corner -j 1 --out build/cosim_$$corner"; \
		signoff sim signoff/tunrosc.toml cosim --corner $$corner -j 1 --out build/cosim_$$corner \
			|| failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "cosim-corners: a row missed or a run failed at:$$failed" >&2; exit 1; fi

# period jitter from transient runs with seeded noise sources, run outside CI
jitter-transient: layout model
	$(PYTHON) benches/jitter_transient.py $(JITTER_FLAGS)

clean:
	rm -rf build
