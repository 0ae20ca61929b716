# durable-vref

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: power check test signoff review deadband headroom r3sweep units clean

# typical power-up: Vref, iref and supply current
power:
	$(SIGNOFF) sim signoff/vref.toml power --corner tt | grep -E '^power|row function_tt'

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config | tee build/signoff.$$(basename $$config .toml).log || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# review runs, recorded under doc/review/ with the date and command
CORNERS := tt slow_cold fast_hot
REVIEW := benches/review/review.toml

review: deadband headroom r3sweep

deadband:
	@mkdir -p doc/review
	{ echo "$$(date -u +%F): make deadband (signoff sim $(REVIEW) deadband --corner CORNER), schematic"; \
	  for corner in $(CORNERS); do $(SIGNOFF) sim $(REVIEW) deadband --corner $$corner | sed -n 1p; done; \
	} | tee doc/review/deadband.txt

headroom:
	@mkdir -p doc/review
	{ echo "$$(date -u +%F): make headroom (signoff sim $(REVIEW) headroom --corner CORNER), schematic"; \
	  for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(REVIEW) headroom --corner $$corner | sed -n 1p; \
	    grep -v '^headroom:' build/signoff/review.sim.headroom/spec/headroom/$$corner/command.log | awk 'NR <= 11 || NF > 4'; \
	  done; \
	} | tee doc/review/headroom.txt

r3sweep:
	@mkdir -p doc/review
	{ echo "$$(date -u +%F): make r3sweep ($(PYTHON) benches/review/r3sweep.py), schematic"; \
	  $(PYTHON) benches/review/r3sweep.py; \
	} | tee doc/review/r3sweep.txt

# block unit benches at the three corners
units:
	for bench in lshift_unit vdet_unit trim_ron_unit; do \
	  for corner in tt slow_cold fast_hot; do \
	    $(SIGNOFF) sim benches/review/review.toml $$bench --corner $$corner | sed -n 1p; \
	  done; \
	done

clean:
	rm -rf build spec
