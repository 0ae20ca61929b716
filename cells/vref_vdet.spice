* vref_vdet: vddd-absent detector on vdda
.subckt vref_vdet vdda vddd vss absent

* eight long PMOS in series
* 10 um is the longest gate the kit draws
.subckt pullup8 drain gate source well
XP1 drain gate m1 well sg13_hv_pmos w=0.3u l=10u
XP2 m1 gate m2 well sg13_hv_pmos w=0.3u l=10u
XP3 m2 gate m3 well sg13_hv_pmos w=0.3u l=10u
XP4 m3 gate m4 well sg13_hv_pmos w=0.3u l=10u
XP5 m4 gate m5 well sg13_hv_pmos w=0.3u l=10u
XP6 m5 gate m6 well sg13_hv_pmos w=0.3u l=10u
XP7 m6 gate m7 well sg13_hv_pmos w=0.3u l=10u
XP8 m7 gate source well sg13_hv_pmos w=0.3u l=10u
.ends pullup8

* weak pull-up
* 320 um of channel: about 30 nA once vddd is up
* Its gate is on vddd rather than vss, so it pulls hard while vddd is missing and
* needs a third of the length for the same standing current.
XU1 sense vddd u1 vdda pullup8
XU2 u1 vddd u2 vdda pullup8
XU3 u2 vddd u3 vdda pullup8
XU4 u3 vddd vdda vdda pullup8

* vddd sense
* long L puts the threshold near 0.6 V of vddd
XNS sense vddd vss vss sg13_hv_nmos w=0.3u l=3u

* ramp hold
* The pull-up is off until vdda passes its threshold, so these hold sense near vdda
* and x near vss on a fast vdda ramp.
* 96 fF, several times the load on sense
XCS vdda sense cap_cmim w=8u l=8u
* 38 fF
XCX x vss cap_cmim w=5u l=5u

* output buffer
* first stage skewed low: x stays low while sense lags vdda
XP1 x sense vdda vdda sg13_hv_pmos w=0.3u l=1u
XN1 x sense vss vss sg13_hv_nmos w=0.6u l=0.45u
* second stage skewed high: absent follows vdda into nine force gates
XP2 absent x vdda vdda sg13_hv_pmos w=2u l=0.4u
XN2 absent x vss vss sg13_hv_nmos w=0.3u l=1u

* wire estimates
Cw_sense sense vss 2f
Cw_x x vss 2f
Cw_absent absent vss 10f
.ends vref_vdet
