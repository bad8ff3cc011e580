# ----------------------------------------------------------------------------
# Makefile  tests, sign-off and design sweeps
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/dunlin.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test layout signoff conv drift crossings kickback finesweep overrange startup-mismatch plots

# what CI runs
check: test layout signoff

# drawn cells, GDS and LEF under build/ and never committed: every script in
# layout/ but the shared helpers draws one leaf cell of its own name
LAYOUT_PYTHON ?= python3
DRAWN         := $(filter-out sky130,$(patsubst layout/%.py,%,$(wildcard layout/*.py)))

layout: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/extracted/%.spice) $(DRAWN:%=build/lef/%.lef)

build/gds/%.gds: layout/%.py layout/sky130.py
	@mkdir -p build/gds
	PYTHONPATH=. $(LAYOUT_PYTHON) layout/$*.py $@

# Extracted netlists, which each drawn cell's configuration takes as the other
# drawn cells in its bench, so that both search the same code as sign-off.
# A cell is extracted under its own configuration, or the one named here.
EXTRACT_CONFIG_dunlin_bias_ref := signoff/dunlin_bias.toml

build/extracted/%.spice: build/gds/%.gds
	signoff extract $(or $(EXTRACT_CONFIG_$*),signoff/$*.toml) $*

# LEF abstracts, written by Magic from the GDS (scripts/lef.tcl)
build/lef/%.lef: build/gds/%.gds scripts/lef.tcl
	@mkdir -p build/lef/$*
	cd build/lef/$* && CELL=$* GDS=../../gds/$*.gds LEF=../$*.lef \
	    magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    ../../../scripts/lef.tcl > ../$*.magic.log 2>&1 \
	    || { tail -n 20 ../$*.magic.log; exit 1; }
	@test -s $@ || { echo "no LEF written for $*" >&2; exit 1; }

test:
	PYTHONPATH=. $(PYTHON) -m pytest -q tests

# Every configuration, whole and side by side, then the open items. The drawn
# cells' runs are short and fill the cores that conv leaves idle.
SIGNOFF_JOBS ?= $(shell nproc)

signoff:
	@mkdir -p build/logs
	@pids=""; \
	for config in $(CONFIGS); do \
	    signoff run -j $(SIGNOFF_JOBS) $$config > build/logs/$$(basename $$config .toml).log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# typical conversion, five mean counts
conv:
	signoff sim $(CONFIG) conv --corner typical | grep -E "mean_level|min_step|trim_code|power_uw"

# tune and ring over every code, temperature and supply, into doc/drift.rst
drift:
	PYTHONPATH=. $(PYTHON) scripts/drift.py

# vtof, ranges and startup at the crossings, into doc/crossings.rst
crossings:
	PYTHONPATH=. $(PYTHON) scripts/crossings.py

# clock kickback against the slow_cold ring, into doc/kickback.rst
kickback:
	signoff sim $(CONFIG) kickback --corner slow_cold
	PYTHONPATH=. $(PYTHON) scripts/kickback.py

# fine input sweep around clock ratios at slow_cold, into doc/finesweep.rst
finesweep:
	signoff sim $(CONFIG) finesweep --corner slow_cold
	PYTHONPATH=. $(PYTHON) scripts/finesweep.py

# both ranges up to 1.98 V at every corner, into doc/overrange.rst
overrange:
	PYTHONPATH=. $(PYTHON) scripts/overrange.py

# start-up of fixed mismatch samples at typical and slow_cold
MISMATCH_CORNERS ?= typical slow_cold
MISMATCH_SAMPLES ?= 5
MISMATCH_JOBS    ?= 2

startup-mismatch:
	@status=0; \
	for corner in $(MISMATCH_CORNERS); do \
	    signoff sim $(CONFIG) startup --corner $$corner --samples $(MISMATCH_SAMPLES) \
	        -j $(MISMATCH_JOBS) --out build/signoff/dunlin.mismatch.$$corner || status=1; \
	done; \
	for corner in $(MISMATCH_CORNERS); do \
	    for log in build/signoff/dunlin.mismatch.$$corner/spec/startup/*/command.log; do \
	        run=$$(basename $$(dirname $$log)); \
	        if grep -q '^time_ns =' $$log; then \
	            echo "$$run $$(grep -E '^(time_ns|trim_code) =' $$log | tr '\n' ' ')$$(grep -o 'CPU time [0-9]* s' $$log)"; \
	        else \
	            echo "$$run failed: $$(tail -n 1 $$log)"; \
	        fi; \
	    done; \
	done; \
	exit $$status

# datasheet plots from the whole sign-off run, into doc/img
plots:
	PYTHONPATH=. $(PYTHON) scripts/plots.py build/signoff/dunlin/spec doc/img
