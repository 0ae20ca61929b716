durable-vref test buffer loop gain
* The blocks are wired exactly as in vref_top, except the join of the buffer's
* inn and atest, where the loop is broken. inn reaches atest through Lbreak (a
* short at DC, open in ac) and the ac drive reaches inn through Cbreak (open at
* DC, a short in ac). inn is a gate, so this one injection gives the loop gain
* with atest loaded as in the macro.

.include cells/vref_top.spice
.include benches/harness.sp

* vref_top with the inn-atest join opened
XCORE vdda 0 vg vg vcas vbe1 vb ptat vref iref t0 t1 t2 t3 t4 vref_core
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
XBUF vdda 0 vg bufin inn atest en en_b vref_buffer

* loop break
Lbreak atest inn 1G
Cbreak inn drive 1
Vdrive drive 0 DC 0 AC 1

Vsup vsup 0 DC {vdd}
Vddd vddd 0 {vddd}

* code 16, vref channel, buffer on
Vtrim0 trim0_s 0 0
Vtrim1 trim1_s 0 0
Vtrim2 trim2_s 0 0
Vtrim3 trim3_s 0 0
Vtrim4 trim4_s 0 {vddd}
Vsel_vref sel_vref_s 0 {vddd}
Vsel_vbe1 sel_vbe1_s 0 0
Vsel_ptat sel_ptat_s 0 0
Vbuf_en buf_en_s 0 {vddd}
Vpd pd_s 0 0

* rshunt: the slow_cold operating point does not converge without it (1e12 Ohm, under 4 pA a node)
.option reltol=1e-4 rshunt=1e12
.control
op
let core_on = v(vb) - v(ptat)
let atest_mv = 1000 * v(atest)
let vref_mv = 1000 * v(vref)
let idd_ua = -1e6 * i(vsup)
echo "operating point: atest $&atest_mv mV, vref $&vref_mv mV, supply $&idd_ua uA"

if core_on > 0.03
  ac dec 50 1 1G
  let loop = -v(atest) / v(inn)
  let loop_db = db(loop)
  let margin = 180 + cph(loop) * 180 / pi
  let gain_db = loop_db[0]

* first unity crossing, interpolated in log frequency
  let points = length(loop_db)
  let k = 1
  let found = 0
  while k < points
    if loop_db[k] < 0
      let share = loop_db[k-1] / (loop_db[k-1] - loop_db[k])
      let f0 = ln(real(frequency[k-1]))
      let f1 = ln(real(frequency[k]))
      let ugf_mhz = exp(f0 + share * (f1 - f0)) / 1e6
      let pm_deg = margin[k-1] + share * (margin[k] - margin[k-1])
      let found = 1
      break
    end
    let k = k + 1
  end

  if found > 0
    echo "pm_deg = $&pm_deg"
    echo "ugf_mhz = $&ugf_mhz"
    echo "gain_db = $&gain_db"
  else
    echo "no unity-gain crossing below 1 GHz: no figure"
  end
else
  echo "core in its zero-current state: no figure"
end
.endc
.end
