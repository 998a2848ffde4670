* LNA step response against its fixtures

* leaf cells, which a configuration replaces with the views that it lists
.include $ROOT/build/netlists/bias.spice
.include $ROOT/build/netlists/lna.spice
.include $ROOT/build/netlists/mixer.spice
.include $ROOT/build/netlists/lo_buffer.spice
.include $ROOT/build/netlists/if_buffer.spice
.include $ROOT/build/netlists/comparator.spice
.include $ROOT/spice/lnc.spice
.include $ROOT/benches/models/balun.spice
.include $ROOT/benches/models/if_load.spice

.param vdd=1.8
.param istep=20u
.param sign_n=-1
.param fixture=1
.param rref=50
.param t_step=1n

* supplies and controls, switches parked in state A
vdda VDDA 0 {vdd}
ven EN 0 {vdd}

* bias-current setting, nominal unless a setting deck overrides it
.param iset1=0 iset0=1
viset1 ISET1 0 {iset1*vdd}
viset0 ISET0 0 {iset0*vdd}
vpark PARK 0 {vdd}
vstate PARK_STATE 0 0

* LO inputs held low through 50 ohm
vlo lo 0 0
rlop lo LOP 50
rlon lo LON 50

xdut VDDA 0 RFP RFN LOP LON EN PARK PARK_STATE IFP IFN CMP ISET1 ISET0 lnc
xload IFP IFN if_load
ccmp CMP 0 5f

* current steps at the pins, 20 ps edges
ip 0 RFP pwl(0 0 {t_step} 0 {t_step+20p} {istep}) ac 1
in 0 RFN pwl(0 0 {t_step} 0 {t_step+20p} {sign_n*istep}) ac {sign_n}

* balun fixture, or the tester's 50 ohm and 10 nF per pin
rport port 0 50
xbalun port balun_p balun_n balun
rbalun_p balun_p RFP {fixture == 1 ? 1m : 1T}
rbalun_n balun_n RFN {fixture == 1 ? 1m : 1T}
rtester_p tester_p 0 50
rtester_n tester_n 0 50
ctester_p tester_p tester_cp 10n
ctester_n tester_n tester_cn 10n
rlink_p tester_cp RFP {fixture == 2 ? 1m : 1T}
rlink_n tester_cn RFN {fixture == 2 ? 1m : 1T}

* the same fixture and steps on the LNA's own input resistance at 915 MHz
iref_p 0 ref_p pwl(0 0 {t_step} 0 {t_step+20p} {istep})
iref_n 0 ref_n pwl(0 0 {t_step} 0 {t_step+20p} {sign_n*istep})
rin_p ref_p 0 {rref}
rin_n ref_n 0 {rref}
rref_port ref_port 0 50
xref_balun ref_port ref_balun_p ref_balun_n balun
rref_balun_p ref_balun_p ref_p {fixture == 1 ? 1m : 1T}
rref_balun_n ref_balun_n ref_n {fixture == 1 ? 1m : 1T}
rref_tester_p ref_tester_p 0 50
rref_tester_n ref_tester_n 0 50
cref_tester_p ref_tester_p ref_tester_cp 10n
cref_tester_n ref_tester_n ref_tester_cn 10n
rref_link_p ref_tester_cp ref_p {fixture == 2 ? 1m : 1T}
rref_link_n ref_tester_cn ref_n {fixture == 2 ? 1m : 1T}

.control
set wr_singlescale
* print the scale in full, because ten digits can give two time steps at a breakpoint the same time
set numdgt=16
set wr_vecnames

* input resistance per pin at 915 MHz, differential and common mode, no fixture
alterparam fixture=0
reset
ac lin 1 915e6 915e6
let yin = 2/(v(rfp) - v(rfn))
let rin_dm_ohm = 1/real(yin)
print rin_dm_ohm
set rin_dm = $&rin_dm_ohm
alterparam sign_n=1
reset
ac lin 1 915e6 915e6
let yin = 2/(v(rfp) + v(rfn))
let rin_cm_ohm = 1/real(yin)
print rin_cm_ohm
set rin_cm = $&rin_cm_ohm
save v(xdut.xcore.outp) v(xdut.xcore.outn) v(ref_p) v(ref_n)

* common-mode step, tester fixture, then balun
alterparam rref=$rin_cm
alterparam fixture=2
reset
tran 1p 9n
let response = v(xdut.xcore.outp) + v(xdut.xcore.outn)
let reference = v(ref_p) + v(ref_n)
wrdata stability_cm_tester.dat response reference
alterparam fixture=1
reset
tran 1p 9n
let response = v(xdut.xcore.outp) + v(xdut.xcore.outn)
let reference = v(ref_p) + v(ref_n)
wrdata stability_cm_balun.dat response reference

* differential step, balun, then tester fixture
alterparam rref=$rin_dm
alterparam sign_n=-1
reset
tran 1p 9n
let response = v(xdut.xcore.outp) - v(xdut.xcore.outn)
let reference = v(ref_p) - v(ref_n)
wrdata stability_dm_balun.dat response reference
alterparam fixture=2
reset
tran 1p 9n
let response = v(xdut.xcore.outp) - v(xdut.xcore.outn)
let reference = v(ref_p) - v(ref_n)
wrdata stability_dm_tester.dat response reference
.endc
.end
