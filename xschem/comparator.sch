v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Self-test comparator} -300 -320 0 0 0 0.5 0.5 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=IFP}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=IFN}
C {opin.sym} -300 -120 0 0 {name=p5 lab=CMP}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=EN}
C {ipin.sym} -300 -80 0 0 {name=p7 lab=VBP}
C {ipin.sym} -300 -60 0 0 {name=p8 lab=VBN}
T {FIRST rises once the IFN side carries twenty times the IFP side, which puts the threshold} -300 900 0 0 0 0.3 0.3 {}
T {near 170 mV, about half the parked IF amplitude. Keep MN1 and MN2 equal per finger, because their ratio sets it.} -300 930 0 0 0 0.3 0.3 {}
T {HOLD is high when EN is low or VBP carries no current, and then the NOR holds CMP low.} -300 970 0 0 0 0.3 0.3 {}
T {MN10 and MP10 hold FIRST low and SECOND high in that state, so CMP does not pulse high} -300 1000 0 0 0 0.3 0.3 {}
T {while the bias starts. VBN is not used.} -300 1030 0 0 0 0.3 0.3 {}
T {tail near 3 uA, pair close to weak inversion} 40 -70 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {LVT for a 0.6 V input common mode} 360 -70 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MP2 L=1 W=32 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 30 0 1 {name=l5 lab=MIRROR}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=IFP}
C {lab_pin.sym} 340 -30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=TAIL}
T {LVT for a 0.6 V input common mode} 680 -70 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=MP3 L=1 W=32 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=FIRST}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=IFN}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=TAIL}
T {mirror input, one finger} 1000 -70 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MN1 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=MIRROR}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=MIRROR}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {twenty fingers set the threshold} 1320 -70 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MN2 L=2 W=20 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=FIRST}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=MIRROR}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {trips at a low FIRST for low input common mode} 1640 -70 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN3 L=0.5 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=SECOND}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=FIRST}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=VSS}
T {second stage load, about 1.5 uA} 40 150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MP4 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=SECOND}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 20 190 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=VDDA}
T {bias present detector} 360 150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 220 0 0 {name=MP5 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 250 0 1 {name=l29 lab=BIAS_OK}
C {lab_pin.sym} 300 220 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 340 190 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 340 220 0 1 {name=l32 lab=VDDA}
T {weak pull-down, a few uA} 680 150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=MN5 L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 190 0 1 {name=l33 lab=BIAS_OK}
C {lab_pin.sym} 620 220 0 0 {name=l34 lab=VDDA}
C {lab_pin.sym} 660 250 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 660 220 0 1 {name=l36 lab=VSS}
T {hold NAND} 1000 150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 220 0 0 {name=MP6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 250 0 1 {name=l37 lab=HOLD}
C {lab_pin.sym} 940 220 0 0 {name=l38 lab=BIAS_OK}
C {lab_pin.sym} 980 190 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 980 220 0 1 {name=l40 lab=VDDA}
T {hold NAND} 1320 150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 220 0 0 {name=MP7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 250 0 1 {name=l41 lab=HOLD}
C {lab_pin.sym} 1260 220 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 1300 190 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 1300 220 0 1 {name=l44 lab=VDDA}
T {hold NAND} 1640 150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 190 0 1 {name=l45 lab=HOLD}
C {lab_pin.sym} 1580 220 0 0 {name=l46 lab=BIAS_OK}
C {lab_pin.sym} 1620 250 0 1 {name=l47 lab=STACK}
C {lab_pin.sym} 1620 220 0 1 {name=l48 lab=VSS}
T {hold NAND} 40 370 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MN7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=STACK}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=VSS}
T {output NOR, long for low leakage} 360 370 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 440 0 0 {name=MP8 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 470 0 1 {name=l53 lab=PULLUP}
C {lab_pin.sym} 300 440 0 0 {name=l54 lab=HOLD}
C {lab_pin.sym} 340 410 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 340 440 0 1 {name=l56 lab=VDDA}
T {output NOR, long for low leakage} 680 370 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 440 0 0 {name=MP9 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 470 0 1 {name=l57 lab=CMP}
C {lab_pin.sym} 620 440 0 0 {name=l58 lab=SECOND}
C {lab_pin.sym} 660 410 0 1 {name=l59 lab=PULLUP}
C {lab_pin.sym} 660 440 0 1 {name=l60 lab=VDDA}
T {output NOR, holds CMP low} 1000 370 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 440 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 410 0 1 {name=l61 lab=CMP}
C {lab_pin.sym} 940 440 0 0 {name=l62 lab=HOLD}
C {lab_pin.sym} 980 470 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 980 440 0 1 {name=l64 lab=VSS}
T {output NOR} 1320 370 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 440 0 0 {name=MN9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 410 0 1 {name=l65 lab=CMP}
C {lab_pin.sym} 1260 440 0 0 {name=l66 lab=SECOND}
C {lab_pin.sym} 1300 470 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1300 440 0 1 {name=l68 lab=VSS}
T {parks FIRST low while held} 1640 370 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MN10 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 410 0 1 {name=l69 lab=FIRST}
C {lab_pin.sym} 1580 440 0 0 {name=l70 lab=HOLD}
C {lab_pin.sym} 1620 470 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 440 0 1 {name=l72 lab=VSS}
T {parks SECOND high without bias} 40 590 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MP10 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 690 0 1 {name=l73 lab=SECOND}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=BIAS_OK}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 20 660 0 1 {name=l76 lab=VDDA}
