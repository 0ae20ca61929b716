* durable-vref testbench loads, shared by every deck

* supply feed
Rsup vsup vdda 1

* vref: 5 pF and the gate of a reference buffer's input device
Cvref vref 0 5p
XMVL vdda vref vdda vdda sg13_hv_pmos w=20u l=2u

* iref into a diode-connected load, through an ammeter
Viref iref iref_l 0
XMIL iref_l iref_l 0 0 sg13_hv_nmos w=2u l=2u

* tester pin
Catest atest 0 50p
Ratest atest 0 1Meg

* digital inputs through their source impedance
Rtrim0 trim0_s trim0 1k
Rtrim1 trim1_s trim1 1k
Rtrim2 trim2_s trim2 1k
Rtrim3 trim3_s trim3 1k
Rtrim4 trim4_s trim4 1k
Rsel_vref sel_vref_s sel_vref 1k
Rsel_vbe1 sel_vbe1_s sel_vbe1 1k
Rsel_ptat sel_ptat_s sel_ptat 1k
Rbuf_en buf_en_s buf_en 1k
Rpd pd_s pd 1k
