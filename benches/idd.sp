* Active supply current with the LO running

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

* supplies and controls
vdda VDDA 0 {vdd}
ven EN 0 {vdd}

* bias-current setting, nominal unless a setting deck overrides it
.param iset1=0 iset0=1
viset1 ISET1 0 {iset1*vdd}
viset0 ISET0 0 {iset0*vdd}
vpark PARK 0 0
vstate PARK_STATE 0 0

* quiet 50 ohm port
vrf emf 0 0
rport emf port 50
xbalun port RFP RFN balun

xlo LOP LON lo_source
xdut VDDA 0 RFP RFN LOP LON EN PARK PARK_STATE IFP IFN CMP ISET1 ISET0 lnc
xload IFP IFN if_load
ccmp CMP 0 5f

.control
save i(vdda)
tran 5p 300n 0 20p

* mean over the last 100 whole LO periods, 109.29 ns
meas tran idd_a avg i(vdda) from=190.7104n to=300n
let idd_ma = -1e3*idd_a
print idd_ma
.endc
.end
