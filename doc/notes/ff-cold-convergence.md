# Convergence of the operating point and of the power-up transients

The line bench at fast_hot and -40 C stopped with a singular matrix inside the
core resistor strings and failed gmin and source stepping, and the tc bench's
sweep from -40 C took minutes per corner.

Fix: the operating-point decks set rshunt=1e12 (under 1 pA at any core node).
On the line bench at fast_hot and -40 C (schematic) this moved Vref by 0.03 mV against a run
that converged with node sets instead.

The power-up transients stopped with "timestep too small" at Q1 in a few runs
in thirty (mismatch samples, testpath at slow_cold), always while the core was
still off. Most stops fell near vdda = 0.74 V, where the level shifters and the
vddd detector resolve, and at the failing step the npn13G2 instance evaluates
to NaN. No integration setting alone removed it: gear, trapezoidal, a larger
chgtol, abstol or trtol each mended some failing runs and broke others, and a
small deck with Q1 alone did not reproduce it.

Fix, first part: the transient decks use the trapezoidal rule with
chgtol=1e-13 and a time step held to 0.05 us (0.25 us on the 1 ms start-up
ramp); the power-up deck, which the mismatch row runs on thirty samples, holds
it to 0.02 us. That mended the samples that had failed, but sample 18 of the
next thirty-sample run stopped the same way at 2.29 us (vdda = 0.756 V), in the
step where the vddd detector's output fell and the nine level shifters resolved.
At that step every core node sat within a few mV of ground with every core
device off, so the nodes around Q1 had almost no conductance to anything.

Fix, second part: the transient decks also set rshunt=1e12, as the
operating-point decks already did (1e12 Ohm from every node, under 4 pA a node
at 3.6 V). Sample 18 then ran through and settled at 745.5 mV, and all thirty samples
ran (signoff sim signoff/vref.toml mismatch --corner tt, schematic, sigma
7.59 mV). A run that still
stops is reported by signoff as a run with no value, never as a pass.

Later, startup runs at slow_cold on 30 mismatch samples with other seeds
stopped ngspice in 2 of 30 runs on the 10 us ramp ("timestep too small" at Q1
at 14.1 us, as the start-up pulled vcas down and the core began to conduct).
With rshunt in place, gear integration ran the same deck through, so every
transient deck now sets `method=gear` beside rshunt and chgtol. The startup
bench on 30 fixed-seed samples at slow_cold and fast_hot on both ramps is the
recorded run `make startup_mismatch` (doc/review/startup_mismatch.txt).

With gear and chgtol=1e-13 the recorded runs still stopped seven samples in
240: four of the startup bench at slow_cold (seed 11, stops at 14.07, 14.08 and
3.53 us on the 10 us ramp and at 268 us on the 1 ms ramp) and three of the
power-up deck at tt (stops near 2.29 us, vdda near 0.76 V). Each of the seven
ran through with gear and chgtol at its default, with no change of time step,
and so did every other sample of the 120 startup runs. The transient decks
now leave chgtol at its default.

On the extracted core, 2 of the 120 samples of `make sigma120 VIEW=extracted`
(seed 11) stopped the power-up deck the same way near 2.3 us (vdda near
0.76 V), at one of Q2's units. Each of the two ran through with trapezoidal
integration, with chgtol=1e-13 or with the step held to 0.01 us, settling at
732.5 and 762.1 mV, so the stop is numerical and moves with any small change
of the integration. No setting has yet been shown to run every sample of both
120-sample sets; the two samples stand in `signoff/pending`.
