durable-vref operating point of the core's noise devices
* gm, drain current and gm/Id of the amplifier and mirror devices at code 16.
* It probes devices by their schematic names, so it runs with --schematic.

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

* options as in the noise deck
.option reltol=1e-4 rshunt=1e12
.control
op
let core_on = v(xtop.vb) - v(xtop.ptat)
if core_on > 0.03
  let xmfa_id_ua = abs(@n.xtop.xcore.xmfa.nsg13_hv_pmos[ids]) * 1e6
  let xmfa_gm_us = @n.xtop.xcore.xmfa.nsg13_hv_pmos[gm] * 1e6
  let xmfa_gmid = xmfa_gm_us / xmfa_id_ua
  let xmfa_vdss_mv = abs(@n.xtop.xcore.xmfa.nsg13_hv_pmos[vdss]) * 1000
  echo "xmfa_id_ua = $&xmfa_id_ua"
  echo "xmfa_gm_us = $&xmfa_gm_us"
  echo "xmfa_gmid = $&xmfa_gmid"
  echo "xmfa_vdss_mv = $&xmfa_vdss_mv"
  let xmpa_id_ua = abs(@n.xtop.xcore.xmpa.nsg13_hv_nmos[ids]) * 1e6
  let xmpa_gm_us = @n.xtop.xcore.xmpa.nsg13_hv_nmos[gm] * 1e6
  let xmpa_gmid = xmpa_gm_us / xmpa_id_ua
  let xmpa_vdss_mv = abs(@n.xtop.xcore.xmpa.nsg13_hv_nmos[vdss]) * 1000
  echo "xmpa_id_ua = $&xmpa_id_ua"
  echo "xmpa_gm_us = $&xmpa_gm_us"
  echo "xmpa_gmid = $&xmpa_gmid"
  echo "xmpa_vdss_mv = $&xmpa_vdss_mv"
  let xmla_id_ua = abs(@n.xtop.xcore.xmla.nsg13_hv_pmos[ids]) * 1e6
  let xmla_gm_us = @n.xtop.xcore.xmla.nsg13_hv_pmos[gm] * 1e6
  let xmla_gmid = xmla_gm_us / xmla_id_ua
  let xmla_vdss_mv = abs(@n.xtop.xcore.xmla.nsg13_hv_pmos[vdss]) * 1000
  echo "xmla_id_ua = $&xmla_id_ua"
  echo "xmla_gm_us = $&xmla_gm_us"
  echo "xmla_gmid = $&xmla_gmid"
  echo "xmla_vdss_mv = $&xmla_vdss_mv"
  let xmsa_id_ua = abs(@n.xtop.xcore.xmsa.nsg13_hv_pmos[ids]) * 1e6
  let xmsa_gm_us = @n.xtop.xcore.xmsa.nsg13_hv_pmos[gm] * 1e6
  let xmsa_gmid = xmsa_gm_us / xmsa_id_ua
  let xmsa_vdss_mv = abs(@n.xtop.xcore.xmsa.nsg13_hv_pmos[vdss]) * 1000
  echo "xmsa_id_ua = $&xmsa_id_ua"
  echo "xmsa_gm_us = $&xmsa_gm_us"
  echo "xmsa_gmid = $&xmsa_gmid"
  echo "xmsa_vdss_mv = $&xmsa_vdss_mv"
  let xmsa2_id_ua = abs(@n.xtop.xcore.xmsa2.nsg13_hv_pmos[ids]) * 1e6
  let xmsa2_gm_us = @n.xtop.xcore.xmsa2.nsg13_hv_pmos[gm] * 1e6
  let xmsa2_gmid = xmsa2_gm_us / xmsa2_id_ua
  let xmsa2_vdss_mv = abs(@n.xtop.xcore.xmsa2.nsg13_hv_pmos[vdss]) * 1000
  echo "xmsa2_id_ua = $&xmsa2_id_ua"
  echo "xmsa2_gm_us = $&xmsa2_gm_us"
  echo "xmsa2_gmid = $&xmsa2_gmid"
  echo "xmsa2_vdss_mv = $&xmsa2_vdss_mv"
  let xmtb_id_ua = abs(@n.xtop.xcore.xmtb.nsg13_hv_pmos[ids]) * 1e6
  let xmtb_gm_us = @n.xtop.xcore.xmtb.nsg13_hv_pmos[gm] * 1e6
  let xmtb_gmid = xmtb_gm_us / xmtb_id_ua
  let xmtb_vdss_mv = abs(@n.xtop.xcore.xmtb.nsg13_hv_pmos[vdss]) * 1000
  echo "xmtb_id_ua = $&xmtb_id_ua"
  echo "xmtb_gm_us = $&xmtb_gm_us"
  echo "xmtb_gmid = $&xmtb_gmid"
  echo "xmtb_vdss_mv = $&xmtb_vdss_mv"
  let xmtr_id_ua = abs(@n.xtop.xcore.xmtr.nsg13_hv_pmos[ids]) * 1e6
  let xmtr_gm_us = @n.xtop.xcore.xmtr.nsg13_hv_pmos[gm] * 1e6
  let xmtr_gmid = xmtr_gm_us / xmtr_id_ua
  let xmtr_vdss_mv = abs(@n.xtop.xcore.xmtr.nsg13_hv_pmos[vdss]) * 1000
  echo "xmtr_id_ua = $&xmtr_id_ua"
  echo "xmtr_gm_us = $&xmtr_gm_us"
  echo "xmtr_gmid = $&xmtr_gmid"
  echo "xmtr_vdss_mv = $&xmtr_vdss_mv"
  let xmta1_id_ua = abs(@n.xtop.xcore.xmta1.nsg13_hv_pmos[ids]) * 1e6
  let xmta1_gm_us = @n.xtop.xcore.xmta1.nsg13_hv_pmos[gm] * 1e6
  let xmta1_gmid = xmta1_gm_us / xmta1_id_ua
  let xmta1_vdss_mv = abs(@n.xtop.xcore.xmta1.nsg13_hv_pmos[vdss]) * 1000
  echo "xmta1_id_ua = $&xmta1_id_ua"
  echo "xmta1_gm_us = $&xmta1_gm_us"
  echo "xmta1_gmid = $&xmta1_gmid"
  echo "xmta1_vdss_mv = $&xmta1_vdss_mv"
  let xmnt_id_ua = abs(@n.xtop.xcore.xmnt.nsg13_hv_nmos[ids]) * 1e6
  let xmnt_gm_us = @n.xtop.xcore.xmnt.nsg13_hv_nmos[gm] * 1e6
  let xmnt_gmid = xmnt_gm_us / xmnt_id_ua
  let xmnt_vdss_mv = abs(@n.xtop.xcore.xmnt.nsg13_hv_nmos[vdss]) * 1000
  echo "xmnt_id_ua = $&xmnt_id_ua"
  echo "xmnt_gm_us = $&xmnt_gm_us"
  echo "xmnt_gmid = $&xmnt_gmid"
  echo "xmnt_vdss_mv = $&xmnt_vdss_mv"
else
  echo "core in its zero-current state: no figure"
end
.endc
.end
