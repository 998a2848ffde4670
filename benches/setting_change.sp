* Change of bias-current setting while enabled

* leaf cells, which a configuration replaces with the views that it lists
.include $ROOT/build/netlists/bias.spice
.include $ROOT/build/netlists/lna.spice
.include $ROOT/build/netlists/mixer.spice
.include $ROOT/build/netlists/lo_buffer.spice
.include $ROOT/build/netlists/if_buffer.spice
.include $ROOT/build/netlists/comparator.spice
.include $ROOT/spice/lnc.spice
.include $ROOT/benches/models/balun.spice
.include $ROOT/benches/models/lo_source.spice
.include $ROOT/benches/models/if_load.spice

.param vdd=1.8
.param t_set=300n
.param to1=1 to0=0

* supplies and controls
vdda VDDA 0 {vdd}
ven EN 0 {vdd}

* bias-current setting, stepped from iset to the target at t_set through 100 ohm
.param iset1=0 iset0=1
viset1 ISET1_DRIVE 0 pwl(0 {iset1*vdd} {t_set} {iset1*vdd} {t_set+1n} {to1*vdd})
viset0 ISET0_DRIVE 0 pwl(0 {iset0*vdd} {t_set} {iset0*vdd} {t_set+1n} {to0*vdd})
riset1 ISET1_DRIVE ISET1 100
riset0 ISET0_DRIVE ISET0 100

* switches parked in state A, LO inputs held low through 50 ohm
vpark PARK 0 {vdd}
vstate PARK_STATE 0 0
vlo lo 0 0
rlop lo LOP 50
rlon lo LON 50

* quiet 50 ohm port
vrf emf 0 0
rport emf port 50
xbalun port RFP RFN balun

xdut VDDA 0 RFP RFN LOP LON EN PARK PARK_STATE IFP IFN CMP ISET1 ISET0 lnc
xload IFP IFN if_load
ccmp CMP 0 5f

.control
set wr_singlescale
* print the scale in full, because ten digits can give two time steps at a breakpoint the same time
set numdgt=16
set wr_vecnames
set max_step = 0.5n
save v(vdda) v(ifp) v(ifn) v(cmp) i(vdda)

* nominal to high linearity at t_set
tran 0.1n 2.4u 0 $max_step
let idd = -i(vdda)
let ifcm = (v(ifp) + v(ifn))/2
let cmp = v(cmp)/v(vdda)
wrdata setting_high_linearity.dat idd ifcm cmp

* final values from a start in high linearity
alterparam iset1=1
alterparam iset0=0
reset
tran 0.1n 1u 0 $max_step
let idd = -i(vdda)
let ifcm = (v(ifp) + v(ifn))/2
wrdata setting_high_linearity_final.dat idd ifcm

* nominal to low power at t_set
alterparam iset1=0
alterparam iset0=1
alterparam to1=0
alterparam to0=0
reset
tran 0.1n 2.4u 0 $max_step
let idd = -i(vdda)
let ifcm = (v(ifp) + v(ifn))/2
let cmp = v(cmp)/v(vdda)
wrdata setting_low_power.dat idd ifcm cmp

* final values from a start in low power
alterparam iset0=0
reset
tran 0.1n 1u 0 $max_step
let idd = -i(vdda)
let ifcm = (v(ifp) + v(ifn))/2
wrdata setting_low_power_final.dat idd ifcm
.endc
.end
