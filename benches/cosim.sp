durable-vref macro with its test-access controller, tester frames at real edges
* vref_tac runs in Icarus through d_cosim; make rtl compiles it. The tester's
* lines reach it through 1 kOhm with 1 ns edges, and its outputs drive the
* macro's digital inputs from vddd through the harness's 1 kOhm. rst_n falls
* at 0.5 us, after vddd is up, and rises at 20 us with test_clk still. From
* 25 us the tester sends the key, then the word {vbe1, override, code 31},
* and atest and Vref are read 37 us after the update.

.include cells/vref_top.spice
.include benches/harness.sp
XTOP vdda 0 vddd vref iref atest trim0 trim1 trim2 trim3 trim4 sel_vref sel_vbe1 sel_ptat buf_en pd vref_top

Vsup vsup 0 PWL(0 0 10u {vdd})
Vddd vddd 0 PWL(0 0 0.2u {vddd})

* the controller does not drive pd
Vpd pd_s 0 0

* tester and the chip's static trim pins (code 16)
.include benches/cosim_frames.inc
Rrst_n rst_n_s rst_n 1k
Rtest_clk test_clk_s test_clk 1k
Rtest_data test_data_s test_data 1k
Rtest_frame test_frame_s test_frame 1k
Rtrim_pin0 trim_pin0_s trim_pin0 1k
Rtrim_pin1 trim_pin1_s trim_pin1 1k
Rtrim_pin2 trim_pin2_s trim_pin2 1k
Rtrim_pin3 trim_pin3_s trim_pin3 1k
Rtrim_pin4 trim_pin4_s trim_pin4 1k

* controller: ports in declaration order, vectors MSB first
.model tac_in adc_bridge in_low={0.35*vddd} in_high={0.65*vddd}
.model tac_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
.model tac d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vref_tac.vvp"]
Atac_in [rst_n test_clk test_data test_frame trim_pin4 trim_pin3 trim_pin2 trim_pin1 trim_pin0]
+ [d_rst_n d_clk d_data d_frame d_pin4 d_pin3 d_pin2 d_pin1 d_pin0] tac_in
Atac [d_rst_n d_clk d_data d_frame d_pin4 d_pin3 d_pin2 d_pin1 d_pin0]
+ [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_sel_vref d_sel_vbe1 d_sel_ptat d_buf_en] tac
Atac_out [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_sel_vref d_sel_vbe1 d_sel_ptat d_buf_en]
+ [trim4_s trim3_s trim2_s trim1_s trim0_s sel_vref_s sel_vbe1_s sel_ptat_s buf_en_s] tac_out

* options of the decks that power up from a ramp, with their reasons
.include benches/ramp_options.inc
.option interp
.control
save v(atest) v(vref) v(xtop.vbe1) v(update_us)
tran 0.1u 65u 0 0.05u
meas tran vref_chip find v(vref) at=24u
meas tran vref_forced find v(vref) at=64u
meas tran vbe1_read find v(atest) at=64u
meas tran vbe1_node find v(xtop.vbe1) at=64u
let trim_step_mv = 1000 * (vref_forced - vref_chip)
let atest_error_mv = 1000 * abs(vbe1_read - vbe1_node)
echo "trim_step_mv = $&trim_step_mv"
echo "atest_error_mv = $&atest_error_mv"

* settling from the update edge: the last output point (0.1 us apart, interp)
* at which atest is over 0.5 mV from vbe1, or Vref over 0.5 mV from its final value
let update = v(update_us)[0]
let atest_off = abs(v(atest) - v(xtop.vbe1)) gt 0.5m
let vref_off = abs(v(vref) - vref_forced) gt 0.5m
let first = floor(update * 10)
let atest_last = first
let vref_last = first
let index = first
while index < length(time)
  if atest_off[index]
    let atest_last = index
  end
  if vref_off[index]
    let vref_last = index
  end
  let index = index + 1
end
let atest_settle_us = (atest_last + 1) / 10 - update
let vref_settle_us = (vref_last + 1) / 10 - update
echo "atest_settle_us = $&atest_settle_us"
echo "vref_settle_us = $&vref_settle_us"
.endc
.end
