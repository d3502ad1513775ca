# tunrosc

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists sim test check-netlists pytest signoff plots crossings clean

all: netlists

# generated netlists
netlists: ip/tunrosc_trim.spice

ip/tunrosc_trim.spice: ip/tunrosc_trim.py
	$(PYTHON) ip/tunrosc_trim.py

# the whole oscillator at the typical corner
sim:
	signoff sim signoff/tunrosc.toml function --corner tt
	signoff sim signoff/tunrosc.toml current --corner tt
	signoff sim signoff/tunrosc.toml duty --corner tt

# tests and sign-off
test: check-netlists pytest signoff

check-netlists:
	mkdir -p build/check
	$(PYTHON) ip/tunrosc_trim.py --output build/check/tunrosc_trim.spice
	cmp ip/tunrosc_trim.spice build/check/tunrosc_trim.spice

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

# datasheet curves from the last full sign-off run
plots:
	$(PYTHON) doc/plots.py

# corner crossings, run once outside CI
crossings:
	$(PYTHON) benches/crossings.py $(CROSSINGS_FLAGS)

clean:
	rm -rf build
