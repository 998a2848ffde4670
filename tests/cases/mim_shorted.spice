* a MIM with both plates on VSS, which has no plate capacitor
.subckt cell A VSS
X1 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 A VSS 1e-15
.ends
