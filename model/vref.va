// durable-vref behavioural model: Vref(T, VDD, trim), iref and the test path
//
// The ports follow vref_top's, except pd, so the model drops into a netlist
// that leaves pd out. Trim and the test selects are pins, not parameters,
// because the chip drives them from its own logic on vddd and a top-level
// simulation must see a code change the way the macro does. A pin counts as
// high above half of vddd.
//
// The model holds the operating point only: start-up, settling, the kick of a
// channel select and noise are left to the transistor netlist.

`include "constants.vams"
`include "disciplines.vams"

module vref(vdda, vss, vddd, vref, iref, atest,
            trim0, trim1, trim2, trim3, trim4,
            sel_vref, sel_vbe1, sel_ptat, buf_en);
    inout vdda, vss, vddd, vref, iref, atest;
    inout trim0, trim1, trim2, trim3, trim4;
    inout sel_vref, sel_vbe1, sel_ptat, buf_en;
    electrical vdda, vss, vddd, vref, iref, atest;
    electrical trim0, trim1, trim2, trim3, trim4;
    electrical sel_vref, sel_vbe1, sel_ptat, buf_en;

    // The defaults are the fit of benches/model.py at tt on the extracted core.
    // The benches put their own fit on the .model line.

    // reference conditions
    parameter real tnom = 27.0;
    parameter real vdd_nom = 3.3 from (0:inf);

    // VBE1 = vg0 - (vg0 - vbe0) T/T0 - eta VT ln(T/T0)
    parameter real vg0 = 0.97957;
    parameter real vbe0 = 0.63548 from (0:inf);
    parameter real eta = 3.1835;

    // dVBE = VT ln(neff), ln(neff) = ln(neff0) + neff_tc (T/T0 - 1)
    parameter real neff0 = 21.106 from (1:inf);
    parameter real neff_tc = 0.18185;

    // amplifier input offset, vb less vbe1
    parameter real vos0 = -0.00033591;
    parameter real vos_tc = -3.5482e-07;
    parameter real vos_vdd = 8.17e-05;

    // rppd unit (14 squares and two contact heads)
    parameter real ru0 = 2844.7 from (0:inf);
    parameter real ru_tc1 = 0.00014244;
    parameter real ru_tc2 = 3.9016e-07;

    // trim switch on-resistance from bit 0, gate at vdda
    parameter real ron0 = 15.476 from [0:inf);
    parameter real ron1 = 30.952 from [0:inf);
    parameter real ron2 = 61.904 from [0:inf);
    parameter real ron3 = 123.81 from [0:inf);
    parameter real ron4 = 250.32 from [0:inf);
    parameter real ron_tc1 = 0.0034859;
    parameter real ron_tc2 = 3.7998e-06;
    parameter real ron_vdd1 = -0.14825;
    parameter real ron_vdd2 = 0.12603;

    // resistor strings in units of cells/vref_core.spice
    parameter real r2_units = 21 from (0:inf);
    parameter real r3_units = 107 from (0:inf);
    parameter real r4_units = 72 from (0:inf);
    parameter real lsb_units = 1.0 / 3.0 from (0:inf);

    // Vref branch current over the summed branch current, times R4's error
    // against its drawn ratio to R2 and R3. It is 1 by design; the tester bench
    // sets each sample's own value from that sample's block run.
    parameter real out_ratio = 1.0 from (0:inf);

    // test buffer: atest = input + buf_offset + buf_slope (input - 0.75 V)
    parameter real buf_offset = 1.8265e-05;
    parameter real buf_slope = -1.7961e-05;
    parameter real buf_rout = 10.0 from (0:inf);

    // vddd detector threshold (vref_vdet)
    parameter real vddd_on = 0.6 from (0:inf);

    // Shape of the fall of iref as its pin nears vdda. It is not fitted: within
    // the stated compliance (vdda less 1.2 V) iref is exact, and the fall keeps
    // an open iref pin solvable.
    // iref mirror: four fingers of the tops' five
    parameter real iref_ratio = 0.8 from (0:inf);
    parameter real iref_vsat = 0.2 from (0:inf);

    real t, t0, vt, dt, dv, ratio;
    real vbe1, dvbe, vos, vb, ptat;
    real ru, ron_scale, r4, current, vout, iout;
    real high, present, code, selected, target;
    real b0, b1, b2, b3, b4, s_vref, s_vbe1, s_ptat, enable;

    analog begin
        // temperature and supply
        t = $temperature;
        t0 = tnom + `P_CELSIUS0;
        vt = `P_K * t / `P_Q;
        dt = t - t0;
        ratio = t / t0;
        dv = V(vdda, vss) - vdd_nom;

        // digital inputs; while vddd is absent the macro holds code 16, test path off
        high = 0.5 * V(vddd, vss);
        present = V(vddd, vss) > vddd_on;
        b0 = present && V(trim0, vss) > high;
        b1 = present && V(trim1, vss) > high;
        b2 = present && V(trim2, vss) > high;
        b3 = present && V(trim3, vss) > high;
        b4 = !present || V(trim4, vss) > high;
        s_vref = present && V(sel_vref, vss) > high;
        s_vbe1 = present && V(sel_vbe1, vss) > high;
        s_ptat = present && V(sel_ptat, vss) > high;
        enable = present && V(buf_en, vss) > high;
        code = b0 + 2 * b1 + 4 * b2 + 8 * b3 + 16 * b4;

        // core
        vbe1 = vg0 - (vg0 - vbe0) * ratio - eta * vt * ln(ratio);
        dvbe = vt * (ln(neff0) + neff_tc * (ratio - 1.0));
        vos = vos0 + vos_tc * dt + vos_vdd * dv;
        vb = vbe1 + vos;
        ptat = vbe1 - dvbe;

        // R4 with its trim; a switch that is on leaves its own resistance
        ru = ru0 * (1.0 + ru_tc1 * dt + ru_tc2 * dt * dt);
        ron_scale = (1.0 + ron_tc1 * dt + ron_tc2 * dt * dt) * (1.0 + ron_vdd1 * dv + ron_vdd2 * dv * dv);
        r4 = ru * (r4_units + code * lsb_units)
             + ron_scale * ((1 - b0) * ron0 + (1 - b1) * ron1 + (1 - b2) * ron2
                            + (1 - b3) * ron3 + (1 - b4) * ron4);

        // branch current into the 1:1 mirror
        current = vb / (r3_units * ru) + (vb - ptat) / (r2_units * ru);
        vout = out_ratio * r4 * current;

        V(vref, vss) <+ vout;
        iout = iref_ratio * current * tanh(max(V(vdda, iref), 0.0) / iref_vsat);
        I(vdda, iref) <+ iout;

        // test path: the mux passes one node, or holds the buffer input at ground
        if (s_vref)
            selected = vout;
        else if (s_vbe1)
            selected = vbe1;
        else if (s_ptat)
            selected = ptat;
        else
            selected = 0.0;
        target = selected + buf_offset + buf_slope * (selected - 0.75);
        I(atest, vss) <+ enable * (V(atest, vss) - target) / buf_rout;
    end
endmodule
