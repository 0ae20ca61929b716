# Run time of the sign-off

## Failing case

The clean-clone CI run of commit dfadb95 on 2026-12-26 passed, but took
3079 s: signoff/vref.toml spec 2488 s, its faults 322 s, signoff/vref_core.toml
about 200 s. Other ngspice runs (the experiments below) ran beside it on the
same 8 cores for part of that time, so the figure is high, but the clean-clone
run of 6209557 had already taken 1613 s for the spec check alone, with its
cosim rows failing early. CI aims at 30 minutes.

## Cause

The second cut's extracted core is a larger netlist (1472 nodes with cshunt
at tt), and the time went to transients on it. By the time stamps of that
run's folders, the 30 mismatch samples of the power-up deck took 6119 s of
the 8 cores' time, the 18 select runs 2692 s, the 30 tester samples 2689 s,
the three trim runs 1387 s and the six sequencing runs 1155 s.

One power-up run at tt, alone on the machine, with `rusage all`:

| Deck | Time points | Time | Where |
|---|---|---|---|
| 200 us, step held to 0.02 us, Sparse 1.3 | 11,072 accepted, 1186 rejected | 228 s, of which matrix load 124 s and factor 69 s | 5000 points between 100 and 200 us, where Vref has settled |
| 200 us, 0.05 us, Sparse 1.3 | 5667 accepted | 152 s | |
| 100 us, 0.05 us, Sparse 1.3 | | 125 s | |
| 100 us, 0.05 us, KLU | | 56 s | |

The held step, not the circuit, set the number of points after start-up, and
Sparse 1.3's factorisation was over half of the rest. Vref settles with a slow
tail: 749.725 mV over 40 to 50 us, 749.734 mV over 80 to 100 us, 749.746 mV
over 180 to 200 us (tt, extracted core).

## Fix

- The decks that power the macro up from a ramp (power, mismatch, startup,
  idd, select, sequencing, testpath, cosim) share their options in
  `benches/ramp_options.inc`, which adds the KLU solver. At tt each of them
  gave the same figures with KLU as the CI run of dfadb95 with Sparse 1.3 to
  the printed digit (cosim's trim_step_mv 48.358).
- The power-up deck holds 0.05 us, as the startup deck does on the same 10 us
  ramp, and reads Vref over 80 to 100 us; at tt that is 12 uV below the
  reading at 200 us.
- The select deck holds 0.05 us, as the startup deck does.
- The trim deck starts the core from its operating point at code 0 and steps
  the code up by one every 15 us in one transient, as the tester writes it on
  a running core, reading Vref over the last 1 us of each code. Against the 32
  operating points it replaces, every code agrees within 0.8 uV at tt and
  slow_cold. At fast_hot the codes read low by a drift that grows over the
  run to 23.7 uV at code 31, so down_mv reads 17 uV lower and the largest step
  1.5 uV lower. A run at the three corners took 130 s a corner against 270 s
  at tt before.
- The rows of the sequencing and cosim benches, a few long single runs, now
  stand ahead of the select, dose and iref rows in signoff/vref.toml. The
  sign-off starts the project's own rows' runs in about that order. In the
  CI run of a16518c these two came last, so over its last 140 s the run kept
  only three to six of the eight cores busy; in that of b1c9116 they started
  at 665 and 687 s, before select, dose and iref, and the run ended with the
  dose and iref runs.

The clean-clone CI run of a16518c, with the first three changes and before the
last two, took 1975 s: spec 1561 s (11,730 s of run time over the 8 cores,
the tester's samples 2518 s and the mismatch samples 2253 s the largest),
faults 198 s and signoff/vref_core.toml 188 s.

## Tried and not taken

- KLU for every simulation (`[spice] options`): ngspice runs no `.noise` with
  KLU, and the buffer deck's operating point failed at tt with it. The decks
  that start from a DC operating point keep Sparse 1.3.
- The trim codes as one DC sweep of a code voltage, so that each point starts
  from the previous one: ngspice fell back to gmin stepping at most points
  (itl2=400 too), and it was no faster than the 33 operating points.
- The trim codes stepped in one transient, 5 us a code: each code read about
  70 uV low. After a step the loop settles with a time constant near 1.3 us
  (code 0 to 1 at tt: 1.49 mV of 3.18 after 1 us, within 1 uV after 15 us),
  so a code needs 12 to 15 us; that run would save under a third.
- The select deck from the operating point instead of a ramp, the select at
  5 us: it ran in a third of the time, but enabling the buffer with a select
  then lifted Vref by up to 136.9 mV at slow_cold instead of 98.5. The
  disabled buffer's floating internal nodes start from the operating point's
  values instead of the charge that the power-up leaves on them, so the run
  answers another question, and the deck keeps its ramp.
- Operating-point options on one trim code at tt: noopiter, gminsteps=1 and
  itl1=400 took 2644 to 3045 Newton iterations, as the default 2745 did;
  gminsteps=0 went to source stepping, which failed.

## Result

The clean-clone CI run of commit b1c9116 on 2026-12-26 passed in the time
given in the README's Results: signoff/vref.toml spec 1064 s (8170 s of run
time over the 8 cores: tester 1776 s, mismatch 1520 s, select 1173 s,
sequencing 612 s, cosim 449 s, tc 408 s, trim 343 s, startup 339 s) and its
faults 200 s.

## With the power-down and die-temperature benches

The clean-clone CI run of commit cd73f98 (power-down and die temperature
added) passed in 2171 s, over the 30-minute aim again: spec 1544 s, faults
396 s, signoff/vref_core.toml 207 s. Over the 8 cores the spec's runs took
12,150 s: the new pdown bench 1420 s (twelve runs, the 200 us pulse the
longest) and dietemp 815 s (twelve runs of two operating points each), and
the other benches about 1700 s more than in the run of b1c9116 (tester 2335 s
against 1776 s, mismatch 1967 s against 1520 s), which the tenth level
shifter alone does not explain. The faults took twice as long. This is not
solved yet.

One lever measured since: KLU in the command benches' decks (the option line
of vref/macro.py). With it the tester bench at tt (30 samples and the typical
run, eight at a time) met its three rows with the same figures as the CI run
of cd73f98 (2.263 mV worst, 0.2308 mV typical) in 1690 s of run time, against
2335 s in that CI run under a similar load. The tc, model, dose and dietemp
benches have not been run with it, so it is not taken yet.
