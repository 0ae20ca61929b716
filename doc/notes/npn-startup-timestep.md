# Time step at the npn13G2 turn-on

The start-up and power-up decks integrate with gear at reltol 1e-4, rshunt
1e12 and a held step (0.05 us on the 10 us ramp, 0.25 us on the 1 ms ramp,
and 0.02 us in the power-up deck when these runs were made; that deck now
holds 0.05 us, design note "Run time of the sign-off"). On the schematic that
ran every recorded sample. On the extracted core it did not.

## Failing case

Startup bench at slow_cold on the extracted core, 30 mismatch samples a seed,
run on 2026-12-25 with
`signoff sim signoff/vref.toml startup --corner slow_cold --samples 30 --seed SEED --at ramp_us=RAMP`:

| Seed | 10 us ramp | 1 ms ramp |
|---|---|---|
| 12 | 1 of 30 stopped (14.12 us) | 5 of 30 (269 to 426 us) |
| 13 | 5 of 30 (14.12 to 14.15 us) | 4 of 30 (425 to 426 us) |
| 14 | 1 of 30 (14.14 us) | 7 of 30 (425.6 to 426.1 us) |

Every stop reads "Timestep too small" with a step of 6e-20 or 3e-19 s, and
names a unit of Q2 (mostly the first, x463), once a unit of Q1 and once node
vdda. The power-up deck behind the mismatch row stopped the same way in 2 of
the 120 samples of `make sigma120 VIEW=extracted` (seed 11, samples 110010 and
110117, at 2.33 and 2.30 us). Copies of stopped decks run by hand (samples
120008, 110010, 110117 and 110011) stop at the same instant to the printed
digit, so the cases below are repeatable. The idle clamp of vref_mux moved
from vss to vref while these sets ran: the 10 us sets and the 1 ms set of
seed 12 have the clamp on vss, the 1 ms sets of seeds 13 and 14 on vref, and
both stop the same way.

The stops fall on two events. On the 10 us ramp and at 425 us on the 1 ms
ramp (vdda near 1.06 V) the core is leaving its zero-current state. In sample
120008 of seed 12 the kick pulls vcas from 2.36 to 1.47 V in 1.1 us, which
couples ptat and vbe1 down to about -1 mV, and at 14.06 us the mirror starts
to feed the core and ptat turns back up. Steps of 19 to 33 ns run through
that turn up to 14.1248 us, and the next step then fails at every length. At
269 and 274 us on the 1 ms ramp (vdda near 0.68 V) and at 2.3 us in the
power-up deck (vdda near 0.76 V) the core is still off and the vddd
detector's output is falling (0.54 to 0.11 V in 2 us).

## What the step collapses on

The npn13G2 instances have neither a thermal node nor an excess-phase node:
`showmod` on a Q2 unit gives rth = 0 and selft = 0 (the kit sets rth from its
selft, and ngspice's VBIC heats itself only for rth above zero; the unit's
node t stays at 0 V) and td = 0 (the kit's sw_nqs is 0). What the unit
integrates is its junction and base charge. At the stop in sample 120008 the
B-E charge of x463 moves from -1.90 aC at the turn to -1.34 aC at the last
accepted point, while the B-C charge holds its constant epi term of 0.75 aC.

Looser Newton settings do not help. On sample 120008, itl4=100 and
gmin=1e-10 stop at the same instant, abstol=1e-10 stops 0.1 us earlier and
reltol=1e-3 4 us later. At a step of 1e-19 s the truncation limit on these
charges (reltol times chgtol over the step, about 10 A) is far above anything
in the circuit, so the last cuts come from the unit failing to converge at
any step length, not from the truncation check. The message names whatever failed a convergence test
last, a device or a node, so one stop names node vdda.

The integration up to the event decides it. Settings that shorten the steps
or lower the order before the event mend stops, and first order mends all:

| Setting (on the stopped decks) | Runs through |
|---|---|
| chgtol=1e-16 | the 7 tried on the 10 us ramp, sample 120013 on the 1 ms ramp and the two power-up samples; not sample 120026 (269 us) |
| trtol=1 | 14 of 14 tried; in the full set afterwards sample 110011 (seed 11, 1 ms, 274.5 us) still stopped |
| method=trap | not sample 120008, which stops earlier (14.03 us) |
| cshunt=1e-15 | the 3 tried, but it puts 1 fF on every node of the circuit |
| maxord=1 | all 26 |

With trtol=1 the step drops to 4 to 6 ns three times between 14.04 and
14.22 us in sample 120008, where second order at the default trtol took one
20 ns step. We read this as second order carrying the zero-current units'
base charge across its turn in too long a step, which leaves a state from
which the next step cannot be solved at any length. ngspice does not print
which of the unit's branch currents fails its test, so the branch is not
named here.

## Fix

`benches/startup.sp` and `benches/power.sp` set `maxord=1` beside
`method=gear`, so every charge is integrated by backward Euler, with the reason
written in each deck. The testpath deck then stopped the same way at the
crossing ff_cold_low (13.3 us, Q2's first unit) and ran through with
`maxord=1`, so every deck that powers the macro up in a transient (idd,
testpath, select, sequencing and cosim as well) now sets it. The truncation
check still sets the step. Sample 120001 of seed 12 (10 us ramp) took 5185
points against 4355 and about a quarter longer, and settled at 11.05 us
against 11.00 us with the same 749.152 mV.

## Runs

On the extracted core with the fix (2026-12-26): `make sigma120 VIEW=extracted`
ran all 120 samples of the first cut, 10.20 mV (the second cut's record has
since replaced it in doc/review/sigma120_extracted.txt), and the two
samples that had stopped (110010 and 110117) give 732.44 and 762.11 mV. `make crossings`, now
on the extracted core, gave a figure in every run, the testpath run at
ff_cold_low included, and met every row (doc/review/crossings.txt). `make
startup_mismatch` runs seeds 11, 12 and 13 of 30 samples at slow_cold and
fast_hot on both ramps, 360 runs (doc/review/startup_mismatch.txt). Every
one of them ran through without a simulator stop and gave its figure, in 51
minutes with three sets side by side on two cores each. At slow_cold the 10 us
ramp settled in 11.60 to 12.97 us, at fast_hot in 11.46 to 13.89 us. Four
samples at fast_hot (110026, 110030, 120008 and 130017) start at 713.7 to
719.8 mV untrimmed. An earlier bench window of 720 to 780 mV left them without
a figure, and the bench now counts a core as started from its pull-down
currents and a window of 690 to 810 mV (design review, J5).

## Second cut

On the second cut's extracted core (Q2 at 80 units) the same stop came back
with `maxord=1`: in the sign-off's startup bench at slow_cold on the 1 ms ramp
(432.5 us) and in the sequencing bench at tt on the 1 ms ramp (312.7 us), at a
Q2 unit each time, as the core left its zero-current state. On copies of the
two stopped decks each of cshunt=1e-15, chgtol=1e-16, trtol=1 and a held step
of 0.05 us on the 1 ms ramp ran through. The decks now add cshunt=1e-15 to
`maxord=1`. It puts 1 fF from every node to ground, less than the wiring of
any node of the extracted core, and it costs no run time, where the shorter
step would have made every 1 ms run five times longer. chgtol and trtol had
each left one stop in the first cut's full sets.

With that setting `make startup_mismatch` ran all 360 runs on the second cut's
extracted core to their figure (doc/review/startup_mismatch.txt, 2026-12-26),
the worst settle on the 10 us ramp 15.46 us at slow_cold and 16.05 us at
fast_hot. Nine of the twelve sets ran under the make target with `SETS=3
JOBS=2`, and the three fast_hot sets on the 1 ms ramp ran beside them with the
same `signoff sim` command, two jobs and one; `make startup_mismatch REUSE=1`
then wrote the record from the finished runs, so the record's minutes do not
cover them. The twelve sets took about 65 minutes in all.

Since then the decks that power up from a ramp take their options from
`benches/ramp_options.inc`, which adds the KLU solver, and the power-up deck
holds 0.05 us instead of 0.02 us (design note "Run time of the sign-off").
With these `make sigma120 VIEW=extracted` ran all 120 samples of the second
cut at tt to their figure, 5.93 mV (doc/review/sigma120_extracted.txt). The
start-up runs above were made with Sparse 1.3 and have not been repeated with
KLU; the sign-off's startup bench runs with it at every corner.

## Second order with cshunt

To cut the sign-off's run time (design note "Run time of the sign-off"),
second order was tried again with cshunt=1e-15 and KLU: `make
startup_mismatch` with `maxord=1` left out of `benches/ramp_options.inc`, on
2026-12-26. Of the 34 samples at slow_cold on the 10 us ramp that had
finished when the run was stopped, 2 stopped with "Timestep too small" at the
Q2 unit x647 (110012 at 15.38 us and 130011 at 15.47 us, steps of 6e-20 s).
First order stays.

Since then the mismatch row's samples take the macro's operating point
(`benches/mismatch.sp`) instead of the power-up deck, so `make sigma120` no
longer powers its samples up either. Its run with the power-up deck, cited
above (120 of 120, 5.93 mV), was replaced in doc/review/sigma120_extracted.txt
by a run from the operating point (120 of 120, 5.93 mV). Start-up under
mismatch is `make startup_mismatch`'s record.
