* one MIM of 10 x 20 um with its plate capacitor written bottom net first, in femtofarads
.subckt cell TOP BOT VSS
X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=20 w=10
C0 BOT TOP 20f
.ends
