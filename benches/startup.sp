durable-vref start-up from a supply ramp
* Supply ramp of ramp_us to {vdd}, then 200 us flat. The time origin is where
* the ramp passes 2.5 V, computed from the ramp itself, because at 2.5 V corners
* the pin behind 1 Ohm never crosses 2.5 V. The time step is held to 0.05 us on the
* 10 us ramp and 0.25 us on the 1 ms ramp: with larger steps Q1 stops the run with
* "timestep too small" near vdda = 1.05 V at slow_cold.

.param ramp_us=10
.include cells/vref_top.spice
.include benches/harness.sp
XTOP vdda 0 vddd vref iref atest trim0 trim1 trim2 trim3 trim4 sel_vref sel_vbe1 sel_ptat buf_en pd vref_top

Vsup vsup 0 PWL(0 0 {ramp_us*1u} {vdd})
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

* ramp length and supply as node voltages, for the control section
Vramp_us ramp_us 0 {ramp_us}
Rramp_us ramp_us 0 1
Vvdd_set vdd_set 0 {vdd}
Rvdd_set vdd_set 0 1

* options of the decks that power up from a ramp, with their reasons
.include benches/ramp_options.inc
.option cshunt=1e-15
.tran 0.1u {ramp_us*1u+200u} 0 {max(0.05u, ramp_us*0.25n)}
.control
save v(vref) v(vdda) v(xtop.vb) v(xtop.ptat) v(ramp_us) v(vdd_set)
save @n.xtop.xstart.xmpg2.nsg13_hv_nmos[ids] @n.xtop.xstart.xmpc2.nsg13_hv_nmos[ids]
run
let ramp = v(ramp_us)[0] * 1e-6
let t0 = ramp * 2.5 / v(vdd_set)[0]
let n = length(time)
let vfin = v(vref)[n-1]
let core_on = v(xtop.vb)[n-1] - v(xtop.ptat)[n-1]

* last sample outside 1% of the final value
let last = 0
let k = 0
let outside = abs(v(vref) - vfin) gt (0.01 * vfin)
while k < n
  if outside[k] > 0
    let last = k
  end
  let k = k + 1
end
let tsettle = time[last+1]
let settle_us = (tsettle - t0) * 1e6
if settle_us < 0
  let settle_us = 0
end

* Started: Q2 conducts (over 30 mV across R2), both pull-downs carry under
* 1 nA, and Vref lies within 690 to 810 mV, about six sigma of the untrimmed
* spread. The pull-down current is checked on its own, because a pull-down
* held at a few nA, or at a fraction of a uA once the pair's gm has grown,
* leaves Vref inside the window.
let pull_vg_na = abs(@n.xtop.xstart.xmpg2.nsg13_hv_nmos[ids][n-1]) * 1e9
let pull_vcas_na = abs(@n.xtop.xstart.xmpc2.nsg13_hv_nmos[ids][n-1]) * 1e9
let pull_na = max(pull_vg_na, pull_vcas_na)
let vfin_mv = vfin * 1000
let core_on_mv = core_on * 1000
echo "pulldown_na = $&pull_na"
if vfin_mv > 690 and vfin_mv < 810 and core_on_mv > 30 and pull_na < 1
  echo "settle_us = $&settle_us"
  echo "vfinal_mv = $&vfin_mv"
else
  echo "core not counted as started after 200 us of flat supply: Vref $&vfin_mv mV (690 to 810), drop across R2 $&core_on_mv mV (over 30), pull-downs $&pull_na nA (under 1): no figure"
end

* waveforms for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vref) v(vdda)
.endc
.end
