durable-vref power-up at code 16
* Whole macro from a 10 us supply ramp; Vref, iref and supply current once settled.

.include cells/vref_top.spice
.include benches/harness.sp
XTOP vdda 0 vddd vref iref atest trim0 trim1 trim2 trim3 trim4 sel_vref sel_vbe1 sel_ptat buf_en vref_top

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

* The held time step, rshunt (1e12 Ohm from every node, under 4 pA a node) and
* gear integration keep ngspice from stopping with "timestep too small" at Q1
* while the core is still off or just leaving its zero-current state. chgtol is
* left at its default: with chgtol=1e-13 seven mismatch samples in 240 still
* stopped there (design note "Convergence of the operating point and of the
* power-up transients").
* maxord=1 keeps gear at first order (backward Euler). On the extracted core,
* second order carried 20 to 30 ns steps across the turn of the zero-current
* npn13G2 units' base charge, as the core started or was kicked by the vddd
* detector, and the next step then failed to converge at any length down to
* 1e-19 s in 2 of 120 mismatch samples here at tt (vdda near 0.76 V) and in 23
* of 180 start-up runs at slow_cold. trtol=1 still let one run in 30 stop
* (design note "Time step at the npn13G2 turn-on").
* cshunt=1e-15 puts 1 fF from every node to ground, less than the wiring of
* any extracted node. With maxord=1 alone the second cut's extracted core
* still stopped at a Q2 unit as it left its zero-current state on the 1 ms
* ramp (design note "Time step at the npn13G2 turn-on").
.option reltol=1e-4 rshunt=1e12 method=gear maxord=1 cshunt=1e-15
.control
save v(vref) v(xtop.vb) v(xtop.ptat) i(vsup) i(viref)
tran 0.2u 200u 0 0.02u
meas tran vref_end avg v(vref) from=180u to=200u
meas tran idd_end avg i(vsup) from=180u to=200u
meas tran iref_end avg i(viref) from=180u to=200u
meas tran vb_end avg v(xtop.vb) from=180u to=200u
meas tran vptat_end avg v(xtop.ptat) from=180u to=200u
let vref_mv = vref_end * 1000
let iref_ua = iref_end * 1e6
let idd_ua = -idd_end * 1e6
let core_on = vb_end - vptat_end
if core_on > 0.03
  echo "vref_mv = $&vref_mv"
  echo "iref_ua = $&iref_ua"
  echo "idd_ua = $&idd_ua"
else
  echo "core in its zero-current state: no figure"
end
.endc
.end
