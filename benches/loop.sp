durable-vref error-amplifier loop gain
* The blocks are wired exactly as in vref_top, except the join of the amplifier
* output (vamp) and the mirror gates (vg), where the loop is broken. Middlebrook's
* double injection (a series voltage, then a shunt current, at that join) gives
* the loop gain with both sides loaded as in the macro.

.include cells/vref_top.spice
.include benches/harness.sp

* vref_top with the vamp-vg join opened
XCORE vdda 0 vamp vg vcas vbe1 vb ptat vref iref t0 t1 t2 t3 t4 vref_core
XSTART vdda 0 vg vcas vb ptat down down_b vref_startup
XVDET vdda vddd 0 absent vref_vdet
XLS0 vdda vddd 0 trim0 absent 0 tr0 t0 vref_lshift
XLS1 vdda vddd 0 trim1 absent 0 tr1 t1 vref_lshift
XLS2 vdda vddd 0 trim2 absent 0 tr2 t2 vref_lshift
XLS3 vdda vddd 0 trim3 absent 0 tr3 t3 vref_lshift
XLS4 vdda vddd 0 trim4 0 absent tr4 t4 vref_lshift
XLSV vdda vddd 0 sel_vref absent 0 sv sv_b vref_lshift
XLSB vdda vddd 0 sel_vbe1 absent 0 sb sb_b vref_lshift
XLSP vdda vddd 0 sel_ptat absent 0 sp sp_b vref_lshift
XLSE vdda vddd 0 buf_en absent 0 en en_b vref_lshift
XLSD vdda vddd 0 pd absent 0 down down_b vref_lshift
XMUX vdda 0 vref vbe1 ptat sv sv_b sb sb_b sp sp_b bufin vref_mux
XBUF vdda 0 vg bufin atest atest en en_b vref_buffer

* injection at the join: v(vg) - v(vamp) = Vinj, Iinj into vg
Vinj vg vamp DC 0 AC 1
Iinj 0 vg DC 0 AC 0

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
.option reltol=1e-4 rshunt=1e12
.control
op
let core_on = v(vb) - v(ptat)
ac dec 20 1 100Meg
let tv = -v(vamp) / v(vg)
alter Vinj ac = 0
alter Iinj ac = 1
ac dec 20 1 100Meg
* the injected unit splits into Vinj (toward vamp) and the load on vg
let is = i(Vinj)
let ti = is / (1 - is)
let tv = ac1.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = cph(t) * 180 / pi
meas ac ugf when tdb=0
meas ac ph_ugf find tph at=ugf
let gain_db = tdb[0]
let pm_deg = 180 + ph_ugf
let ugf_mhz = ugf / 1e6
if op1.core_on > 0.03
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
  echo "gain_db = $&gain_db"
else
  echo "core in its zero-current state: no figure"
end
.endc
.end
