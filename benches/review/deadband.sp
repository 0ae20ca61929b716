durable-vref open-loop dead band and start-up release
* The amplifier is left off the mirror gates, which a source sweeps from zero
* current to past the operating point. The core's restoring signal vbe1 - vb is
* read beside the start-up's release (kick falling through half the supply).

XCORE vdda 0 vamp vg vcas vbe1 vb ptat vref iref vdda vdda vdda vdda 0 vref_core
XSTART vdda 0 vg vcas vb ptat 0 vdda vref_startup
XMIL iref iref 0 0 sg13_hv_nmos w=2u l=2u

Vsup vdda 0 DC {vdd}
Vg vg 0 DC {vdd}

.option reltol=1e-4 rshunt=1e12
.control
save v(vbe1) v(vb) v(ptat) v(xstart.kick) @n.xcore.xmtb.nsg13_hv_pmos[ids]
let top = @vsup[dc]
dc Vg $&top 0.5 -0.002
let ib = abs(@n.xcore.xmtb.nsg13_hv_pmos[ids]) * 1e6
let restore_mv = (v(vbe1) - v(vb)) * 1000
let r2_mv = (v(vb) - v(ptat)) * 1000
let half = top / 2
meas dc i_3mv find ib when restore_mv=3 cross=1
meas dc i_release find ib when v(xstart.kick)=$&half fall=1
meas dc i_nominal find ib when restore_mv=0 fall=last
meas dc r2_release find r2_mv when v(xstart.kick)=$&half fall=1
let band_pct = i_3mv / i_nominal * 100
let release_pct = i_release / i_nominal * 100
let margin_pct = release_pct - band_pct
echo "i_nominal_ua = $&i_nominal"
echo "i_3mv_ua = $&i_3mv"
echo "i_release_ua = $&i_release"
echo "band_pct = $&band_pct"
echo "release_pct = $&release_pct"
echo "margin_pct = $&margin_pct"
echo "r2_drop_at_release_mv = $&r2_release"
.endc
.end
