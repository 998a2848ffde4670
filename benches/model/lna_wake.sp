* Model block run: LNA and follower settling after their bias steps on

* supplies, bias stepping from zero to its enabled-start value
vdda VDDA 0 {vdd}
vdda_if VDDA_IF 0 {vdd}
vss VSS 0 0
vvbn VBN 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vbn})

* LNA from the balun into the parked switches
vlop LOP_G 0 {vdd}
vlon LON_G 0 0
rport port 0 50
xbalun port RFP RFN balun
xpins VSS RFP RFN pin_loads
xlna VDDA VSS RFP RFN OUTP OUTN VBN VDDA VSS lna
xroute VSS OUTP OUTN core_route
xmixer VDDA VSS OUTP OUTN LOP_G LON_G IFP_I IFN_I mixer

* follower from the switches' resting common mode into the IF load
vifp IFP_S 0 {if_cm_i}
vifn IFN_S 0 {if_cm_i}
xif VDDA_IF VSS IFP_S IFN_S IFP IFN VBN if_buffer
cifp IFP VSS 50f
cifn IFN VSS 50f
xload IFP IFN if_load

.control
set wr_singlescale
* print the scale in full, because ten digits can give two time steps at a breakpoint the same time
set numdgt=16
set wr_vecnames
save i(vdda) i(vdda_if) v(IFP) v(IFN)
tran 1n 5u
let idd_lna = -i(vdda)
let idd_if = -i(vdda_if)
let if_cm = (v(IFP) + v(IFN)) / 2
wrdata lna_wake.dat idd_lna idd_if if_cm
.endc
.end
