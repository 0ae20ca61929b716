# durable-vref

durable-vref is a 750 mV bandgap voltage and current reference macro in IHP
SG13G2 for a CMOS image-sensor chip. It runs from a 2.5 to 3.6 V analog supply
on the kit's 3.3 V devices, stays flat from -40 to 125 C, sources a matching
bias current (2.72 uA at tt, power bench of the CI run under Results,
extracted core), and has a test path through which the production tester reads
internal nodes and sets a 5-bit trim.

The core is a current-summing bandgap. Q1 (eight npn13G2 units at 2I) and Q2
(eighty units at I) form the 1:10 pair with k = 2, so dVBE = VT ln 20 across
R2, R3 carries VBE1, and the sum of the two currents is mirrored 1:1 into R4:
Vref = R4 (VBE1/R3 + VT ln 20 / R2). R1, about R3/2, sits across Q1. Every
resistor is a string of one rppd unit of 1 by 10.8 um, so the ratios are set
by count. This is the core's third cut (design notes "The core's npn pair ran
at 1:20" and "Noise attempts of the core's third cut"). An error
amplifier with PMOS source followers in front of an NMOS pair holds vb equal to
vbe1 and drives the gates of a wide-swing cascode PMOS mirror. The core, with
R4 and its trim, is drawn in Magic (`layout/`, picture and measured rules in
`doc/datasheet.md`). The other blocks are schematic. A test-access controller
in SystemVerilog (`rtl/vref_tac.sv`, taken through the kit's OpenROAD flow by
`flow/`) lets the production tester unlock the test path with a key, pick a
channel and override the trim, and a Verilog-A model (`model/vref.va`) gives
Vref(T, VDD, trim) from parameters fitted to block runs of the extracted core.
The tester's trim procedure is in `vref/tester.py`, with the reading of the die
temperature through the test path (within 0.53 K from -40 to 125 C over 30
mismatch samples, all 30 with a figure, after a calibration at 27 C;
dietemp bench run with `signoff sim`, extracted core; datasheet, Die
temperature).

```
 vdda ─┬────────────┬──────────┬──────────┬──────────┬──────────────┐
   vg ─┤ top x2     ├ top      ├ top      ├ top      ├ bias copies  │  cascode PMOS mirror
 vcas ─┤ cas x2     ├ cas      ├ cas      ├ cas      │              │
       │ 2I         │ I        │ I        │ I
     vbe1          vb        vref       iref ──► sensor bias
       ├─ Q1 x8     ├─ R3      └─ R4 + trim[4:0]
       └─ R1        └─ R2 ─ ptat ─ Q2 x80
   vbe1, vb ─► PMOS followers ─► NMOS pair ─► vg          vref_startup: pulls vg, vcas down until Q2 conducts;
                                                           with pd high lifts vg to vdda (power-down)
   vref | vbe1 | ptat ─► vref_mux ─► vref_buffer ─► atest (tester pin)
   trim, selects, buf_en, pd (vddd) ─► 10 x vref_lshift ─► vdda   vref_vdet: safe state while vddd is absent
```

## Ports

| Port | Dir | Domain | Meaning |
|---|---|---|---|
| vdda, vss | supply | 2.5 to 3.6 V | analog supply and ground (substrate) |
| vddd | supply | 1.08 to 1.32 V | level-shifter inputs |
| vref | out | vdda | 750 mV into 5 pF and a reference buffer's gate |
| iref | out | vdda | 2.72 uA sourced at tt (0.8 Vref/R4; power bench, extracted core) |
| atest | out | vdda | test buffer output to the tester pin |
| trim[4:0] | in | vddd | trim code, 16 is the untrimmed default |
| sel_vref, sel_vbe1, sel_ptat | in | vddd | test mux channel, at most one high |
| buf_en | in | vddd | test buffer enable |
| pd | in | vddd | power-down, active high: Vref at 0 V, iref off, test path off |

While vddd is absent the macro holds code 16 with the test path off and runs,
whatever its digital inputs do (pd included). Powered down it draws 35 nA at
tt, and Vref is back within 1% 10 to 23 us after pd falls (datasheet,
Power-down).

The controller's ports, its frame protocol and timing are in the datasheet
(Test access).

## Results

Every figure below comes from the CI run, `make check` in `.ci/run`, on a
clean clone of commit 959e104 on 2026-12-27. Both configurations ended
SIGNOFF PASS. The run took 1335 s (22.3 minutes) on 8 cores, under the 30
minutes that CI aims at: signoff/vref.toml 1048 s for its benches and 240 s
for its planted faults, signoff/vref_core.toml beside those faults (it starts
once the macro's spec check has ended), and the builds and Python tests the
rest (design note "Run time of the sign-off"). The trim deck's step was cut
to 0.2 us after that run (design note "Trim deck stalls at the major carry");
at the three corners its rows then moved by at most 0.1 uV (`signoff sim
signoff/vref.toml trim`). The table is copied from the CI run's `spec/table.md`. In every row of
the macro the core (vref_core) is simulated from its extracted layout, and the
start-up, detector, level shifters, mux and buffer from their schematics with
estimated wire loads; signoff words the status "on the schematic" because of
those blocks. The model and tester rows compare the Verilog-A model with that
netlist and run the tester's procedure on the model and on each sample's
macro. The controller rows come from Icarus (tac_bench, tac_reset) and from
the kit's OpenROAD flow after detailed routing (tac_setup, tac_hold,
tac_drc). The rows after the noise row
are the project's own, not rows of the specification: the tester at typical
(which the planted buffer fault must fail) and on each sample's own macro at
the code its procedure picked, the kick and settling after a select of each
channel, the drift under an assumed total dose and its known-answer
sensitivity, the power-up with vddd absent, iref, the macro with its
controller in d_cosim, the supply current in power-down and the release from
it, the die temperature read through the test path, and the start-up on the
10 us ramp alone (startup_10), which the two planted start-up faults must
fail.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vref of the whole circuit from a supply ramp, untrimmed code 16 | at least 740, at most 760 | 749.07 | mV | tt | 749.07 | 749.07 | met on the schematic |
| Vref at 27 C with the trim code that the search finds | at least 748, at most 752 | 749.11 | mV | tt | 749.11 | 749.78 | met on the schematic |
| Vref at the untrimmed code 16 less Vref at code 0 | at least 46 | 50.172 | mV | fast_hot | 50.172 | 50.986 | met on the schematic |
| Vref at code 31 less Vref at the untrimmed code 16 | at least 46 | 47.046 | mV | fast_hot | 47.046 | 47.799 | met on the schematic |
| largest step between adjacent trim codes | at most 3.5 | 3.1886 | mV | slow_cold | 3.1372 | 3.1886 | met on the schematic |
| temperature coefficient, box method, -40 to 125 C, code that sets 750 mV at 27 C | at most 60 | 21.845 | ppm/C | slow_cold | 7.7952 | 21.845 | met on the schematic |
| untrimmed Vref sigma under mismatch | at most 15 | 5.922 | mV | tt, sigma of 30 samples | 5.922 | 5.922 | met on the schematic |
| Vref change, vdda 2.5 to 3.6 V | at most 2 | 0.52973 | mV | slow_cold temp=-40 | 0.079252 | 0.52973 | met on the schematic |
| supply rejection at 10 kHz | at least 40 | 50.371 | dB | slow_cold | 50.371 | 51.212 | met on the schematic |
| time from vdda reaching 2.5 V to Vref within 1% of final | at most 50 | 15.231 | us | fast_hot ramp_us=10 | 0 | 15.231 | met on the schematic |
| buffer output against the selected node, worst channel | at most 2 | 0.0502 | mV | fast_hot | 0.01271 | 0.0502 | met on the schematic |
| vdda current, test buffer off | at most 30 | 28.326 | uA | tt | 28.326 | 28.326 | met on the schematic |
| phase margin of the error-amplifier loop | at least 45 | 79.69 | deg | slow_cold | 79.69 | 83.755 | met on the schematic |
| phase margin of the test buffer into the tester pin | at least 45 | 54.888 | deg | fast_hot | 54.888 | 66.043 | met on the schematic |
| Verilog-A model against the extracted core, Vref over -40 to 125 C | at most 2 | 0.1608 | mV | tt | 0.1608 | 0.1608 | met on the schematic |
| Vref after the tester's trim procedure in the model, buffer offset included | at most 5 | 2.24 | mV | tt sample 20 | 0.0062 | 2.24 | met on the schematic |
| self-checking bench of the test-access controller | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown outputs after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow and fast Liberty, 5% derate | at least 0 | 18.334 | ns | tt | 18.334 | 18.334 | met |
| worst hold slack, slow and fast Liberty, 5% derate | at least 0 | 0.1242 | ns | tt | 0.1242 | 0.1242 | met |
| violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| temperature coefficient at typical | at most 30 | 7.7952 | ppm/C | tt | 7.7952 | 7.7952 | met on the schematic (stretch) |
| Vref noise at 10 kHz, from .noise | at most 300 | 332.44 | nV/rtHz | fast_hot | 272.53 | 332.44 | missed on the schematic (stretch) |
| largest shifter output held low by the safe state, vddd absent, vdda above 2.5 V | at most 300 | 0.036325 | mV | fast_hot ramp_us=10 | 0.00014554 | 0.036325 | met on the schematic |
| Vref 50 us after vdda reaches 2.5 V with vddd absent, against the code-16 level | at most 1 | 0.01929 | % | fast_hot ramp_us=10 | 3.6951e-06 | 0.01929 | met on the schematic |
| largest move of Vref from the start of vddd's ramp, against the code-16 level | at most 1 | 0.006734 | % | tt ramp_us=1000 | 0.001058 | 0.006734 | met on the schematic |
| atest against vbe1 after the controller selects the vbe1 channel | at most 2 | 0.0424 | mV | fast_hot | 0.0119 | 0.0424 | met on the schematic |
| Vref at the forced code 31 less Vref at the chip's code 16 | at least 46 | 46.181 | mV | fast_hot | 46.181 | 55.455 | met on the schematic |
| time from the update edge to atest within 0.5 mV of vbe1 | at most 10 | 3.875 | us | tt | 3.675 | 3.875 | met on the schematic |
| time from the update edge to Vref within 0.5 mV of its value at code 31 | at most 15 | 7.375 | us | fast_hot | 5.475 | 7.375 | met on the schematic |
| vdda current with pd high, last 20 us of a 200 us pulse, vddd detector and leakage included | at most 100 | 35.126 | nA | tt pulse_us=200 | 35.126 | 35.126 | met on the schematic |
| time from pd's fall, or from the start of vddd's fall with pd high, to Vref within 1% of final | at most 50 | 23.174 | us | fast_hot pulse_us=0 | 9.9672 | 23.174 | met on the schematic |
| time from pd's fall after a 20 us pulse to Vref within 1% of final | at most 50 | 15.188 | us | fast_hot pulse_us=20 | 10.617 | 15.188 | met on the schematic |
| Vref after the tester's trim procedure in the model at typical, buffer offset included | at most 5 | 0.8927 | mV | tt | 0.8927 | 0.8927 | met on the schematic |
| Vref of each sample's macro at the code that its tester procedure picked, against 750 mV | at most 5 | 2.3221 | mV | tt sample 20 | 0.0017 | 2.3221 | met on the schematic |
| worst die-temperature error at -40, 85 and 125 C, calibrated at 27 C, design curvature, through the test path | at most 1 | 0.4155 | K | tt sample 4 | 0.1541 | 0.4155 | met on the schematic |
| worst die-temperature error at -40, 85 and 125 C, calibrated at 27 C, design curvature, through the test path | at most 1 | 0.2056 | K | slow_cold | 0.1148 | 0.2056 | met on the schematic |
| largest Vref change up to 100 krad(SiO2), common threshold shift on the amplifier's pair and followers | at most 0.5 | 4.5877e-06 | % | slow_cold | 5.8412e-07 | 4.5877e-06 | met on the schematic |
| Vref fall per mV of threshold rise on the pair device XMPA alone | at least 4, at most 5.5 | 5.033 | mV/mV | tt | 5.033 | 5.033 | met on the schematic |
| least iref from -40 to 125 C, code 16, diode load | at least 2.3 | 2.4488 | uA | slow_cold | 2.4488 | 2.9456 | met on the schematic |
| greatest iref from -40 to 125 C, code 16, diode load | at most 3.4 | 3.0286 | uA | fast_hot | 2.5059 | 3.0286 | met on the schematic |
| iref temperature coefficient, box method, -40 to 125 C | at most 250 | 167.44 | ppm/C | fast_hot | 138.82 | 167.44 | met on the schematic |
| largest change of iref as the pin moves from 0 V to vdda - 1.2 V, against the diode load | at most 1 | 0.0021117 | % | fast_hot | 0.00030939 | 0.0021117 | met on the schematic |
| Vref dip as vref, vbe1 or ptat is selected, buffer on before or enabled with it | at most 150 | 15.587 | mV | slow_cold buffer_edge=1 channel=2 | 0.0023481 | 15.587 | met on the schematic |
| Vref rise as vref, vbe1 or ptat is selected, buffer on before or enabled with it | at most 150 | 100.81 | mV | fast_hot buffer_edge=1 channel=0 | 0.042833 | 100.81 | met on the schematic |
| time from a select to Vref within 0.5 mV of final, every channel, buffer on before or enabled with it | at most 10 | 7.9642 | us | slow_cold buffer_edge=1 channel=0 | 0 | 7.9642 | met on the schematic |
| time from vdda reaching 2.5 V to Vref within 1% of final, 10 us ramp | at most 50 | 15.231 | us | fast_hot ramp_us=10 | 12.546 | 15.231 | met on the schematic |

The noise stretch row is met at tt and slow_cold (295.5 and 272.5 nV/rtHz)
and missed at fast_hot, 332.4 against 300, with the pair at the
specification's 1:10. The rppd strings (R2 the largest) and the mirror tops
are the largest terms (broken down by device, string and term in
doc/review/noise_breakdown.txt), and three recorded attempts are in the design
note "Noise attempts of the core's third cut". The row gates nothing and
stands in `signoff/pending` with its best figure. Untrimmed sigma is 5.92 mV
over the sign-off's 30 samples on the extracted core, against 12.50 mV for the
first cut. Every one of the 120 start-up runs under mismatch with seed 11
(slow_cold and fast_hot on both ramps) gave its figure, the slowest settling
in 16.0 us (`make startup_mismatch`, doc/review/startup_mismatch.txt). Seeds 12
and 13, which the second cut also ran, were not run on the third cut. Over 120
samples with another seed (`make sigma120 VIEW=extracted`) the untrimmed sigma
is 5.90 mV, 736.1 to 764.4 mV, every sample with its figure
(doc/review/sigma120_extracted.txt). Both sigmas come from the macro's
operating point; the sign-off powers the typical macro up from its ramp and
runs the start-up at every corner, and start-up under mismatch is `make
startup_mismatch`'s record. At the six crossings of the ranges
(`make crossings`, extracted core) every row is met, the slowest start-up
taking 20.4 us at ss, 125 C and 2.5 V and the least trim range up 46.5 mV at
the same crossing (doc/review/crossings.txt).

The five planted faults of the macro were caught in the same run: the
start-up whose pull-down on vg never conducts fails startup_10 (the startup
row's 10 us ramp), the start-up with its vcas pull-down held on fails
startup_10, the test buffer's input
pair drawn unequal fails tester_typical, the controller that compares the
key on the first frame only fails tac_bench, and the power-down that leaves the
start-up's detector output charged fails pd_release_20.

The drawn core alone (`signoff run signoff/vref_core.toml`, same CI run) ends
SIGNOFF PASS: no DRC error in the kit's deck, an LVS match, its planted layout
fault caught by LVS, and the temperature row on the extracted core:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| temperature coefficient of the extracted core, box method, -40 to 125 C, code that sets 750 mV at 27 C | at most 60 | 21.845 | ppm/C | slow_cold | 7.7952 | 21.845 | met |

## Running it

The project needs ngspice 45 (with its d_cosim bridge to Icarus), Magic,
OpenVAF, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy,
pytest, matplotlib and klayout, and `signoff`, the sign-off command installed
on the design machines. `signoff` runs every bench at the corners of
the specification and judges each figure against the locked limits. Only a run
whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that what
failed is all on the list of open items in `signoff/pending`.

```
python3 -m pip install numpy scipy pytest matplotlib klayout
make check
```

`make check` runs the Python tests, draws the core (`make layout`), extracts
it (`make pex`), compiles the model with OpenVAF (`make model`) and the
controller with Icarus for ngspice's d_cosim (`make rtl`), then runs
`signoff run` on each configuration in `signoff/` and prints
`signoff/pending`. `make plots` redraws the datasheet's plots from the last
sign-off run. `signoff/vref.toml` judges every row of the
specification on the whole macro with the extracted core, and
`signoff/vref_core.toml` judges the drawn core alone: DRC, LVS and the
temperature row. `make` alone powers the macro up at
typical and prints Vref, iref and the supply current. `make review` repeats the
design-review runs recorded in `doc/review/`. The corner and mismatch records
there come from `make startup_mismatch`, `sigma120`, `sequencing_mismatch`,
`trim_extremes` and `crossings`, which take 5 to 50 minutes each on 2 to 5
cores (`JOBS`); `startup_mismatch` runs three seeds and takes 52 minutes with
`SETS=3 JOBS=2`. The analysis of the core's noise and matching comes from `make
noise_breakdown` (2 minutes) and `make sigma_groups` (about 90 minutes on 2
cores), and `make tcstep` probes Vref(T) between 40 and 70 C. On the third cut
of the core the records of deadband, overdrive, headroom, branches, r3sweep,
noise_breakdown, crossings, `sigma120 VIEW=extracted` and startup_mismatch
(seed 11 alone) were made again; those of sequencing_mismatch, trim_extremes,
sigma120 on the schematic, sigma_groups and tcstep are still the second
cut's and were not rerun.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file: vref_core (with R4 and its trim), vref_startup, vref_lshift, vref_vdet, vref_mux, vref_buffer, and vref_top, which wires them |
| layout/ | the core's layout in Magic Tcl (arrays, MOS block and the top cell that wires them), the EXTBlock step and the netlist that the sign-off simulates |
| benches/ | ngspice decks, the tc, model, tester and dose command benches, review runs and block unit benches |
| model/ | the Verilog-A model of Vref(T, VDD, trim) |
| rtl/ | vref_tac, the test-access controller, and its Icarus testbenches |
| flow/ | vref_tac through the kit's OpenROAD flow at the slow and fast Liberty corners |
| vref/ | Python: box-method TC, trim search, the tester's procedure, model fitting, ngspice helpers, noise breakdown, the two kit rules measured on the GDS |
| signoff/ | the two configurations, the locked limits and the list of open items |
| tests/ | pytest, planted faults |
| doc/ | design review table, review-run records, design notes |
