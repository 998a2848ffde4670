* Model block run: comparator threshold at the IF common mode

* supplies and bias at the enabled-start values
vdda VDDA 0 {vdd}
vss VSS 0 0
ven EN 0 {vdd}
vvbn VBN 0 {vbn}
vvbp VBP 0 {vbp}

* ramp from -300 mV to +300 mV differential over 10 us and back, through the follower's output resistance
vcm CM 0 {if_cm}
vrampp RAMPP CM pwl(0 -0.15 1u -0.15 11u 0.15 21u -0.15)
vrampn RAMPN CM pwl(0 0.15 1u 0.15 11u -0.15 21u 0.15)
rsp RAMPP IFP 1k
rsn RAMPN IFN 1k

* comparator, its nets placed by name from the cell's .subckt line by the model bench
$COMPARATOR
xload CMP VSS VSS VDDA VDDA LOADED sky130_fd_sc_hd__buf_2

.control
set wr_singlescale
* print the scale in full, because ten digits can give two time steps at a breakpoint the same time
set numdgt=16
set wr_vecnames
save v(IFP) v(IFN) v(CMP) v(VDDA) i(vdda)
tran 2n 21u
let vdiff = v(IFP) - v(IFN)
let level = v(CMP) / v(VDDA)
let idd_cmp = -i(vdda)
wrdata comparator.dat vdiff level idd_cmp
.endc
.end
