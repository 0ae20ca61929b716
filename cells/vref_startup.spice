* durable-vref start-up: pulls vg and vcas down until Q2 conducts, holds the core off in power-down

* eight 10 um sections of the kick pull-up
* 10 um is the longest gate the kit draws; at 0.35 um wide, forty sections give about 0.09 uA
.subckt vref_startup_pullup drain gate source well
XP1 drain gate p1 well sg13_hv_pmos w=0.35u l=10u
XP2 p1 gate p2 well sg13_hv_pmos w=0.35u l=10u
XP3 p2 gate p3 well sg13_hv_pmos w=0.35u l=10u
XP4 p3 gate p4 well sg13_hv_pmos w=0.35u l=10u
XP5 p4 gate p5 well sg13_hv_pmos w=0.35u l=10u
XP6 p5 gate p6 well sg13_hv_pmos w=0.35u l=10u
XP7 p6 gate p7 well sg13_hv_pmos w=0.35u l=10u
XP8 p7 gate source well sg13_hv_pmos w=0.35u l=10u
.ends vref_startup_pullup

.subckt vref_startup vdda vss vg vcas vb ptat down down_b

* sense tail from vg, a twentieth of the core current: W/L 1/40 against the
* tops' 12/20, four 10 um sections
XMT1 t1 vg vdda vdda sg13_hv_pmos w=1u l=10u
XMT2 t2 vg t1 vdda sg13_hv_pmos w=1u l=10u
XMT3 t3 vg t2 vdda sg13_hv_pmos w=1u l=10u
XMT4 tail vg t3 vdda sg13_hv_pmos w=1u l=10u

* Q2 detector: the vb side is twice as wide, so the ptat side wins only once
* vb - ptat passes 30 to 50 mV over the corners. In the dead band vb equals
* ptat and the start-up keeps pulling.
XMDV dv vb tail vdda sg13_hv_pmos w=4u l=4u
XMDP on ptat tail vdda sg13_hv_pmos w=2u l=4u
XMNV dv dv vss vss sg13_hv_nmos w=1u l=8u
XMNP on dv vss vss sg13_hv_nmos w=1u l=8u
* about 100 fF on the detector output: when the kick first pulls vg, the tail
* current reaches the ptat side before the slow NMOS mirror follows, and
* without it on pulses high and releases the core in its dead band
XCON on vss cap_cmim w=8u l=8u

* power-down switches, down being pd at vdda level
XMDG vg down_b vdda vdda sg13_hv_pmos w=1u l=1u $ lifts vg past the amplifier's 4 uA tail within 1 us at slow_cold, off under 30 pA at fast_hot
XMDK kick down vss vss sg13_hv_nmos w=0.5u l=1u $ small: the kick pull-up is off in power-down, so only leakage to hold
* The sense tail is off in power-down, so on would keep its charge for
* milliseconds and hold the kick low after release.
XMDO on down vss vss sg13_hv_nmos w=0.3u l=5u $ long: off a few pA against the detector's mirror, on it empties on within 0.1 us

* kick: a pull-up of about 0.1 uA, 400 um of gate in 10 um sections (the
* kit's longest), so a core in its zero-current state is always pulled out; on
* high overrides it. Its gates are on down, which is at vss while the core runs
* and at vdda in power-down, where the pull-up must carry nothing.
XMK1 kick down k1 vdda vref_startup_pullup
XMK2 k1 down k2 vdda vref_startup_pullup
XMK3 k2 down k3 vdda vref_startup_pullup
XMK4 k3 down k4 vdda vref_startup_pullup
XMK5 k4 down vdda vdda vref_startup_pullup
XMKN kick on vss vss sg13_hv_nmos w=2u l=1u

* pull-downs: long, so the kick stays a current of a few uA
XMPG1 vg kick pg vss sg13_hv_nmos w=1u l=10u
XMPG2 pg kick vss vss sg13_hv_nmos w=1u l=10u
XMPC1 vcas kick pc vss sg13_hv_nmos w=0.5u l=10u
XMPC2 pc kick vss vss sg13_hv_nmos w=0.5u l=10u

* wire estimates
CWK kick vss 2f
CWO on vss 2f
CWT tail vss 2f
.ends vref_startup
