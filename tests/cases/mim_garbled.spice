* a MIM with one net
.subckt cell TOP BOT VSS
X1 TOP sky130_fd_pr__cap_mim_m3_1 l=20 w=10
C0 TOP BOT 2e-14
.ends
