durable-vref Vref disturbance as a test channel is selected
* With no channel selected, the idle clamp holds the buffer input at vref.
* Raising one select at 40 us shares the buffer's gate charge with that
* channel's node (vref, or vbe1 or ptat inside the core's loop).
* The dip is taken from the level just before the edge, and the settling time is
* the last time after the edge that Vref lies more than 0.5 mV from its value at
* the end of the run, 40 us later.

.param edge_us=40
* channel 0 is vref, 1 vbe1, 2 ptat; with buffer_edge=1 buf_en rises with the
* select, as one control word of the controller sets both
.param channel=0
.param buffer_edge=0
.include cells/vref_top.spice
.include benches/harness.sp
XTOP vdda 0 vddd vref iref atest trim0 trim1 trim2 trim3 trim4 sel_vref sel_vbe1 sel_ptat buf_en pd vref_top

* With the buffer on before the select, the macro starts from its settled
* operating point with the buffer on. With the buffer enabled by the select,
* it powers up from the 10 us ramp, since the disabled buffer's floating
* internal nodes keep the charge that the power-up leaves on them, which an
* operating point does not give (design note "Run time of the sign-off").
Vsup vsup 0 PWL(0 {vdd*(buffer_edge==0)} 10u {vdd})
Vddd vddd 0 {vddd}

* code 16
Vtrim0 trim0_s 0 0
Vtrim1 trim1_s 0 0
Vtrim2 trim2_s 0 0
Vtrim3 trim3_s 0 0
Vtrim4 trim4_s 0 {vddd}
Vbuf_en buf_en_s 0 PWL(0 {vddd*(buffer_edge==0)} {edge_us*1u} {vddd*(buffer_edge==0)} {edge_us*1u+1n} {vddd})
Vpd pd_s 0 0

* one channel selected at edge_us, 1 ns edge
Vsel_vref sel_vref_s 0 PWL(0 0 {edge_us*1u} 0 {edge_us*1u+1n} {vddd*(channel==0)})
Vsel_vbe1 sel_vbe1_s 0 PWL(0 0 {edge_us*1u} 0 {edge_us*1u+1n} {vddd*(channel==1)})
Vsel_ptat sel_ptat_s 0 PWL(0 0 {edge_us*1u} 0 {edge_us*1u+1n} {vddd*(channel==2)})

* edge time as a node voltage, for the control section
Vedge_us edge_us 0 {edge_us}
Redge_us edge_us 0 1

* options of the decks that power up from a ramp, with their reasons
.include benches/ramp_options.inc
.option cshunt=1e-15
* time step held as in the startup deck on the same ramp
.tran 0.1u {edge_us*1u+40u} 0 0.05u
.control
save v(vref) v(xtop.vb) v(xtop.ptat) v(edge_us)
run

let edge = v(edge_us)[0] * 1e-6
let n = length(time)
let vfin = v(vref)[n-1]
let core_on = v(xtop.vb)[n-1] - v(xtop.ptat)[n-1]

* level before the edge, lowest and highest after it
let before = time lt edge
let after = time ge edge
let vbefore = vecmax(v(vref) * before * (time gt (edge - 1u)))
let vlow = vecmin(v(vref) + 10 * before)
let vhigh = vecmax(v(vref) * after)

* last time after the edge outside 0.5 mV of final
let outside = after * (abs(v(vref) - vfin) gt 0.5m)
let back = vecmax(time * outside) - edge
if back < 0
  let back = 0
end

let vref_before_mv = vbefore * 1000
let vref_dip_mv = (vbefore - vlow) * 1000
let vref_peak_mv = vhigh * 1000
let vref_rise_mv = (vhigh - vbefore) * 1000
let vref_final_mv = vfin * 1000
let vref_back_us = back * 1e6
if vref_final_mv > 690 and vref_final_mv < 810 and core_on > 0.03
  echo "vref_before_mv = $&vref_before_mv"
  echo "vref_dip_mv = $&vref_dip_mv"
  echo "vref_peak_mv = $&vref_peak_mv"
  echo "vref_rise_mv = $&vref_rise_mv"
  echo "vref_final_mv = $&vref_final_mv"
  echo "vref_back_us = $&vref_back_us"
else
  echo "Vref at the end of the run is $&vref_final_mv mV, outside 690 to 810 mV: no figure"
end
.endc
.end
