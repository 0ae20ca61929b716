* durable-vref core: current-summing bandgap, cascode mirror, error amplifier, R4 and its trim

* resistor unit and its strings
* Every core resistor is a string of this one unit (10.8 squares), so all
* strings share one width and one head share. R1 is half of R3 to the nearest
* unit; the 107 units of R3 come from the temperature sweep, and R2's 21 keep
* the trim's range up above 46 mV at every corner.
.subckt vref_core_r1 a b vss
XR a b vss rppd w=1u l=10.8u
.ends vref_core_r1

.subckt vref_core_r2 a b vss
X1 a m vss vref_core_r1
X2 m b vss vref_core_r1
.ends vref_core_r2

.subckt vref_core_r4 a b vss
X1 a m vss vref_core_r2
X2 m b vss vref_core_r2
.ends vref_core_r4

.subckt vref_core_r8 a b vss
X1 a m vss vref_core_r4
X2 m b vss vref_core_r4
.ends vref_core_r8

.subckt vref_core_r16 a b vss
X1 a m vss vref_core_r8
X2 m b vss vref_core_r8
.ends vref_core_r16

.subckt vref_core_r32 a b vss
X1 a m vss vref_core_r16
X2 m b vss vref_core_r16
.ends vref_core_r32

.subckt vref_core_r64 a b vss
X1 a m vss vref_core_r32
X2 m b vss vref_core_r32
.ends vref_core_r64

.subckt vref_core vdda vss vamp vg vcas vbe1 vb ptat vref iref t0 t1 t2 t3 t4

* mirror tops: five fingers of 2.4 by 20 um (two 10 um sections), 3.4 uA.
* 240 um2 against flicker and mismatch, and about 0.16 V more source-gate
* voltage at slow_cold than the 8 by 8 um top of the first cut, so less gm and
* less noise current per uA. The copies on vg are built of this finger, apart
* from the start-up's sense tail.
XMTA1 ma1m vg vdda vdda sg13_hv_pmos w=12u l=10u ng=5
XMTA1S ma1 vg ma1m vdda sg13_hv_pmos w=12u l=10u ng=5
XMTA2 ma2m vg vdda vdda sg13_hv_pmos w=12u l=10u ng=5
XMTA2S ma2 vg ma2m vdda sg13_hv_pmos w=12u l=10u ng=5
XMTB mbm vg vdda vdda sg13_hv_pmos w=12u l=10u ng=5
XMTBS mb vg mbm vdda sg13_hv_pmos w=12u l=10u ng=5
XMTR mrm vg vdda vdda sg13_hv_pmos w=12u l=10u ng=5
XMTRS mr vg mrm vdda sg13_hv_pmos w=12u l=10u ng=5
* iref: four fingers of five, so iref stays near 2.8 uA
XMTI mim vg vdda vdda sg13_hv_pmos w=9.6u l=10u ng=4
XMTIS mi vg mim vdda sg13_hv_pmos w=9.6u l=10u ng=4

* mirror cascodes: short, low VGS leaves headroom to the top devices
XMCA1 vbe1 vcas ma1 vdda sg13_hv_pmos w=8u l=2u
XMCA2 vbe1 vcas ma2 vdda sg13_hv_pmos w=8u l=2u
XMCB vb vcas mb vdda sg13_hv_pmos w=8u l=2u
XMCR vref vcas mr vdda sg13_hv_pmos w=8u l=2u
XMCI iref vcas mi vdda sg13_hv_pmos w=8u l=2u

* Q1: eight units, 2I, a tenth of Q2's count (k = 2, N = 10); eight
* instances average the kit's per-instance area draw
* selft=0 on every npn13G2: self-heating is below 1 mK here and the thermal
* node stalls at zero current and at cold.
XQ1A vbe1 vbe1 vss vss npn13G2 Nx=1 selft=0
XQ1B vbe1 vbe1 vss vss npn13G2 Nx=1 selft=0
XQ1C vbe1 vbe1 vss vss npn13G2 Nx=1 selft=0
XQ1D vbe1 vbe1 vss vss npn13G2 Nx=1 selft=0
XQ1E vbe1 vbe1 vss vss npn13G2 Nx=1 selft=0
XQ1F vbe1 vbe1 vss vss npn13G2 Nx=1 selft=0
XQ1G vbe1 vbe1 vss vss npn13G2 Nx=1 selft=0
XQ1H vbe1 vbe1 vss vss npn13G2 Nx=1 selft=0

* Q2: eighty units, I, emitter ratio 1:10 and current density ratio 20
XQ2AA ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2AB ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2AC ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2AD ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2AE ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2AF ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2AG ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2AH ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2AI ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2AJ ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2AK ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2AL ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2AM ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2AN ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2AO ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2AP ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2AQ ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2AR ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2AS ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2AT ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2BA ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2BB ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2BC ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2BD ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2BE ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2BF ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2BG ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2BH ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2BI ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2BJ ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2BK ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2BL ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2BM ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2BN ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2BO ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2BP ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2BQ ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2BR ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2BS ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2BT ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CA ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CB ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CC ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CD ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CE ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CF ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CG ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CH ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CI ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CJ ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CK ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CL ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CM ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CN ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CO ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CP ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CQ ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CR ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CS ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CT ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CAA ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CAB ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CAC ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CAD ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CAE ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CAF ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CAG ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CAH ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CAI ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CAJ ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CAK ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CAL ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CAM ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CAN ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CAO ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CAP ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CAQ ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CAR ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CAS ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2CAT ptat ptat vss vss npn13G2 Nx=1 selft=0

* R1 = 53 units, R3 = 107 units, R2 = 21 units
XR1A vbe1 r1a vss vref_core_r32
XR1B r1a r1b vss vref_core_r16
XR1C r1b r1c vss vref_core_r4
XR1D r1c vss vss vref_core_r1
XR3A vb r3a vss vref_core_r64
XR3B r3a r3b vss vref_core_r32
XR3C r3b r3c vss vref_core_r8
XR3D r3c r3d vss vref_core_r2
XR3E r3d vss vss vref_core_r1
XR2A vb r2a vss vref_core_r16
XR2B r2a r2b vss vref_core_r4
XR2C r2b ptat vss vref_core_r1

* amplifier followers: weak inversion (W/L 200) for gm at 3.4 uA, 800 um2
XMFA fa vbe1 vss fa sg13_hv_pmos w=400u l=2u ng=40
XMFB fb vb vss fb sg13_hv_pmos w=400u l=2u ng=40

* follower sources: five fingers of the top unit, 3.4 uA, no cascode
* (headroom at slow_cold)
XMSA sa vg vdda vdda sg13_hv_pmos w=12u l=10u ng=5
XMSA2 fa vg sa vdda sg13_hv_pmos w=12u l=10u ng=5
XMSB sb vg vdda vdda sg13_hv_pmos w=12u l=10u ng=5
XMSB2 fb vg sb vdda sg13_hv_pmos w=12u l=10u ng=5

* input pair: weak inversion (W/L 40) at 2.0 uA, 810 um2 against flicker and
* offset; fb on the diode side so vb above vbe1 raises vg
XMPA vamp fa tail vss sg13_hv_nmos w=180u l=4.5u ng=18
XMPB ld fb tail vss sg13_hv_nmos w=180u l=4.5u ng=18

* load mirror: gm/Id near 5.4, so ld stays well below vg. Matched density
* with the tops would put ld at vg, and a core overdriven by the start-up then
* latches with the pair and tail in triode.
XMLA vamp ld vdda vdda sg13_hv_pmos w=12u l=10u
XMLB ld ld vdda vdda sg13_hv_pmos w=12u l=10u

* tail reference from vg, one finger of the top unit, 0.68 uA, into a diode
* of the tail's finger (5 by 8 um), so the tail copies it six times
XMSR nbm vg vdda vdda sg13_hv_pmos w=2.4u l=10u
XMSRS nb vg nbm vdda sg13_hv_pmos w=2.4u l=10u
XMNR nb nb vss vss sg13_hv_nmos w=5u l=8u

* tail: six times the reference, 4.1 uA. W/L near 4 keeps it 100 mV above
* saturation at fast_hot, where Q1's eight units pull the tail node down.
XMNT tail nb vss vss sg13_hv_nmos w=30u l=8u ng=6

* vcas: long diode from vdda fed by a sink copied from the tail reference,
* a quarter of it; seven 10 um sections set the tops' drain at about 170 mV
* above saturation at slow_cold
XMNC vcas nb vss vss sg13_hv_nmos w=1.25u l=8u
XMPC1 pc1 vcas vdda vdda sg13_hv_pmos w=0.5u l=10u
XMPC2 pc2 vcas pc1 vdda sg13_hv_pmos w=0.5u l=10u
XMPC3 pc3 vcas pc2 vdda sg13_hv_pmos w=0.5u l=10u
XMPC4 pc4 vcas pc3 vdda sg13_hv_pmos w=0.5u l=10u
XMPC5 pc5 vcas pc4 vdda sg13_hv_pmos w=0.5u l=10u
XMPC6 pc6 vcas pc5 vdda sg13_hv_pmos w=0.5u l=10u
XMPC7 vcas vcas pc6 vdda sg13_hv_pmos w=0.5u l=10u

* on vg, to vdda so that vg follows the supply. The gates on vg hold several
* times its capacitance, so it sets little of the dominant pole.
XCC vamp vdda cap_cmim w=30u l=30u

* R4: 72 units, which centres code 16 on 750 mV at tt
XR4A vref r4a vss vref_core_r32
XR4B r4a r4b vss vref_core_r32
XR4C r4b n4 vss vref_core_r8

* trim segments at the ground end of R4
* Segment k is three strings of 2^k units in parallel, so the LSB is a third of
* a unit and every segment keeps the unit's width and head share.
XS4A n4 n3 vss vref_core_r16
XS4B n4 n3 vss vref_core_r16
XS4C n4 n3 vss vref_core_r16
XS3A n3 n2 vss vref_core_r8
XS3B n3 n2 vss vref_core_r8
XS3C n3 n2 vss vref_core_r8
XS2A n2 n1 vss vref_core_r4
XS2B n2 n1 vss vref_core_r4
XS2C n2 n1 vss vref_core_r4
XS1A n1 n0 vss vref_core_r2
XS1B n1 n0 vss vref_core_r2
XS1C n1 n0 vss vref_core_r2
XS0A n0 vss vss vref_core_r1
XS0B n0 vss vss vref_core_r1
XS0C n0 vss vss vref_core_r1

* trim switches; tk high shorts segment k
* Ron under a sixtieth of its segment at slow_cold with 2.4 V on the gate and
* under a fortieth at fast_hot. Width halves per bit, so every switch keeps the
* same share of its segment. The smallest segments sit at the ground end, where
* Vgs is largest.
XN4 n4 t4 n3 vss sg13_hv_nmos w=6.25u l=0.5u
XN3 n3 t3 n2 vss sg13_hv_nmos w=12.5u l=0.5u
XN2 n2 t2 n1 vss sg13_hv_nmos w=25u l=0.5u ng=2
XN1 n1 t1 n0 vss sg13_hv_nmos w=50u l=0.5u ng=4
XN0 n0 t0 vss vss sg13_hv_nmos w=100u l=0.5u ng=8
.ends vref_core
