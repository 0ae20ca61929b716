* Analog test mux: vref, vbe1 or ptat onto bufin
.subckt vref_mux vdda vss vref vbe1 ptat sv sv_b sb sb_b sp sp_b bufin

* Every gate stays small and the NMOS long, because the off switches leak
* into core nodes of up to 400 kOhm (under 25 pA each at 125 C). The buffer
* input draws no DC current, so Ron of about 10 kOhm costs nothing.

* vref channel
Xvref_n vref sv bufin vss sg13_hv_nmos w=1u l=1u $ long: low leakage
Xvref_p vref sv_b bufin vdda sg13_hv_pmos w=1u l=1u $ helps only near 0.9 V

* vbe1 channel
Xvbe1_n vbe1 sb bufin vss sg13_hv_nmos w=1u l=1u $ as Xvref_n
Xvbe1_p vbe1 sb_b bufin vdda sg13_hv_pmos w=1u l=1u $ as Xvref_p

* ptat channel
Xptat_n ptat sp bufin vss sg13_hv_nmos w=1u l=1u $ as Xvref_n
Xptat_p ptat sp_b bufin vdda sg13_hv_pmos w=1u l=1u $ as Xvref_p

* idle clamp to vref, on while no select is high
* Holding the idle input at vref rather than ground leaves the buffer's gate
* charge near every channel's level, so a select moves it by at most about
* 0.1 V instead of 0.6 V, and selecting vref itself moves it not at all.
Xclamp_v bufin sv_b clamp1 vss sg13_hv_nmos w=1u l=0.5u $ small: only holds a gate
Xclamp_b clamp1 sb_b clamp2 vss sg13_hv_nmos w=1u l=0.5u $ as Xclamp_v
Xclamp_p clamp2 sp_b vref vss sg13_hv_nmos w=1u l=0.5u $ as Xclamp_v

* wire estimates
Cw_bufin bufin vss 5f
Cw_clamp1 clamp1 vss 1f
Cw_clamp2 clamp2 vss 1f
.ends vref_mux
