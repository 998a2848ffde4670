* Model block run: LNA small-signal gain from the port and from the tester's pins

* supplies and bias at the enabled-start values
vdda VDDA 0 {vdd}
vss VSS 0 0

* setting lines as the enabled bias drives them
vsel_b SEL_B 0 {sel_b}
vsel_c SEL_C 0 {sel_c}
vvbn VBN 0 {vbn}
vdda_mix VDDA_MIX 0 {vdd}

* switches parked, the LNA's load in either LO phase
vlop LOP_G 0 {vdd}
vlon LON_G 0 0

* RF drive, 1 V at the port node's source through 50 ohm and the balun
vrf emf 0 dc 0 ac 1
rport emf port 50
xbalun port RFP RFN balun
xpins VSS RFP RFN pin_loads
xlna VDDA VSS RFP RFN OUTP OUTN VBN SEL_B SEL_C lna
vsensep OUTP OUTP_M 0
vsensen OUTN OUTN_M 0
xroute VSS OUTP_M OUTN_M core_route
xmixer VDDA_MIX VSS OUTP_M OUTN_M LOP_G LON_G IFP_I IFN_I mixer

* tester drive, 1 V differential EMF through 50 ohm and the board capacitors on each side
vtonep tone_p 0 dc 0 ac 0.5
vtonen tone_n 0 dc 0 ac 0.5 180
rtonep tone_p board_p 50
rtonen tone_n board_n 50
cboardp board_p PINP 10n
cboardn board_n PINN 10n
vdda_t VDDA_T 0 {vdd}
xpins_t VSS PINP PINN pin_loads
xlna_t VDDA_T VSS PINP PINN TOUTP TOUTN VBN SEL_B SEL_C lna
vsensep_t TOUTP TOUTP_M 0
vsensen_t TOUTN TOUTN_M 0
xroute_t VSS TOUTP_M TOUTN_M core_route
xmixer_t VDDA_T VSS TOUTP_M TOUTN_M LOP_G LON_G TIFP_I TIFN_I mixer

.control
set wr_singlescale
* print the scale in full, because ten digits can give two time steps at a breakpoint the same time
set numdgt=16
set wr_vecnames
op
let i_half = (i(vsensep) + i(vsensen)) / 2
let idd_lna = -i(vdda)
print i_half idd_lna
print v(OUTP) v(IFP_I)

* front end across the band and at the tone
ac lin 21 800e6 1000e6
let a_balun = (v(RFP) - v(RFN)) / v(port)
let g_lna = (i(vsensep) - i(vsensen)) / 2 / (v(RFP) - v(RFN))
wrdata lna_band.dat mag(a_balun) mag(g_lna) mag(v(port))
ac lin 3 919e6 920e6
let a_balun = (v(RFP) - v(RFN)) / v(port)
let g_lna = (i(vsensep) - i(vsensen)) / 2 / (v(RFP) - v(RFN))
wrdata lna_rf.dat mag(a_balun) mag(g_lna) mag(v(port))
ac lin 3 1e6 1.001e6
let g_park = (i(vsensep_t) - i(vsensen_t)) / 2
wrdata lna_tone.dat real(g_park) imag(g_park)
.endc
.end
