* Model block run: parked mixer's IF load and the follower's gain

* supplies and bias at the enabled-start values
vdda VDDA 0 {vdd}
vss VSS 0 0
vvbn VBN 0 {vbn}

* switches parked, the LNA's drains as current sources
vlop LOP_G 0 {vdd}
vlon LON_G 0 0
iinp INP 0 dc {i_half} ac 1
iinn INN 0 dc {i_half} ac 1 180
xroute VSS INP INN core_route
xmixer VDDA VSS INP INN LOP_G LON_G IFP_I IFN_I mixer
cifpi IFP_I VSS 20f
cifni IFN_I VSS 20f

* follower, IF load and comparator inputs
xif VDDA VSS IFP_I IFN_I IFP IFN VBN if_buffer
cifp IFP VSS 50f
cifn IFN VSS 50f
xload IFP IFN if_load

.control
set wr_singlescale
* print the scale in full, because ten digits can give two time steps at a breakpoint the same time
set numdgt=16
set wr_vecnames
op
let if_cm_i = (v(IFP_I) + v(IFN_I)) / 2
let if_cm = (v(IFP) + v(IFN)) / 2
print if_cm_i if_cm
ac lin 3 1e3 1.001e3
let z_load = v(IFP_I) - v(IFN_I)
wrdata load_dc.dat mag(z_load)
ac lin 3 4e6 4.001e6
let z_load = v(IFP_I) - v(IFN_I)
let a_if = (v(IFP) - v(IFN)) / (v(IFP_I) - v(IFN_I))
wrdata load_if.dat mag(z_load) mag(a_if)
.endc
.end
