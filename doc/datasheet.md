# durable-vref datasheet

durable-vref is a 750 mV bandgap voltage reference with a matching bias-current
output, for IHP SG13G2 on a 2.5 to 3.6 V analog supply. It uses the kit's 3.3 V
devices only. A 5-bit trim on R4 sets the level in steps of about 3.2 mV, and a
test path lets the production tester read Vref, VBE1 and the PTAT node through
a unity-gain buffer on the atest pin.

Every figure on this page comes from the schematic (with estimated wire loads),
from the sign-off run named in the table, unless it says otherwise. The core has
not been drawn yet, so no figure comes from an extracted layout.

## How it works

Two npn13G2 stacks set the temperature behaviour. Q1 is two unit devices carrying
twice the branch current, Q2 is twenty units carrying the branch current, so the
current density ratio is 20 and dVBE = VT ln 20, about 79 mV at 27 C. The error
amplifier forces vb to equal vbe1. The current through R2 is then dVBE/R2 (PTAT)
and the current through R3 is VBE1/R3 (CTAT). Their sum flows in every mirror
branch, and the output branch drops it across R4:

    Vref = R4 (VBE1/R3 + VT ln 20 / R2)

R1 = R3/2 across Q1 makes branch A carry the same split as branch B. All
resistors are strings of one 14-square rppd unit (about 3.5 kOhm): R2 = 22,
R3 = 104, R1 = 52 units, and R4 = 69 2/3 units plus the trim segments. Since only
ratios of the same unit appear in Vref, the resistor's own temperature
coefficient and its contact heads cancel.

The amplifier lifts vbe1 and vb by about 0.8 V with PMOS source followers so
that its NMOS input pair stays saturated at -40 C and 2.5 V. Its output drives
the gates of a wide-swing cascode PMOS mirror, and a 2 pF MIM capacitor from vg
to vdda sets the dominant pole and makes vg follow the supply.

The start-up circuit pulls vg and vcas down until Q2 conducts. It compares vb
with ptat through a PMOS pair with a 2:1 width ratio and lets go once the drop
across R2 passes 30 to 50 mV. This lies well above the dead band in which the
core can balance at low current with both diodes off (see the design review).
After release it draws about 0.2 uA.

## Trim and test access

| Code | Effect |
|---|---|
| 16 | untrimmed default, 750.5 mV at tt |
| 0 | about 52 mV below code 16 |
| 31 | about 49 mV above code 16 |

Each trim bit inserts a segment of R4 when high. A segment is three parallel
strings of 2^k units, so the LSB is a third of a unit (about 0.44% of R4), built
with the same width and head share as the rest of R4. Each segment is shorted by
an HV NMOS switch at the ground end whose on-resistance is at most a fortieth of
the segment at slow_cold.

While vddd is absent, a detector on vdda forces code 16, every select low and
the test buffer off, whatever the digital inputs do. The test buffer draws no
current when disabled, and its output floats.

## Results

RESULTS_TABLE

## Operating conditions and limits

| Parameter | Value |
|---|---|
| vdda | 2.5 to 3.6 V |
| vddd | 1.08 to 1.32 V |
| Temperature | -40 to 125 C |
| Vref load | 5 pF and a MOS gate |
| iref load | diode-connected HV NMOS (the compliance range is not measured yet) |
| atest load | 50 pF in parallel with 1 MOhm |

Q2 runs below the model card's stated VBE range (0.65 V) above about 27 C, where
its VBE falls to 0.42 V at 125 C; its model there is an extrapolation. At
vdda = 3.6 V the gates of the level-shifter outputs and the trim switches see
more than the kit's 3.3 V rating of the HV devices.

## Plots

![Vref over temperature](vref_temperature.png)

Vref over -40 to 125 C at the code that the tc bench's search finds at each
corner (schematic). The file is written by `doc/plots.py` from the sign-off run.
