durable-vref supply current, test buffer off
* Idle current from a transient, since an operating point can leave the
* shifters' latches metastable. The branch breakdown is a review run on the
* schematic (benches/review/branches.sp), because the extracted core renumbers
* its devices.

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
* maxord=1 as in the startup deck: at second order the extracted npn13G2
* units can stop the run as they start to conduct (design note "Time step at
* the npn13G2 turn-on").
* cshunt=1e-15 puts 1 fF from every node to ground, less than the wiring of
* any extracted node. With maxord=1 alone the second cut's extracted core
* still stopped at a Q2 unit as it left its zero-current state on the 1 ms
* ramp (design note "Time step at the npn13G2 turn-on").
.option reltol=1e-4 rshunt=1e12 method=gear maxord=1 cshunt=1e-15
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
