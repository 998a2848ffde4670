* LNA noise figure and converter DSB estimate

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
.param fixture=1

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
xbalun port balun_p balun_n balun
rbalun_p balun_p RFP {fixture == 1 ? 1m : 1T}
rbalun_n balun_n RFN {fixture == 1 ? 1m : 1T}

* 100 ohm differential source at 290 K for the IF-side run, floating so the pins keep their own bias
vdiff src_p src_n dc 0 ac 1
rsrc_p src_p src_pin_p 50 temp=-10.15
rsrc_n src_n src_pin_n 50 temp=-10.15
rlink_p src_pin_p RFP {fixture == 2 ? 1m : 1T}
rlink_n src_pin_n RFN {fixture == 2 ? 1m : 1T}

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

* LNA at 915 MHz through the balun, with each device's share
noise v(xdut.ifp_i, xdut.ifn_i) vrf lin 3 914e6 916e6 1
setplot noise1
wrdata noise_rf.dat all
let source_sq = 4*1.380649e-23*290*50
let nf_curve = 10*log10(inoise_spectrum^2/source_sq)
let nf_lna_db = nf_curve[1]
print nf_lna_db

* IF side at 4 MHz, parked, from the differential source
alterparam fixture=2
reset
noise v(ifp, ifn) vdiff lin 3 3.9e6 4.1e6 1
setplot noise3
wrdata noise_if.dat all
.endc
.end
