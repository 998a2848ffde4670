* Powered-down supply current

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

* supplies and controls, enable low
vdda VDDA 0 {vdd}
ven EN 0 0

* bias-current setting, nominal unless a setting deck overrides it
.param iset1=0 iset0=1
viset1 ISET1 0 {iset1*vdd}
viset0 ISET0 0 {iset0*vdd}
vpark PARK 0 0
vstate PARK_STATE 0 0

* quiet port
vrf emf 0 0
rport emf port 50
xbalun port RFP RFN balun

* LO inputs held low through 50 ohm
vlo lo 0 0
rlop lo LOP 50
rlon lo LON 50

xdut VDDA 0 RFP RFN LOP LON EN PARK PARK_STATE IFP IFN CMP ISET1 ISET0 lnc
xload IFP IFN if_load
ccmp CMP 0 5f

.control
save i(vdda) v(cmp)
tran 1n 2u
meas tran idd_a avg i(vdda) from=1u to=2u
meas tran cmp_off_v max v(cmp) from=1u to=2u
let idd_ua = -1e6*idd_a
print idd_ua cmp_off_v
.endc
.end
