durable-vref test path error, each channel in turn
* With the buffer on, the selects step through vref, vbe1 and ptat for 40 us
* each, and atest is compared with the selected node 5 us before the next step.

.include cells/vref_top.spice
.include benches/harness.sp
XTOP vdda 0 vddd vref iref atest trim0 trim1 trim2 trim3 trim4 sel_vref sel_vbe1 sel_ptat buf_en pd vref_top

Vsup vsup 0 PWL(0 0 10u {vdd})
Vddd vddd 0 {vddd}

* code 16, buffer on
Vtrim0 trim0_s 0 0
Vtrim1 trim1_s 0 0
Vtrim2 trim2_s 0 0
Vtrim3 trim3_s 0 0
Vtrim4 trim4_s 0 {vddd}
Vbuf_en buf_en_s 0 {vddd}
Vpd pd_s 0 0

* channels in turn: vref, vbe1, ptat
Vsel_vref sel_vref_s 0 PWL(0 0 40u 0 40.001u {vddd} 80u {vddd} 80.001u 0)
Vsel_vbe1 sel_vbe1_s 0 PWL(0 0 80u 0 80.001u {vddd} 120u {vddd} 120.001u 0)
Vsel_ptat sel_ptat_s 0 PWL(0 0 120u 0 120.001u {vddd})

* options of the decks that power up from a ramp, with their reasons
.include benches/ramp_options.inc
* interp puts one output point on every microsecond, so index k is k us
.option cshunt=1e-15 interp
.control
save v(atest) v(vref) v(xtop.vbe1) v(xtop.ptat) v(xtop.vb)
tran 1u 160u 0 0.05u
let core_on = v(xtop.vb)[155] - v(xtop.ptat)[155]
if core_on > 0.03
  let err_vref_mv = 1000 * abs(v(atest)[75] - v(vref)[75])
  let err_vbe1_mv = 1000 * abs(v(atest)[115] - v(xtop.vbe1)[115])
  let err_ptat_mv = 1000 * abs(v(atest)[155] - v(xtop.ptat)[155])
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
