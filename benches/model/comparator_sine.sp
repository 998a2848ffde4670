* Model block run: comparator on a 1 MHz sine whose peak grows 2 % a period

* supplies and bias at the enabled-start values
vdda VDDA 0 {vdd}
vss VSS 0 0
ven EN 0 {vdd}
vvbn VBN 0 {vbn}
vvbp VBP 0 {vbp}

* sine about the parked IF common mode, split between the inputs, through the follower's output resistance
vcm CM 0 {if_cm}
bdrivep DRIVEP CM v = 0.5 * {peak_start} * exp(time * {growth}) * sin(2 * pi * 1e6 * time)
bdriven DRIVEN CM v = -0.5 * {peak_start} * exp(time * {growth}) * sin(2 * pi * 1e6 * time)
rsp DRIVEP IFP 1k
rsn DRIVEN IFN 1k

* comparator, its nets placed by name from the cell's .subckt line by the model bench
$COMPARATOR
xload CMP VSS VSS VDDA VDDA LOADED sky130_fd_sc_hd__buf_2

.control
set wr_singlescale
* print the scale in full, because ten digits can give two time steps at a breakpoint the same time
set numdgt=16
set wr_vecnames
save v(IFP) v(IFN) v(CMP) v(VDDA)
tran 1n 105u 0 1n
let vdiff = v(IFP) - v(IFN)
let level = v(CMP) / v(VDDA)
wrdata comparator_sine.dat vdiff level
.endc
.end
