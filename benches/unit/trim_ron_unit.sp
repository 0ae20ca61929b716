vref_core trim switch on-resistance and off leakage

* mirror output branch
Iref 0 vref 2.7u

* gates from the shifters' out_b, 0.1 V below vdda (2.4 V at slow_cold)
Vt0 t0 0 {vdd-0.1}
Vt1 t1 0 {vdd-0.1}
Vt2 t2 0 {vdd-0.1}
Vt3 t3 0 {vdd-0.1}
Vt4 t4 0 {vdd-0.1}

* the core with its mirror held off (vg at vdda), so Iref alone feeds R4
Vsup vdda 0 {vdd}
XDUT vdda 0 vdda vdda vcas vbe1 vb ptat vref iref t0 t1 t2 t3 t4 vref_core
.option rshunt=1e12

.control
* code 0: every switch on, each carrying most of Iref
op
let i0 = @n.xdut.xn0.nsg13_hv_nmos[ids]
let i1 = @n.xdut.xn1.nsg13_hv_nmos[ids]
let i2 = @n.xdut.xn2.nsg13_hv_nmos[ids]
let i3 = @n.xdut.xn3.nsg13_hv_nmos[ids]
let i4 = @n.xdut.xn4.nsg13_hv_nmos[ids]
let ron0 = v(xdut.n0)/i0
let ron1 = (v(xdut.n1)-v(xdut.n0))/i1
let ron2 = (v(xdut.n2)-v(xdut.n1))/i2
let ron3 = (v(xdut.n3)-v(xdut.n2))/i3
let ron4 = (v(xdut.n4)-v(xdut.n3))/i4
print ron0 ron1 ron2 ron3 ron4

* Ron over its own segment, from the current left in the segment
let share = vector(5)
let share[0] = (2.7u-i0)/i0
let share[1] = (2.7u-i1)/i1
let share[2] = (2.7u-i2)/i2
let share[3] = (2.7u-i3)/i3
let share[4] = (2.7u-i4)/i4
let ron_share_pct = 100*maximum(share)
print ron_share_pct

* code 16, the untrimmed default
alter vt4 dc=0
op
let r4_kohm = v(vref)/2.7u/1k
print r4_kohm

* code 31: every switch off, so its drain current is leakage
alter vt0 dc=0
alter vt1 dc=0
alter vt2 dc=0
alter vt3 dc=0
op
let leak0_pa = @n.xdut.xn0.nsg13_hv_nmos[ide]/1p
let leak1_pa = @n.xdut.xn1.nsg13_hv_nmos[ide]/1p
let leak2_pa = @n.xdut.xn2.nsg13_hv_nmos[ide]/1p
let leak3_pa = @n.xdut.xn3.nsg13_hv_nmos[ide]/1p
let leak4_pa = @n.xdut.xn4.nsg13_hv_nmos[ide]/1p
print leak0_pa leak1_pa leak2_pa leak3_pa leak4_pa

* highest source of the four lower switches
let lower_node_mv = v(xdut.n3)/1m
print lower_node_mv
.endc

.end
