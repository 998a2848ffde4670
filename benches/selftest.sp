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
xlnc VDDA VSS RFP RFN LOP LON EN PARK PARK_STATE IFP IFN CMP ISET1 ISET0 lnc
xload IFP IFN if_load

* Hold the LO inputs low with plain resistors, because a pulse source at zero swing still
* sets a breakpoint at every LO edge and makes the run ten times longer.
rlop LOP 0 50
rlon LON 0 50

* Start the load-board capacitors empty, as after the tester powers up.
.ic v(xtester.board_p)=0 v(RFP)=0 v(xtester.board_n)=0 v(RFN)=0

* power down from 0.1 to 1.1 us, then START 30 us after enable and 150 ns before a SYNC edge
ven EN 0 pulse({vdd} 0 0.1u 100p 100p 1u 1)

* bias-current setting, nominal unless a setting deck overrides it
.param iset1=0 iset0=1
viset1 ISET1 0 {iset1*vdd}
viset0 ISET0 0 {iset0*vdd}
vstart START 0 pulse(0 {vccd} 31.1u 100p 100p 1u 1)
vrst RST_N 0 pulse(0 {vccd} 0.5u 100p 100p 1 1)
vclk CLK 0 pulse(0 {vccd} 0 100p 100p {0.5/16.3meg - 100p} {1/16.3meg})

* SYNC delay against the tone, positive when late, which the SYNC copies of this deck change
.param sync_shift=0
.csparam sync_shift={sync_shift}
vsync SYNC 0 pulse(0 {vccd} {0.25u - 50p + sync_shift} 100p 100p {0.5u - 100p} 1u)

* sequencer through d_cosim
xlogic VCCD VSS CLK RST_N START SYNC CMP PARK PARK_STATE DONE PASS FAIL selftest_logic

* A run from the control block saves only what is named here.
.save v(DONE) v(PASS) v(FAIL) v(IFP) v(IFN) v(CMP) v(PARK_STATE) v(VCCD) v(SYNC) i(vdda)
.tran 1n 42.2u

* Run once from the control block and quit, because batch mode would run the deck a second time
* and the sequencer's Icarus run can't be restarted.
.control
run
set wr_singlescale
* print the scale in full, because ten digits can give two time steps at a breakpoint the same time
set numdgt=16
set wr_vecnames
let ifd = v(ifp) - v(ifn)
let shift = 0 * time + sync_shift
wrdata selftest.dat ifd v(cmp) v(park_state) v(done) v(pass) v(fail) v(sync) v(vccd) shift

* read the flags after the sequence ends near 41.2 us
meas tran done_v find v(done) at=42u
meas tran pass_v find v(pass) at=42u
meas tran fail_v find v(fail) at=42u
meas tran vccd_v find v(vccd) at=42u

* parked IF peak and offset over three whole tone periods of each state's checking span
meas tran if_a max ifd from=33u to=36u
meas tran if_b max ifd from=38u to=41u
meas tran offset_a avg ifd from=33u to=36u
meas tran offset_b avg ifd from=38u to=41u

* supply current while checking, near zero when the bias is dead
meas tran idd_check avg i(vdda) from=33u to=41u

let done = done_v
let pass = pass_v
let fail = fail_v
let if_a_mv = 1e3 * if_a
let if_b_mv = 1e3 * if_b
let if_offset_a_mv = 1e3 * offset_a
let if_offset_b_mv = 1e3 * offset_b
let if_offset_mv = abs(if_offset_a_mv)
if abs(if_offset_b_mv) gt abs(if_offset_a_mv)
  let if_offset_mv = abs(if_offset_b_mv)
end
let idd_check_ma = -1e3 * idd_check
let verdict = (done gt 0.5 * vccd_v) * (pass gt 0.5 * vccd_v) * (fail lt 0.5 * vccd_v)
print done pass fail if_a_mv if_b_mv if_offset_a_mv if_offset_b_mv if_offset_mv idd_check_ma verdict
quit
.endc

.end
