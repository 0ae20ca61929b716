* vref_trim: R4 with its 5-bit trim at the ground end
.subckt vref_trim vref vss t0 t1 t2 t3 t4

* unit strings
* rppd w=1u l=13.5u is the unit of every core resistor: same width and head share
.subckt string1 top bottom bn
XR top bottom bn rppd w=1u l=13.5u
.ends string1
.subckt string2 top bottom bn
X1 top middle bn string1
X2 middle bottom bn string1
.ends string2
.subckt string4 top bottom bn
X1 top middle bn string2
X2 middle bottom bn string2
.ends string4
.subckt string8 top bottom bn
X1 top middle bn string4
X2 middle bottom bn string4
.ends string8
.subckt string16 top bottom bn
X1 top middle bn string8
X2 middle bottom bn string8
.ends string16
.subckt string32 top bottom bn
X1 top middle bn string16
X2 middle bottom bn string16
.ends string32

* main string, 69 2/3 units: 69 in series and a fixed piece of two thirds
* (three strings of two in parallel), which centres code 16 on 750 mV at tt
XM1 vref m1 vss string32
XM2 m1 m2 vss string32
XM3 m2 m3 vss string4
XM4 m3 m4 vss string1
XMFA m4 n4 vss string2
XMFB m4 n4 vss string2
XMFC m4 n4 vss string2

* trim segments
* segment k is three strings of 2^k units in parallel, so the LSB is a third of a unit
XS4A n4 n3 vss string16
XS4B n4 n3 vss string16
XS4C n4 n3 vss string16
XS3A n3 n2 vss string8
XS3B n3 n2 vss string8
XS3C n3 n2 vss string8
XS2A n2 n1 vss string4
XS2B n2 n1 vss string4
XS2C n2 n1 vss string4
XS1A n1 n0 vss string2
XS1B n1 n0 vss string2
XS1C n1 n0 vss string2
XS0A n0 vss vss string1
XS0B n0 vss vss string1
XS0C n0 vss vss string1

* segment switches
* Ron under a sixtieth of its segment at slow_cold with 2.4 V on the gate and under a
* fortieth at fast_hot. Width halves per bit, so every switch keeps the same share of
* its segment and the code stays linear.
* The smallest segments sit at the ground end, where Vgs is largest.
XN4 n4 t4 n3 vss sg13_hv_nmos w=5u l=0.5u
XN3 n3 t3 n2 vss sg13_hv_nmos w=10u l=0.5u
XN2 n2 t2 n1 vss sg13_hv_nmos w=20u l=0.5u ng=2
XN1 n1 t1 n0 vss sg13_hv_nmos w=40u l=0.5u ng=4
XN0 n0 t0 vss vss sg13_hv_nmos w=80u l=0.5u ng=8

* wire estimates
Cw_vref vref vss 10f
Cw_n4 n4 vss 5f
Cw_n3 n3 vss 5f
Cw_n2 n2 vss 5f
Cw_n1 n1 vss 5f
Cw_n0 n0 vss 5f
Cw_t4 t4 vss 5f
Cw_t3 t3 vss 5f
Cw_t2 t2 vss 5f
Cw_t1 t1 vss 5f
Cw_t0 t0 vss 5f
.ends vref_trim
