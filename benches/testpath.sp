durable-vref test path error, each channel in turn
* With the buffer on, the selects step through vref, vbe1 and ptat for 200 us
* each, and atest is compared with the selected node 10 us before the next step.

.include cells/vref_top.spice
.include benches/harness.sp
XTOP vdda 0 vddd vref iref atest trim0 trim1 trim2 trim3 trim4 sel_vref sel_vbe1 sel_ptat buf_en vref_top

Vsup vsup 0 PWL(0 0 10u {vdd})
Vddd vddd 0 {vddd}

* code 16, buffer on
Vtrim0 trim0_s 0 0
Vtrim1 trim1_s 0 0
Vtrim2 trim2_s 0 0
Vtrim3 trim3_s 0 0
Vtrim4 trim4_s 0 {vddd}
Vbuf_en buf_en_s 0 {vddd}

* channels in turn: vref, vbe1, ptat
Vsel_vref sel_vref_s 0 PWL(0 0 100u 0 100.001u {vddd} 300u {vddd} 300.001u 0)
Vsel_vbe1 sel_vbe1_s 0 PWL(0 0 300u 0 300.001u {vddd} 500u {vddd} 500.001u 0)
Vsel_ptat sel_ptat_s 0 PWL(0 0 500u 0 500.001u {vddd})

* interp puts one output point on every microsecond, so index k is k us
* chgtol: the default lets the step-size control stall on Q1's tiny charges
* while the core is still off ("timestep too small")
.option method=gear reltol=1e-4 chgtol=1e-13 interp
.control
save v(atest) v(vref) v(xtop.vbe1) v(xtop.ptat) v(xtop.vb)
tran 1u 700u 0 0.05u
let core_on = v(xtop.vb)[690] - v(xtop.ptat)[690]
if core_on > 0.03
  let err_vref_mv = 1000 * abs(v(atest)[290] - v(vref)[290])
  let err_vbe1_mv = 1000 * abs(v(atest)[490] - v(xtop.vbe1)[490])
  let err_ptat_mv = 1000 * abs(v(atest)[690] - v(xtop.ptat)[690])
  let error_mv = err_vref_mv
  if err_vbe1_mv > error_mv
    let error_mv = err_vbe1_mv
  end
  if err_ptat_mv > error_mv
    let error_mv = err_ptat_mv
  end
  echo "err_vref_mv = $&err_vref_mv"
  echo "err_vbe1_mv = $&err_vbe1_mv"
  echo "err_ptat_mv = $&err_ptat_mv"
  echo "error_mv = $&error_mv"
else
  echo "core in its zero-current state: no figure"
end
.endc
.end
