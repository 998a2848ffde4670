* Parked IF at the self-test tone, AC from the tester's fixture

* leaf cells, which a configuration replaces with the views that it lists
.include $ROOT/build/netlists/bias.spice
.include $ROOT/build/netlists/lna.spice
.include $ROOT/build/netlists/mixer.spice
.include $ROOT/build/netlists/lo_buffer.spice
.include $ROOT/build/netlists/if_buffer.spice
.include $ROOT/build/netlists/comparator.spice
.include $ROOT/spice/lnc.spice
.include $ROOT/benches/models/if_load.spice

.param vdd=1.8 vccd=1.8

* supplies and controls, parked in state A
vdda VDDA 0 {vdd}
ven EN 0 {vdd}
vpark PARK 0 {vccd}
vstate PARK_STATE 0 0

* bias-current setting, nominal
.param iset1=0 iset0=1
viset1 ISET1 0 {iset1*vdd}
viset0 ISET0 0 {iset0*vdd}

* LO inputs held low through 50 ohm, as in the self-test
rlop LOP 0 50
rlon LON 0 50

* Drive the pins as benches/models/tester.spice does, with AC sources in place of its sines:
* 40 mV differential EMF, 50 ohm and 10 nF a side, the RFP side in phase with SYNC's rising edge.
vtonep tone_p 0 dc 0 ac 20m
vtonen tone_n 0 dc 0 ac 20m 180
rsourcep tone_p board_p 50
rsourcen tone_n board_n 50
cboardp board_p RFP 10n
cboardn board_n RFN 10n

xlnc VDDA 0 RFP RFN LOP LON EN PARK PARK_STATE IFP IFN CMP ISET1 ISET0 lnc
xload IFP IFN if_load

.control
op
let if_cm_v = (v(ifp) + v(ifn)) / 2
print if_cm_v

* Take the phase against the EMF, because the tone's peak is where SYNC rises.
ac lin 1 1meg 1meg
let ratio = (v(ifp) - v(ifn)) / (v(tone_p) - v(tone_n))
let if_peak_mv = 1e3 * mag(v(ifp) - v(ifn))
let lead_ns = 1e9 * cph(ratio) / (2 * pi * 1e6)
print if_peak_mv lead_ns
.endc
.end
