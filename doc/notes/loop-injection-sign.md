# Loop-gain bench gave a phase margin of 184 degrees

The first loop bench combined the voltage and current injections with the
current ratio taken with the wrong sign, so the current-injection gain came out
180 degrees from the voltage-injection gain and the combined loop gain crossed
0 dB with the wrong phase.

Fix: the current ratio is the current flowing into the injection source over
the current into the mirror-gate side. The two injections now agree at low
frequency, where the gate side is a pure capacitance, and the margin at tt is
79 degrees (loop bench, schematic).
