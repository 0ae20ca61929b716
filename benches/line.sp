durable-vref line regulation
* vdda swept from 2.5 to 3.6 V at code 16 (or the code parameter); the sweep
* starts from the operating point at 2.5 V and the core current is checked at
* every point.

.include cells/vref_top.spice
.include benches/harness.sp
XTOP vdda 0 vddd vref iref atest trim0 trim1 trim2 trim3 trim4 sel_vref sel_vbe1 sel_ptat buf_en pd vref_top

Vsup vsup 0 DC {vdd}
Vddd vddd 0 {vddd}

* code 16 unless a review run sets another, test path off
.param code=16
Vtrim0 trim0_s 0 {vddd*(floor(code/1)-2*floor(code/2))}
Vtrim1 trim1_s 0 {vddd*(floor(code/2)-2*floor(code/4))}
Vtrim2 trim2_s 0 {vddd*(floor(code/4)-2*floor(code/8))}
Vtrim3 trim3_s 0 {vddd*(floor(code/8)-2*floor(code/16))}
Vtrim4 trim4_s 0 {vddd*(floor(code/16)-2*floor(code/32))}
Vsel_vref sel_vref_s 0 0
Vsel_vbe1 sel_vbe1_s 0 0
Vsel_ptat sel_ptat_s 0 0
Vbuf_en buf_en_s 0 0
Vpd pd_s 0 0

* rshunt: the ff -40 C operating point does not converge without it (1e12 Ohm, under 1 pA here)
* klu: the KLU solver, with the same figures as Sparse 1.3 at every corner in
* about half the run time (design note "Run time of the sign-off")
.option reltol=1e-4 rshunt=1e12 klu
.control
dc Vsup 2.5 3.6 0.05
let on = v(xtop.vb) - v(xtop.ptat)
let on_min = vecmin(on)
let line_mv = (vecmax(v(vref)) - vecmin(v(vref))) * 1000
let vref_lo_mv = v(vref)[0] * 1000
let vref_hi_mv = v(vref)[length(v(vref))-1] * 1000
if on_min > 0.03
  echo "line_mv = $&line_mv"
  echo "vref_25_mv = $&vref_lo_mv"
  echo "vref_36_mv = $&vref_hi_mv"
else
  echo "core in its zero-current state at some supply: no figure"
end
.endc
.end
