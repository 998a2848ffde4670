* three wiring capacitors, one in femtofarads, beside a MIM that is not counted
.subckt cell A B VSS
X1 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 A B 1e-15
C1 A VSS 2.5f
C2 B VSS 0.5e-15
.ends
