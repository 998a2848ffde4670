v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p7 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p8 lab=IFP_I}
C {ipin.sym} -400 -340 0 0 {name=p9 lab=IFN_I}
C {opin.sym} -400 -320 0 0 {name=p10 lab=IFP}
C {opin.sym} -400 -300 0 0 {name=p11 lab=IFN}
C {ipin.sym} -400 -280 0 0 {name=p12 lab=VBN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=IFP_I}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=IFP}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=IFP}
T {follower in its own p-well, body on source} 140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=M2 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=IFN_I}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=IFN}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=IFN}
T {follower in its own p-well, body on source} 420 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=M3 L=0.5 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 -30 0 1 {name=l9 lab=IFP}
C {lab_pin.sym} 740 0 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 780 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 780 0 0 1 {name=l12 lab=VSS}
T {4 bias units, 200 uA} 700 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M4 L=0.5 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -30 0 1 {name=l13 lab=IFN}
C {lab_pin.sym} 1020 0 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 1060 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l16 lab=VSS}
T {4 bias units, 200 uA} 980 70 0 0 0.2 0.2 {}
