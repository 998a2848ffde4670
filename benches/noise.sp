* LNA noise figure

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
vpark PARK 0 {vdd}
vstate PARK_STATE 0 0

* port resistor held at 290 K at every corner
vrf emf 0 dc 0 ac 1
rport emf port 50 temp=16.85
xbalun port RFP RFN balun

* LO inputs held low through 50 ohm
vlo lo 0 0
rlop lo LOP 50
rlon lo LON 50

xdut VDDA 0 RFP RFN LOP LON EN PARK PARK_STATE IFP IFN CMP lnc
xload IFP IFN if_load
ccmp CMP 0 5f

.control
noise v(xdut.ifp_i, xdut.ifn_i) vrf lin 3 914e6 916e6
setplot noise1
let source_sq = 4*1.380649e-23*290*50
let nf_curve = 10*log10(inoise_spectrum^2/source_sq)
let nf_lna_db = nf_curve[1]
print nf_lna_db
.endc
.end
