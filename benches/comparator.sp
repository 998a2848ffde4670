* Comparator threshold and hold-low checks
.param vdd=1.8

* Supplies, separate rails for the swept and powered-down currents
VDDA VDDA 0 {vdd}
VDDC VDDC 0 {vdd}
VDDL VDDL 0 {vdd}
VSS VSS 0 0
VEN EN 0 {vdd}

* bias-current setting, nominal unless a setting deck overrides it
.param iset1=0 iset0=1
viset1 ISET1 0 {iset1*vdd}
viset0 ISET0 0 {iset0*vdd}
VENLOW ENLOW 0 0
VCM CM 0 0.7

xbias VDDA VSS EN ISET1 ISET0 VBP VBN SEL_B SEL_C bias

* Sweep -300 mV to +300 mV and back, split between the inputs, at 0.7 V common mode
VRAMPP RAMPP CMS PWL(0 -0.15 1u -0.15 11u 0.15 21u -0.15 21.5u 0)
VRAMPN RAMPN CMS PWL(0 0.15 1u 0.15 11u -0.15 21u 0.15 21.5u 0)

* Then a 1 MHz sine from 22 us whose peak grows 2 % a period, from 150 mV to about 490 mV
.param sine_start=22u growth={-ln(1.02) * 1meg}
VSINEP SINEP RAMPP sin(0 75m 1meg {sine_start} {growth})
VSINEN SINEN RAMPN sin(0 -75m 1meg {sine_start} {growth})
RSP SINEP IFP 1k
RSN SINEN IFN 1k

* Move the common mode to the corner's parked IF common mode for the sine. The table comes from the
* parked bench (if_cm_v) and is keyed by supply and temperature. Any other corner gets 0 V, which the
* control block refuses.
BCMS CMS CM V = time < 21.75u ? 0 : (abs(vdd - 1.8) < 1m && abs(temper - 27) < 0.5 ? 0.025
+ : abs(vdd - 1.62) < 1m && abs(temper + 40) < 0.5 ? -0.168
+ : abs(vdd - 1.62) < 1m && abs(temper - 85) < 0.5 ? -0.117
+ : abs(vdd - 1.98) < 1m && abs(temper - 85) < 0.5 ? 0.225 : -0.7)
xcmp VDDC VSS IFP IFN CMP EN VBP VBN comparator
xload CMP VSS VSS VDDA VDDA LOADED sky130_fd_sc_hd__buf_2

* Hold +300 mV on the other comparators, so a live one would be high
VHIGHP HIGHP CM 0.15
VHIGHN HIGHN CM -0.15
RHP HIGHP IFP_HOLD 1k
RHN HIGHN IFN_HOLD 1k

* Kill the bias with EN high
xdead VDDA VSS IFP_HOLD IFN_HOLD CMP_DEAD EN VDDA VSS comparator
xloaddead CMP_DEAD VSS VSS VDDA VDDA LOADED_DEAD sky130_fd_sc_hd__buf_2

* Pull EN low with the bias running
xoff VDDA VSS IFP_HOLD IFN_HOLD CMP_OFF ENLOW VBP VBN comparator
xloadoff CMP_OFF VSS VSS VDDA VDDA LOADED_OFF sky130_fd_sc_hd__buf_2

* Power down fully, bias lines at their off rails
xleak VDDL VSS IFP_HOLD IFN_HOLD CMP_LEAK ENLOW VDDL VSS comparator
xloadleak CMP_LEAK VSS VSS VDDA VDDA LOADED_LEAK sky130_fd_sc_hd__buf_2

.control
echo "comparator: bias start-up, a 20 us differential sweep, then the growing 1 MHz sine"
set wr_singlescale
* print the scale in full, because ten digits can give two time steps at a breakpoint the same time
set numdgt=16
set wr_vecnames
save v(ifp) v(ifn) v(cmp) v(vdda) v(cm) v(cms) v(cmp_dead) v(cmp_off) v(cmp_leak) i(vddc) i(vddl)
tran 2n 82u 0 10n uic

* Write the sine for the post step when the common mode came from the table
let if_cm = -1
meas tran if_cm avg v(cms) from=30u to=82u
if if_cm > 0.1
  let drive = v(ifp) - v(ifn)
  let level = v(cmp) / v(vdda)
  wrdata comparator.dat drive level
  print if_cm
else
  echo "comparator: no parked IF common mode for this supply and temperature, no sine data written"
end

* Find the trip points where CMP crosses VDDA/2
let vdiff = (v(ifp) - v(ifn)) * 1000
let level = v(cmp) / v(vdda)
let trip_rise = -1000
let trip_fall = -1000
meas tran trip_rise find vdiff when level=0.5 rise=1 from=1u
meas tran trip_fall find vdiff when level=0.5 fall=1 from=11u

* Count CMP edges during the sweep
let high = (level gt 0.5) * (time gt 1u) * (time lt 21u)
let points = length(high)
let steps = high[1,points-1] - high[0,points-2]
let rises = mean(steps gt 0.5) * (points - 1)
let falls = mean(steps lt -0.5) * (points - 1)

* Read the hold-low outputs and the supply currents
let dead_level = abs(v(cmp_dead))
let off_level = abs(v(cmp_off))
let leak_level = abs(v(cmp_leak))
let dead_max = -1
let off_max = -1
let leak_max = -1
let active = 1
let leakage = 1
meas tran dead_max max dead_level from=1u to=21u
meas tran off_max max off_level from=1u to=21u
meas tran leak_max max leak_level from=1u to=21u
meas tran active avg i(vddc) from=1u to=21u
meas tran leakage avg i(vddl) from=11u to=21u

* Print figures only when every measure ran and CMP switched once each way
if trip_rise > -1000 and trip_fall > -1000 and dead_max >= 0 and off_max >= 0 and leak_max >= 0 and active < 0 and leakage < 1
  if rises > 0.5 and rises < 1.5 and falls > 0.5 and falls < 1.5
    let v_th_mv = trip_rise
    let v_hyst_mv = trip_rise - trip_fall
    let cmp_low_dead_v = dead_max
    let cmp_low_off_v = off_max
    if leak_max > off_max
      let cmp_low_off_v = leak_max
    end
    let i_comparator_ua = -active * 1e6
    let i_off_na = -leakage * 1e9
    print v_th_mv
    print v_hyst_mv
    print cmp_low_dead_v
    print cmp_low_off_v
    print i_comparator_ua
    print i_off_na
  else
    echo "comparator: CMP did not switch exactly once each way, no figures printed"
  end
else
  echo "comparator: a measure failed, no figures printed"
end
.endc
.end
