* a plate capacitor of 10 fF under a 16.806 fF overlap
.subckt cell TOP BOT VSS
X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=20 w=10
C0 TOP BOT 1e-14
.ends
