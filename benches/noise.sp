durable-vref output noise
* .noise at code 16; the total at 10 kHz beside the largest contributions.

.include cells/vref_top.spice
.include benches/harness.sp
XTOP vdda 0 vddd vref iref atest trim0 trim1 trim2 trim3 trim4 sel_vref sel_vbe1 sel_ptat buf_en pd vref_top

Vsup vsup 0 DC {vdd} AC 1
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
let core_on = v(xtop.vb) - v(xtop.ptat)
noise v(vref) vsup lin 1 10k 10k 1
if op1.core_on > 0.03
  setplot noise1
  print all > noise_10k.txt
else
  echo "core in its zero-current state: no figure"
end
.endc
.end
