* three fingers, one of them flipped, a shorted dummy, a longer device, a resistor and a capacitor
.subckt cell D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X1 S G D B sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4 w=5 l=0.15
X2 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X3 B B B B sky130_fd_pr__nfet_01v8 ad=9 pd=9 as=9 ps=9 w=5 l=0.15
X4 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X5 D S B sky130_fd_pr__res_high_po_1p41 l=10.5
C0 D B 1.5e-15
.ends
