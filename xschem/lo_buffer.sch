v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO buffer with park and power-down gating} -300 -320 0 0 0.4 0.4 {}
T {PMOS are hvt because pfet_01v8 at L=0.15 leaks about 50 nA/um at ff, 85 C} -300 -280 0 0 0.25 0.25 {}
T {minimum, PARK is static} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=PARK_B}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PARK}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {minimum, PARK is static} 340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=PARK_B}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PARK}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {minimum, PARK_STATE is static} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=STATE_B}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=PARK_STATE}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDDA}
T {minimum, PARK_STATE is static} 940 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=STATE_B}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=PARK_STATE}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {1 um, static decode} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=PASS_B}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDDA}
T {1 um, static decode} 1540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=PASS_B}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=PARK_B}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDDA}
T {1 um, static decode} 1840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=PASS_B}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=PASS_MID}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VSS}
T {1 um, static decode} 2140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=PASS_MID}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=PARK_B}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VSS}
T {1 um, static decode} 40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=HIGH_P_B}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=VDDA}
T {1 um, static decode} 340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 200 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 230 0 1 {name=l37 lab=HIGH_P_B}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=PARK}
C {lab_pin.sym} 320 170 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 320 200 0 1 {name=l40 lab=VDDA}
T {1 um, static decode} 640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 200 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 230 0 1 {name=l41 lab=HIGH_P_B}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=STATE_B}
C {lab_pin.sym} 620 170 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 620 200 0 1 {name=l44 lab=VDDA}
T {1 um, static decode} 940 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 170 0 1 {name=l45 lab=HIGH_P_B}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 920 230 0 1 {name=l47 lab=HIGH_P_M1}
C {lab_pin.sym} 920 200 0 1 {name=l48 lab=VSS}
T {1 um, static decode} 1240 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 1 {name=l49 lab=HIGH_P_M1}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=PARK}
C {lab_pin.sym} 1220 230 0 1 {name=l51 lab=HIGH_P_M2}
C {lab_pin.sym} 1220 200 0 1 {name=l52 lab=VSS}
T {1 um, static decode} 1540 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 170 0 1 {name=l53 lab=HIGH_P_M2}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=STATE_B}
C {lab_pin.sym} 1520 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l56 lab=VSS}
T {1 um, static decode} 1840 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 200 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 230 0 1 {name=l57 lab=HIGH_N_B}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 1820 170 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 1820 200 0 1 {name=l60 lab=VDDA}
T {1 um, static decode} 2140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 200 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 230 0 1 {name=l61 lab=HIGH_N_B}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=PARK}
C {lab_pin.sym} 2120 170 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 2120 200 0 1 {name=l64 lab=VDDA}
T {1 um, static decode} 40 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 430 0 1 {name=l65 lab=HIGH_N_B}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=PARK_STATE}
C {lab_pin.sym} 20 370 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=VDDA}
T {1 um, static decode} 340 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 370 0 1 {name=l69 lab=HIGH_N_B}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 320 430 0 1 {name=l71 lab=HIGH_N_M1}
C {lab_pin.sym} 320 400 0 1 {name=l72 lab=VSS}
T {1 um, static decode} 640 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 1 {name=l73 lab=HIGH_N_M1}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=PARK}
C {lab_pin.sym} 620 430 0 1 {name=l75 lab=HIGH_N_M2}
C {lab_pin.sym} 620 400 0 1 {name=l76 lab=VSS}
T {1 um, static decode} 940 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 370 0 1 {name=l77 lab=HIGH_N_M2}
C {lab_pin.sym} 880 400 0 0 {name=l78 lab=PARK_STATE}
C {lab_pin.sym} 920 430 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l80 lab=VSS}
T {input, about 8 fF on the 50 ohm LO} 1240 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 400 0 0 {name=M21 L=0.15 W=5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 430 0 1 {name=l81 lab=LOP_B}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=LOP}
C {lab_pin.sym} 1220 370 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 1220 400 0 1 {name=l84 lab=VDDA}
T {input, about 8 fF on the 50 ohm LO} 1540 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M22 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 370 0 1 {name=l85 lab=LOP_B}
C {lab_pin.sym} 1480 400 0 0 {name=l86 lab=LOP}
C {lab_pin.sym} 1520 430 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 400 0 1 {name=l88 lab=VSS}
T {gating pull-up, stack of two} 1840 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 400 0 0 {name=M23 L=0.15 W=9 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 430 0 1 {name=l89 lab=UP_P}
C {lab_pin.sym} 1780 400 0 0 {name=l90 lab=PASS_B}
C {lab_pin.sym} 1820 370 0 1 {name=l91 lab=VDDA}
C {lab_pin.sym} 1820 400 0 1 {name=l92 lab=VDDA}
T {gating pull-up, stack of two} 2140 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 400 0 0 {name=M24 L=0.15 W=9 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 430 0 1 {name=l93 lab=GATE_P}
C {lab_pin.sym} 2080 400 0 0 {name=l94 lab=LOP_B}
C {lab_pin.sym} 2120 370 0 1 {name=l95 lab=UP_P}
C {lab_pin.sym} 2120 400 0 1 {name=l96 lab=VDDA}
T {park high, static} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=M25 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 630 0 1 {name=l97 lab=GATE_P}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=HIGH_P_B}
C {lab_pin.sym} 20 570 0 1 {name=l99 lab=VDDA}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=VDDA}
T {gating pull-down, stack of two} 340 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M26 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 570 0 1 {name=l101 lab=GATE_P}
C {lab_pin.sym} 280 600 0 0 {name=l102 lab=LOP_B}
C {lab_pin.sym} 320 630 0 1 {name=l103 lab=DOWN_P}
C {lab_pin.sym} 320 600 0 1 {name=l104 lab=VSS}
T {park or power-down low, static} 640 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 570 0 1 {name=l105 lab=GATE_P}
C {lab_pin.sym} 580 600 0 0 {name=l106 lab=PASS_B}
C {lab_pin.sym} 620 630 0 1 {name=l107 lab=DOWN_P}
C {lab_pin.sym} 620 600 0 1 {name=l108 lab=VSS}
T {gating pull-down, stack of two} 940 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M28 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 570 0 1 {name=l109 lab=DOWN_P}
C {lab_pin.sym} 880 600 0 0 {name=l110 lab=HIGH_P_B}
C {lab_pin.sym} 920 630 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l112 lab=VSS}
T {taper about x3} 1240 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 600 0 0 {name=M29 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 630 0 1 {name=l113 lab=DRIVE_P_B}
C {lab_pin.sym} 1180 600 0 0 {name=l114 lab=GATE_P}
C {lab_pin.sym} 1220 570 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 1220 600 0 1 {name=l116 lab=VDDA}
T {taper about x3} 1540 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M30 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 570 0 1 {name=l117 lab=DRIVE_P_B}
C {lab_pin.sym} 1480 600 0 0 {name=l118 lab=GATE_P}
C {lab_pin.sym} 1520 630 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l120 lab=VSS}
T {100 fF switch gates, rise leads so the gates cross high} 1840 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 600 0 0 {name=M31 L=0.15 W=25 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 630 0 1 {name=l121 lab=LOP_G}
C {lab_pin.sym} 1780 600 0 0 {name=l122 lab=DRIVE_P_B}
C {lab_pin.sym} 1820 570 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 1820 600 0 1 {name=l124 lab=VDDA}
T {100 fF switch gates, fall lags} 2140 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=M32 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 570 0 1 {name=l125 lab=LOP_G}
C {lab_pin.sym} 2080 600 0 0 {name=l126 lab=DRIVE_P_B}
C {lab_pin.sym} 2120 630 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2120 600 0 1 {name=l128 lab=VSS}
T {input, about 8 fF on the 50 ohm LO} 40 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 800 0 0 {name=M33 L=0.15 W=5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 830 0 1 {name=l129 lab=LON_B}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=LON}
C {lab_pin.sym} 20 770 0 1 {name=l131 lab=VDDA}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=VDDA}
T {input, about 8 fF on the 50 ohm LO} 340 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M34 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 770 0 1 {name=l133 lab=LON_B}
C {lab_pin.sym} 280 800 0 0 {name=l134 lab=LON}
C {lab_pin.sym} 320 830 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 320 800 0 1 {name=l136 lab=VSS}
T {gating pull-up, stack of two} 640 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 800 0 0 {name=M35 L=0.15 W=9 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 830 0 1 {name=l137 lab=UP_N}
C {lab_pin.sym} 580 800 0 0 {name=l138 lab=PASS_B}
C {lab_pin.sym} 620 770 0 1 {name=l139 lab=VDDA}
C {lab_pin.sym} 620 800 0 1 {name=l140 lab=VDDA}
T {gating pull-up, stack of two} 940 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 800 0 0 {name=M36 L=0.15 W=9 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 830 0 1 {name=l141 lab=GATE_N}
C {lab_pin.sym} 880 800 0 0 {name=l142 lab=LON_B}
C {lab_pin.sym} 920 770 0 1 {name=l143 lab=UP_N}
C {lab_pin.sym} 920 800 0 1 {name=l144 lab=VDDA}
T {park high, static} 1240 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 800 0 0 {name=M37 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 830 0 1 {name=l145 lab=GATE_N}
C {lab_pin.sym} 1180 800 0 0 {name=l146 lab=HIGH_N_B}
C {lab_pin.sym} 1220 770 0 1 {name=l147 lab=VDDA}
C {lab_pin.sym} 1220 800 0 1 {name=l148 lab=VDDA}
T {gating pull-down, stack of two} 1540 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M38 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 770 0 1 {name=l149 lab=GATE_N}
C {lab_pin.sym} 1480 800 0 0 {name=l150 lab=LON_B}
C {lab_pin.sym} 1520 830 0 1 {name=l151 lab=DOWN_N}
C {lab_pin.sym} 1520 800 0 1 {name=l152 lab=VSS}
T {park or power-down low, static} 1840 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 770 0 1 {name=l153 lab=GATE_N}
C {lab_pin.sym} 1780 800 0 0 {name=l154 lab=PASS_B}
C {lab_pin.sym} 1820 830 0 1 {name=l155 lab=DOWN_N}
C {lab_pin.sym} 1820 800 0 1 {name=l156 lab=VSS}
T {gating pull-down, stack of two} 2140 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=M40 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 770 0 1 {name=l157 lab=DOWN_N}
C {lab_pin.sym} 2080 800 0 0 {name=l158 lab=HIGH_N_B}
C {lab_pin.sym} 2120 830 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2120 800 0 1 {name=l160 lab=VSS}
T {taper about x3} 40 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1000 0 0 {name=M41 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1030 0 1 {name=l161 lab=DRIVE_N_B}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=GATE_N}
C {lab_pin.sym} 20 970 0 1 {name=l163 lab=VDDA}
C {lab_pin.sym} 20 1000 0 1 {name=l164 lab=VDDA}
T {taper about x3} 340 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=M42 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 970 0 1 {name=l165 lab=DRIVE_N_B}
C {lab_pin.sym} 280 1000 0 0 {name=l166 lab=GATE_N}
C {lab_pin.sym} 320 1030 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 320 1000 0 1 {name=l168 lab=VSS}
T {100 fF switch gates, rise leads so the gates cross high} 640 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 1000 0 0 {name=M43 L=0.15 W=25 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1030 0 1 {name=l169 lab=LON_G}
C {lab_pin.sym} 580 1000 0 0 {name=l170 lab=DRIVE_N_B}
C {lab_pin.sym} 620 970 0 1 {name=l171 lab=VDDA}
C {lab_pin.sym} 620 1000 0 1 {name=l172 lab=VDDA}
T {100 fF switch gates, fall lags} 940 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=M44 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 970 0 1 {name=l173 lab=LON_G}
C {lab_pin.sym} 880 1000 0 0 {name=l174 lab=DRIVE_N_B}
C {lab_pin.sym} 920 1030 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 920 1000 0 1 {name=l176 lab=VSS}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=LOP}
C {ipin.sym} -300 -120 0 0 {name=p4 lab=LON}
C {ipin.sym} -300 -100 0 0 {name=p5 lab=EN}
C {ipin.sym} -300 -80 0 0 {name=p6 lab=PARK}
C {ipin.sym} -300 -60 0 0 {name=p7 lab=PARK_STATE}
C {opin.sym} -300 -40 0 0 {name=p8 lab=LOP_G}
C {opin.sym} -300 -20 0 0 {name=p9 lab=LON_G}
