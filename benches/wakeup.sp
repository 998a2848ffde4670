* Wake-up from power-down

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
.param rf_emf={sqrt(8*50*1e-7)}
.param en_start={vdd}
.param t_en=100n

* supplies and controls
vdda VDDA 0 {vdd}
ven EN 0 pwl(0 {en_start} {t_en} {en_start} {t_en+1n} {vdd})

* bias-current setting, nominal unless a setting deck overrides it
.param iset1=0 iset0=1
viset1 ISET1 0 {iset1*vdd}
viset0 ISET0 0 {iset0*vdd}
vpark PARK 0 0
vstate PARK_STATE 0 0

* -40 dBm at 919 MHz from a 290 K port
vrf emf 0 dc 0 sin(0 {rf_emf} 919e6)
rport emf port 50 temp=16.85
xbalun port RFP RFN balun

xlo LOP LON lo_source
xdut VDDA 0 RFP RFN LOP LON EN PARK PARK_STATE IFP IFN CMP ISET1 ISET0 lnc
xload IFP IFN if_load
ccmp CMP 0 5f

.control
set wr_singlescale
* print the scale in full, because ten digits can give two time steps at a breakpoint the same time
set numdgt=16
set wr_vecnames
save v(port) v(ifp) v(ifn) i(vdda)

* final values from an enabled start
tran 5p 1.3u 0 20p
let idd = -i(vdda)
let ifcm = (v(ifp) + v(ifn))/2
wrdata wake_final.dat idd ifcm

* start from power-down, enable at t_en
alterparam en_start=0
reset
* run 10 ns past the gain window, whose end the last time point can miss by a rounding error
tran 5p 3.11u 0 20p
let idd = -i(vdda)
let ifcm = (v(ifp) + v(ifn))/2
wrdata wake.dat idd ifcm v(port) v(ifp) v(ifn)
.endc
.end
