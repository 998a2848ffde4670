* one second MIM of 10 x 10 um, between metal 4 and metal 5
.subckt cell TOP BOT VSS
X1 TOP BOT sky130_fd_pr__cap_mim_m3_2 l=10 w=10
C0 TOP BOT 1e-14
.ends
