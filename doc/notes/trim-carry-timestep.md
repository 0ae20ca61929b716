# Trim deck stalls at the major carry

With the third cut of the core the trim deck stopped twice on the extracted
core, each time with "timestep too small" at an npn13G2 unit as a code came
in:

- at tt under KLU, at a Q1 unit at 135 us, where code 9 comes in (sign-off
  run of the working tree before commit 959e104);
- at ss, -40 C and 3.6 V under Sparse 1.3, at a Q2 unit at 225 us, where the
  code steps from 15 to 16 and all five switches change (`make crossings`).

The review of the plan had seen the second case on the schematic at fast_hot
(design review, M4).

Cause: the circuit settles in every case. On the same ss, -40 C and 3.6 V
deck, run by hand with ngspice from the crossings run's folder (extracted
core), a tighter relative tolerance (1e-5) and a maximum step of 0.2 us in
place of 0.5 us both run every code through and give the same figures to the
printed digit (down 51.1511 mV, up 47.9538 mV, largest step 3.1975 mV), while
KLU and a gmin of 1e-13 stop at the same unit. A 0.5 us step lets the solver
take a step across the switch edge that leaves the npn's VBIC model at -40 C
without a converged point, and it then cuts the step to nothing.

Fix: the trim deck solves with Sparse 1.3 (KLU stopped at tt) and holds its
step to 0.2 us, the cheaper of the two settings that ran through (about 160 s
against 240 s for the ss, -40 C and 3.6 V run by hand). The deck then runs at
the three sign-off corners and the six crossings (`make crossings`,
doc/review/crossings.txt).
