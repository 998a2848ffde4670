* a MIM whose nets hold no extracted capacitor
.subckt cell TOP BOT VSS
X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=20 w=10
C0 TOP VSS 2e-14
.ends
