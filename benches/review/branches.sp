durable-vref supply current by branch, test buffer off
* Idle current from a transient (an operating point can leave the shifters'
* latches metastable), with the current of each branch beside the total. It
* probes devices inside the core by their schematic names, so it runs with
* --schematic (`make branches`).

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

* options as in the idd deck
.option reltol=1e-4 rshunt=1e12 method=gear
.control
save i(vsup) v(xtop.vb) v(xtop.ptat)
+ @n.xtop.xcore.xmta1.nsg13_hv_pmos[ids] @n.xtop.xcore.xmta2.nsg13_hv_pmos[ids]
+ @n.xtop.xcore.xmtb.nsg13_hv_pmos[ids] @n.xtop.xcore.xmtr.nsg13_hv_pmos[ids]
+ @n.xtop.xcore.xmti.nsg13_hv_pmos[ids]
+ @n.xtop.xcore.xmsa.nsg13_hv_pmos[ids] @n.xtop.xcore.xmsb.nsg13_hv_pmos[ids]
+ @n.xtop.xcore.xmsr.nsg13_hv_pmos[ids] @n.xtop.xcore.xmpc1.nsg13_hv_pmos[ids]
+ @n.xtop.xcore.xmla.nsg13_hv_pmos[ids] @n.xtop.xcore.xmlb.nsg13_hv_pmos[ids]
+ @n.xtop.xstart.xmt1.nsg13_hv_pmos[ids] @n.xtop.xstart.xmk1.xp1.nsg13_hv_pmos[ids]
tran 0.2u 300u 0 0.05u
meas tran idd_avg avg i(vsup) from=280u to=300u
meas tran vb_avg avg v(xtop.vb) from=280u to=300u
meas tran vptat_avg avg v(xtop.ptat) from=280u to=300u
meas tran i_a1 avg @n.xtop.xcore.xmta1.nsg13_hv_pmos[ids] from=280u to=300u
meas tran i_a2 avg @n.xtop.xcore.xmta2.nsg13_hv_pmos[ids] from=280u to=300u
meas tran i_b avg @n.xtop.xcore.xmtb.nsg13_hv_pmos[ids] from=280u to=300u
meas tran i_r avg @n.xtop.xcore.xmtr.nsg13_hv_pmos[ids] from=280u to=300u
meas tran i_i avg @n.xtop.xcore.xmti.nsg13_hv_pmos[ids] from=280u to=300u
meas tran i_sa avg @n.xtop.xcore.xmsa.nsg13_hv_pmos[ids] from=280u to=300u
meas tran i_sb avg @n.xtop.xcore.xmsb.nsg13_hv_pmos[ids] from=280u to=300u
meas tran i_sr avg @n.xtop.xcore.xmsr.nsg13_hv_pmos[ids] from=280u to=300u
meas tran i_pc avg @n.xtop.xcore.xmpc1.nsg13_hv_pmos[ids] from=280u to=300u
meas tran i_la avg @n.xtop.xcore.xmla.nsg13_hv_pmos[ids] from=280u to=300u
meas tran i_lb avg @n.xtop.xcore.xmlb.nsg13_hv_pmos[ids] from=280u to=300u
meas tran i_st avg @n.xtop.xstart.xmt1.nsg13_hv_pmos[ids] from=280u to=300u
meas tran i_kick avg @n.xtop.xstart.xmk1.xp1.nsg13_hv_pmos[ids] from=280u to=300u
let idd_ua = -idd_avg * 1e6
let core_a_ua = abs(i_a1 + i_a2) * 1e6
let core_b_ua = abs(i_b) * 1e6
let vref_branch_ua = abs(i_r) * 1e6
let iref_branch_ua = abs(i_i) * 1e6
let followers_ua = abs(i_sa + i_sb) * 1e6
let tail_ref_ua = abs(i_sr) * 1e6
let vcas_ua = abs(i_pc) * 1e6
let amp_tail_ua = abs(i_la + i_lb) * 1e6
let startup_ua = (abs(i_st) + abs(i_kick)) * 1e6
let rest_ua = idd_ua - core_a_ua - core_b_ua - vref_branch_ua - iref_branch_ua - followers_ua - tail_ref_ua - vcas_ua - amp_tail_ua - startup_ua
if vb_avg - vptat_avg > 0.03
  echo "idd_ua = $&idd_ua"
  echo "core_a_ua = $&core_a_ua"
  echo "core_b_ua = $&core_b_ua"
  echo "vref_branch_ua = $&vref_branch_ua"
  echo "iref_branch_ua = $&iref_branch_ua"
  echo "followers_ua = $&followers_ua"
  echo "tail_ref_ua = $&tail_ref_ua"
  echo "vcas_ua = $&vcas_ua"
  echo "amp_tail_ua = $&amp_tail_ua"
  echo "startup_ua = $&startup_ua"
  echo "rest_ua = $&rest_ua"
else
  echo "core in its zero-current state: no figure"
end
.endc
.end
