durable-vref bias current over temperature and output voltage
* iref at code 16 into the diode load from -40 to 125 C, then at the corner's
* temperature with the pin held by a source from 0 V to vdda - 1.2 V.

.include cells/vref_top.spice
.include benches/harness.sp
XTOP vdda 0 vddd vref iref atest trim0 trim1 trim2 trim3 trim4 sel_vref sel_vbe1 sel_ptat buf_en pd vref_top

Vsup vsup 0 DC {vdd}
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

* pin source beside the diode load
* Rpin keeps the source off the pin until the compliance sweep sets it to 1 Ohm.
* The diode then draws its current from the source, and Viref still reads iref.
Vpin pin 0 DC 0
Rpin pin iref_l 1e12

* rshunt: the ff -40 C operating point does not converge without it (1e12 Ohm, under 1 pA here)
* klu: the KLU solver, with the same figures as Sparse 1.3 at every corner (the
* pin compliance within 1e-6 %) in about half the run time (design note "Run
* time of the sign-off")
.option reltol=1e-4 rshunt=1e12 method=gear klu
.control
save v(vdda) v(pin) v(xtop.vb) v(xtop.ptat) i(viref)
set off = 0

* nominal load at the corner's temperature
op
if v(xtop.vb) - v(xtop.ptat) < 0.03
  set off = 1
end
let top = v(vdda) - 1.2
let step = top / 20
let stop = top + step / 100
set stop = $&stop
set step = $&step
set nominal = $&i(viref)

* diode load over temperature
dc temp -40 125 15
let on = v(xtop.vb) - v(xtop.ptat)
if vecmin(on) < 0.03
  set off = 1
end
let low = vecmin(i(viref)) * 1e6
let high = vecmax(i(viref)) * 1e6
set low = $&low
set high = $&high

dc temp 27 27 1
if v(xtop.vb) - v(xtop.ptat) < 0.03
  set off = 1
end
set room = $&i(viref)

* pin held by the source
alter rpin = 1
dc vpin 0 $stop $step
let on = v(xtop.vb) - v(xtop.ptat)
if vecmin(on) < 0.03
  set off = 1
end
let n = length(v(pin))
let reach = v(pin)[n-1]
if reach < $stop - $step / 50
  set off = 1
end
let change = vecmax(abs(i(viref) - $nominal))

let iref_ua = $room * 1e6
let iref_min_ua = $low
let iref_max_ua = $high
let iref_tc_ppm = (iref_max_ua - iref_min_ua) / (iref_ua * 165) * 1e6
let iref_compliance_pct = change / $nominal * 100
let iref_pin_max_v = reach
if $off = 0
  echo "iref_ua = $&iref_ua"
  echo "iref_min_ua = $&iref_min_ua"
  echo "iref_max_ua = $&iref_max_ua"
  echo "iref_tc_ppm = $&iref_tc_ppm"
  echo "iref_compliance_pct = $&iref_compliance_pct"
  echo "iref_pin_max_v = $&iref_pin_max_v"
else
  echo "core in its zero-current state, or the pin sweep stopped short: no figure"
end
.endc
.end
