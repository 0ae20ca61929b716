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
  answers another question, and the deck keeps its ramp for the runs that
  enable the buffer with the select (buffer_edge = 1). The runs with the
  buffer on before the select have no such nodes and start from the operating
  point (below).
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
against 1776 s, mismatch 1967 s against 1520 s), of which the macro
itself explains a part: alone on the machine, the power-up deck at tt took
61.7 s against 56 s before the tenth level shifter and the power-down
switches. The rest is load: the mismatch samples of that deck took 66 to 89 s
each in the CI run of d4f1e75, eight at a time. The faults took twice as long,
since the pd fault adds three pdown runs of 100 to 200 s, and the faults run
side by side.

One lever measured since: KLU in the command benches' decks (the option line
of vref/macro.py). With it the tester bench at tt (30 samples and the typical
run, eight at a time) met its three rows with the same figures as the CI run
of cd73f98 (2.263 mV worst, 0.2308 mV typical) in 1690 s of run time, against
2335 s in that CI run under a similar load. It is taken below.

## Where the time goes

Two measurements on single runs alone on the machine (2026-12-26):

- The power-up deck at tt: 67 s to 100 us, of which 58 s go to the first
  40 us (12,746 of 15,146 Newton iterations, 1657 time points rejected by the
  truncation check, steps of 3 to 14 ns over the ramp and the core's turn-on
  at 16.5 us); the settled 60 us after it take 8 s. First order sets these
  steps: the same 40 us took 20 s with gear at second order and 14 s with
  trap, both with cshunt, and 23 s with reltol 1e-3. Second order is not
  taken: with it and cshunt, the startup bench at slow_cold on the 10 us ramp
  stopped with "Timestep too small" at the Q2 unit x647 in 2 of the 34
  samples of `make startup_mismatch` (seeds 11 to 13) that had finished when
  the run was stopped (110012 at 15.38 us, 130011 at 15.47 us), the stop that
  first order mends (design note "Time step at the npn13G2 turn-on").
  reltol stays at 1e-4 for the figures' sake.
- One operating point of the macro (tc bench, code 16, tt): 16.5 s, of which
  2400 Newton iterations of dynamic gmin stepping; direct Newton does not
  converge from the kit's initial guess. With `.nodeset` on all 1483 nodes
  from its own solution it converged in 13 iterations, to 0.5 nV, but took
  6.7 s, since ngspice's nodeset handling cost 4.8 s over those 13 loads.
  Nodesets on part of the nodes (the 54 top-level nodes, 8 core nodes, the 892
  nodes within two levels of the top, the 591 deeper ones, the 439 thermal
  nodes) each left the 2400 iterations. Code 24 from code 16's nodesets with
  the trim nodes left free converged in 115 iterations but took 43 s. Nodesets
  are not taken.

## Under 30 minutes again

- The mismatch row's 30 samples take the macro's DC operating point at code
  16 (benches/mismatch.sp) instead of the power-up deck. Sigma of Vref is a DC
  figure: at tt the 30 samples gave 4.984 mV, as the power-up deck's
  4.98 mV, each sample within 39 uV of its power-up reading at 80 to 100 us
  (the operating point lies above it, on the slow tail's end). The 31 runs
  took 488 s of run time against 2301 s for the power-up deck's in the CI run
  of d4f1e75. `make sigma120 VIEW=extracted` from the operating point gave
  5.935 mV over its 120 samples against 5.933 mV powered up. The sign-off
  thus no longer powers up each mismatch sample at tt; start-up under mismatch is the record of `make startup_mismatch` (360
  runs at slow_cold and fast_hot on both ramps), and the startup bench powers
  the macro up at every corner in the sign-off.
- The pdown deck starts from the operating point at code 16 and raises pd
  after 5 us, instead of powering up from the ramp and raising pd at 40 us.
  The release still starts the core from its zero-current state, so the deck
  keeps the ramp decks' options. At tt the four runs met the three rows with
  34.96 nA (34.97 nA from the ramp) and 12.1 to 19.8 us, in 362 s of run time
  against 485 s in the CI run of d4f1e75.
- The command benches' decks (tc, model, tester, dietemp, dose) take the KLU
  solver. At tt each met its rows with the same figures as the CI run of
  cd73f98 (tc 749.7692 mV and 8.1933 ppm/C, model 0.1323 mV, dose's XMPA
  sensitivity 4.1065 mV/mV, dietemp 0.1425 to 0.3519 K over its 10
  samples), but for the dose bench's drift under the common shift, which lies
  at the level of the simulator's convergence (datasheet, Total dose): in the
  CI runs it moved from 3.62e-6 % to 3.88e-6 % at slow_cold, its worst; tc at slow_cold
  and fast_hot and dietemp at slow_cold and fast_hot gave the same figures
  too; `signoff sim` drew the dietemp row's 10 samples at those corners as
  well, and all 20 gave a figure (0.13 to 0.41 K at slow_cold, 0.12 to 0.31 K
  at fast_hot).
- `make signoff` runs the two configurations side by side, each into its own
  log, and prints the logs whole in turn.

The clean-clone CI run of d4c717c, with these four, passed in 1908 s, still
over the aim: signoff/vref.toml spec 1349 s (10,406 s of run time over the 8
cores: tester 1495 s, select 1468 s, pdown 1013 s, sequencing 812 s, dietemp
803 s, trim 657 s, mismatch 624 s) and faults 514 s; signoff/vref_core.toml
ended while the spec ran. The faults were now the longest part. signoff runs
each fault's row with one job of its own (`-j 1`), and the two start-up
faults reran all six runs of the startup row, two at a time, of 66 to 180 s
each on the faulty start-up; the 1 ms ramp's runs were the longest. Under
either fault every one of the six runs gave no figure.

- The startup row's 10 us ramp has a row of its own, startup_10, as the 20 us
  pulse has in pd_release_20, and the two start-up faults must fail it, so
  that each reruns three runs. The row startup still holds both ramps in the
  spec check, on the same runs.

The clean-clone CI run of ee15b93 passed in 1745 s, under the aim by 55 s:
spec 1445 s (11,031 s of run time: tester 1720 s, select 1604 s, pdown
1023 s, dietemp 893 s, sequencing 731 s, trim 704 s, mismatch 650 s) and
faults 258 s. The same spec check took 1349 s (10,406 s of run time) in the
run of d4c717c, so two runs of it differ by about 7%, which would take the
margin. Over the last 60 s of the spec check two runs were left (iref at
slow_cold, 116 s, and dose at slow_cold), since the iref and dose rows stood
after the select rows. Two more changes:

- The DC decks mismatch, trim, line and iref take KLU as well. Each gave the
  same figures as Sparse 1.3 to the printed digit at every corner it runs
  (trim 50.2126, 47.0844 and 3.1397 mV at fast_hot; line 0.416791 mV at
  slow_cold; iref 2.45082 uA at slow_cold; sigma 4.984451 mV on the 30
  samples), but for iref's pin compliance at fast_hot, 0.00176645 % against
  0.0017668 % (a difference of 4e-7 % of iref), in 88 to 98 s a trim corner with eight runs at a time against 210 to
  250 s in the CI run of ee15b93, and in 294 s for the 31 mismatch runs
  against 650 s. The buffer deck keeps Sparse 1.3 (its operating point failed
  with KLU), and noise too (no .noise with KLU); loop and psrr are not tried.
- The dose and iref rows stand ahead of the select rows in
  signoff/vref.toml, so that the select's eighteen runs of about 85 s end the
  spec check.

The clean-clone CI run of b35590a, with these two, passed in 1779 s: spec
1414 s (10,892 s of run time; mismatch, trim, line and iref took 1176 s
against 1832 s in the run of ee15b93, but pdown, sequencing, cosim and
dietemp took 482 s more on the same decks) and faults 321 s, whose start-up
runs on the faulty start-up took 85 to 215 s each. The run-to-run spread of
the same runs is as large as the cuts, so the 21 s left under the aim are not
a margin. One more change:

- signoff/vref.toml runs first, and signoff/vref_core.toml starts once the
  spec check of the first has ended, beside its faults, which keep at most
  eight runs going and fewer towards their end. Side by side from the start,
  the core's DRC, extraction and three tc runs had taken their share of the
  8 cores during the spec check instead.

The clean-clone CI run of 91543e5 passed in 1799 s: spec 1378 s and faults
372 s, the faults slower beside the core's configuration, which ended within
them. The four runs of this section took 1745 to 1908 s, so the run time sits
at the aim. One more change:

- The select runs with the buffer on before the select (buffer_edge = 0, nine
  of the eighteen) start from the macro's operating point with the buffer on,
  instead of powering up from the ramp. At the three corners the nine runs
  gave the same figures as the ramp runs of that CI run within 3 uV of dip
  and rise and 0.04 us of settling (fast_hot, vbe1: dip 4.8316 against
  4.8294 mV, settling 3.327 against 3.354 us), in 52 to 58 s each with nine
  runs at a time.

The trim deck went back to Sparse 1.3 with the third cut of the core. Under
KLU its run at tt on the extracted core stopped with "timestep too small" at a
Q1 unit at 135 us, the edge where code 9 comes in. The same run went through
with Sparse 1.3 and with KLU at a gmin of 1e-13, with figures within 0.6 uV
of each other (down 50.7688 against 50.7682 mV), and Sparse went through at
slow_cold and fast_hot too. Sparse took 118 s for the tt run by hand against
81 s for KLU with the lower gmin. The lower gmin had only that one run behind
it, so the deck takes the solver that has run every code at every corner. It
also holds its step to 0.2 us, since at ss, -40 C and 3.6 V it stopped on the
15 to 16 carry with the 0.5 us step (design note "Trim deck stalls at the
major carry").

## Result

The clean-clone CI run of commit 959e104 (the core's third cut) on 2026-12-27
passed in 1335 s (22.3 minutes), every binding row met and every planted fault
caught: signoff/vref.toml spec 1048 s and faults 240 s; signoff/vref_core.toml
(DRC 12 s, LVS 6 s, extraction 5 s, spec 96 s, fault 28 s) within the macro's
faults; the builds and Python tests the rest. The trim deck then still stepped
at 0.5 us; the 0.2 us step adds its share to the next run. The earlier runs of
this note, on the second cut, spread by about 10% for the same work. The
blocks' and the macro's configurations, still to come, will need their own
time.
