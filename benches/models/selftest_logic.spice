* Self-test logic with its bridges and buffers

.subckt selftest_logic VCCD VSS CLK RST_N START SYNC CMP PARK PARK_STATE DONE PASS FAIL

* bridge the tester inputs
* One threshold and no unknown band, because Icarus takes 0 to x and x to 1 as two clock edges.
atester [CLK RST_N START SYNC] [clk_d rst_n_d start_d sync_d] tester_in
.model tester_in adc_bridge in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=20p fall_delay=20p

* buffer and bridge the comparator output
* A CMP level between 30% and 70% of VCCD reads as x, so a stuck mid-rail output fails every window.
xcmpbuf CMP VSS VSS VCCD VCCD cmp_buf sky130_fd_sc_hd__buf_2
acmp [cmp_buf] [cmp_d] cmp_in
.model cmp_in adc_bridge in_low={0.3*vccd} in_high={0.7*vccd} rise_delay=20p fall_delay=20p

* run the sequencer RTL in Icarus
aseq [clk_d rst_n_d start_d sync_d cmp_d] [park_d state_d done_d pass_d fail_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=300p

* drive the park controls through kit buffers
apark [park_d state_d] [park_pre state_pre] logic_out
xparkbuf park_pre VSS VSS VCCD VCCD PARK sky130_fd_sc_hd__buf_2
xstatebuf state_pre VSS VSS VCCD VCCD PARK_STATE sky130_fd_sc_hd__buf_2

* bridge the result flags
aflags [done_d pass_d fail_d] [DONE PASS FAIL] logic_out
.model logic_out dac_bridge out_low=0 out_high={vccd} out_undef={0.5*vccd} t_rise=100p t_fall=100p

.ends
