# Noise attempts of the core's second cut

The first cut gave 569 nV/rtHz at tt and 10 kHz (507 to 671 over the corners)
against the 300 of the specification's stretch row. The budget note ("Noise and
sigma budget of the core") splits that by device and term and projects the
levers. The attempts below each change the core netlist, and every figure comes
from the noise, idd and loop benches of `signoff/vref.toml` on the schematic
(`signoff sim signoff/vref.toml BENCH --corner C --schematic`), with the other
blocks from their schematics. The breakdowns come from
`benches/review/noise_breakdown.py` on the noise run's folder.

## Attempt 1: the plan's levers

What changed: the branch current rose 1.25 times by shortening the resistor
unit from 13.5 to 10.8 um with every count kept. The mirror tops became two
10 um sections of five 2.4 um fingers (240 um2 against flicker, and about
0.16 V more source-gate voltage at slow_cold). The followers moved to weak
inversion at about 2 uA (200 by 2 um), the pair to 180 by 4.5 um at 1.8 uA,
the follower sources to three fingers of the top unit, the tail to five
times its reference, and Q1 and Q2 to 4 and 40 units. Cc grew to 60 by 60 um.

Result at tt: 298.3 nV/rtHz, 26.04 uA, phase margin 79.4 degrees, Vref
740.6 mV before re-centring. By group the mirror tops gave 168, the rppd
strings 151 (R2 alone 117), the followers 119, the pair 116, the load 63, the
npn 64 and the follower sources 50.

Side runs on this core, tt: followers at 100 by 1 um gave 304.9 (more
flicker), at 300 by 3 um 297.3; the pair at 120 by 3 um gave 302.5; follower
sources of four fingers gave 292.9 at 27.43 uA, over the 27 uA budget.

The tops' stack sat 164 mV below the first cut's gate voltage at slow_cold
(1336 against 1172 mV source-gate), so only about 36 mV of the 0.2 V allowed
was left for more overdrive.

## Attempt 2: a larger Q2 array

Every amplifier error reaches Vref with the gain R4 (1/R3 + 1/R2), and R2 sets
its largest term. Raising the density ratio from 20 to 40 (Q2 at 80 units)
raises dVBE by VT ln 2, so R2 grows from 22 to 27 units for the same PTAT
current. The gain to Vref then falls by about 15%, and R2's own noise at Vref
falls as the square root of its value.

Result: 270.1 nV/rtHz at tt, 248.3 at slow_cold, 305.0 at fast_hot, 26.04 uA,
phase margin 77.6 degrees at tt. A middle step, Q2 at 60 units and R2 at 25,
gave 280.1 at tt.

## Attempt 3: the amplifier's current

The vcas sink was halved (0.35 uA saved, the vcas stack halved in width with
it, so vcas stays where it was), and the tail went from five to six times its
reference. Result: 267.1 at tt, 246.2 at slow_cold, 300.6 at fast_hot,
26.41 uA, phase margin 75.9 degrees at tt. The same current spent on four
finger follower sources with a tail of four gave 270.2 at tt. The followers at
400 by 2 um (W/L 200, twice the area) then gave 264.5 at tt and 297.7 at
fast_hot.

## Attempt 4: re-centred, with the supply that was left

R3 was set again with Q1 at its new density. At tt, 104 units gave 44 ppm/C,
106 gave 21, 108 gave 8.8 and 110 gave 27 (`make r3sweep`), but 108 gave 27.9
at slow_cold and 106 gave 31.2 at fast_hot. R3 = 107 with R1 = 53 gave 8.0 at
tt, 20.8 at slow_cold and 17.0 at fast_hot (tc bench, schematic), inside the
first cut's worst of 21.8, so R3 is 107 units and R1 53. R4 went from 69 2/3
to 72 units, which puts code 16 at 749.7 mV at tt. The larger R3 lowered the
branch current and so the supply, which left room for follower sources of four
fingers, with the vcas sink at a quarter of the tail reference.

Cc then went from 60 by 60 to 30 by 30 um. The gates on vg (the tops, the
follower sources, the buffer's bias and the rest, some 3700 um2 of gate) hold
several times Cc's charge, so Cc sets little of the dominant pole: 20 by 20 um
still gave 77.6 degrees at slow_cold and 82.7 at fast_hot, and PSRR at 10 kHz
moved by 0.2 dB.

The headroom run at slow_cold then showed the tops' drain-end sections only
62 mV above saturation, because the narrow vcas stack sat higher than the
wider one it replaced. Seven 10 um sections in place of five give 173 mV.

Result on the extracted core (`make noise_breakdown`): 268.1 nV/rtHz at tt,
248.8 at slow_cold and 299.0 at fast_hot, so the row is met at every corner,
with 1 nV/rtHz to spare at fast_hot. By group at tt the mirror tops give 166,
the rppd strings 144 (R2 110, R3 70, R4 58), the pair 95, the followers 87,
the npn 55, the load 51 and the follower sources 36. The supply current is
26.98 uA at tt (`make branches`, schematic). On the extracted core with the
five-section vcas stack the loop's phase margin was 76.0 to 81.8 degrees over
the three corners (loop bench), and PSRR at
10 kHz with seven sections is 50.3 dB at worst (psrr bench, extracted core).

## Sigma

The sign-off's 30 samples give 4.98 mV on the extracted core of attempt 4
(mismatch bench, seed of the sign-off, CI run of commit 6209557), against
12.50 mV for the first cut; with the five-section vcas stack they gave 3.99.
The projections before each run, from the budget note's group sigmas, were
7.8 mV for attempt 1 (Q1 at four units, the tops' larger area) and about
6.9 mV for attempts 2 to 4 (the gain from the amplifier's input to Vref down
from 4.7 to 4.1). No mismatch run was made on attempts 1 to 3. The measured
figure lies well under the projection. `make sigma120 VIEW=extracted` on the
second cut gives 5.93 mV over 120 of 120 samples with seed 11, 738.2 to
773.2 mV (doc/review/sigma120_extracted.txt), against the 8 mV aimed at.
