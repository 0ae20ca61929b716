durable-vref trim range and steps
* Operating point at each code from 0 to 31; the range down and up from code 16,
* the largest step, and the 7-to-8 and 15-to-16 carries.

.include cells/vref_top.spice
.include benches/harness.sp
XTOP vdda 0 vddd vref iref atest trim0 trim1 trim2 trim3 trim4 sel_vref sel_vbe1 sel_ptat buf_en vref_top

Vsup vsup 0 DC {vdd}
Vddd vddd 0 {vddd}

* trim set by the control section, test path off
Vtrim0 trim0_s 0 0
Vtrim1 trim1_s 0 0
Vtrim2 trim2_s 0 0
Vtrim3 trim3_s 0 0
Vtrim4 trim4_s 0 0
Vsel_vref sel_vref_s 0 0
Vsel_vbe1 sel_vbe1_s 0 0
Vsel_ptat sel_ptat_s 0 0
Vbuf_en buf_en_s 0 0

* rshunt: the ff -40 C operating point does not converge without it (1e12 Ohm, under 1 pA here)
.option reltol=1e-4 rshunt=1e12
.control
op
set high = $&v(vddd)
set off = 0
set stepmax = 0
set codes_mv = ( )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $code
  let bit = 0
  while bit < 5
    let weight = 2 ^ (4 - bit)
    let level = 0
    if rest >= weight
      let level = $high
      let rest = rest - weight
    end
    let index = 4 - bit
    alter vtrim$&index dc = $&level
    let bit = bit + 1
  end
  op
  let mv = v(vref) * 1000
  set codes_mv = ( $codes_mv $&mv )
  if v(xtop.vb) - v(xtop.ptat) < 0.03
    set off = 1
  end
  if $code > 0
    let step = abs(mv - $previous)
    if step > $stepmax
      set stepmax = $&step
    end
  end
  if $code = 0
    set v0 = $&mv
  end
  if $code = 8
    set v8 = $&mv
  end
  if $code = 16
    set v16 = $&mv
  end
  if $code = 31
    set v31 = $&mv
  end
  if $code = 7
    set v7 = $&mv
  end
  if $code = 15
    set v15 = $&mv
  end
  set previous = $&mv
end
let down_mv = $v16 - $v0
let up_mv = $v31 - $v16
let step_max_mv = $stepmax
let step_7_8_mv = $v8 - $v7
let step_15_16_mv = $v16 - $v15
if $off = 0
  echo "down_mv = $&down_mv"
  echo "up_mv = $&up_mv"
  echo "step_max_mv = $&step_max_mv"
  echo "step_7_8_mv = $&step_7_8_mv"
  echo "step_15_16_mv = $&step_15_16_mv"
else
  echo "core in its zero-current state at some code: no figure"
end

* per-code values for the datasheet plot
setplot new
compose code start=0 stop=31 step=1
compose vref_mv values $codes_mv
setscale code
set wr_singlescale
set wr_vecnames
wrdata trim_codes.txt vref_mv
.endc
.end
