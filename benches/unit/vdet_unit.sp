vref_vdet on vdda ramps with vddd missing, and its vddd threshold

* fast vdda ramp, then slow vddd ramps up from 1.1 ms and down from 2.3 ms
Vsupa vsupa 0 pwl 0 0 10u {vdd}
Rsupa vsupa vddaa 1
Vddda vddda 0 pwl 0 0 1.1m 0 2.1m {vddd} 2.3m {vddd} 3.3m 0
XA vddaa vddda 0 absenta vref_vdet
* force gates of nine shifters and their wiring
Cloada absenta 0 50f

* slow vdda ramp, vddd missing throughout
Vsupb vsupb 0 pwl 0 0 1m {vdd}
Rsupb vsupb vddab 1
XB vddab 0 0 absentb vref_vdet
Cloadb absentb 0 50f

* half supply and scaled probes for the measures
Vhalf half 0 {vdd/2}
Bidd idd 0 v=-i(Vsupa)/1n
Blow low 0 v=v(absenta)/1m

.control
tran 20n 3.4m 0 1u

* absent over vdda with vddd missing, once vdda is above every corner's threshold
let wa = (v(vddaa) gt 1.0) and (time lt 1.1m)
let wb = v(vddab) gt 1.0
let ra = 100*v(absenta)/(v(vddaa)+1n)*wa + 200*(1-wa)
let rb = 100*v(absentb)/(v(vddab)+1n)*wb + 200*(1-wb)
let absent_min_pct_10us = minimum(ra)
let absent_min_pct_1ms = minimum(rb)
print absent_min_pct_10us absent_min_pct_1ms

* vddd where absent falls and where it returns
meas tran threshold_v find v(vddda) when v(absenta)=v(half) fall=1
meas tran release_v find v(vddda) when v(absenta)=v(half) rise=last
* level and supply current with vddd up
meas tran absent_low_mv find v(low) at=2.2m
meas tran idd_na find v(idd) at=2.2m
.endc

.end
