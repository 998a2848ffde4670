v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p7 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p8 lab=INP}
C {ipin.sym} -400 -340 0 0 {name=p9 lab=INN}
C {ipin.sym} -400 -320 0 0 {name=p10 lab=LOP_G}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=LON_G}
C {opin.sym} -400 -280 0 0 {name=p12 lab=IFP_I}
C {opin.sym} -400 -260 0 0 {name=p13 lab=IFN_I}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=IFP_I}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=LOP_G}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=INP}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {stays saturated at the lowest IF common mode} 140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M2 L=0.15 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=IFN_I}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=LON_G}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=INP}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=VSS}
T {stays saturated at the lowest IF common mode} 420 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=M3 L=0.15 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 -30 0 1 {name=l9 lab=IFN_I}
C {lab_pin.sym} 740 0 0 0 {name=l10 lab=LOP_G}
C {lab_pin.sym} 780 30 0 1 {name=l11 lab=INN}
C {lab_pin.sym} 780 0 0 1 {name=l12 lab=VSS}
T {stays saturated at the lowest IF common mode} 700 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M4 L=0.15 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -30 0 1 {name=l13 lab=IFP_I}
C {lab_pin.sym} 1020 0 0 0 {name=l14 lab=LON_G}
C {lab_pin.sym} 1060 30 0 1 {name=l15 lab=INN}
C {lab_pin.sym} 1060 0 0 1 {name=l16 lab=VSS}
T {stays saturated at the lowest IF common mode} 980 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 0 0 0 {name=R1 W=5.73 L=7.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -30 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 1320 30 0 1 {name=l18 lab=IFP_I}
C {lab_pin.sym} 1300 0 0 0 {name=l19 lab=VSS}
T {450 ohm load, drop under 0.56 V} 1260 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R2 W=5.73 L=7.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l20 lab=VDDA}
C {lab_pin.sym} 1600 30 0 1 {name=l21 lab=IFN_I}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=VSS}
T {450 ohm load, drop under 0.56 V} 1540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 260 0 0 {name=C1 W=39 L=39 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 200 230 0 1 {name=l23 lab=IFP_I}
C {lab_pin.sym} 200 290 0 1 {name=l24 lab=VSS}
T {3 pF, LO ripple filter} 140 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 260 0 0 {name=C2 W=39 L=39 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 480 230 0 1 {name=l25 lab=IFN_I}
C {lab_pin.sym} 480 290 0 1 {name=l26 lab=VSS}
T {3 pF, LO ripple filter} 420 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 260 0 0 {name=C3 W=39 L=39 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 760 230 0 1 {name=l27 lab=IFP_I}
C {lab_pin.sym} 760 290 0 1 {name=l28 lab=IFN_I}
T {3 pF differential, pole near 40 MHz} 700 330 0 0 0.2 0.2 {}
