* Options of the decks that power the macro up from a supply ramp: power,
* startup, idd, select, sequencing, testpath and cosim, and of pdown, whose
* release starts the core from its zero-current state in the same way. Each
* deck holds its own time step; cshunt is set by every one of them but cosim.
*
* The held time step, rshunt (1e12 Ohm from every node, under 4 pA a node) and
* gear integration keep ngspice from stopping with "timestep too small" at Q1
* while the core is still off or just leaving its zero-current state. chgtol is
* left at its default: with chgtol=1e-13 seven mismatch samples in 240 still
* stopped there (design note "Convergence of the operating point and of the
* power-up transients").
*
* maxord=1 keeps gear at first order (backward Euler), which sets the short
* steps of a power-up and most of its run time. On the extracted core, second
* order carried 20 to 30 ns steps across the turn of the zero-current npn13G2
* units' base charge, as the core started or was kicked by the vddd detector,
* and the next step then failed to converge at any length down to 1e-19 s in
* 2 of 120 mismatch samples of the power-up deck at tt (vdda near 0.76 V) and
* in 23 of 180 start-up runs at slow_cold. trtol=1 still let one run in 30
* stop (design note "Time step at the npn13G2 turn-on"). Second order with
* cshunt stopped the same way in 2 of 34 start-up samples at slow_cold (design
* note "Run time of the sign-off").
*
* cshunt=1e-15 puts 1 fF from every node to ground, less than the wiring of
* any extracted node. With maxord=1 alone the second cut's extracted core
* still stopped at a Q2 unit as it left its zero-current state on the 1 ms
* ramp (design note "Time step at the npn13G2 turn-on"). The cosim deck leaves
* it out: with it, three rows of the macro under its controller failed in the
* CI run of commit 6209557.
*
* klu: the KLU solver factors the extracted macro's matrix in under half the
* time of Sparse 1.3. The power-up deck at tt took 56 s with it and 125 s
* without, with the same figures to the printed digit (design note "Run time
* of the sign-off"). The pdown deck, which starts from its operating point,
* converged with it at every corner, and the mismatch, trim, line and iref
* decks take it too. The buffer deck keeps Sparse 1.3, since with KLU its
* operating point failed at tt, and so does the noise deck, since ngspice runs
* no .noise with KLU; the loop and psrr decks have not been tried with it.
.option reltol=1e-4 rshunt=1e12 method=gear maxord=1 klu
