# Core latched at high current after a slow ramp

On a 1 ms ramp at slow_cold the first core settled at Vref = 2.32 V and 133 uA
instead of 750 mV (startup bench, schematic). The same state was the operating point that ngspice found at
tt without node sets, and the first point of a DC temperature sweep from -40 C.

Cause: the amplifier's load mirror ran at the top devices' current density, so
its diode node sat at vg. The start-up pulls vg to ground while vdda is still
too low for the amplifier to work; the mirror current grows with vdda, vb climbs
past the followers' range, and with vg (and so the pair drains) near 0.4 V the
input pair and its tail fall into triode. The amplifier then has no gain of
either sign, and the state holds itself.

Fix: the load devices were made 8u/8u, a quarter of the top devices' current
density, so the diode node stays near vdda - 0.9 V at any current and the pair
keeps its drain voltage. The systematic input offset this costs is 0.2 mV at
tt (vbe1 - vb at the operating point of the power bench, schematic). The start-up, the operating point and the
temperature sweep all land on the 750 mV state at the three corners since.
