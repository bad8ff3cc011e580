# ----------------------------------------------------------------------------
# Makefile  tests, sign-off and design sweeps
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/dunlin.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff conv drift

# what CI runs
check: test signoff

test:
	PYTHONPATH=. $(PYTHON) -m pytest -q tests

# every configuration, whole, then the open items
signoff:
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# typical conversion, five mean counts
conv:
	signoff sim $(CONFIG) conv --corner typical | grep -E "mean_level|min_step|trim_code|power_uw"

# tune and ring over every code, temperature and supply, into doc/drift.rst
drift:
	PYTHONPATH=. $(PYTHON) scripts/drift.py
