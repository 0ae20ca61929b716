# durable-vref

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: power check test signoff review deadband headroom r3sweep clean

# typical power-up: Vref, iref and supply current
power:
	$(SIGNOFF) sim signoff/vref.toml power --corner tt | grep -E '^power|row function_tt'

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config | tee build/signoff.$$(basename $$config .toml).log || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# review runs, recorded under doc/review/
review: deadband headroom r3sweep

deadband:
	$(PYTHON) benches/review/deadband.py | tee doc/review/deadband.txt

headroom:
	$(PYTHON) benches/review/headroom.py | tee doc/review/headroom.txt

r3sweep:
	$(PYTHON) benches/review/r3sweep.py | tee doc/review/r3sweep.txt

clean:
	rm -rf build spec
