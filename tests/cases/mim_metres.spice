* a MIM sized in metres, which would leave the overlap at almost nothing
.subckt cell TOP BOT VSS
X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=20e-6 w=10e-6
C0 TOP BOT 2e-14
.ends
