# Start-up released too close to the operating point

With a 3:1 width ratio in the Q2 detector the start-up let go only when the
drop across R2 reached 50 to 75 mV, which is 81 to 93% of the operating current
(deadband review run, schematic). At slow_cold that left 12 mV between the
release and the operating dVBE of about 62 mV, a few sigma of the detector's
offset.

Fix: a 2:1 ratio, which releases at 32 to 47 mV of R2 drop, 64 to 83% of the
operating current, still 25 to 41% of the operating current above the end of
the dead band at the three corners (make deadband, schematic,
doc/review/deadband.txt).
