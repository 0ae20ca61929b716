# durable-vref datasheet

durable-vref is a 750 mV bandgap voltage reference with a matching bias-current
output, for IHP SG13G2 on a 2.5 to 3.6 V analog supply. It uses the kit's 3.3 V
devices only. A 5-bit trim on R4 sets the level in steps of 3.21 to 3.30 mV (trim bench), and a
test path lets the production tester read Vref, VBE1 and the PTAT node through
a unity-gain buffer on the atest pin.

Every figure on this page comes from the sign-off run named under Results,
unless it names another run. In that run the core (vref_core: the bandgap, the
mirror, the amplifier, R4 and its trim) is simulated from its extracted layout,
and the start-up, detector, level shifters, mux and buffer from their
schematics with estimated wire loads.

## How it works

Two npn13G2 stacks set the temperature behaviour. Q1 is two unit devices carrying
twice the branch current, Q2 is twenty units carrying the branch current, so the
current density ratio is 20 and dVBE = VT ln 20, 77.5 mV at 27 C by the formula
(79.1 mV across R2 at tt in the power bench, with the devices' own ideality and
base currents). The error
amplifier forces vb to equal vbe1. The current through R2 is then dVBE/R2 (PTAT)
and the current through R3 is VBE1/R3 (CTAT). Their sum flows in every mirror
branch, and the output branch drops it across R4:

    Vref = R4 (VBE1/R3 + VT ln 20 / R2)

R1 = R3/2 across Q1 makes branch A carry the same split as branch B. All
resistors are strings of one 14-square rppd unit (about 3.5 kOhm at the kit's
nominal sheet resistance): R2 = 22,
R3 = 104, R1 = 52 units, and R4 = 69 2/3 units plus the trim segments. Since only
ratios of the same unit appear in Vref, the resistor's own temperature
coefficient and its contact heads cancel.

The amplifier lifts vbe1 and vb by a PMOS gate-source voltage with source followers so
that its NMOS input pair stays saturated at -40 C and 2.5 V. Its output drives
the gates of a wide-swing cascode PMOS mirror, and a 2 pF MIM capacitor from vg
to vdda sets the dominant pole and makes vg follow the supply.

The start-up circuit pulls vg and vcas down until Q2 conducts. It compares vb
with ptat through a PMOS pair with a 2:1 width ratio and lets go once the drop
across R2 passes 32 to 47 mV, 64 to 83% of the operating current over the
three corners (`make deadband`, doc/review/deadband.txt, schematic). This lies 25 to 41% of
the operating current above the dead band in which the core can balance at low
current with both diodes off (see the design review). After release it draws
0.21 uA at tt (`make branches`, doc/review/branches.txt, schematic).

The supply current at tt is 18.8 uA with the test buffer off (idd bench). On the
schematic (`make branches`, doc/review/branches.txt) it splits into 5.65 uA
in branch A, 2.83 uA in each of branch B, the Vref branch and the iref branch,
1.44 uA in the amplifier's followers, 1.52 uA in its tail, 0.74 uA each in the
tail reference and the vcas bias, 0.21 uA in the start-up and 0.03 uA in the
rest.

## Trim and test access

| Code | Effect |
|---|---|
| 16 | untrimmed default, 750.57 mV at tt (power bench) |
| 0 | 51.8 to 52.7 mV below code 16 over the three corners (trim bench) |
| 31 | 48.6 to 49.4 mV above code 16 over the three corners (trim bench) |

The steps from code 7 to 8 and from 15 to 16 are 3.21 to 3.29 mV, and no step
exceeds 3.30 mV (trim bench, three corners).

Each trim bit inserts a segment of R4 when high. A segment is three parallel
strings of 2^k units, so the LSB is a third of a unit (0.44% of the 75 units of R4 at code 16), built
with the same width and head share as the rest of R4. Each segment is shorted by
an HV NMOS switch at the ground end whose on-resistance is at most a fortieth of
the segment at slow_cold.

While vddd is absent, a detector on vdda forces code 16, every select low and
the test buffer off, whatever the digital inputs do. vddd can therefore come up
long after vdda: with vddd held at 0 V for 100 us after vdda reaches 2.5 V, Vref
is within 0.02% of its code-16 level 50 us after vdda reaches 2.5 V, the
forced shifter outputs stay below 0.1 mV, and Vref moves by less than 0.01% as
vddd ramps (sequencing bench, every corner on both supply ramps). The test
buffer draws no current when disabled, and its output floats.

Selecting the vref channel disturbs Vref. The mux's idle clamp holds the buffer
input at ground, and when sel_vref rises that node's gate charge is shared with
the 5 pF on vref. With the buffer on, Vref dips by up to 150 mV and is back
within 0.5 mV of its final value within 10 us (select bench: 106.8 mV and
4.6 us at tt, 113.2 mV at fast_hot and 5.8 us at slow_cold). The tester must therefore wait at least 10 us after selecting the
vref channel before it reads atest. The disturbance that selecting vbe1 or
ptat causes is not measured yet.

## Results

Every figure below comes from one CI run, `make check` in `.ci/run` on a clean
clone of commit 9636168 on 2026-12-25. The first table is
`signoff run signoff/vref.toml` (verdict SIGNOFF OPEN: what failed is all on
`signoff/pending`), copied from that run's `spec/table.md`. In every row the
core is simulated from its extracted layout and the other blocks from their
schematics, which is why signoff words the status "on the schematic". No figure
comes from the model, which does not exist yet. Rows marked not measured have
no bench yet: the model, the tester procedure and the test-access controller.
The last five rows are the project's own, not rows of the specification.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vref of the whole circuit from a supply ramp, untrimmed code 16 | at least 740, at most 760 | 750.57 | mV | tt | 750.57 | 750.57 | met on the schematic |
| Vref at 27 C with the trim code that the search finds | at least 748, at most 752 | 751.37 | mV | fast_hot | 750.57 | 751.37 | met on the schematic |
| Vref at the untrimmed code 16 less Vref at code 0 | at least 46 | 51.802 | mV | fast_hot | 51.802 | 52.684 | met on the schematic |
| Vref at code 31 less Vref at the untrimmed code 16 | at least 46 | 48.58 | mV | fast_hot | 48.58 | 49.394 | met on the schematic |
| largest step between adjacent trim codes | at most 3.5 | 3.2953 | mV | slow_cold | 3.2404 | 3.2953 | met on the schematic |
| temperature coefficient, box method, -40 to 125 C, code that sets 750 mV at 27 C | at most 60 | 21.765 | ppm/C | fast_hot | 12.259 | 21.765 | met on the schematic |
| untrimmed Vref sigma under mismatch | at most 15 | 12.501 | mV | tt, sigma of 30 samples | 12.501 | 12.501 | met on the schematic |
| Vref change, vdda 2.5 to 3.6 V | at most 2 | 0.4522 | mV | slow_cold temp=-40 | 0.070903 | 0.4522 | met on the schematic |
| supply rejection at 10 kHz | at least 40 | 50.004 | dB | slow_cold | 50.004 | 50.501 | met on the schematic |
| time from vdda reaching 2.5 V to Vref within 1% of final | at most 50 | 14.054 | us | fast_hot ramp_us=10 | 0 | 14.054 | met on the schematic |
| buffer output against the selected node, worst channel | at most 2 | 0.046972 | mV | fast_hot | 0.012523 | 0.046972 | met on the schematic |
| vdda current, test buffer off | at most 30 | 18.763 | uA | tt | 18.763 | 18.763 | met on the schematic |
| phase margin of the error-amplifier loop | at least 45 | 77.341 | deg | slow_cold | 77.341 | 80.875 | met on the schematic |
| phase margin of the test buffer into the tester pin | at least 45 | 55.474 | deg | fast_hot | 55.474 | 66.614 | met on the schematic |
| Verilog-A model against the extracted core, Vref over -40 to 125 C | at most 2 |  | mV |  |  |  | not measured |
| Vref after the tester's trim procedure in the model, buffer offset included | at most 5 |  | mV |  |  |  | not measured |
| self-checking bench of the test-access controller | at most 0 |  |  |  |  |  | not measured |
| unknown outputs after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast Liberty, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast Liberty, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| temperature coefficient at typical | at most 30 | 12.259 | ppm/C | tt | 12.259 | 12.259 | met on the schematic (stretch) |
| Vref noise at 10 kHz, from .noise | at most 300 | 670.68 | nV/rtHz | fast_hot | 506.71 | 670.68 | missed on the schematic (stretch) |
| Vref dip as the vref channel is selected with the buffer on | at most 150 | 113.2 | mV | fast_hot | 106.45 | 113.2 | met on the schematic |
| time from selecting the vref channel to Vref within 0.5 mV of final | at most 10 | 5.8177 | us | slow_cold | 3.6716 | 5.8177 | met on the schematic |
| largest shifter output held low by the safe state, vddd absent, vdda above 2.5 V | at most 300 | 0.020093 | mV | fast_hot ramp_us=10 | 7.9644e-05 | 0.020093 | met on the schematic |
| Vref 50 us after vdda reaches 2.5 V with vddd absent, against the code-16 level | at most 1 | 0.014789 | % | tt ramp_us=1000 | 3.0295e-07 | 0.014789 | met on the schematic |
| largest move of Vref from the start of vddd's ramp, against the code-16 level | at most 1 | 0.0067175 | % | tt ramp_us=1000 | 0.00093883 | 0.0067175 | met on the schematic |

Untrimmed sigma is the row with the least margin. The sign-off's 30 samples give
12.50 mV on the extracted core. 120 samples with another seed give 10.72 mV on
the schematic (721.6 to 779.1 mV, `make sigma120`, doc/review/sigma120.txt) and
10.1 mV on the extracted core over the 118 samples
that ran (729.4 to 781.8 mV, `make sigma120 VIEW=extracted`,
doc/review/sigma120_extracted.txt). The other two stopped ngspice near
vdda = 0.76 V and are listed in `signoff/pending`.

The drawn core alone (`signoff run signoff/vref_core.toml`, same CI run) ends
SIGNOFF PASS, with no DRC error, an LVS match and its temperature row met on
the extracted core:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| temperature coefficient of the extracted core, box method, -40 to 125 C, code that sets 750 mV at 27 C | at most 60 | 21.765 | ppm/C | fast_hot | 12.259 | 21.765 | met |

## Layout

![The drawn core](vref_core_layout.png)

The core is drawn by `layout/vref_core.tcl` in Magic with the kit's device
generators and its npn13G2 cell (`make layout`; the picture is generated from
that GDS by `doc/layout_png.py`). It measures 176.1 by 207.4 um (0.037 mm2).
The sign-off finds no DRC error in the kit's deck and an LVS match of all 402
devices, and simulates the extracted netlist. That netlist is Magic's
extraction with capacitance only, with three edits that `make pex` makes and
that move no node voltage: selft=0 on every npn13G2 as in the schematic,
shorted dummies left out, and the parallel fingers of each MOS device joined
into one instance with the summed width.

The core has three parts, joined by a routing channel between the resistor
array's port tabs and the MOS block's trim pads.

- The npn array is 7 by 7 sites of the kit's cell at a pitch of 5.8 by 6.21 um.
  Q1's two units sit either side of the centre of the middle row, Q2's twenty
  surround them, and the three inner sites of the centre column and the whole
  outer ring are dummies with every terminal on vss. The centroids of Q1 and Q2
  both fall on the array centre.
- The resistor array holds the 346 rppd units (1 by 13.5 um) of R1, R2, R3, R4
  and the trim segments in five mirror-symmetric rows of 73 sites at a 1.6 um
  pitch, every unit in the same orientation, with dummies at the ends of every
  row. Each resistor's centroid lies on the array centre in x, and within 0.03
  of a row pitch in y (R4's main string, whose odd unit sits in the middle of
  the bottom row).
- The MOS block holds the five mirror tops in one row ordered
  D A1 A2 B R I I R B A2 A1 D (two 4 um fingers each, dummies at the ends), the
  cascodes in the same order in the row below, the load pair, the follower pair
  and the input pair each as D A B B A D, and the bias devices and trim switches.
  The 36 by 36 um compensation capacitor sits over the bias devices and
  switches.

Two of the kit's rules are also measured on the GDS by the project's own script
(`vref/layout_rules.py`, run by `make layout`). The kit's DRC deck in the
sign-off run remains the gate.

| Rule | Limit | Measured | Margin |
|---|---|---|---|
| LU.b, every part of an N+ area outside a well to the nearest substrate tie | at most 20 um | 11.0 um | 9.0 um |
| Metal1 beside a line wider than 0.3 um, run over 1 um | at least 0.22 um | 0.250 um | 0.030 um |
| Metal2 beside a line wider than 0.39 um, run over 1 um | at least 0.24 um | 0.400 um | 0.160 um |
| Metal3, same | at least 0.24 um | 0.300 um | 0.060 um |
| Metal4, same | at least 0.24 um | 1.000 um | 0.760 um |
| Metal5, same | at least 0.24 um | no neighbour within 2.24 um | |
| Metal2 to Metal5 beside a line wider than 10 um, run over 10 um | at least 0.6 um | no neighbour within 2.6 um | |
| TopMetal2 | | not used | |

The space figures count separate shapes only; a notch within one shape is left
to the kit's deck. The LU.b figure samples the N+ areas on a 0.1 um grid.

## Operating conditions and limits

| Parameter | Value |
|---|---|
| vdda | 2.5 to 3.6 V |
| vddd | 1.08 to 1.32 V |
| Temperature | -40 to 125 C |
| Vref load | 5 pF and a MOS gate |
| iref load | diode-connected HV NMOS (the compliance range is not measured yet) |
| atest load | 50 pF in parallel with 1 MOhm |

The npn13G2 card states a VBE range down to 0.65 V. In the tc sweeps of the
CI run named under Results (extracted core) Q2 falls below it above -15 to -10 C and Q1 above 40 to 45 C, and
Q2's VBE reaches 0.42 to 0.43 V at 125 C, so the model there is an extrapolation. At
vdda = 3.6 V the gates of the level-shifter outputs and the trim switches see
more than the kit's 3.3 V rating of the HV devices.

## Plots

![Vref over temperature](vref_temperature.png)

Vref over -40 to 125 C at the code that the tc bench's search finds for each
process corner at its supply (extracted core, the CI run named under Results).
The file is generated by `doc/plots.py` from that run's tc sweeps. On the 1 ms
supply ramp Vref has settled before vdda reaches 2.5 V at every corner, so the
start-up bench prints 0 us there.
