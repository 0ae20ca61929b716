* Test buffer: PMOS-input two-stage Miller amplifier, unity gain in vref_top
.subckt vref_buffer vdda vss vg inp inn out en en_b

* The bias gates stay on vg and en_b switches their drains, so enabling moves
* no bias gate. With en_b high both output devices are off.

* first stage
Xtail tailm vg vdda vdda sg13_hv_pmos w=9.6u l=10u ng=4 $ four fingers of the core's top unit, about 2.8 uA
Xtail2 bias1 vg tailm vdda sg13_hv_pmos w=9.6u l=10u ng=4 $ drain-end section, as the tops
Xtail_sw bias1 en_b tail bias1 sg13_hv_pmos w=4u l=0.5u $ own well, no body effect at low tail voltage
Xinp stage1 inp tail tail sg13_hv_pmos w=40u l=10u ng=4 $ 400 um2 for offset, W/L 4 near weak inversion
Xinn diode inn tail tail sg13_hv_pmos w=40u l=10u ng=4 $ matches Xinp
* load: two 10 um sections each, the kit's longest gate
Xload_d diode diode load_d vss sg13_hv_nmos w=20u l=10u ng=2 $ 400 um2 for offset, W/L 1 keeps headroom at 0.35 V in
Xload_d2 load_d diode vss vss sg13_hv_nmos w=20u l=10u ng=2 $ lower section
Xload_m stage1 diode load_m vss sg13_hv_nmos w=20u l=10u ng=2 $ matches Xload_d
Xload_m2 load_m diode vss vss sg13_hv_nmos w=20u l=10u ng=2 $ lower section

* second stage
Xsource sourcem vg vdda vdda sg13_hv_pmos w=96u l=10u ng=40 $ forty fingers of the top unit, about 28 uA
Xsource2 bias2 vg sourcem vdda sg13_hv_pmos w=96u l=10u ng=40 $ drain-end section
Xout_sw bias2 en_b out bias2 sg13_hv_pmos w=20u l=0.5u ng=2 $ wide: small drop at 27 uA
Xdrive out stage1 vss vss sg13_hv_nmos w=40u l=2u ng=4 $ same current density as the load, no systematic offset

* compensation
Xnull stage1 comp vss rppd w=0.5u l=67u $ about 35 kOhm, zero near the 50 pF output pole
Xcomp comp out cap_cmim w=52u l=52u $ about 4 pF, unity gain near 0.45 MHz

* vg charge balance
* Enabling moves the bias drains from vdda to their operating point, and the
* gate charge this takes would step vg down (by about 40 mV with 5 pF on vg).
* Xcancel inverts as en rises and returns nearly the same charge.
Xcancel en vg en vdda sg13_hv_pmos w=64u l=8u ng=8 $ sized by simulation to cancel the enable kick

* off state
Xoff stage1 en_b vss vss sg13_hv_nmos w=1u l=0.5u $ holds Xdrive off

* wire estimates
Cw_bias1 bias1 vss 2f
Cw_tailm tailm vss 2f
Cw_sourcem sourcem vss 3f
Cw_tail tail vss 5f
Cw_diode diode vss 3f
Cw_stage1 stage1 vss 5f
Cw_bias2 bias2 vss 3f
Cw_comp comp vss 3f
Cw_out out vss 5f
.ends vref_buffer
