durable-vref untrimmed Vref of one mismatch sample
* The whole macro at code 16 from its DC operating point: Vref, iref and the
* supply current, as the power-up deck reads them once settled. The spread of
* Vref over the samples is a DC figure, so the samples are not powered up from
* a ramp (design note "Run time of the sign-off"). Start-up under mismatch is
* the record of make startup_mismatch, at slow_cold and fast_hot on both ramps.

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

* rshunt: the ff -40 C operating point does not converge without it (1e12 Ohm, under 1 pA here)
* klu: the KLU solver, with the same figures as Sparse 1.3 on the 30 samples at
* tt in about half the run time (design note "Run time of the sign-off")
.option reltol=1e-4 rshunt=1e12 klu
.control
op
let vref_mv = v(vref) * 1000
let iref_ua = i(viref) * 1e6
let idd_ua = -i(vsup) * 1e6
let core_on = v(xtop.vb) - v(xtop.ptat)
* an operating point in the zero-current state gives no figure
if core_on > 0.03
  echo "vref_mv = $&vref_mv"
  echo "iref_ua = $&iref_ua"
  echo "idd_ua = $&idd_ua"
else
  echo "core in its zero-current state at the operating point: no figure"
end
.endc
.end
