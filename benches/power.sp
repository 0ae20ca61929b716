durable-vref power-up at code 16
* Whole macro from a 10 us supply ramp; Vref, iref and supply current once settled.

.include cells/vref_top.spice
.include benches/harness.sp
XTOP vdda 0 vddd vref iref atest trim0 trim1 trim2 trim3 trim4 sel_vref sel_vbe1 sel_ptat buf_en pd vref_top

Vsup vsup 0 PWL(0 0 10u {vdd})
Vddd vddd 0 {vddd}

* code 16, test path off
Vtrim0 trim0_s 0 0
Vtrim1 trim1_s 0 0
Vtrim2 trim2_s 0 0
Vtrim3 trim3_s 0 0
Vtrim4 trim4_s 0 {vddd}
Vsel_vref sel_vref_s 0 0
Vsel_vbe1 sel_vbe1_s 0 0
Vsel_ptat sel_ptat_s 0 0
Vbuf_en buf_en_s 0 0
Vpd pd_s 0 0

* options of the decks that power up from a ramp, with their reasons
.include benches/ramp_options.inc
.option cshunt=1e-15
.control
save v(vref) v(xtop.vb) v(xtop.ptat) i(vsup) i(viref)
* The step is held to 0.05 us, as in the startup deck on the same ramp. Vref is
* read over 80 to 100 us: at tt it lies 12 uV below its level over 180 to
* 200 us, which a run to 200 us at twice the time gave (design note "Run time
* of the sign-off").
tran 0.2u 100u 0 0.05u
meas tran vref_end avg v(vref) from=80u to=100u
meas tran idd_end avg i(vsup) from=80u to=100u
meas tran iref_end avg i(viref) from=80u to=100u
meas tran vb_end avg v(xtop.vb) from=80u to=100u
meas tran vptat_end avg v(xtop.ptat) from=80u to=100u
let vref_mv = vref_end * 1000
let iref_ua = iref_end * 1e6
let idd_ua = -idd_end * 1e6
let core_on = vb_end - vptat_end
if core_on > 0.03
  echo "vref_mv = $&vref_mv"
  echo "iref_ua = $&iref_ua"
  echo "idd_ua = $&idd_ua"
else
  echo "core in its zero-current state: no figure"
end
.endc
.end
