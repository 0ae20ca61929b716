durable-vref start-up held on for 20 us, then released
* A second pull-down pair on vg and vcas, sized as the start-up's own, stays on
* for 20 us after vdda is flat and then lets go. The core must come back to its
* operating point: a load mirror at too low a gm/Id would latch the amplifier
* with its pair and tail in triode instead.

XCORE vdda 0 vg vg vcas vbe1 vb ptat vref iref vdda vdda vdda vdda 0 vref_core
XSTART vdda 0 vg vcas vb ptat 0 vdda vref_startup
XMIL iref iref 0 0 sg13_hv_nmos w=2u l=2u
Cvref vref 0 5p

* held pull-downs
XMHG1 vg hold hg 0 sg13_hv_nmos w=1u l=10u
XMHG2 hg hold 0 0 sg13_hv_nmos w=1u l=10u
XMHC1 vcas hold hc 0 sg13_hv_nmos w=0.5u l=10u
XMHC2 hc hold 0 0 sg13_hv_nmos w=0.5u l=10u

Vsup vdda 0 PWL(0 0 10u {vdd})
Vhold hold 0 PWL(0 0 10u {vdd} 30u {vdd} 30.1u 0)

* cshunt=1e-15 puts 1 fF from every node to ground, less than the wiring of
* any extracted node. With maxord=1 alone the second cut's extracted core
* still stopped at a Q2 unit as it left its zero-current state on the 1 ms
* ramp (design note "Time step at the npn13G2 turn-on").
.option reltol=1e-4 rshunt=1e12 method=gear maxord=1 cshunt=1e-15
.tran 0.1u 230u 0 0.05u
.control
save v(vref) v(vb) v(ptat) v(vg)
run
let n = length(time)
let vfin = v(vref)[n-1]
meas tran vref_held find v(vref) at=29u
meas tran vg_held find v(vg) at=29u

* last sample outside 1% of the final value
let last = 0
let k = 0
let outside = abs(v(vref) - vfin) gt (0.01 * vfin)
while k < n
  if outside[k] > 0
    let last = k
  end
  let k = k + 1
end
let recover_us = (time[last+1] - 30.1e-6) * 1e6
let vfinal_mv = vfin * 1000
let vref_held_mv = vref_held * 1000
let r2_mv = (v(vb)[n-1] - v(ptat)[n-1]) * 1000
echo "vref_held_mv = $&vref_held_mv"
echo "r2_drop_mv = $&r2_mv"
if vfinal_mv > 690 and vfinal_mv < 810 and r2_mv > 30
  echo "recover_us = $&recover_us"
  echo "vfinal_mv = $&vfinal_mv"
else
  echo "core not back at its operating point 200 us after release: Vref $&vfinal_mv mV, drop across R2 $&r2_mv mV: no figure"
end
.endc
.end
