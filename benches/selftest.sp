* Self-test of the whole converter with the sequencer RTL

* leaf cells, which a configuration replaces with the views that it lists
.include $ROOT/build/netlists/bias.spice
.include $ROOT/build/netlists/lna.spice
.include $ROOT/build/netlists/mixer.spice
.include $ROOT/build/netlists/lo_buffer.spice
.include $ROOT/build/netlists/if_buffer.spice
.include $ROOT/build/netlists/comparator.spice
.include $ROOT/spice/lnc.spice
.include $ROOT/benches/models/tester.spice
.include $ROOT/benches/models/if_load.spice
.include $ROOT/benches/models/selftest_logic.spice

.param vdd=1.8 vccd=1.8

* supplies
vdda VDDA 0 {vdd}
vvss VSS 0 0
vvccd VCCD 0 {vccd}

* converter with the tester on its pins
xtester RFP RFN tester cboard=10n
xlnc VDDA VSS RFP RFN LOP LON EN PARK PARK_STATE IFP IFN CMP lnc
xload IFP IFN if_load

* Hold the LO inputs low with plain resistors, because a pulse source at zero swing still
* sets a breakpoint at every LO edge and makes the run ten times longer.
rlop LOP 0 50
rlon LON 0 50

* Start the load-board capacitors empty, as after the tester powers up.
.ic v(xtester.board_p)=0 v(RFP)=0 v(xtester.board_n)=0 v(RFN)=0

* power down from 0.1 to 1.1 us, then START 30 us after enable and 150 ns before a SYNC edge
ven EN 0 pulse({vdd} 0 0.1u 100p 100p 1u 1)
vstart START 0 pulse(0 {vccd} 31.1u 100p 100p 1u 1)
vrst RST_N 0 pulse(0 {vccd} 0.5u 100p 100p 1 1)
vclk CLK 0 pulse(0 {vccd} 0 100p 100p {0.5/16.3meg - 100p} {1/16.3meg})
vsync SYNC 0 pulse(0 {vccd} {0.25u - 50p} 100p 100p {0.5u - 100p} 1u)

* sequencer through d_cosim
xlogic VCCD VSS CLK RST_N START SYNC CMP PARK PARK_STATE DONE PASS FAIL selftest_logic

.save v(DONE) v(PASS) v(FAIL) v(IFP) v(IFN)
.tran 1n 42.2u

* read the flags after the sequence ends near 41.2 us
.meas tran done find v(DONE) at=42u
.meas tran pass find v(PASS) at=42u
.meas tran fail find v(FAIL) at=42u
* parked IF peak and offset over three whole tone periods of each state's checking span
.meas tran if_a_mv max par('1e3*(v(IFP)-v(IFN))') from=33u to=36u
.meas tran if_b_mv max par('1e3*(v(IFP)-v(IFN))') from=38u to=41u
.meas tran if_offset_a_mv avg par('1e3*(v(IFP)-v(IFN))') from=33u to=36u
.meas tran if_offset_b_mv avg par('1e3*(v(IFP)-v(IFN))') from=38u to=41u
.meas tran if_offset_mv param='max(abs(if_offset_a_mv), abs(if_offset_b_mv))'
* supply current while checking, near zero when the bias is dead
.meas tran idd_check avg i(vdda) from=33u to=41u
.meas tran idd_check_ma param='-1e3*idd_check'
.meas tran verdict param='(done > 0.5*vccd) * (pass > 0.5*vccd) * (fail < 0.5*vccd)'

.end
