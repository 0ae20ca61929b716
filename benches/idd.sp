durable-vref supply current, test buffer off
* Idle current from a transient, since an operating point can leave the
* shifters' latches metastable. The branch breakdown is a review run on the
* schematic (benches/review/branches.sp), because the extracted core renumbers
* its devices.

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
save i(vsup) v(xtop.vb) v(xtop.ptat)
tran 0.2u 300u 0 0.05u
meas tran idd_avg avg i(vsup) from=280u to=300u
meas tran vb_avg avg v(xtop.vb) from=280u to=300u
meas tran vptat_avg avg v(xtop.ptat) from=280u to=300u
let idd_ua = -idd_avg * 1e6
if vb_avg - vptat_avg > 0.03
  echo "idd_ua = $&idd_ua"
else
  echo "core in its zero-current state: no figure"
end
.endc
.end
