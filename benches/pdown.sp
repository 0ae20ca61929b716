durable-vref power-down and release from a settled core
* The core starts from its operating point at code 16, settled, and runs
* until pd rises at pd_us. pd falls pulse_us later. With pulse_us = 0, pd
* stays high and vddd falls over 10 us, 20 us after pd rose, and stays absent:
* the detector then forces pd low. The release time counts from pd's fall, or
* from the start of vddd's fall, to the last sample of Vref outside 1% of its
* value at the end of the run, 60 us later.

.param pulse_us=200 pd_us=5
.include cells/vref_top.spice
.include benches/harness.sp
XTOP vdda 0 vddd vref iref atest trim0 trim1 trim2 trim3 trim4 sel_vref sel_vbe1 sel_ptat buf_en pd vref_top

Vsup vsup 0 DC {vdd}
Vddd vddd 0 PWL(0 {vddd} {(pd_us + pulse_us + 20*(pulse_us == 0))*1u} {vddd} {((pd_us + pulse_us + 20*(pulse_us == 0)) + 10)*1u} {vddd*(pulse_us > 0)})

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

* pd comes from the vddd domain, so it falls with vddd when vddd is dropped
Vpd pd_s 0 PWL(0 0 {pd_us*1u} 0 {pd_us*1u + 1n} {vddd} {(pd_us + pulse_us + 20*(pulse_us == 0))*1u} {vddd}
+ {(pd_us + pulse_us + 20*(pulse_us == 0))*1u + 1n + 10u*(pulse_us == 0)} 0)

* times as node voltages, for the control section
Vpulse_time pulse_time 0 {pulse_us}
Rpulse_time pulse_time 0 1
Vpd_time pd_time 0 {pd_us}
Rpd_time pd_time 0 1
Vrelease_time release_time 0 {(pd_us + pulse_us + 20*(pulse_us == 0))}
Rrelease_time release_time 0 1

* The release starts the core from its zero-current state as a power-up does,
* so the deck takes the options of the decks that power up from a ramp, with
* their reasons, and holds the time step as the startup deck does.
.include benches/ramp_options.inc
.option cshunt=1e-15
.tran 0.1u {((pd_us + pulse_us + 20*(pulse_us == 0)) + 60)*1u} 0 0.05u
.control
save v(vref) v(pd) v(xtop.vb) v(xtop.ptat) i(vsup) v(pulse_time) v(pd_time) v(release_time)
run

define wint(x, a, b) integ(x*(time ge a)*(time le b))[length(time)-1]
let pulse = v(pulse_time)[0]
let rise = v(pd_time)[0] * 1e-6
let release = v(release_time)[0] * 1e-6
let n = length(time)
let vfin = v(vref)[n-1]
let across_r2 = v(xtop.vb) - v(xtop.ptat)
let core_on = across_r2[n-1]

* the core runs over the last microsecond before pd rises
let on_before = vecmin(across_r2 + 10 * (time lt (rise - 1u)) + 10 * (time gt rise))

* Vref at the end of the power-down
let vref_pd = vecmax(v(vref) * (time le release) * (time gt (release - 1u)))

* last time after the release outside 1% of final
let outside = (time ge release) * (abs(v(vref) - vfin) gt (0.01 * vfin))
let back = vecmax(time * outside) - release
if back < 0
  let back = 0
end

let release_us = back * 1e6
let pd_vref_mv = vref_pd * 1000
let vref_final_mv = vfin * 1000

* Supply current over the last 20 us of the pulse. It is printed for the long
* pulse alone, the one whose window lies in settled power-down.
let pd_idd_na = -wint(i(vsup), release - 20u, release) / 20u * 1e9
if on_before > 0.03 and core_on > 0.03
  echo "release_us = $&release_us"
  echo "pd_vref_mv = $&pd_vref_mv"
  echo "vref_final_mv = $&vref_final_mv"
  if pulse > 100
    echo "pd_idd_na = $&pd_idd_na"
  end
else
  echo "core not running before pd rose (drop across R2 $&on_before V) or at the end (drop $&core_on V): no figure"
end

* waveforms for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata pdown_wave.txt v(vref) v(pd)
.endc
.end
