# Noise attempts of the core's third cut

The third cut puts the npn pair back at the specification's 1:10 (Q1 at eight
units, Q2 at eighty, R2 at 21 units, design note "The core's npn pair ran at
1:20"). dVBE falls from VT ln 40 to VT ln 20, R2 falls with it, and the gain
from every amplifier error and from R2's own noise to Vref rises. With the
second cut's amplifier the noise bench gave 299.3 nV/rtHz at tt and 338.4 at
fast_hot against 300 (schematic), where the second cut had 268.1 and 299.0.
At fast_hot the largest terms were R2's first string (118.7), the branch B top
(107.9), each pair device (102.7) and each follower (96.7).

Every figure below comes from the noise, idd and loop benches of
`signoff/vref.toml` on the schematic (`signoff sim signoff/vref.toml BENCH
--corner C --schematic`, each attempt on a copy of the project with
`cells/vref_core.spice` changed), with the other blocks from their schematics.
The breakdown names are those that the noise bench prints, largest first.
Every run quoted here gave its figure.

## Attempt 1: the tail, its reference and the vcas sink widened

What changed: XMNT from 12 to 30 um (six fingers of 5 by 8 um), XMNR from 2 to
5 um and XMNC from 0.5 to 1.25 um, so every ratio on nb is kept and the tail's
W/L goes from 1.5 to 3.75. With Q1 at eight units the tail node sits VT ln 2
lower, and the headroom run (`benches/review/headroom.py`, schematic) showed
XMNT only 104 mV above saturation at fast_hot; widened it has 181 mV. This
clears the way for more amplifier current and is not itself a noise lever.

Result: 299.2 at tt, 275.1 at slow_cold and 338.3 at fast_hot, 26.96 uA at
tt, phase margin 80.7 degrees at slow_cold and 84.2 at fast_hot.

## Attempt 2: the follower sources at five fingers

What changed: on top of attempt 1, XMSA, XMSA2, XMSB and XMSB2 from four to
five fingers of the top unit, so each follower carries about 3.4 uA against
2.7. The supply rises to 28.33 uA at tt, inside the 28.5 uA that the plan
allows (5% under the 30 uA row). The two follower-source units take the two
dummy slots of the tops' grid, and the grid is reordered so that every device
keeps its centroid on the centre.

Result: 295.5 at tt, 272.5 at slow_cold and 332.4 at fast_hot, phase margin
81.4 degrees at slow_cold and 84.7 at fast_hot. At fast_hot the followers fell
from 96.7 to 88.0 each; R2 (118.7), the branch B top (107.9) and the pair
(102.5 each) did not move.

## Attempt 3: the tail at seven times its reference

What changed: on top of attempt 2, XMNT from six to seven fingers, so the pair
carries about 2.4 uA a side.

Result: 292.4 at tt, 270.3 at slow_cold and 327.9 at fast_hot, with the pair
at 97.2 each at fast_hot, but 29.01 uA at tt, over the 28.5 uA allowed. It is
left out for the supply, and the design keeps attempt 2.

## Not tried

A PTAT share in the amplifier's bias (a copy of dVBE/R2 in the tail reference)
would hold the pair's and followers' gm flatter with temperature. The current
through R2 is available only as Q2's collector current, so a copy needs an npn
mirror on ptat or a second PTAT cell, either of which adds a bias circuit to
the one that the specification describes, and it moves the loop's gain with
temperature. Lengthening the mirror tops lowers their noise current by about
5% for 25% more length at the same current, and every copy on vg (in the core,
the start-up and the buffer) must follow it.

## Where it stands

On the extracted core (`make noise_breakdown`, doc/review/noise_breakdown.txt)
the design gives 295.5 nV/rtHz at tt, 272.5 at slow_cold and 332.4 at
fast_hot. By group at fast_hot the rppd strings give 172.3 (R2 alone 136.0),
the mirror tops 171.2, the input pair 144.9 and the followers 124.4. R2 is
fixed by the ratio and the temperature coefficient and the tops by their
current, and those two groups alone come to about 243. The noise row is met
at tt and slow_cold and missed at fast_hot, and `signoff/pending` lists it
with these figures.
