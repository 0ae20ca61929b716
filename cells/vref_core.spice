* durable-vref core: current-summing bandgap, cascode mirror, error amplifier, R4 and its trim

* resistor unit and its strings
* Every core resistor is a string of this one unit (14 squares), so R1 is exactly
* half of R3 by count and all strings share one width and one head share.
.subckt vref_core_r1 a b vss
XR a b vss rppd w=1u l=13.5u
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

* mirror tops: large, since output-branch mismatch goes straight into Vref
XMTA1 ma1 vg vdda vdda sg13_hv_pmos w=8u l=8u
XMTA2 ma2 vg vdda vdda sg13_hv_pmos w=8u l=8u
XMTB mb vg vdda vdda sg13_hv_pmos w=8u l=8u
XMTR mr vg vdda vdda sg13_hv_pmos w=8u l=8u
XMTI mi vg vdda vdda sg13_hv_pmos w=8u l=8u

* mirror cascodes: short, low VGS leaves headroom to the top devices
XMCA1 vbe1 vcas ma1 vdda sg13_hv_pmos w=8u l=2u
XMCA2 vbe1 vcas ma2 vdda sg13_hv_pmos w=8u l=2u
XMCB vb vcas mb vdda sg13_hv_pmos w=8u l=2u
XMCR vref vcas mr vdda sg13_hv_pmos w=8u l=2u
XMCI iref vcas mi vdda sg13_hv_pmos w=8u l=2u

* Q1: two units, 2I
* selft=0 on every npn13G2: self-heating is below 1 mK here and the thermal
* node stalls at zero current and at cold.
XQ1A vbe1 vbe1 vss vss npn13G2 Nx=1 selft=0
XQ1B vbe1 vbe1 vss vss npn13G2 Nx=1 selft=0

* Q2: twenty units, I, current density ratio 20
XQ2A ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2B ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2C ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2D ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2E ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2F ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2G ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2H ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2I ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2J ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2K ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2L ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2M ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2N ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2O ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2P ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2Q ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2R ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2S ptat ptat vss vss npn13G2 Nx=1 selft=0
XQ2T ptat ptat vss vss npn13G2 Nx=1 selft=0

* R1 = 52 units, R3 = 104 units, R2 = 22 units
XR1A vbe1 r1a vss vref_core_r32
XR1B r1a r1b vss vref_core_r16
XR1C r1b vss vss vref_core_r4
XR3A vb r3a vss vref_core_r64
XR3B r3a r3b vss vref_core_r32
XR3C r3b vss vss vref_core_r8
XR2A vb r2a vss vref_core_r16
XR2B r2a r2b vss vref_core_r4
XR2C r2b ptat vss vref_core_r2

* amplifier followers: area for offset and flicker noise, bulk on source
XMFA fa vbe1 vss fa sg13_hv_pmos w=20u l=10u ng=2
XMFB fb vb vss fb sg13_hv_pmos w=20u l=10u ng=2

* follower sources: quarter current, no cascode (headroom at slow_cold); two
* 4u/8u in series, so their current noise is half that of one 2u/8u
XMSA sa vg vdda vdda sg13_hv_pmos w=4u l=8u
XMSA2 fa vg sa vdda sg13_hv_pmos w=4u l=8u
XMSB sb vg vdda vdda sg13_hv_pmos w=4u l=8u
XMSB2 fb vg sb vdda sg13_hv_pmos w=4u l=8u

* input pair: area for offset; fb on the diode side so vb above vbe1 raises vg
XMPA vamp fa tail vss sg13_hv_nmos w=20u l=10u ng=2
XMPB ld fb tail vss sg13_hv_nmos w=20u l=10u ng=2

* load mirror: a quarter of the top devices' current density, so ld stays near
* vdda - 0.9 V. Matched density would put ld at vg, and a core overdriven by
* the start-up then latches with the pair and tail in triode.
XMLA vamp ld vdda vdda sg13_hv_pmos w=8u l=8u
XMLB ld ld vdda vdda sg13_hv_pmos w=8u l=8u

* tail reference from vg, quarter current
XMSR nb vg vdda vdda sg13_hv_pmos w=2u l=8u
XMNR nb nb vss vss sg13_hv_nmos w=2u l=8u

* tail: twice the reference
XMNT tail nb vss vss sg13_hv_nmos w=4u l=8u

* vcas: long diode from vdda fed by a sink copied from the tail reference
* Four 10 um sections (the kit's longest gate) put the top devices 0.2 V above
* saturation at slow_cold.
XMNC vcas nb vss vss sg13_hv_nmos w=2u l=8u
XMPC1 pc1 vcas vdda vdda sg13_hv_pmos w=2u l=10u
XMPC2 pc2 vcas pc1 vdda sg13_hv_pmos w=2u l=10u
XMPC3 pc3 vcas pc2 vdda sg13_hv_pmos w=2u l=10u
XMPC4 vcas vcas pc3 vdda sg13_hv_pmos w=2u l=10u

* dominant pole on vg; to vdda so that vg follows the supply
XCC vamp vdda cap_cmim w=36u l=36u

* R4: 69 2/3 units, 69 in series and a fixed piece of two thirds (three
* strings of two in parallel), which centres code 16 on 750 mV at tt
XR4A vref r4a vss vref_core_r32
XR4B r4a r4b vss vref_core_r32
XR4C r4b r4c vss vref_core_r4
XR4D r4c r4d vss vref_core_r1
XR4E r4d n4 vss vref_core_r2
XR4F r4d n4 vss vref_core_r2
XR4G r4d n4 vss vref_core_r2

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
XN4 n4 t4 n3 vss sg13_hv_nmos w=5u l=0.5u
XN3 n3 t3 n2 vss sg13_hv_nmos w=10u l=0.5u
XN2 n2 t2 n1 vss sg13_hv_nmos w=20u l=0.5u ng=2
XN1 n1 t1 n0 vss sg13_hv_nmos w=40u l=0.5u ng=4
XN0 n0 t0 vss vss sg13_hv_nmos w=80u l=0.5u ng=8
.ends vref_core
