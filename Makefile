# durable-vref

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: power check test layout pex rtl model plots signoff review deadband headroom r3sweep branches units clean \
	overdrive startup_mismatch sigma120 sequencing_mismatch trim_extremes crossings noise_breakdown sigma_groups tcstep

# typical power-up: Vref, iref and supply current
power:
	$(SIGNOFF) sim signoff/vref.toml power --corner tt | grep -E '^power|row function_tt'

check: test layout pex rtl model signoff

# drawn core: Magic writes the GDS, EXTBlock goes over the rppd bodies (Magic
# leaves it out), and the two measured kit rules are printed
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/vref_core.tcl > magic.log 2>&1 < /dev/null
	@test -s build/layout/vref_core.gds || { tail -20 build/layout/magic.log; echo "layout: Magic wrote no GDS" >&2; exit 1; }
	@grep -h centroid build/layout/magic.log
	$(PYTHON) layout/extblock.py build/layout/vref_core.gds
	$(PYTHON) -m vref.layout_rules build/layout/vref_core.gds vref_core | tee build/layout/rules.txt

# the netlist that the sign-off simulates: Magic's extraction with selft=0 on
# every npn13G2, as in the schematic
pex:
	rm -f build/extracted/vref_core.spice build/extracted/vref_core.pex.spice
	$(SIGNOFF) extract layout/extract.toml vref_core
	$(PYTHON) layout/pex.py build/extracted/vref_core.spice build/extracted/vref_core.pex.spice

# the controller as ngspice's d_cosim loads it (benches/cosim.sp)
rtl: build/rtl/vref_tac.vvp

build/rtl/vref_tac.vvp: rtl/vref_tac.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# behavioural model for benches/model.py and benches/tester.py
# OpenVAF compiles for the build host's CPU by default; generic code runs on
# every CI machine.
model: build/model/vref.osdi

build/model/vref.osdi: model/vref.va
	@mkdir -p build/model
	openvaf --target_cpu generic $< -o $@

# datasheet plots from the last signoff run of signoff/vref.toml
plots:
	$(PYTHON) doc/plots.py

test:
	$(PYTHON) -m pytest -q tests

# signoff/vref.toml runs first; the other configurations start once its spec
# check has ended, beside its planted faults, which leave cores idle, and each
# writes its own log. The logs are then printed whole, one after the other
# (design note "Run time of the sign-off"). Should the first run end without a
# spec line, the others start when it ends.
MAIN_CONFIG := signoff/vref.toml

signoff:
	@mkdir -p build; status=0; pids=""; \
	log() { echo build/signoff.$$(basename $$1 .toml).log; }; \
	$(SIGNOFF) run $(MAIN_CONFIG) > $$(log $(MAIN_CONFIG)) 2>&1 & main=$$!; \
	while kill -0 $$main 2>/dev/null && ! grep -qE '^(PASS|FAIL) +spec ' $$(log $(MAIN_CONFIG)); do sleep 5; done; \
	for config in $(filter-out $(MAIN_CONFIG),$(CONFIGS)); do \
	  $(SIGNOFF) run $$config > $$(log $$config) 2>&1 & pids="$$pids $$!"; \
	done; \
	wait $$main || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(MAIN_CONFIG) $(filter-out $(MAIN_CONFIG),$(CONFIGS)); do cat $$(log $$config); done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# review runs, recorded under doc/review/ with the date and command
CORNERS := tt slow_cold fast_hot
REVIEW := benches/review/review.toml

review: deadband overdrive headroom r3sweep branches

deadband:
	@mkdir -p doc/review
	{ echo "$$(date -u +%F): make deadband (signoff sim $(REVIEW) deadband --corner CORNER), schematic"; \
	  for corner in $(CORNERS); do $(SIGNOFF) sim $(REVIEW) deadband --corner $$corner | sed -n 1p; done; \
	} | tee doc/review/deadband.txt

overdrive:
	@mkdir -p doc/review
	{ echo "$$(date -u +%F): make overdrive (signoff sim $(REVIEW) overdrive --corner CORNER), schematic"; \
	  for corner in $(CORNERS); do $(SIGNOFF) sim $(REVIEW) overdrive --corner $$corner | sed -n 1p; done; \
	} | tee doc/review/overdrive.txt

headroom:
	@mkdir -p doc/review
	{ echo "$$(date -u +%F): make headroom (signoff sim $(REVIEW) headroom --corner CORNER), schematic"; \
	  for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(REVIEW) headroom --corner $$corner | sed -n 1p; \
	    grep -v '^headroom:' build/signoff/review.sim.headroom/spec/headroom/$$corner/command.log | awk 'NR <= 11 || NF > 4'; \
	  done; \
	} | tee doc/review/headroom.txt

branches:
	@mkdir -p doc/review
	{ echo "$$(date -u +%F): make branches (signoff sim $(REVIEW) branches --corner tt --schematic), schematic"; \
	  $(SIGNOFF) sim $(REVIEW) branches --corner tt --schematic | sed -n 1p | tr ',' '\n' | grep '_ua='; \
	} | tee doc/review/branches.txt

r3sweep:
	@mkdir -p doc/review
	{ echo "$$(date -u +%F): make r3sweep ($(PYTHON) benches/review/r3sweep.py), schematic"; \
	  $(PYTHON) benches/review/r3sweep.py; \
	} | tee doc/review/r3sweep.txt

# mismatch runs with a seed of their own, apart from the sign-off's samples
JOBS ?= 4
SEED ?= 11
# start-up sets run side by side, each on JOBS cores
SETS ?= 1
RUNS := build/review
space := $(subst ,, )

# one line a set: samples that printed both figures, worst settle_us, vfinal_mv
# range, and the largest pull-down current of any sample
SAMPLE_SUMMARY = awk -v total="$$total" 'function finish() { if (settle != "" && final != "") { good++; if (worst == "" || settle > worst) worst = settle; \
	    if (low == "" || final < low) low = final; if (high == "" || final > high) high = final }; settle = final = "" } \
	  FNR == 1 && NR > 1 { finish() } /^settle_us =/ { settle = $$3 } /^vfinal_mv =/ { final = $$3 } \
	  /^pulldown_na =/ { if (pull == "" || $$3 + 0 > pull + 0) pull = $$3 } \
	  END { finish(); printf "%d of %d samples started and settled, worst settle_us %s, vfinal_mv %s to %s, pulldown_na at most %s\n", good, total, worst, low, high, pull; exit good < total || total == 0 }'

# every sample run that printed no $$figure, with the first complaint in its log
MISSING = for log in $$logs; do grep -q "^$$figure =" $$log || \
	  echo "  no figure from $$(basename $$(dirname $$log)): $$(grep -m1 -iE 'timestep too small|no figure|error' $$log | cut -c1-160)"; done

# 360 runs: three seeds of 30 samples at slow_cold and fast_hot on both ramps
SEEDS ?= 11 12 13
# REUSE=1 keeps every set whose run on disk has finished and runs the others
REUSE ?=

startup_mismatch:
	@mkdir -p doc/review
	{ echo "$$(date -u +%F): make startup_mismatch SEEDS='$(SEEDS)' SETS=$(SETS) JOBS=$(JOBS) REUSE=$(REUSE) (signoff sim signoff/vref.toml startup --corner CORNER --samples 30 --seed SEED --at ramp_us=RAMP), extracted core"; \
	  status=0; start=$$(date +%s); sets=""; \
	  for corner in slow_cold fast_hot; do for ramp in 10 1000; do for seed in $(SEEDS); do sets="$$sets $${seed}_$${corner}_$$ramp"; done; done; done; \
	  for set in $$sets; do \
	    if [ -n "$(REUSE)" ] && grep -qE '^startup .*mismatch' $(RUNS)/startup_mismatch/$$set.log 2>/dev/null; then \
	      echo "set $$set: the finished run on disk is reused"; continue; fi; \
	    while [ $$(jobs -pr | wc -l) -ge $(SETS) ]; do sleep 5; done; \
	    seed=$${set%%_*}; rest=$${set#*_}; corner=$${rest%_*}; ramp=$${rest##*_}; \
	    out=$(RUNS)/startup_mismatch/$$set; rm -rf $$out; mkdir -p $$out; \
	    $(SIGNOFF) sim signoff/vref.toml startup --corner $$corner --samples 30 --seed $$seed --at ramp_us=$$ramp \
	      --out $$out -j $(JOBS) > $$out.log 2>&1 & \
	  done; \
	  wait; \
	  for set in $$sets; do \
	    seed=$${set%%_*}; rest=$${set#*_}; corner=$${rest%_*}; ramp=$${rest##*_}; out=$(RUNS)/startup_mismatch/$$set; \
	    printf 'seed %s %s ramp_us=%s: ' $$seed $$corner $$ramp; \
	    total=$$(ls -d $$out/spec/startup/*sample_* 2>/dev/null | wc -l); logs=$$(ls $$out/spec/startup/*sample_*/run.log); \
	    $(SAMPLE_SUMMARY) $$logs || status=1; \
	    figure=settle_us; $(MISSING); \
	    grep -E '^startup .*mismatch' $$out.log || { echo "  no mismatch figures, see $$out.log"; status=1; }; \
	  done; \
	  echo "$$(( ($$(date +%s) - start + 30) / 60 )) minutes with SETS=$(SETS) and JOBS=$(JOBS)$(if $(REUSE), for the sets not reused)"; \
	  [ $$status = 0 ] || echo "FAILED: a run stopped or a sample gave no figure"; \
	  exit $$status; \
	} | tee doc/review/startup_mismatch.txt

# least, greatest, mean and sigma of named figures over the sample runs
FIGURES = awk -v total="$$total" -v names="$$names" 'BEGIN { count = split(names, name, " ") } \
	  function finish(  k, all) { all = 1; for (k = 1; k <= count; k++) { if (value[k] == "") { all = 0; continue } \
	    seen[k]++; sum[k] += value[k]; square[k] += value[k] ^ 2; \
	    if (seen[k] == 1 || value[k] < low[k]) low[k] = value[k]; if (seen[k] == 1 || value[k] > high[k]) high[k] = value[k]; value[k] = "" } \
	    good += all } \
	  FNR == 1 && NR > 1 { finish() } { for (k = 1; k <= count; k++) if ($$1 == name[k] && $$2 == "=") value[k] = $$3 } \
	  END { finish(); printf "%d of %d samples printed every figure\n", good, total; \
	    for (k = 1; k <= count; k++) if (seen[k] > 1) { mean = sum[k] / seen[k]; \
	      printf "  %s: least %.5g, greatest %.5g, mean %.5g, sigma %.4g\n", name[k], low[k], high[k], mean, sqrt((square[k] - seen[k] * mean ^ 2) / (seen[k] - 1)) } \
	    exit good < total || total == 0 }'

# VIEW=extracted runs the drawn core from its extraction (make layout pex first)
VIEW ?= schematic
VIEW_FLAG = $(if $(filter extracted,$(VIEW)),,--schematic)
VIEW_NAME = $(if $(filter extracted,$(VIEW)),extracted core,schematic)
SIGMA_SUFFIX = $(if $(filter extracted,$(VIEW)),_extracted,)

sigma120:
	@mkdir -p doc/review $(RUNS)/sigma120$(SIGMA_SUFFIX)
	{ echo "$$(date -u +%F): make sigma120 VIEW=$(VIEW) (signoff sim signoff/vref.toml mismatch $(VIEW_FLAG) --corner tt --samples 120 --seed $(SEED)), $(VIEW_NAME)"; \
	  status=0; out=$(RUNS)/sigma120$(SIGMA_SUFFIX); \
	  $(SIGNOFF) sim signoff/vref.toml mismatch $(VIEW_FLAG) --corner tt --samples 120 --seed $(SEED) --out $$out -j $(JOBS) > $$out.log 2>&1 || status=1; \
	  grep -E '^row sigma' $$out.log || { echo "no sigma row, see $$out.log"; status=1; }; \
	  total=$$(ls -d $$out/spec/mismatch/*sample_* 2>/dev/null | wc -l); logs=$$(ls $$out/spec/mismatch/*sample_*/run.log); \
	  names="vref_mv"; $(FIGURES) $$logs || status=1; \
	  figure=vref_mv; $(MISSING); \
	  [ $$status = 0 ] || echo "FAILED: a run stopped, a sample gave no figure or the row was missed"; \
	  exit $$status; \
	} | tee doc/review/sigma120$(SIGMA_SUFFIX).txt

# vddd held off for 500 us after vdda reaches 2.5 V, 10 us ramp
sequencing_mismatch:
	@mkdir -p doc/review $(RUNS)/sequencing_mismatch
	{ echo "$$(date -u +%F): make sequencing_mismatch (signoff sim signoff/vref.toml sequencing --schematic --corner tt --samples 30 --seed $(SEED) --at hold_us=500), schematic"; \
	  status=0; out=$(RUNS)/sequencing_mismatch; \
	  $(SIGNOFF) sim signoff/vref.toml sequencing --schematic --corner tt --samples 30 --seed $(SEED) --at hold_us=500 --out $$out -j $(JOBS) > $$out.log 2>&1 || status=1; \
	  total=$$(ls -d $$out/spec/sequencing/*sample_* 2>/dev/null | wc -l); logs=$$(ls $$out/spec/sequencing/*sample_*/run.log); \
	  names="shift_max_mv early_error_pct move_pct vref_early_mv vref_final_mv shift_ramp_mv"; \
	  $(FIGURES) $$logs || status=1; \
	  figure=move_pct; $(MISSING); \
	  awk '$$1 == "shift_max_mv" && $$3 > 300 || $$1 == "early_error_pct" && $$3 > 1 || $$1 == "move_pct" && $$3 > 1 { print "  beyond its row: " FILENAME ": " $$0; bad = 1 } \
	    END { exit bad }' $$out/spec/sequencing/*sample_*/run.log || status=1; \
	  [ $$status = 0 ] || echo "FAILED: a run stopped, a sample gave no figure or a figure lies beyond its row"; \
	  exit $$status; \
	} | tee doc/review/sequencing_mismatch.txt

# tc at forced codes at fast_hot; line at the end codes at slow_cold and fast_hot
# The rows trimmed and tc_typical hold only at the searched code and at tt, so
# only the rows tc and line are read here.
trim_extremes:
	@mkdir -p doc/review $(RUNS)/trim_extremes
	{ echo "$$(date -u +%F): make trim_extremes (signoff sim signoff/vref.toml tc --schematic --corner fast_hot --at code=0,16,31; line --corner slow_cold,fast_hot --at code=0,31), schematic"; \
	  status=0; out=$(RUNS)/trim_extremes; \
	  $(SIGNOFF) sim signoff/vref.toml tc --schematic --corner fast_hot --at code=0,16,31 --out $$out/tc -j $(JOBS) > $$out/tc.log 2>&1; \
	  grep -E '^(tc |row tc,)' $$out/tc.log; \
	  [ $$(grep -c '^tc .*tc_ppm=' $$out/tc.log) = 3 ] && grep -q '^row tc, met' $$out/tc.log || status=1; \
	  $(SIGNOFF) sim signoff/vref.toml line --schematic --corner slow_cold,fast_hot --at code=0,31 --out $$out/line -j $(JOBS) > $$out/line.log 2>&1; \
	  grep -E '^(line |row line,)' $$out/line.log; \
	  [ $$(grep -c '^line .*line_mv=' $$out/line.log) = 8 ] && grep -q '^row line, met' $$out/line.log || status=1; \
	  [ $$status = 0 ] || echo "FAILED: a run gave no figure or the row tc or line was missed"; \
	  exit $$status; \
	} | tee doc/review/trim_extremes.txt

# each block's shortest bench at the crossings of the ranges
CROSSINGS := ff_hot_low,ss_cold_high,ss_hot_low,ff_cold_low,sf_cold_low,fs_hot_low
CROSSING_BENCHES := power tc trim line psrr startup testpath loop buffer

crossings:
	@mkdir -p doc/review $(RUNS)/crossings
	{ echo "$$(date -u +%F): make crossings (signoff sim benches/review/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS); lshift_unit --corner ss_cold_high), extracted core"; \
	  echo "function_tt and tc_typical are rows of the typical corner only; their lines below are for information."; \
	  status=0; out=$(RUNS)/crossings; \
	  $(SIGNOFF) sim benches/review/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --out $$out/blocks -j $(JOBS) > $$out/blocks.log 2>&1; \
	  grep -E '^($(subst $(space),|,$(CROSSING_BENCHES))) ' $$out/blocks.log; \
	  grep -E '^row ' $$out/blocks.log || status=1; \
	  ! grep -E '^row ' $$out/blocks.log | grep -vE '^row (function_tt|tc_typical),' | grep -vq ', met on' || status=1; \
	  $(SIGNOFF) sim benches/review/crossings.toml lshift_unit --corner ss_cold_high --out $$out/lshift -j 1 > $$out/lshift.log 2>&1 || status=1; \
	  grep -E '^lshift_unit ' $$out/lshift.log || status=1; \
	  [ $$status = 0 ] || echo "FAILED: a run stopped, a figure is missing or a row was missed"; \
	  exit $$status; \
	} | tee doc/review/crossings.txt

# noise at 10 kHz by device, string, term and block; sigma by device group
ANALYSIS ?= build/analysis_work

noise_breakdown:
	@mkdir -p doc/review $(ANALYSIS)
	{ echo "$$(date -u +%F): make noise_breakdown (signoff sim signoff/vref.toml noise --corner CORNER -j 1; $(PYTHON) benches/review/noise_breakdown.py), extracted core"; \
	  status=0; \
	  for corner in $(CORNERS); do \
	    $(SIGNOFF) sim signoff/vref.toml noise --corner $$corner --out $(ANALYSIS)/noise_$$corner -j 1 > $(ANALYSIS)/noise_$$corner.log 2>&1; \
	    grep -E '^noise ' $(ANALYSIS)/noise_$$corner.log || status=1; \
	  done; \
	  $(PYTHON) benches/review/noise_breakdown.py $(foreach corner,$(CORNERS),$(ANALYSIS)/noise_$(corner)/spec/noise/$(corner)) || status=1; \
	  [ $$status = 0 ] || echo "FAILED: a noise run gave no figure or its dump did not add up"; \
	  exit $$status; \
	} | tee doc/review/noise_breakdown.txt

# SIGMA_ARGS=--read-only summarises the runs already made
SIGMA_ARGS ?=

sigma_groups:
	@mkdir -p doc/review $(ANALYSIS)
	{ echo "$$(date -u +%F): make sigma_groups $(SIGMA_ARGS) ($(PYTHON) benches/review/sigma_groups.py: signoff sim benches/review/sigma_groups.toml mismatch --schematic --corner tt --samples 30 --seed $(SEED) -D cells=COPY -j 2), schematic"; \
	  $(PYTHON) benches/review/sigma_groups.py --work $(ANALYSIS)/sigma_groups --samples 30 --seed $(SEED) --jobs 2 $(SIGMA_ARGS); \
	} | tee doc/review/sigma_groups.txt

# Vref(T) near 55 C: the tc sweep at two tolerances, a 1 C sweep of the core and the kit's devices alone
TCSTEP_RUNS := tt:extracted slow_cold:extracted fast_hot:extracted tt:schematic

tcstep:
	@mkdir -p doc/review $(RUNS)/tcstep
	{ echo "$$(date -u +%F): make tcstep (signoff sim benches/review/tcstep.toml tcstep --corner CORNER [--schematic]), extracted core at three corners, schematic at tt"; \
	  status=0; \
	  for run in $(TCSTEP_RUNS); do \
	    corner=$${run%%:*}; view=$${run#*:}; out=$(RUNS)/tcstep/$${corner}_$$view; \
	    $(SIGNOFF) sim benches/review/tcstep.toml tcstep --corner $$corner $$([ $$view = schematic ] && echo --schematic) \
	      --out $$out -j 1 > $$out.log 2>&1 || status=1; \
	    echo; echo "=== $$corner, $$view"; \
	    grep -E '^tcstep .*wide_gap_uv=' $$out.log || { echo "no figures, see $$out.log"; status=1; }; \
	    grep -vE '^[a-z_0-9]+ = ' $$out/spec/tcstep/$$corner/command.log || status=1; \
	  done; \
	  [ $$status = 0 ] || echo "FAILED: a run stopped or printed no figures"; \
	  exit $$status; \
	} | tee doc/review/tcstep.txt

# block unit benches at the three corners
units:
	for bench in lshift_unit vdet_unit trim_ron_unit; do \
	  for corner in tt slow_cold fast_hot; do \
	    $(SIGNOFF) sim benches/review/review.toml $$bench --corner $$corner | sed -n 1p; \
	  done; \
	done

clean:
	rm -rf build spec
