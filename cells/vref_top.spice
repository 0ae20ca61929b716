* durable-vref macro

.subckt vref_top vdda vss vddd vref iref atest trim0 trim1 trim2 trim3 trim4
+ sel_vref sel_vbe1 sel_ptat buf_en pd

* bandgap core with R4 and its trim, and the start-up
* tk high shorts trim segment k, so trim bit k high inserts it
XCORE vdda vss vg vg vcas vbe1 vb ptat vref iref t0 t1 t2 t3 t4 vref_core
XSTART vdda vss vg vcas vb ptat down down_b vref_startup

* vddd-absent detector and level shifters
* While vddd is missing every shifter is forced to a safe state: code 16
* (trim4 forced high, the other bits low), every select, buf_en and pd low.
XVDET vdda vddd vss absent vref_vdet
XLS0 vdda vddd vss trim0 absent vss tr0 t0 vref_lshift
XLS1 vdda vddd vss trim1 absent vss tr1 t1 vref_lshift
XLS2 vdda vddd vss trim2 absent vss tr2 t2 vref_lshift
XLS3 vdda vddd vss trim3 absent vss tr3 t3 vref_lshift
XLS4 vdda vddd vss trim4 vss absent tr4 t4 vref_lshift
XLSV vdda vddd vss sel_vref absent vss sv sv_b vref_lshift
XLSB vdda vddd vss sel_vbe1 absent vss sb sb_b vref_lshift
XLSP vdda vddd vss sel_ptat absent vss sp sp_b vref_lshift
XLSE vdda vddd vss buf_en absent vss en en_b vref_lshift
XLSD vdda vddd vss pd absent vss down down_b vref_lshift

* test path: mux and unity-gain buffer to the tester pin
XMUX vdda vss vref vbe1 ptat sv sv_b sb sb_b sp sp_b bufin vref_mux
XBUF vdda vss vg bufin atest atest en en_b vref_buffer
.ends vref_top
