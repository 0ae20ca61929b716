durable-vref trim range and steps
* The core starts from its operating point at code 0, and the code then steps
* up by one every 15 us, as the tester writes it on a running core. Vref is
* read over the last 1 us of each code. After a step the loop settles with a
* time constant near 1.3 us, so 15 us leaves under 1 uV (design note "Run
* time of the sign-off").

.param hold_us=15

.include cells/vref_top.spice
.include benches/harness.sp
XTOP vdda 0 vddd vref iref atest trim0 trim1 trim2 trim3 trim4 sel_vref sel_vbe1 sel_ptat buf_en pd vref_top

Vsup vsup 0 DC {vdd}
Vddd vddd 0 {vddd}

* bit k: a square wave of 2^(k+1) holds, 10 ns edges
Vtrim0 trim0_s 0 PULSE(0 {vddd} {1*hold_us*1u} 10n 10n {1*hold_us*1u-10n} {2*hold_us*1u})
Vtrim1 trim1_s 0 PULSE(0 {vddd} {2*hold_us*1u} 10n 10n {2*hold_us*1u-10n} {4*hold_us*1u})
Vtrim2 trim2_s 0 PULSE(0 {vddd} {4*hold_us*1u} 10n 10n {4*hold_us*1u-10n} {8*hold_us*1u})
Vtrim3 trim3_s 0 PULSE(0 {vddd} {8*hold_us*1u} 10n 10n {8*hold_us*1u-10n} {16*hold_us*1u})
Vtrim4 trim4_s 0 PULSE(0 {vddd} {16*hold_us*1u} 10n 10n {16*hold_us*1u-10n} {32*hold_us*1u})

* test path off
Vsel_vref sel_vref_s 0 0
Vsel_vbe1 sel_vbe1_s 0 0
Vsel_ptat sel_ptat_s 0 0
Vbuf_en buf_en_s 0 0
Vpd pd_s 0 0

* hold as a node voltage, for the control section
Vhold_us hold_us 0 {hold_us}
Rhold_us hold_us 0 1

* rshunt: the ff -40 C operating point does not converge without it (1e12 Ohm, under 1 pA here)
* Sparse 1.3, not KLU: under KLU the third cut's extracted core stopped with
* "timestep too small" at a Q1 unit as code 9 came in at tt (design note "Run
* time of the sign-off")
.option reltol=1e-4 rshunt=1e12 method=gear
* The step is held to 0.2 us: at ss, -40 C and 3.6 V a 0.5 us step let the
* solver stall at a Q2 unit on the 15 to 16 carry (design note "Trim deck
* stalls at the major carry")
.tran 0.1u {32*hold_us*1u} 0 0.2u
.control
save v(vref) v(xtop.vb) v(xtop.ptat) v(hold_us)
run
let hold = v(hold_us)[0] * 1e-6

* Vref and the drop across R2 at the end of each code
let mv = vector(32)
let on = vector(32)
let code = 0
while code < 32
  let t1 = (code + 1) * hold
  let t0 = t1 - 1u
  meas tran level avg v(vref) from=$&t0 to=$&t1
  meas tran drop avg v(xtop.vb) from=$&t0 to=$&t1
  meas tran base avg v(xtop.ptat) from=$&t0 to=$&t1
  let mv[code] = level * 1000
  let on[code] = drop - base
  let code = code + 1
end

let steps = abs(mv[1,31] - mv[0,30])
let step_max_mv = vecmax(steps)
let down_mv = mv[16] - mv[0]
let up_mv = mv[31] - mv[16]
let step_7_8_mv = mv[8] - mv[7]
let step_15_16_mv = mv[16] - mv[15]
if vecmin(on) < 0.03
  echo "core in its zero-current state at some code: no figure"
else
  echo "down_mv = $&down_mv"
  echo "up_mv = $&up_mv"
  echo "step_max_mv = $&step_max_mv"
  echo "step_7_8_mv = $&step_7_8_mv"
  echo "step_15_16_mv = $&step_15_16_mv"
end

* per-code values for the datasheet plot
set tranplot = $curplot
setplot new
compose code start=0 stop=31 step=1
let vref_mv = {$tranplot}.mv
setscale code
set wr_singlescale
set wr_vecnames
wrdata trim_codes.txt vref_mv
.endc
.end
