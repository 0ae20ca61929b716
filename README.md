# durable-vref

durable-vref is a 750 mV bandgap voltage and current reference macro in IHP
SG13G2 for a CMOS image-sensor chip. It runs from a 2.5 to 3.6 V analog supply
on the kit's 3.3 V devices, stays flat from -40 to 125 C, sources a matching
bias current of about 2.8 uA, and has a test path through which the production
tester reads internal nodes and sets a 5-bit trim.

The core is a current-summing bandgap. Q1 (two npn13G2 units at 2I) and Q2
(twenty units at I) give dVBE = VT ln 20 across R2, R3 carries VBE1, and the sum
of the two currents is mirrored 1:1 into R4, so
Vref = R4 (VBE1/R3 + VT ln 20 / R2). R1 = R3/2 sits across Q1. Every resistor is a
string of one 14-square rppd unit, so the ratios are set by count. An error
amplifier with PMOS source followers in front of an NMOS pair holds vb equal to
vbe1 and drives the gates of a wide-swing cascode PMOS mirror.

```
 vdda ─┬────────────┬──────────┬──────────┬──────────┬──────────────┐
   vg ─┤ top x2     ├ top      ├ top      ├ top      ├ bias copies  │  cascode PMOS mirror
 vcas ─┤ cas x2     ├ cas      ├ cas      ├ cas      │              │
       │ 2I         │ I        │ I        │ I
     vbe1          vb        vref       iref ──► sensor bias
       ├─ Q1 x2     ├─ R3      └─ R4 + trim[4:0] (vref_trim)
       └─ R1        └─ R2 ─ ptat ─ Q2 x20
   vbe1, vb ─► PMOS followers ─► NMOS pair ─► vg          vref_startup: pulls vg, vcas down until Q2 conducts
   vref | vbe1 | ptat ─► vref_mux ─► vref_buffer ─► atest (tester pin)
   trim, selects, buf_en (vddd) ─► 9 x vref_lshift ─► vdda   vref_vdet: safe state while vddd is absent
```

## Ports

| Port | Dir | Domain | Meaning |
|---|---|---|---|
| vdda, vss | supply | 2.5 to 3.6 V | analog supply and ground (substrate) |
| vddd | supply | 1.08 to 1.32 V | level-shifter inputs |
| vref | out | vdda | 750 mV into 5 pF and a reference buffer's gate |
| iref | out | vdda | about 2.8 uA sourced (Vref/R4) |
| atest | out | vdda | test buffer output to the tester pin |
| trim[4:0] | in | vddd | trim code, 16 is the untrimmed default |
| sel_vref, sel_vbe1, sel_ptat | in | vddd | test mux channel, at most one high |
| buf_en | in | vddd | test buffer enable |

While vddd is absent the macro holds code 16 with the test path off, whatever
its digital inputs do.

## Results

RESULTS_TABLE

## Running it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with numpy, scipy, pytest and matplotlib, and `signoff`, the sign-off command
installed on the design machines. `signoff` runs every bench at the corners of
the specification and judges each figure against the locked limits. Only a run
whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that what
failed is all on the list of open items in `signoff/pending`.

```
python3 -m pip install numpy scipy pytest matplotlib
make check
```

`make check` runs the Python tests, then `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`. `make` alone powers the macro up at
typical and prints Vref, iref and the supply current. `make review` repeats the
design-review runs recorded in `doc/review/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file: vref_core, vref_startup, vref_trim, vref_lshift, vref_vdet, vref_mux, vref_buffer, and vref_top, which wires them |
| benches/ | ngspice decks, the tc command bench, review runs and block unit benches |
| vref/ | Python: box-method TC, trim search, ngspice helpers, noise breakdown |
| signoff/ | the configuration, the locked limits and the list of open items |
| tests/ | pytest, planted faults |
| doc/ | design review table, review-run records, design notes |
