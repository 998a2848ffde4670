* Conversion gain and active current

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

* supplies and controls
vdda VDDA 0 {vdd}
ven EN 0 {vdd}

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
save v(emf) v(port) v(ifp) v(ifn) v(xdut.ifp_i) v(xdut.ifn_i) v(vdda) i(vdda)
tran 5p 1.3u 0.29u 20p
wrdata conversion.dat v(port) v(ifp) v(ifn) v(emf)
meas tran idd_a avg i(vdda) from=0.3u to=1.3u
meas tran ifp_i avg v(xdut.ifp_i) from=0.3u to=1.3u
meas tran ifn_i avg v(xdut.ifn_i) from=0.3u to=1.3u
meas tran ifp_o avg v(ifp) from=0.3u to=1.3u
meas tran ifn_o avg v(ifn) from=0.3u to=1.3u
meas tran vdda_v avg v(vdda) from=0.3u to=1.3u
let idd_ma = -1e3*idd_a
let if_cm_v = (ifp_i + ifn_i)/2
let sink_vds_v = (ifp_o + ifn_o)/2
let load_drop_v = vdda_v - if_cm_v
print idd_ma if_cm_v sink_vds_v load_drop_v
.endc
.end
