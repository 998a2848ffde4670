* Input match through the balun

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

* supplies and controls, switches parked in state A
vdda VDDA 0 {vdd}
ven EN 0 {vdd}

* bias-current setting, nominal unless a setting deck overrides it
.param iset1=0 iset0=1
viset1 ISET1 0 {iset1*vdd}
viset0 ISET0 0 {iset0*vdd}
vpark PARK 0 {vdd}
vstate PARK_STATE 0 0

* port with unit EMF
vrf emf 0 dc 0 ac 1
rport emf port 50 temp=16.85
xbalun port RFP RFN balun

* LO inputs held low through 50 ohm
vlo lo 0 0
rlop lo LOP 50
rlon lo LON 50

xdut VDDA 0 RFP RFN LOP LON EN PARK PARK_STATE IFP IFN CMP ISET1 ISET0 lnc
xload IFP IFN if_load
ccmp CMP 0 5f

.control
save v(emf) v(port)
ac lin 201 0.7e9 1.1e9
let s11_db_curve = db(2*v(port)/v(emf) - 1)
meas ac s11_max_db max s11_db_curve from=0.8e9 to=1.0e9
meas ac s11_915_db find s11_db_curve at=915e6

* curve for the datasheet
set wr_singlescale
* print the scale in full, because ten digits can give two time steps at a breakpoint the same time
set numdgt=16
set wr_vecnames
wrdata s11.dat s11_db_curve
.endc
.end
