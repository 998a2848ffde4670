* two MIMs on different nets, the second with mf=2, and a capacitor that no MIM touches
.subckt cell A B VSS
X1 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 B VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=20 mf=2
C0 A B 1.2e-14
C1 VSS B 4e-14
C2 A VSS 5e-15
.ends
