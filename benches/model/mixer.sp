* Model block run: mixer conversion from the LNA's current, LO running

* supplies and bias at the enabled-start values
vdda VDDA 0 {vdd}
vdda_if VDDA_IF 0 {vdd}
vss VSS 0 0
vvbn VBN 0 {vbn}
ven EN 0 {vdd}
vpark PARK 0 0
vstate PARK_STATE 0 0

* bench LO through the LO buffer
xlo LOP LON lo_source
xlobuf VDDA VSS LOP LON EN PARK PARK_STATE LOP_G LON_G lo_buffer
clop LOP_G VSS 30f
clon LON_G VSS 30f

* The current sources stand for the LNA's drains, with its resting current and a 919 MHz tone in antiphase.
iinp INP 0 dc {i_half} sin({i_half} {i_rf} 919e6)
iinn INN 0 dc {i_half} sin({i_half} {-i_rf} 919e6)
xroute VSS INP INN core_route
xmixer VDDA VSS INP INN LOP_G LON_G IFP_I IFN_I mixer
cifpi IFP_I VSS 20f
cifni IFN_I VSS 20f

* follower and IF load
xif VDDA_IF VSS IFP_I IFN_I IFP IFN VBN if_buffer
cifp IFP VSS 50f
cifn IFN VSS 50f
xload IFP IFN if_load

.control
set wr_singlescale
* print the scale in full, because ten digits can give two time steps at a breakpoint the same time
set numdgt=16
set wr_vecnames
save v(IFP_I) v(IFN_I) v(IFP) v(IFN) i(vdda) i(vdda_if)
tran 5p 0.6u 0.09u 20p
let if_i = v(IFP_I) - v(IFN_I)
let if_o = v(IFP) - v(IFN)
let idd_mixer = -i(vdda)
let idd_if = -i(vdda_if)
wrdata mixer.dat if_i if_o idd_mixer idd_if
.endc
.end
