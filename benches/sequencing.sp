durable-vref power-up with vddd absent, then vddd ramped
* vdda ramps over ramp_us while vddd stays at 0 V. hold_us after vdda reaches
* 2.5 V, vddd ramps up in 10 us, and the controller's reset code 16 follows it
* on trim4. The selects and buf_en stay low throughout, so atest is undriven.
* The time origin is taken from the ramp, as in the startup deck.

.param ramp_us=10 hold_us=100 vddd_ramp_us=10
.include cells/vref_top.spice
.include benches/harness.sp
XTOP vdda 0 vddd vref iref atest trim0 trim1 trim2 trim3 trim4 sel_vref sel_vbe1 sel_ptat buf_en pd vref_top

Vsup vsup 0 PWL(0 0 {ramp_us*1u} {vdd})
Vddd vddd 0 PWL(0 0 {(ramp_us*2.5/vdd+hold_us)*1u} 0 {((ramp_us*2.5/vdd+hold_us)+vddd_ramp_us)*1u} {vddd})

* code 16 from the controller once it has a supply, test path off
Vtrim0 trim0_s 0 0
Vtrim1 trim1_s 0 0
Vtrim2 trim2_s 0 0
Vtrim3 trim3_s 0 0
Vtrim4 trim4_s 0 PWL(0 0 {(ramp_us*2.5/vdd+hold_us)*1u} 0 {((ramp_us*2.5/vdd+hold_us)+vddd_ramp_us)*1u} {vddd})
Vsel_vref sel_vref_s 0 0
Vsel_vbe1 sel_vbe1_s 0 0
Vsel_ptat sel_ptat_s 0 0
Vbuf_en buf_en_s 0 0
Vpd pd_s 0 0

* times and supply as node voltages, for the control section
Vramp_us ramp_us 0 {ramp_us}
Rramp_us ramp_us 0 1
Vvddd_us vddd_us 0 {(ramp_us*2.5/vdd+hold_us)}
Rvddd_us vddd_us 0 1
Vvdd_set vdd_set 0 {vdd}
Rvdd_set vdd_set 0 1

* Vtick only sets breakpoints: it holds the time step to 20 ns through vddd's
* ramp, where the detector releases the shifters. With the 0.05 us step of the
* startup deck Q1 stopped the run there with "timestep too small" at slow_cold.
Vtick tick 0 PULSE(0 1 {(ramp_us*2.5/vdd+hold_us)*1u} 10n 10n 10n 40n {vddd_ramp_us*25})
Rtick tick 0 1k

* options of the decks that power up from a ramp, with their reasons
.include benches/ramp_options.inc
.option cshunt=1e-15
* time step as in the startup deck
.tran 0.1u {((ramp_us*2.5/vdd+hold_us)+vddd_ramp_us+50)*1u} 0 {max(0.05u, ramp_us*0.25n)}
.control
save v(vref) v(xtop.vb) v(xtop.ptat) v(ramp_us) v(vddd_us) v(vdd_set)
save v(xtop.tr0) v(xtop.tr1) v(xtop.tr2) v(xtop.tr3) v(xtop.t4)
save v(xtop.sv) v(xtop.sb) v(xtop.sp) v(xtop.en)
run
let t0 = v(ramp_us)[0] * 1e-6 * 2.5 / v(vdd_set)[0]
let tvddd = v(vddd_us)[0] * 1e-6
let n = length(time)
let vfin = v(vref)[n-1]
let core_on = v(xtop.vb)[n-1] - v(xtop.ptat)[n-1]

* outputs that code 16 with the test path off holds low
let low = max(max(max(v(xtop.tr0), v(xtop.tr1)), max(v(xtop.tr2), v(xtop.tr3))), max(max(v(xtop.t4), v(xtop.sv)), max(max(v(xtop.sb), v(xtop.sp)), v(xtop.en))))
let absent = time lt tvddd
let settled = time ge t0
let shift_ramp_mv = vecmax(low * absent) * 1000
let shift_max_mv = vecmax(low * absent * settled) * 1000

* Vref 50 us after vdda reaches 2.5 V
let early = vecmax(v(vref) * (time le (t0 + 50u)) * (time gt (t0 + 49u)))

* largest move from vddd's ramp to the end of the run
let before = vecmax(v(vref) * (time le tvddd) * (time gt (tvddd - 1u)))
let moving = time ge tvddd
let move = vecmax(abs(v(vref) - before) * moving)

let vref_early_mv = early * 1000
let vref_final_mv = vfin * 1000
let early_error_pct = 100 * abs(early - vfin) / vfin
let move_mv = move * 1000
let move_pct = 100 * move / vfin
if vref_final_mv > 690 and vref_final_mv < 810 and core_on > 0.03
  echo "shift_ramp_mv = $&shift_ramp_mv"
  echo "shift_max_mv = $&shift_max_mv"
  echo "vref_early_mv = $&vref_early_mv"
  echo "vref_final_mv = $&vref_final_mv"
  echo "early_error_pct = $&early_error_pct"
  echo "move_mv = $&move_mv"
  echo "move_pct = $&move_pct"
else
  echo "Vref at the end of the run is $&vref_final_mv mV, outside 690 to 810 mV: no figure"
end
.endc
.end
