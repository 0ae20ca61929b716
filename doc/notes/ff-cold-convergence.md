# Convergence of the operating point and of the power-up transients

The line bench at fast_hot and -40 C stopped with a singular matrix inside the
core resistor strings and failed gmin and source stepping, and the tc bench's
sweep from -40 C took minutes per corner.

Fix: the operating-point decks set rshunt=1e12 (under 1 pA at any core node).
On the line bench at fast_hot and -40 C this moved Vref by 0.03 mV against a run
that converged with node sets instead.

The power-up transients stopped with "timestep too small" at Q1 in about one
run in ten (mismatch samples, testpath at slow_cold), always while the core was
still off and Q1 sat within a millivolt of zero bias. At the failing step the
npn13G2 instance evaluates to NaN. No single integration setting removed it:
gear, trapezoidal, a larger chgtol, abstol or trtol each mended some failing
runs and broke others, and a small deck with Q1 alone did not reproduce it.

Fix: the transient decks use gear with chgtol=1e-13 and hold the time step to
0.05 us (0.25 us on the 1 ms start-up ramp). With these, all 30 mismatch samples
of the power-up deck ran at tt, at about 50 s of CPU each. A run that still
stops is reported by signoff as a run with no value, never as a pass.
