* Model block run: LNA third-order term, two tones into the parked switches

.param tone_dbm=-39
.param tone_emf={sqrt(8*50*1e-3*10**(tone_dbm/10))}

* supplies and bias at the enabled-start values
vdda VDDA 0 {vdd}
vdda_mix VDDA_MIX 0 {vdd}
vss VSS 0 0

* setting lines as the enabled bias drives them
vsel_b SEL_B 0 {sel_b}
vsel_c SEL_C 0 {sel_c}
vvbn VBN 0 {vbn}

* switches parked, the LNA's load in either LO phase
vlop LOP_G 0 {vdd}
vlon LON_G 0 0

* two tones, 20 MHz apart, each of tone_dbm available power
vrf1 emf mid dc 0 sin(0 {tone_emf} 905e6)
vrf2 mid 0 dc 0 sin(0 {tone_emf} 925e6)
rport emf port 50
xbalun port RFP RFN balun
xpins VSS RFP RFN pin_loads
xlna VDDA VSS RFP RFN OUTP OUTN VBN SEL_B SEL_C lna
vsensep OUTP OUTP_M 0
vsensen OUTN OUTN_M 0
xroute VSS OUTP_M OUTN_M core_route
xmixer VDDA_MIX VSS OUTP_M OUTN_M LOP_G LON_G IFP_I IFN_I mixer

.control
set wr_singlescale
* print the scale in full, because ten digits can give two time steps at a breakpoint the same time
set numdgt=16
set wr_vecnames
save v(emf) v(port) i(vsensep) i(vsensen)

* lower level
tran 1p 300n 0 2p
let out = (i(vsensep) - i(vsensen)) / 2
wrdata lna_iip3_low.dat v(emf) v(port) out

* 6 dB higher
alterparam tone_dbm=-33
reset
tran 1p 300n 0 2p
let out = (i(vsensep) - i(vsensen)) / 2
wrdata lna_iip3_high.dat v(emf) v(port) out
.endc
.end
