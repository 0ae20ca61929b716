* vref_lshift: vddd to vdda level shifter with force inputs
.subckt vref_lshift vdda vddd vss in frc_lo frc_hi out out_b

* input inverter on vddd
* minimum L, drives one input gate
XPI in_b in vddd vddd sg13_lv_pmos w=1u l=0.13u
XNI in_b in vss vss sg13_lv_nmos w=0.5u l=0.13u

* input pair
* flips the latch at vddd 1.08 V, ss, -40 C against 3.6 V on the PMOS, with 4x width in hand
XNA ca in vss vss sg13_hv_nmos w=2u l=0.45u
XNB cb in_b vss vss sg13_hv_nmos w=2u l=0.45u
* A force opens both input legs, so it wins whatever the input does.
* same width as the inputs, gate at vdda, so it adds little to their resistance
XCA n1 enable ca vss sg13_hv_nmos w=2u l=0.45u
XCB n2 enable cb vss sg13_hv_nmos w=2u l=0.45u

* cross-coupled pair
* narrow and long: weaker than the inputs at every corner
XPA n1 n2 vdda vdda sg13_hv_pmos w=0.3u l=2u
XPB n2 n1 vdda vdda sg13_hv_pmos w=0.3u l=2u

* forces
* gate at vdda, overpowers the pair several times over
XFL n2 frc_lo vss vss sg13_hv_nmos w=1u l=0.45u
XFH n1 frc_hi vss vss sg13_hv_nmos w=1u l=0.45u

* input enable, nor of the forces
* minimum size, static
XPE1 enable_p frc_lo vdda vdda sg13_hv_pmos w=0.6u l=0.4u
XPE2 enable frc_hi enable_p vdda sg13_hv_pmos w=0.6u l=0.4u
XNE1 enable frc_lo vss vss sg13_hv_nmos w=0.3u l=0.45u
XNE2 enable frc_hi vss vss sg13_hv_nmos w=0.3u l=0.45u

* output inverters
* drive the largest trim switch gate (about 250 fF) in a few ns
XPO out n1 vdda vdda sg13_hv_pmos w=2u l=0.4u
XNO out n1 vss vss sg13_hv_nmos w=1u l=0.45u
XPOB out_b n2 vdda vdda sg13_hv_pmos w=2u l=0.4u
XNOB out_b n2 vss vss sg13_hv_nmos w=1u l=0.45u

* wire estimates
Cw_in_b in_b vss 1f
Cw_n1 n1 vss 2f
Cw_n2 n2 vss 2f
Cw_enable enable vss 2f
Cw_out out vss 5f
Cw_out_b out_b vss 5f
.ends vref_lshift
