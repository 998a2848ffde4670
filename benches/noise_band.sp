* LNA noise figure across the band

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

* port resistor held at 290 K at every corner
* ngspice 45 gives a resistor with an instance temp the noise of temp + 27 K
* at any circuit temperature, so -10.15 C is what makes 290 K here.
vrf emf 0 dc 0 ac 1
rport emf port 50 temp=-10.15
xbalun port RFP RFN balun

* LO inputs held low through 50 ohm
vlo lo 0 0
rlop lo LOP 50
rlon lo LON 50

xdut VDDA 0 RFP RFN LOP LON EN PARK PARK_STATE IFP IFN CMP ISET1 ISET0 lnc
xload IFP IFN if_load
ccmp CMP 0 5f

.control
set wr_singlescale
* print the scale in full, because ten digits can give two time steps at a breakpoint the same time
set numdgt=16
set wr_vecnames

* LNA from 0.8 to 1.0 GHz through the balun
noise v(xdut.ifp_i, xdut.ifn_i) vrf lin 21 800e6 1000e6
setplot noise1
let source_sq = 4*1.380649e-23*290*50
let nf_db = 10*log10(inoise_spectrum^2/source_sq)
wrdata nf_band.dat nf_db
let nf_band_max_db = vecmax(nf_db)
let nf_band_min_db = vecmin(nf_db)
print nf_band_max_db nf_band_min_db
.endc
.end
