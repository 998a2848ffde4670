* one MIM of 10 x 20 um, its plate capacitor, a second capacitor on the top plate and a transistor
.subckt cell TOP BOT G VSS
X0 TOP G VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=20 w=10
C0 TOP BOT 2e-14
C1 TOP VSS 3.5e-15
.ends
