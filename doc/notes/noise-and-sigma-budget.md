# Noise and sigma budget of the core

Vref noise at 10 kHz and untrimmed Vref sigma both come from a handful of device
groups in the core. This note puts the measured share of each group beside the
plan's budget for the second cut, and works out what each planned change buys.

## Runs

| Figures | Command (2026-12-25) | View |
|---|---|---|
| noise by device, string, term and group, three corners | `make noise_breakdown` (doc/review/noise_breakdown.txt) | extracted core, other blocks schematic |
| sigma by device group, 30 samples, seed 11, tt | `make sigma_groups` (doc/review/sigma_groups.txt) | schematic |
| gm and gm/Id of the noise devices, three corners | `signoff sim benches/review/review.toml operating --schematic --corner C` | schematic |

Every figure under "Levers" is a projection. It scales the measured terms by the
rule given in its row, and no circuit with the change has been simulated.

## Noise at 10 kHz

The noise bench's total is 568.6 nV/rtHz at tt (506.3 at slow_cold, 669.6 at
fast_hot). The devices summed in power give the same total to 0.1%. Each row
below adds the power of both devices of a pair or every unit of a string.

| Source (nV/rtHz at Vref) | Plan now | tt | slow_cold | fast_hot | Plan target |
|---|---|---|---|---|---|
| followers XMFA, XMFB | 307 | 307.3 | 259.2 | 381.3 | 120 |
| input pair XMPA, XMPB | 238 | 238.1 | 207.7 | 288.3 | 100 |
| load mirror XMLA, XMLB | 184 | 183.4 | 161.7 | 223.1 | 70 |
| follower sources XMSA, XMSA2, XMSB, XMSB2 | 210 | 208.3 | 174.1 | 260.9 | 70 |
| mirror tops (XMTB 201, XMTR 141, XMTA1 and XMTA2 30 each at tt) | 245 | 249.0 | 248.1 | 248.1 | 160 |
| rppd strings | 175 | 167.7 | 154.1 | 184.8 | 145 |
| npn (Q1 units 33 each at tt) | about 75 with the rest | 71.0 | 65.0 | 78.8 | 60 |
| the rest (cascodes, tail, trim switches, other blocks) | | 2.6 | 2.2 | 4.9 | |
| total | 569 | 568.6 | 506.3 | 669.6 | about 290 |

The resistor strings at tt, with every rppd unit of the extraction assigned to
its string by the nets it connects:

| String | Units | nV/rtHz |
|---|---|---|
| R2 | 22 | 130.5 |
| R3 | 104 | 80.2 |
| R4 | 75 | 63.7 |
| R1 | 52 | 17.1 |
| trim | 93 | 17.6 |

By term at tt, channel thermal noise gives 450 nV/rtHz (62.6% of the power),
the term that ngspice reports as induced gate noise 216 (14.5%), flicker 202
(12.6%), the rppd bodies and heads 168 (8.7%), npn shot noise 71 (1.5%) and the
series and well resistances of the devices 17. Flicker is largest in the mirror
tops (137 of their 249) and the input pair (100 of 238), and small in the
followers (61 of 307).

Note that the induced gate term is larger than we expect at 10 kHz: the usual
estimate for a 400 um2 gate at these currents is below 1 nV/rtHz. We take it to
be part of PSP's correlated channel noise as the model splits it, and scale it
with the channel term below. It was not checked against frequency.

## Sigma by device group

Each group ran with the kit's mismatch on its own devices and `mm_ok=0` on
every other device. HV MOS, rppd, npn13G2 and cap_cmim all take `mm_ok` as an
instance parameter. A device with `mm_ok=0` draws no random number, so the
later devices' draws move: a group's 30 samples are other draws from the same
distributions, not the whole circuit's samples with some devices held. The
sigma of 30 samples has a standard error near 13%.

| Group | Devices | Sigma (mV) | Share of variance | Plan target (mV, 120 samples) |
|---|---|---|---|---|
| npn | Q1 (2 units), Q2 (20 units) | 8.75 | 72% | 6.1 |
| amplifier | followers and their sources, pair, load, tail and its reference, Cc | 4.41 | 18% | 3.1 |
| mirror tops | XMTA1, XMTA2, XMTB, XMTR, XMTI | 3.21 | 10% | 2.5 with the cascodes |
| resistors | every rppd unit of the core and the trim switches | 0.60 | 0.3% | 1.2 |
| cascodes | the five cascodes and the vcas bias | 0.007 | 0 | |
| start-up and mux | | below 0.001 | 0 | |
| the rest | detector, level shifters, test buffer | below 0.001 | 0 | |
| root sum of squares | | 10.33 | | |
| whole circuit, every group on | | 10.21 | | 8 |

Every sample of the eight runs gave a figure. The runs took 10.5 to 12.2
minutes each at two jobs (about 90 minutes in all). The groups add up to the
whole within the sampling error, so no group of any weight is left out. The
bench's own load devices keep their mismatch in every run. The power-up deck
gained `maxord=1` while the runs went on, so the start-up and mux group and the
rest ran with it and the other groups without it. Both of those groups sit at
750.52 mV in every sample, the same as the cascode group's mean. The amplifier's
4.41 mV is about 0.94 mV of input offset, with the gain of 4.7 from XMPA to
Vref measured on the extracted core.

## Levers

The operating points that the amplifier lever needs, at tt:

| Device | Id (uA) | gm/Id (1/V) | Inversion coefficient, n = 1.3 |
|---|---|---|---|
| follower XMFA | 0.72 | 10.3 | 5.4 |
| pair XMPA | 0.76 | 15.3 | 1.8 |
| load XMLA | 0.76 | 7.7 | |
| top XMTB | 2.83 | 4.24 | |

We scale each measured term as follows.

| Lever | Scaling assumed |
|---|---|
| L1: branch current k times, every string k times fewer units, tops k times wider | rppd thermal, npn shot and every term of the tops fall as 1/sqrt(k); the amplifier keeps its current and its gain to Vref |
| L2: followers and pair at m times the current and W/L 10 at the same gate area, sources and load m times wider | gm from the EKV curve with the measured gm/Id and n = 1.3; channel and induced gate noise as 1/sqrt(gm); flicker unchanged; the noise current of the sources and load grows as sqrt(m) and is divided by the new gm |
| L3: tops' overdrive 0.2 V higher at slow_cold, same gate area | square law, with today's overdrive taken as 2 Id/gm = 0.40 V at slow_cold, so gm falls to 0.67 times; thermal noise current as sqrt(gm), flicker current as gm |
| L4: Q1 and Q2 as 4 and 40 units | same currents and gm, so the npn noise is unchanged; each side's area error averages over twice the units |

Noise at Vref (nV/rtHz) after each lever:

| Case | tt | slow_cold | fast_hot |
|---|---|---|---|
| now | 568.6 | 506.3 | 669.6 |
| L1, k = 1.3 | 548.9 | 485.5 | 651.7 |
| L1, k = 1.5 | 540.0 | 475.9 | 643.7 |
| L2, m = 2 (gm 2.8 and 2.6 times) | 424.4 | 388.9 | 480.4 |
| L2, m = 2.5 (gm 3.2 and 3.1 times) | 413.8 | 381.2 | 465.2 |
| L2, m = 3 (gm 3.7 and 3.5 times) | 406.3 | 375.6 | 454.5 |
| L3 | 546.4 | 481.4 | 651.0 |
| L1 k = 1.3, L2 m = 2.5, L3 | 360.9 | 325.2 | 417.2 |
| L1 k = 1.5, L2 m = 2, L3 | 363.2 | 324.1 | 424.8 |
| L1 k = 1.5, L2 m = 3, L3 | 341.9 | 308.0 | 395.2 |

The supply current is 18.8 uA at tt (`make branches`). L1 adds 11.3 (k - 1) uA
in branches A, B and Vref, with iref held at 2.83 uA by its mirror ratio, and
L2 adds 2.96 (m - 1) uA in the followers and the tail. The first two combined
cases draw 26.6 and 27.4 uA, against the plan's 27 uA; the third draws 30.4 uA,
over the 30 uA row.

So the planned levers, within the supply budget, reach about 360 nV/rtHz at tt
and 420 at fast_hot, not the 290 of the plan. After them the followers give
178, the mirror tops 169, the pair 159 and the strings 147 at tt. Two terms do
not move with current: the pair's flicker (100) and the followers' flicker
(61). W/L 10 leaves the followers at an inversion coefficient near 3, so more
gm needs a higher W/L than 10 (W/L 40 at the same area gives about 4.9 times
the gm at m = 2.5, and the followers near 149). The pair's flicker falls only
with gate area, which H9 already charges to Cc.

Sigma after the levers, from the measured group sigmas:

| Group | Now (mV) | After (mV) | Rule |
|---|---|---|---|
| npn | 8.75 | 6.19 | L4, 1/sqrt(2) |
| amplifier | 4.41 | 3.6 to 4.4 | same gate areas; the part from the load and sources falls with the pair's gm/Id (0.81 times) |
| mirror tops | 3.21 | 1.88 | L3 (gm/Id 0.67 times) and L1 (k = 1.3 wider) |
| resistors | 0.60 | 0.68 | L1 by count, sqrt(k) |
| total | 10.33 | 7.4 to 7.9 | |

The npn array is the lever that matters for sigma, and the amplifier's offset
is the next term. The plan's 3.1 mV for the amplifier needs about twice the
gate area of whichever devices carry its offset, which this run does not
separate. L1 scaled by unit count costs a little resistor matching, so scaling
the unit's width instead would keep it.
