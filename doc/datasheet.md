# durable-vref datasheet

durable-vref is a 750 mV bandgap voltage reference with a matching bias-current
output, for IHP SG13G2 on a 2.5 to 3.6 V analog supply. It uses the kit's 3.3 V
devices only. A 5-bit trim on R4 sets the level in steps of about 3.2 mV, and a
test path lets the production tester read Vref, VBE1 and the PTAT node through
a unity-gain buffer on the atest pin. A small test-access controller
(vref_tac, standard cells on the 1.2 V supply) lets the tester unlock the test
path with a key and override the trim pins.

Every figure on this page comes from the sign-off run named under Results,
unless it names another run. In that run the core (vref_core: the bandgap, the
mirror, the amplifier, R4 and its trim) is simulated from its extracted layout,
the start-up, detector, level shifters, mux and buffer from their schematics
with estimated wire loads, and the controller in Icarus. Figures of the model
say so.

## How it works

Two npn13G2 stacks set the temperature behaviour. Q1 is eight unit devices
carrying twice the branch current, Q2 is eighty units carrying the branch
current, so the emitter ratio is 1:10 with k = 2, the current density ratio is
20 and dVBE = VT ln 20, 77.5 mV at 27 C by the formula (78.6 mV across R2 at
tt in the power bench, with the devices' own ideality and base currents). The
error amplifier forces vb to equal vbe1. The current through R2 is then
dVBE/R2 (PTAT) and the current through R3 is VBE1/R3 (CTAT). Their sum flows
in every mirror branch, and the output branch drops it across R4:

    Vref = R4 (VBE1/R3 + VT ln 20 / R2)

R1 of about R3/2 across Q1 makes branch A carry nearly the same split as
branch B. All resistors are strings of one rppd unit of 1 by 10.8 um (about
2.8 kOhm at the kit's nominal sheet resistance): R2 = 21, R3 = 107, R1 = 53
units, and R4 = 72 units plus the trim segments. R2 is set so that the trim
spans more than 46 mV up at every corner, R3 comes from a sweep of the
temperature coefficient at the three corners (design note "The core's npn
pair ran at 1:20"), and R1 is half of R3 to the nearest unit. Since only ratios of the same unit appear in
Vref, the resistor's own temperature coefficient and its contact heads cancel.
They do not cancel in iref, which is the same branch current, so iref falls
with temperature as the rppd resistance rises.

The amplifier lifts vbe1 and vb by a PMOS gate-source voltage with source
followers so that its NMOS input pair stays saturated at -40 C and 2.5 V. Its
output drives the gates of a wide-swing cascode PMOS mirror. The gates on vg
(some 3700 um2 of HV gate) set the dominant pole, and a 1.35 pF MIM
capacitor (30 by 30 um) from vg to vdda makes vg follow the supply. The
followers (400 by 2 um) and the NMOS input pair (180 by 4.5 um) run in weak
inversion at 3.4 and 2.0 uA, so that the amplifier's noise is small against
the mirror's and the resistors'.

The start-up circuit pulls vg and vcas down until Q2 conducts. It compares vb
with ptat through a PMOS pair with a 2:1 width ratio and lets go once the drop
across R2 passes 33 to 49 mV, 63 to 83% of the operating current over the three
corners (`make deadband`, doc/review/deadband.txt, schematic). This lies 31 to
43% of the operating current above the dead band in which the core can balance
at low current with both diodes off (see the design review). After release it
draws 0.24 uA at tt (`make branches`, doc/review/branches.txt, schematic).

The supply current at tt is 28.33 uA with the test buffer off (idd bench). On
the schematic (`make branches`, doc/review/branches.txt) it splits into
6.80 uA in branch A, 3.40 uA in each of branch B and the Vref branch, 2.72 uA
in the iref branch, 6.81 uA in the amplifier's followers, 4.08 uA in its tail,
0.68 uA in the tail reference, 0.16 uA in the vcas bias, 0.24 uA in the
start-up and 0.03 uA in the rest.

## Ports

The analog macro, vref_top:

| Port | Dir | Domain | Meaning |
|---|---|---|---|
| vdda, vss | supply | 2.5 to 3.6 V | analog supply and ground (substrate) |
| vddd | supply | 1.08 to 1.32 V | level-shifter inputs |
| vref | out | vdda | 750 mV into 5 pF and a reference buffer's gate |
| iref | out | vdda | about 2.7 uA sourced (0.8 of the branch current VBE1/R3 + dVBE/R2), compliance from 0 V to vdda less 1.2 V |
| atest | out | vdda | test buffer output to the tester pin, floating while the buffer is off |
| trim4 to trim0 | in | vddd | trim code, 16 is the untrimmed default |
| sel_vref, sel_vbe1, sel_ptat | in | vddd | test mux channel, at most one high |
| buf_en | in | vddd | test buffer enable |
| pd | in | vddd | power-down, active high |

While vddd is absent the macro holds code 16 with the test path off and runs,
whatever its digital inputs do (pd included).

The controller, vref_tac (rtl/vref_tac.sv), sits in the chip's digital logic
on vddd and drives the macro's digital inputs:

| Port | Dir | Meaning |
|---|---|---|
| rst_n | in | asynchronous reset, active low: locked, pass-through, test path off |
| test_clk | in | tester clock, up to 20 MHz |
| test_data, test_frame | in | serial data and frame, sampled on the rising edge of test_clk |
| trim_pin[4:0] | in | the chip's static trim code (fuses or registers), passed through to trim while not overridden |
| trim[4:0] | out | to trim4 to trim0 of the macro |
| sel_vref, sel_vbe1, sel_ptat, buf_en | out | to the macro's inputs of the same names |

## Operating conditions

| Parameter | Value |
|---|---|
| vdda | 2.5 to 3.6 V |
| vddd | 1.08 to 1.32 V |
| Temperature | -40 to 125 C |
| Vref load | 5 pF and a MOS gate |
| iref load | any load that keeps the pin between 0 V and vdda less 1.2 V (benches use a diode-connected HV NMOS) |
| atest load | 50 pF in parallel with 1 MOhm |

The npn13G2 card states a VBE range down to 0.65 V. In the tc sweeps of the
sign-off run Q2 falls below it above -35 to -30 C and Q1 above 10 to 20 C, and
Q2's VBE reaches 0.38 to 0.39 V at 125 C, so the card there is an
extrapolation. At vdda = 3.6 V the gates of the level-shifter outputs and the
trim switches see more than the kit's 3.3 V rating of the HV devices.

## Electrical characteristics

Over the three sign-off corners: tt (3.3 V, 27 C), slow_cold (ss with the
worst-case passives and npn, 2.5 V, -40 C) and fast_hot (ff with the best-case
passives and npn, 3.6 V, 125 C), with vddd at 1.2, 1.08 and 1.32 V. "Typ" is
tt. Min and max are the least and greatest over the three corners, and the
corner that gives each is named. The source column says whether the figure
comes from the extracted core (with the other blocks as schematic), from the
model, or from the controller's logic runs.

| Parameter | Conditions | Min | Typ | Max | Unit | Bench, source |
|---|---|---|---|---|---|---|
| Vref, untrimmed | code 16, 27 C | | 749.07 | | mV | power, tt only, extracted core |
| Vref, trimmed | 27 C, code from the trim search | 749.11 (tt) | 749.11 | 749.78 (fast_hot) | mV | tc, extracted core |
| Untrimmed Vref sigma | code 16, 30 fixed-seed mismatch samples, operating point | | 5.92 | | mV | mismatch, tt only, extracted core |
| Temperature coefficient, box method | -40 to 125 C, trimmed | 7.80 (tt) | 7.80 | 21.85 (slow_cold) | ppm/C | tc, extracted core |
| Line regulation | vdda 2.5 to 3.6 V, at -40 C and 125 C | 0.079 (slow_cold, 125 C) | 0.499 (-40 C) | 0.530 (slow_cold, -40 C) | mV | line, extracted core |
| Supply rejection | 10 kHz | 50.4 (slow_cold) | 51.2 | 51.2 (tt) | dB | psrr, extracted core |
| Start-up, Vref within 1% | from vdda at 2.5 V, 10 us ramp | 12.5 (tt) | 12.5 | 15.2 (fast_hot) | us | startup, extracted core |
| Start-up, Vref within 1% | 1 ms ramp | 0 | 0 | 0 | us | startup, extracted core |
| Noise at Vref | 10 kHz | 273 (slow_cold) | 295 | 332 (fast_hot) | nV/rtHz | noise (.noise), extracted core |
| Supply current | test buffer off, 3.3 V, 27 C | | 28.33 | | uA | idd, tt only, extracted core |
| Supply current, powered down | pd high | 11.9 (slow_cold) | 35.1 | 57.5 (fast_hot) | nA | pdown, extracted core |
| Wake-up, Vref within 1% | from pd's fall, 2 to 200 us pulse | 10.0 (tt) | 10.0 to 11.2 | 15.2 (fast_hot) | us | pdown, extracted core |
| Error-amplifier loop phase margin | | 79.7 (slow_cold) | 81.7 | 83.8 (fast_hot) | deg | loop, extracted core |
| iref | 27 C, code 16, diode load | 2.49 (slow_cold) | 2.72 | 3.01 (fast_hot) | uA | iref, extracted core |
| iref over temperature | -40 to 125 C | 2.45 (slow_cold) | 2.67 to 2.74 | 3.03 (fast_hot) | uA | iref, extracted core |
| iref temperature coefficient, box method | -40 to 125 C | 139 (slow_cold) | 158 | 167 (fast_hot) | ppm/C | iref, extracted core |
| iref change over its pin | 0 V to vdda less 1.2 V, against the diode load | 0.0003 (slow_cold) | 0.0011 | 0.0021 (fast_hot) | % | iref, extracted core |
| Trim range down | code 16 to code 0 | 50.2 (fast_hot) | 50.8 | 51.0 (slow_cold) | mV | trim, extracted core |
| Trim range up | code 16 to code 31 | 47.0 (fast_hot) | 47.6 | 47.8 (slow_cold) | mV | trim, extracted core |
| Largest trim step | adjacent codes | 3.14 (fast_hot) | 3.17 | 3.19 (slow_cold) | mV | trim, extracted core |
| Test-path error | atest against the selected node, worst channel | 0.013 (slow_cold) | 0.022 | 0.050 (fast_hot) | mV | testpath, extracted core |
| Test buffer phase margin | 50 pF and 1 MOhm | 54.9 (fast_hot) | 61.3 | 66.0 (slow_cold) | deg | buffer, extracted core |
| Vref dip or rise on a select | vref, vbe1 or ptat, buffer already on | 1.84 (slow_cold) | 4.01 | 7.42 (fast_hot) | mV | select, extracted core |
| Vref back within 0.5 mV | after a select, buffer already on | 1.00 (slow_cold) | 2.90 | 4.69 (fast_hot) | us | select, extracted core |
| Vref dip or rise on a select | buffer enabled with the select | 87.8 (tt) | 87.8 | 100.8 (fast_hot) | mV | select, extracted core |
| Vref back within 0.5 mV | after a select, buffer enabled with it | 7.42 (fast_hot) | 7.43 | 7.96 (slow_cold) | us | select, extracted core |
| atest within 0.5 mV of vbe1 | from the update edge that selects vbe1 | 3.7 (slow_cold) | 3.9 | 3.9 (tt) | us | cosim, extracted core with the controller |
| Vref within 0.5 mV at code 31 | from the update edge that forces it | 5.5 (slow_cold) | 6.2 | 7.4 (fast_hot) | us | cosim, extracted core with the controller |
| Model against the core | Vref, -40 to 125 C | | 0.161 | | mV | model, tt only, model against extracted core |
| Trimmed Vref from 750 mV, after the tester's procedure | 30 mismatch samples | 0.006 | 0.89 (no mismatch) | 2.24 | mV | tester, tt, model of each sample |
| Trimmed Vref from 750 mV, each sample's macro at its picked code | 30 mismatch samples | 0.0017 | 0.89 (no mismatch) | 2.32 | mV | tester, tt, extracted core |
| Vref change under total dose | up to 100 krad(SiO2), assumed common shift | 5.8e-7 (fast_hot) | 7.6e-7 | 4.6e-6 (slow_cold) | % | dose, extracted core |
| Vref fall per mV of threshold on XMPA | | | 5.03 | | mV/mV | dose, tt only, extracted core |
| Controller setup slack | slow and fast Liberty, 5% derate | | 18.33 | | ns | tac_flow, routed |
| Controller hold slack | slow and fast Liberty, 5% derate | | 0.124 | | ns | tac_flow, routed |

## Trim

| Code | Effect |
|---|---|
| 16 | untrimmed default, 749.07 mV at tt (power bench) |
| 0 | 50.2 to 51.0 mV below code 16 over the three corners (trim bench) |
| 31 | 47.0 to 47.8 mV above code 16 over the three corners (trim bench) |

No step between adjacent codes exceeds 3.19 mV (trim bench, three corners).
Each trim bit inserts a segment of R4 when high. A segment is three parallel
strings of 2^k units, so the LSB is a third of a unit (0.43% of the 77 1/3
units of R4 at code 16), built with the same width and head share as the rest of R4.
Each segment is shorted by an HV NMOS switch at the ground end whose
on-resistance is at most a fortieth of the segment at slow_cold.

![Vref against trim code](vref_trim.png)

Trim changes R4 only, so it moves Vref but not iref, and it corrects the level
of Vref but not a temperature coefficient that mismatch leaves behind.

## Test access

### Protocol

After rst_n the controller is locked. It passes trim_pin straight to trim with
no clock edge, and it holds every select and buf_en low. The tester talks to it
in frames. A frame is the run of bits that test_clk samples while test_frame is
high, most significant bit first, and the frame is acted on at the first rising
edge that samples test_frame low again. The tester therefore gives at least one
clock with test_frame low after each frame.

While locked, the controller compares every 16-bit frame with the key, A5C3
(hexadecimal), and a match unlocks it. Any other frame, including a glitch of a
few bits or a wrong key, is ignored, and the next frame is compared again, so a
stray frame never locks the tester out. Once unlocked, each 8-bit frame is a
control word:

| Bits | Field | Meaning |
|---|---|---|
| 7:6 | chan | 0 test path off, 1 vref, 2 vbe1, 3 ptat; buf_en is high for 1 to 3 |
| 5 | override | 1: trim takes the word's code; 0: trim follows trim_pin |
| 4:0 | trim | the code used while override is 1 |

The word goes to a shadow register as it is shifted in, and the outputs take it
only at the end of the frame, all on the same edge. A frame of any other length
changes no output (the bit counter stops at 17, so a long frame is never taken
for a short one). Only rst_n locks the controller again. For example, the word
BF (hexadecimal) selects vbe1 with the buffer on and forces code 31, and the
word 00 switches the test path off and returns the trim to trim_pin.

### Timing

| Parameter | Value |
|---|---|
| test_clk period | at least 50 ns |
| test_data and test_frame setup before the rising edge of test_clk | 20 ns |
| test_data and test_frame hold after the rising edge | 2 ns |
| rst_n release | with test_clk still, at least 20 ns before the first rising edge |
| outputs after the update edge | within 20 ns, then through the level shifters |
| wait after a select, before atest is read | 15 us |
| wait after a change of the trim code, before atest is read | 15 us |

The setup, hold and output figures are the budgets that the controller's flow
is timed against, with 5% derate at the slow and fast Liberty corners
(tac_flow bench: worst setup slack 18.33 ns, worst hold slack 0.124 ns,
no violations after detailed routing, about 2765 um2 of standard cells).

A select disturbs Vref because the buffer's input gate (about 400 um2) is
shared with the node that is selected. While no channel is selected, the mux's
idle clamp holds the buffer input at vref, so selecting vref moves that gate by
nothing and selecting vbe1 or ptat by about 0.1 V. The select bench raises one
select at a time, with the buffer already on or enabled by the same control
word, for each of vref, vbe1 and ptat at the three corners. Enabling the buffer
with the vref select is the largest case: the input pair's channel charge then
lifts Vref by up to 100.8 mV (fast_hot), and Vref is back within 0.5 mV
after at most 7.96 us (slow_cold). With the buffer already on, no select moves
Vref by more than 7.42 mV or for longer than 4.69 us. The rows select_dip, select_rise and
select_settle hold 150 mV, 150 mV and 10 us. The tester waits 15 us after
every control word before it reads atest, which leaves 5 us over the rows for
mismatch and for the crossing corners, where the select bench is not run.
After the update edge that selects vbe1 with the buffer and forces code 31,
atest is within 0.5 mV of vbe1 after at most 3.9 us, and Vref within 0.5 mV of
its new level after at most 7.4 us (cosim bench, three corners, rows
cosim_select_settle and cosim_trim_settle at 10 and 15 us). These figures come from
the CI run of the Results section (extracted core).

### The macro with its controller

The cosim bench (benches/cosim.sp) runs vref_tac in Icarus inside the
transistor-level macro through ngspice's d_cosim at each corner. rst_n falls
0.5 us after power-up and rises at 20 us with test_clk still, so the chip's
code 16 comes through pass-through. From 25 us the tester's lines, driven
through 1 kOhm with 1 ns edges at vddd, send the key and then the word BF.
atest then reads vbe1 within 0.043 mV, and Vref rises by
46.2 to 55.5 mV to code 31 (rows cosim_atest and cosim_trim, three corners).
Vref's code-16 level is read 14 us after the ramp, while the start-up is
still within its last millivolts, so the rise reads 46.2 mV at fast_hot
against 47.0 mV between settled levels in the trim bench.

### Power-down

With pd high, a PMOS in the start-up pulls the mirror gate vg to vdda, which
turns off the mirror, the amplifier, the start-up's sense tail and the test
buffer's bias, since all of them are copies on vg. Vref falls to 0 V through
R4, iref stops and the test path is off. In the same state the start-up holds
its kick node low, takes its kick pull-up's gates to vdda so that it carries
nothing, and discharges its detector output, so that the core restarts from
the power-up state when pd falls. The core itself has no power-down device.
pd comes through a tenth level shifter, which the vddd detector forces low,
so a macro whose vddd drops while it is powered down starts again and holds
code 16.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| vdda current with pd high, nA | 35.13 | 11.87 | 57.54 |
| Vref within 1% after pd falls, 2 / 20 / 200 us pulse, us | 10.0 / 10.6 / 11.2 | 13.0 / 14.4 / 15.1 | 15.1 / 15.2 / 15.1 |
| Vref within 1% after vddd starts to fall with pd high, us | 17.5 | 22.9 | 23.2 |

These come from the pdown bench of the CI run under Results (extracted core,
the other blocks from their schematics), each run starting from the macro's
settled operating point at code 16 and raising pd 5 us later. The current is averaged over
the last 20 us of a 200 us pulse and includes the vddd detector's 30 nA. At
the end of a 2 us pulse Vref has fallen only to 352 to 392 mV. The rows of the
project's own are pd_current (at most 100 nA at tt), and pd_release and
pd_release_20 (at most 50 us for every case and corner, the 20 us pulse in a
row of its own). The planted fault that leaves out the detector output's
discharge must fail pd_release_20.

![Release from power-down](vref_release.png)

Vref through a 20 us power-down and its release at the three corners (pdown
bench at pulse_us = 20, extracted core). At release the start-up kicks the
core as at power-up.

### Power sequencing

While vddd is absent, a detector on vdda forces code 16, every select low and
the test buffer off. vddd can therefore come up long after vdda: with vddd held
at 0 V for 100 us after vdda reaches 2.5 V, Vref is within 0.02% of its
code-16 level 50 us after vdda reaches 2.5 V, the forced shifter outputs stay
below 0.04 mV, and Vref moves by less than 0.01% as vddd ramps
(sequencing bench, every corner on both supply ramps). The test buffer draws
no current when disabled, and its output floats.

## Tester's procedure

The production tester trims each die at 27 C, with the die's trim_pin at
code 16. The frames and waits below are the tester program's, and the decisions
(the VBE1 window and the code search) are in vref/tester.py, which takes each
reading from a function that selects a channel and a code and returns atest:

1. Reset the controller, send the key, and select vbe1 with the buffer on.
   Wait 15 us and read atest.
2. Reject the die if VBE1 reads outside 590 to 690 mV. VBE1 reads 633.4 to
   639.7 mV over the 30 mismatch samples of the tester bench and 632.1 to
   640.9 mV at the three corners (dietemp bench), so a reading outside the
   window means a dead or parked core or a broken test path. VBE1
   is not used as a die temperature, because its spread over process is worth
   several kelvin.
3. Select vref, and search the code with vref/trim.py: a successive
   approximation from the top bit for the highest code at or below 750 mV, then
   the better of that code and its neighbours (a tie goes to the lower code).
   Each trial code is sent as a control word with override set, and atest is
   read 15 us after it. A die whose reading cannot reach 750 mV within the trim
   range is rejected.
4. Store the chosen code where the chip's trim_pin reads it (fuses, for
   example), and reset the controller.

The reading carries the test buffer's offset, so the trimmed Vref carries it
too. The tester bench runs the procedure against the model of each of 30
fixed-seed mismatch samples at tt. Each sample's model takes VBE1, dVBE and the
amplifier offset from a run of that sample's macro (extracted core) at 27 C,
and the buffer's offset at the vbe1 and vref levels from the same run. The
mismatch of the output mirror and of R4 against R2 and R3 shows in no node
voltage, so the bench sets the model's out_ratio to the ratio of the sample's
circuit Vref to its model's at code 16 (0.9961 to 1.0033 over the 30 samples),
and the model's untrimmed Vref then equals the circuit's. The code that the
procedure picks is then set on the sample's own macro. The trimmed Vref of the
model lies within 2.24 mV of 750 mV in every sample (row tester, at most 5 mV),
and that of the macro within 2.32 mV (row tester_circuit, at most 5 mV), with
codes from 11 to 19. At tt without mismatch both lie 0.89 mV away (row
tester_typical), since code 16 gives 749.11 mV and code 17 about 752.3 mV. These figures come from the CI run of the Results
section (extracted core).

### Die temperature

The tester can also read the die temperature through the test path. With the
buffer on it reads atest with vbe1 selected and then with ptat selected, and
takes dVBE as the first less the second, so the buffer's offset cancels as in
the trim. dVBE follows

    dVBE = VT (ln N + c (T/T0 - 1))

with T0 the calibration temperature. At 27 C the tester takes ln N = dVBE/VT
from the die's own reading, which removes the spread of the effective density
ratio N (19.6 to 23.0 over 30 mismatch samples, worth -7.4 to +8.4 K at 27 C
without calibration). Every later reading is solved for T with one design
value of the curvature, c = 0.18185, the model bench's dVBE fit at tt on the
extracted core, since a production tester does not know a die's corner. The
procedure is `die_temperature` in vref/tester.py. It rejects a dVBE outside
45 to 130 mV (channels swapped, or a dead core), an N outside 15 to 30 at
calibration, and a reading that the form reaches at no temperature.

| Case | Worst error, design c (K) | Worst error, c = 0 (K) | c of the run's own readings |
|---|---|---|---|
| tt, no mismatch | 0.15 | 7.91 | 0.1856 |
| slow_cold, 2.5 V | 0.21 | 7.98 | 0.1869 |
| fast_hot, 3.6 V | 0.11 | 7.86 | 0.1847 |
| tt, the sign-off's 10 mismatch samples, 10 of 10 with a figure | 0.15 to 0.42 | 7.73 to 8.26 | 0.1804 to 0.1944 |
| tt, 30 mismatch samples | 0.13 to 0.53 | 7.48 to 8.39 | 0.1758 to 0.1986 |

The errors are the worst of the readings at -40, 85 and 125 C after the
calibration at 27 C (dietemp bench, DC runs of the macro through the buffer,
extracted core). The corners and the 10 samples come from the CI run under
Results; tt without mismatch and the 30 samples (the sign-off's seeds 1 to
30) from a run of `signoff sim signoff/vref.toml dietemp --corner tt
--samples 30` on the same core.
All 30 samples gave their figure. Over them the error at 125 C has a mean of +0.16 K and a sigma of
0.18 K. The plain one-point slope (c = 0) reads up to
8.4 K high at 125 C, which is why the curvature term is there. The rows of the
project's own are dietemp (10 samples at tt) and dietemp_corners (slow_cold
and fast_hot), each at most 1 K. The tester's own temperature error at the
calibration is not included and grows by T/T0 at the later readings. Q2 runs
below the npn13G2 card's stated VBE range above about -30 C, so c comes from
an extrapolation of the kit's model.

## Model

model/vref.va is a Verilog-A model of the macro, compiled with OpenVAF by
`make model`. Its ports are those of vref_top except pd, which it lacks, so
it does not model power-down. Trim and the selects are pins that count as
high above half of vddd, and with vddd below 0.6 V the model holds code 16
with the test path off, as the macro does. It computes, with T in kelvin,
T0 = 300.15 K, dT = T - T0 and dV = vdda - 3.3 V:

    VBE1  = vg0 - (vg0 - vbe0) T/T0 - eta VT ln(T/T0)
    dVBE  = VT (ln neff0 + neff_tc (T/T0 - 1))
    vos   = vos0 + vos_tc dT + vos_vdd dV
    Ru    = ru0 (1 + ru_tc1 dT + ru_tc2 dT^2)
    R4    = Ru (216 + code)/3 + sum over bits k that are low of ron_k s(T, vdda)
    I     = (VBE1 + vos)/(107 Ru) + (dVBE + vos)/(21 Ru)
    Vref  = out_ratio R4 I,  iref = 0.8 I
    atest = node + buf_offset + buf_slope (node - 0.75 V)

where s(T, vdda) scales the trim switches' on-resistance with temperature and
supply by two quadratics. Every parameter comes from a block run at the same
corner, never from a fit of Vref itself. The model bench runs the macro with
the extracted core over -40 to 125 C and over the supply at the code that the
trim search finds, and fits VBE1 (vg0, vbe0, eta), dVBE (neff0, neff_tc) and
the amplifier offset vb - vbe1 (vos0, vos_tc, vos_vdd) to its node voltages;
it fits Ru and the switch resistances to a run of one rppd unit and the five
trim switches, drawn as in the core; and it reads the buffer offset at the
vbe1 and vref levels. At tt it gives:

| Parameter | Value | Block run |
|---|---|---|
| vg0, vbe0, eta | 0.97957 V, 0.63548 V, 3.1835 | VBE1 over temperature (fit residual 0.069 mV) |
| neff0, neff_tc | 21.106, 0.1818 | vbe1 less ptat over temperature (fit residual 0.062 mV) |
| vos0, vos_tc, vos_vdd | -0.336 mV, -0.355 uV/K, 81.7 uV/V | vb less vbe1 over temperature and supply |
| ru0, ru_tc1, ru_tc2 | 2844.7 Ohm, 142.4 ppm/K, 0.390 ppm/K^2 | one rppd unit over temperature |
| ron0 to ron4 | 15.5, 31.0, 61.9, 123.8, 250.3 Ohm | the five trim switches, on, at 3.3 V and 27 C |
| ron_tc1, ron_tc2 | 3.49e-3 /K, 3.80e-6 /K^2 | the switches over temperature |
| ron_vdd1, ron_vdd2 | -0.148 /V, 0.126 /V^2 | the switches over supply |
| buf_offset, buf_slope | 0.018 mV, -18.0 uV/V | atest with vbe1 and with vref selected |
| out_ratio | 1 | the design's value; the tester bench sets each sample's own |

vg0 and eta are effective values. They absorb the temperature dependence of
Q1's own bias current, which falls with temperature as iref does, so vg0 is not
the band gap of silicon. Over -40 to 125 C at tt the model follows the
extracted core's Vref within 0.161 mV (row model, at most 2 mV).

![Model against the extracted core](vref_model.png)

The model holds the operating point only. It has no start-up, settling, select
kick or noise, no mismatch of its own (a sample's parameters are put on its
model card), and it is fitted at one corner at a time. Outside -40 to 125 C
and 2.5 to 3.6 V it extrapolates.

## Radiation

Total dose reaches Vref mainly through the error amplifier's four input
devices, the PMOS followers XMFA and XMFB and the NMOS pair XMPA and XMPB.
Each side of the amplifier sits at the same bias, so a threshold shift that is
alike on both sides cancels, and only the difference between the sides moves
Vref. A threshold rise of 1 mV on XMPA alone lowers Vref by 5.03 mV, which is
the gain from an input offset to Vref (R4 against R2 and R3).

The dose bench (`benches/dose.py`) runs the extracted core at code 16 at each
corner's temperature and supply. It sets the threshold of the inner PSP device
of each of the four transistors with `alter` on its `delvto`, since the kit's HV
subcircuits take no shift of their own. That value replaces the mismatch draw,
so the bench runs without mismatch samples. The simulator's relative tolerance
is 1e-6 in this deck, because at the benches' usual 1e-4 one operating point
stepped from another can stop tens of microvolts short (design note "Slope step in Vref(T) near 55 C").

### Assumed threshold shift

No published dose-to-shift figure for the kit's 7 nm HV gate oxide was found,
so the bench assumes one. Oxide-trapped charge gives a threshold shift that
scales with the square of the oxide thickness. For 7 nm of SiO2 at 100 krad the
charge generated (q kg D tox^2 / eps_ox, with kg = 8.1e12 pairs per cm3 and rad)
corresponds to 0.18 V. A trapped fraction of a few percent, less the tunnel
anneal of an oxide this thin, leaves a few millivolts. We take a |Vth| rise of
0.05 mV per krad(SiO2), linear in dose:

| Dose, krad(SiO2) | 0 | 10 | 30 | 50 | 100 |
|---|---|---|---|---|---|
| Assumed shift, mV | 0 | 0.5 | 1.5 | 2.5 | 5.0 |

The row `dose_drift` applies the shift alike to all four devices. A second run
gives the NMOS pair a fall of 5 mV and the PMOS followers a rise of 5 mV at
100 krad, the sign that oxide-trapped charge alone gives each device type.

### Results

The dose bench of the CI run under Results, at code 16, with the core from its
extracted layout and the other blocks from their schematics. The rows are `dose_drift` (at most 0.5%, every corner) and
`dose_xmpa_sensitivity` (4 to 5.5 mV/mV, tt). That range was set on the first
cut's gain of 4.74 mV/mV and is kept. With R2 at 21 units the gain is 5.03,
0.47 under the range's top.

| Corner | Vref at 0 krad, mV | Change at 10 / 30 / 50 / 100 krad, % | Split shift at 100 krad, % | Vref fall per mV on XMPA, mV/mV |
|---|---|---|---|---|
| tt, 27 C | 749.11 | 6.3e-8 / 3.8e-7 / 4.4e-7 / 7.6e-7 | 5.0e-4 | 5.033 |
| slow_cold, -40 C | 750.93 | 5.7e-7 / 1.5e-6 / 2.2e-6 / 4.6e-6 | 1.9e-3 | 5.053 |
| fast_hot, 125 C | 744.71 | 1.2e-7 / 5.2e-7 / 5.8e-7 / 3.0e-7 | 1.8e-4 | 5.007 |

Under the common shift Vref moves by less than 0.05 uV at every step and
corner. That is at the level of the simulator's convergence, so these figures
show only that the common part cancels, not a drift curve. The split shift
moves Vref by 1 to 14 uV. What the design does not control is the difference
between the two sides. With a gain of 5.03 mV/mV, a 0.75 mV difference at
100 krad (15% of the assumed shift) would use the whole 0.5% row.

The bench models the threshold shift of these four devices only. It leaves out
the mirror and start-up devices, leakage, mobility loss and the npn13G2's gain
loss under dose, none of which was simulated. The seed design measured a Vref
change of 2.466% at 50 krad and 4.612% at 100 krad at 25 C on its 0.18 um
chip under Co-60 (A CMOS Bandgap Reference Voltage/Current Bias Generator and
Its Responses for Temperature and Radiation, section III.C, Radiation
response, with the percentages given in its abstract). It found Vref nearly
flat to 40 krad, rising steeply from 50 krad and flat again beyond 70 krad, and
attributed the change to the threshold offset that dose built up across its
amplifier's input pair and to its cascode mirror. Our figures are a model of
the common part alone and are no forecast of a measured drift of that size.

## Layout

![The drawn core](vref_core_layout.png)

The core is drawn by `layout/vref_core.tcl` in Magic with the kit's device
generators and its npn13G2 cell (`make layout`; the picture is generated from
that GDS by `doc/layout_png.py`). It measures 369.2 by 108.8 um, and the
sign-off's LVS reports 40,167 um2 (0.040 mm2). The sign-off finds no DRC error
in the kit's deck and an LVS match of all 477 devices and 15 ports, and
simulates the extracted netlist (3627 fF of wiring). That netlist is Magic's
extraction with capacitance only, with three edits that `make pex` makes and
that move no node voltage: selft=0 on every npn13G2 as in the schematic,
shorted dummies left out, and the parallel fingers of each MOS device joined
into one instance with the summed width. `make pex` refuses an extraction
whose npn pair is not at 1:10.

The three parts sit side by side in one row, the npn array on the left, the
resistor array in the middle and the MOS block on the right, with routing
channels between them that carry ptat and vbe1 to the resistors and vref, vb,
vbe1 and the trim nodes to the MOS block.

- The npn array is 10 by 13 sites of the kit's cell at a pitch of 5.8 by
  6.21 um. Q1's eight units form a cross of rows of two, four and two at the
  centre, Q2's eighty surround them, and the outer ring is dummies with every
  terminal on vss. The centroids of Q1 and Q2 both fall on the array centre.
- The resistor array holds the 346 rppd units (1 by 10.8 um) of R1, R2, R3, R4
  and the trim segments in five rows of 75 sites at a 1.6 um pitch, every unit
  in the same orientation, with dummies at the ends of the rows and in the
  sites that the odd counts leave. Each resistor's centroid lies on the array
  centre, within 0.003 of a row pitch for R3.
- The MOS block holds the mirror tops on vg in a 5 by 7 grid of series units
  (A1, A2, B, R, iref, both follower sources, and the tail reference in the
  centre slot), with Cc (30 by 30 um) beside them; below them the
  cascodes, the load mirror in A B B A order and the vcas stack; then three
  rows of followers (A B A, B A B, A B A, each group in its own n-well) and
  the input pair in A B B A order; and the bias devices and trim switches over
  a vss rail. Every matched group has its centroid on the group's centre.

Two of the kit's rules are also measured on the GDS by the project's own script
(`vref/layout_rules.py`, run by `make layout`). The kit's DRC deck in the
sign-off run remains the gate.

| Rule | Limit | Measured | Margin |
|---|---|---|---|
| LU.b, every part of an N+ area outside a well to the nearest substrate tie | at most 20 um | 10.7 um | 9.3 um |
| Metal1 beside a line wider than 0.3 um, run over 1 um | at least 0.22 um | 0.250 um | 0.030 um |
| Metal2 beside a line wider than 0.39 um, run over 1 um | at least 0.24 um | 0.480 um | 0.240 um |
| Metal3, same | at least 0.24 um | 0.300 um | 0.060 um |
| Metal4, same | at least 0.24 um | 0.400 um | 0.160 um |
| Metal5, same | at least 0.24 um | no neighbour within 2.24 um | |
| Metal2 to Metal5 beside a line wider than 10 um, run over 10 um | at least 0.6 um | no neighbour within 2.6 um | |
| TopMetal2 | | not used | |

The space figures count separate shapes only; a notch within one shape is left
to the kit's deck. The LU.b figure samples the N+ areas on a 0.1 um grid.

## Curves

![Vref over temperature](vref_temperature.png)

Vref over -40 to 125 C at the code that the tc bench's search finds for each
process corner at its supply (extracted core).

![Start-up](vref_startup.png)

Start-up at code 16 on the 10 us and 1 ms supply ramps (startup bench,
extracted core). On the 1 ms ramp Vref has settled before vdda reaches 2.5 V
at every corner, so the bench prints 0 us there.

![Supply rejection](vref_psrr.png)

Supply rejection at Vref over frequency (psrr bench, extracted core).

Every plot on this page is drawn by `doc/plots.py` (`make plots`) from the
sign-off run named under Results, and the layout picture by
`doc/layout_png.py`.

## Results

The figures on this page come from the CI run, `make check` in `.ci/run`, on a
clean clone of commit 959e104 on 2026-12-27, unless a figure names another
run. Every binding row of the specification was met there, every planted fault
was caught, and both configurations ended SIGNOFF PASS. The README holds the
table of rows.

The noise stretch row is met at tt and slow_cold and missed at fast_hot, 332.4
against 300 nV/rtHz, with the pair at the specification's 1:10. It stands in
`signoff/pending` with three recorded attempts (design note "Noise attempts of
the core's third cut"). Untrimmed sigma is 5.92 mV over the sign-off's 30
samples and 5.90 mV over 120 samples with another seed (`make sigma120
VIEW=extracted`, doc/review/sigma120_extracted.txt), both from the macro's
operating point. Start-up under mismatch is the record of `make
startup_mismatch` (doc/review/startup_mismatch.txt).
