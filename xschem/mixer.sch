v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stays saturated at the lowest IF common mode} -390 -50 0 0 0.2 0.2 {}
T {stays saturated at the lowest IF common mode} -130 40 0 1 0.2 0.2 {}
T {stays saturated at the lowest IF common mode} 130 40 0 0 0.2 0.2 {}
T {stays saturated at the lowest IF common mode} 390 -50 0 1 0.2 0.2 {}
T {450 ohm load, drop under 0.56 V} -245 -170 0 0 0.2 0.2 {}
T {450 ohm load, drop under 0.56 V} 245 -170 0 1 0.2 0.2 {}
T {3 pF, LO ripple filter} 575 30 0 0 0.2 0.2 {}
T {3 pF differential, pole near 40 MHz} 715 -270 0 0 0.2 0.2 {}
T {3 pF, LO ripple filter} 855 30 0 0 0.2 0.2 {}
N -400 0 -260 0 {lab=VSS}
N -260 0 -120 0 {lab=VSS}
N 120 0 260 0 {lab=VSS}
N 260 0 400 0 {lab=VSS}
N -400 30 -400 60 {lab=INP}
N -400 60 -260 60 {lab=INP}
N -260 60 -120 60 {lab=INP}
N -120 60 -120 30 {lab=INP}
N 120 30 120 60 {lab=INN}
N 120 60 260 60 {lab=INN}
N 260 60 400 60 {lab=INN}
N 400 60 400 30 {lab=INN}
N -260 60 -260 100 {lab=INP}
N -260 100 -640 100 {lab=INP}
N 260 60 260 180 {lab=INN}
N 260 180 -640 180 {lab=INN}
N -80 0 0 0 {lab=LON_G}
N 0 0 80 0 {lab=LON_G}
N 0 0 0 140 {lab=LON_G}
N 0 140 -640 140 {lab=LON_G}
N -640 0 -540 0 {lab=LOP_G}
N -540 0 -440 0 {lab=LOP_G}
N 440 0 480 0 {lab=LOP_G}
N 480 0 480 220 {lab=LOP_G}
N 480 220 -540 220 {lab=LOP_G}
N -540 220 -540 0 {lab=LOP_G}
N -400 -30 -400 -140 {lab=IFP_I}
N 400 -30 400 -140 {lab=IFN_I}
N -120 -30 -120 -60 {lab=IFN_I}
N -120 -60 260 -140 {lab=IFN_I}
N 120 -30 120 -60 {lab=IFP_I}
N 120 -60 -260 -140 {lab=IFP_I}
N -400 -140 -260 -140 {lab=IFP_I}
N 260 -140 400 -140 {lab=IFN_I}
N -260 -170 -260 -140 {lab=IFP_I}
N 260 -170 260 -140 {lab=IFN_I}
N -260 -230 -260 -260 {lab=VDDA}
N -260 -260 260 -260 {lab=VDDA}
N 260 -260 260 -230 {lab=VDDA}
N 260 -260 340 -260 {lab=VDDA}
N -400 -140 -400 -300 {lab=IFP_I}
N -400 -300 520 -300 {lab=IFP_I}
N 520 -300 520 -240 {lab=IFP_I}
N 520 -240 700 -240 {lab=IFP_I}
N 700 -240 840 -240 {lab=IFP_I}
N 840 -240 980 -240 {lab=IFP_I}
N 400 -140 560 -140 {lab=IFN_I}
N 560 -140 700 -140 {lab=IFN_I}
N 700 -140 980 -140 {lab=IFN_I}
N 560 -140 560 -60 {lab=IFN_I}
N 700 -240 700 -200 {lab=IFP_I}
N 840 -240 840 -60 {lab=IFP_I}
N 560 0 560 280 {lab=VSS}
N 840 0 840 280 {lab=VSS}
N -640 280 560 280 {lab=VSS}
N 560 280 840 280 {lab=VSS}
C {iopin.sym} 340 -260 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -640 280 0 1 {name=p7 lab=VSS}
C {ipin.sym} -640 100 0 0 {name=p8 lab=INP}
C {ipin.sym} -640 180 0 0 {name=p9 lab=INN}
C {ipin.sym} -640 0 0 0 {name=p10 lab=LOP_G}
C {ipin.sym} -640 140 0 0 {name=p11 lab=LON_G}
C {opin.sym} 980 -240 0 0 {name=p12 lab=IFP_I}
C {opin.sym} 980 -140 0 0 {name=p13 lab=IFN_I}
C {sky130_fd_pr/nfet_01v8.sym} -420 0 0 0 {name=M1 L=0.15 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 1 {name=M2 L=0.15 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M4 L=0.15 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 1 {name=M3 L=0.15 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_wire.sym} -260 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 260 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -260 -200 0 0 {name=R1 W=5.73 L=7.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 260 -200 0 1 {name=R2 W=5.73 L=7.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -280 -200 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -30 0 0 {name=C2 W=39 L=39 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -170 0 0 {name=C3 W=39 L=39 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -30 0 0 {name=C1 W=39 L=39 model=cap_mim_m3_1 spiceprefix=X MF=1}
