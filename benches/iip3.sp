* LNA third-order intercept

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
.param tone_dbm=-33
.param tone_emf={sqrt(8*50*1e-3*10**(tone_dbm/10))}

* supplies and controls, switches parked in state A
vdda VDDA 0 {vdd}
ven EN 0 {vdd}

* bias-current setting, nominal unless a setting deck overrides it
.param iset1=0 iset0=1
viset1 ISET1 0 {iset1*vdd}
viset0 ISET0 0 {iset0*vdd}
vpark PARK 0 {vdd}
vstate PARK_STATE 0 0

* two tones, 20 MHz apart, each of tone_dbm available power
vrf1 emf mid dc 0 sin(0 {tone_emf} 905e6)
vrf2 mid 0 dc 0 sin(0 {tone_emf} 925e6)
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
set wr_singlescale
* print the scale in full, because ten digits can give two time steps at a breakpoint the same time
set numdgt=16
set wr_vecnames
save v(emf) v(xdut.ifp_i) v(xdut.ifn_i)

* lower level
tran 2p 300n 0 4p
let outp = v(xdut.ifp_i)
let outn = v(xdut.ifn_i)
wrdata iip3_low.dat v(emf) outp outn

* 6 dB higher
alterparam tone_dbm=-27
reset
tran 2p 300n 0 4p
let outp = v(xdut.ifp_i)
let outn = v(xdut.ifn_i)
wrdata iip3_high.dat v(emf) outp outn
.endc
.end
