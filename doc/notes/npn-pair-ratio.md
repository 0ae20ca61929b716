# The core's npn pair ran at 1:20

The specification fixes the pair at a 1:10 emitter ratio with k = 2, so that
dVBE = VT ln 20. The second cut of the core had Q1 at four units and Q2 at
eighty, an emitter ratio of 1:20 and a density ratio of 40, and its README and
datasheet wrote the formula with ln 40. Every row was met, and the layout
matched the schematic, so LVS carried the same pair into the extracted core.

Cause: the second cut's noise attempt 2 raised Q2 from forty to eighty units
to lower the gain from the amplifier and R2 to Vref, and left Q1 at four. No
check counted the units, so every bench and LVS passed on the changed pair.

Fix: Q1 is eight units and Q2 keeps its eighty. `tests/test_npn_pair.py`
counts the diode-connected units on vbe1 and ptat in `cells/vref_core.spice`
and fails on any ratio but 1:10, and `make pex` refuses an extracted core whose
pair is not at 1:10. Before the repair the test failed with "npn pair Q1:Q2
is 4:80, not 1:10".

Q1's density halves, so VBE1 falls by VT ln 2 and dVBE by the same. R2 went
from 27 to 21 units, which keeps the trim's range up above 46 mV (it is five
units times the branch current, whatever R4's count), and R3 was set again by
the tc bench on the schematic (`signoff sim signoff/vref.toml tc --schematic`
on copies of the project with the strings rewritten, before the amplifier
changes of the third cut):

| R3 units | R3/R2 | tc ppm/C at tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 104 | 4.95 | 44.8 | not run | not run |
| 106 | 5.05 | 20.4 | 8.7 | 32.7 |
| 107 | 5.10 | 7.9 | 21.8 | 16.8 |
| 108 | 5.14 | 9.3 | 28.1 | 11.8 |
| 110 | 5.24 | 30.2 | 52.1 | 17.4 |

Every run of the sweep gave its figure. R3 = 107 with R1 = 53 has the
smallest worst corner. R2 at 22 units reached only 16.8 ppm/C at tt with R3 at
112, the end of the same sweep, and by the design review's estimate (N4) it
leaves the trim's range up near 45 mV. R4 stays at 72 units: code 16 gives
749.1 mV at tt. The trim bench on the schematic of the same copy then gave
50.2 mV down and 47.1 mV up at fast_hot, with a largest step of 3.14 mV.

The drawn npn array is now 10 by 13 sites: Q1's eight units point-symmetric
about the centre, Q2's eighty around them and a ring of dummies. Six R2 units
at the outer ends of the middle resistor row became dummies, three a side, so
R2 keeps its centroid. The restored ratio cost noise, and the attempts to win
it back are in the design note "Noise attempts of the core's third cut".

## What the ratio moved elsewhere

Two parts that hold a figure of the core failed with the new pair before
they were set again.

- The model's r2_units stayed at 27, and the model row read 87.3 mV against
  2 (model bench at tt, extracted core). `tests/test_model_fit.py` compares
  the model's unit counts with the schematic and failed with it. r2_units is
  21 and the defaults are the fit of that bench, 0.16 mV.
- VBE1 fell by VT ln 2, to 632 to 641 mV at 27 C through the buffer over the
  corners and the tester bench's samples, and the tester's window of 620 to
  720 mV was left 12 mV from it. With the planted buffer fault (input pair
  drawn unequal) VBE1 read 606.8 mV, the tester rejected the die, and
  tester_typical gave no figure instead of failing, so the faults check
  failed (sign-off run of the working tree before commit 959e104). The
  window is 590 to 690 mV, and on a patched copy the fault now gives 27.66 mV
  against 5. The die-temperature windows follow N near 21 in the same way.
