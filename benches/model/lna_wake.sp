* Model block run: LNA gain and follower settling after their bias steps on

* supplies, bias stepping from zero to its enabled-start value
vdda VDDA 0 {vdd}
vdda_if VDDA_IF 0 {vdd}
vss VSS 0 0

* setting lines as the enabled bias drives them
vsel_b SEL_B 0 {sel_b}
vsel_c SEL_C 0 {sel_c}
vvbn VBN 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vbn})

* -40 dBm at 919 MHz from the port through the balun, into the parked switches
vlop LOP_G 0 {vdd}
vlon LON_G 0 0
vrf emf 0 dc 0 sin(0 {sqrt(8*50*1e-7)} 919e6)
rport emf port 50
xbalun port RFP RFN balun
xpins VSS RFP RFN pin_loads
xlna VDDA VSS RFP RFN OUTP OUTN VBN SEL_B SEL_C lna
vsensep OUTP OUTP_M 0
vsensen OUTN OUTN_M 0
xroute VSS OUTP_M OUTN_M core_route
xmixer VDDA VSS OUTP_M OUTN_M LOP_G LON_G IFP_I IFN_I mixer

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
save i(vdda) i(vdda_if) v(IFP) v(IFN) i(vsensep) i(vsensen)
tran 50p 2.6u 0 50p
let idd_lna = -i(vdda)
let idd_if = -i(vdda_if)
let if_cm = (v(IFP) + v(IFN)) / 2
let out = (i(vsensep) - i(vsensen)) / 2
wrdata lna_wake.dat idd_lna idd_if if_cm out
.endc
.end
