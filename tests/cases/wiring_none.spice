* a netlist without capacitors
.subckt cell A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
.ends
