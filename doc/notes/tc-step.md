# Slope step in Vref(T) near 55 C

The tc bench's sweep at tt showed Vref's slope going from -8.3 to -15.1 and
back to -11.2 uV/K between 50 and 60 C. `make tcstep` (doc/review/tcstep.txt,
2026-12-25, extracted core at the three corners and the schematic at tt, code
16) shows that the step is not in the circuit. It is a convergence artefact of
the sweep.

Cause: the tc bench runs `dc temp -40 125 5` at the netlist's reltol of 1e-4,
where ngspice accepts a Vref within about 75 uV of the solution. Each point
starts from the one before. On the step from 50 to 55 C the iteration stops
26.4 uV short, and the points after it start from there and stay 17 to 26 uV
low up to 125 C. The same 55 C point from a fresh operating point, or with
reltol at 1e-5 or tighter, lands 26.4 uV higher. At 1e-6 the 5 C sweep runs
-8.29, -9.82, -11.33 uV/K across the same points. It happens at every corner
and on the schematic too (26 to 27 uV, from 55 C at tt and fast_hot and from
50 C at slow_cold), since where the iteration happens to stop one step early
depends on the tolerance and not on a device.

Nothing in the circuit or the kit's models bends there. On a 1 C sweep from
40 to 70 C at reltol 1e-6 the second difference of Vref, vbe1, vb, ptat, vg,
vcas, the amplifier's nodes, the four branch currents and the gm of the pair
and followers never exceeds 1.3 times its own median. No core device changes
region (VDS - VDSAT keeps its sign on every device), and an rppd unit, an
npn13G2 unit and the HV pair and follower devices alone are just as smooth.
The model cards hold no temperature breakpoint: PSP and VBIC take tnom and tr
at 27 C with smooth scaling, rppd has only tc1, tc2 and its heads' tc1rc, and the only
conditional terms in the HV MOS cards depend on geometry and rfmode.

Effect: the box coefficient over -40 to 125 C at code 16 reads 0.14 ppm/C
high at tt (12.21 against 12.07) and fast_hot (21.48 against 21.33), and 0.18
low at slow_cold (15.82 against 16.00). Every tc row keeps its margin.

Fix: the tc bench and the model bench's core sweep set `option reltol=1e-6`
before their temperature sweeps, as the dose bench does. The iref bench sweeps
at 15 C steps at 1e-4 and was not changed; its row holds a coefficient near
170 ppm/C, far above an error of tens of uV.
