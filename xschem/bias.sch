v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Zero-TC reference bias with setting decode} -300 -320 0 0 0 0.5 0.5 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=ISET1}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=ISET0}
C {opin.sym} -300 -100 0 0 {name=p6 lab=VBP}
C {opin.sym} -300 -80 0 0 {name=p7 lab=VBN}
C {opin.sym} -300 -60 0 0 {name=p8 lab=SEL_B}
C {opin.sym} -300 -40 0 0 {name=p9 lab=SEL_C}
T {unit copy into the NMOS diodes} 40 -70 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=VBN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {unit copy into the NMOS diodes} 360 -70 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MP2 L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 30 0 1 {name=l5 lab=VBN}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 340 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDDA}
T {diode, carries the MX current} 680 -70 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MP3 L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=VBP}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDDA}
T {diode, carries the MX current} 1000 -70 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MP4 L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=VBP}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VDDA}
T {VBN diode, the consumers' reference} 1320 -70 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MN1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=VBN}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {VBN diode, the consumers' reference} 1640 -70 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=VBN}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=VSS}
T {unit copy into R1} 40 190 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPR L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=G}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VDDA}
T {16.4 k, V(REF) / 47.5 uA} 360 190 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 260 0 0 {name=R1 W=1.41 L=70.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 230 0 1 {name=l29 lab=G}
C {lab_pin.sym} 320 290 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 300 260 0 0 {name=l31 lab=VSS}
T {unit copy into the reference diode} 680 190 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 260 0 0 {name=MPZ L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 290 0 1 {name=l32 lab=REF}
C {lab_pin.sym} 620 260 0 0 {name=l33 lab=VBP}
C {lab_pin.sym} 660 230 0 1 {name=l34 lab=VDDA}
C {lab_pin.sym} 660 260 0 1 {name=l35 lab=VDDA}
T {12 uA/um, near its zero-TC gate voltage} 1000 190 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 260 0 0 {name=MZ L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 230 0 1 {name=l36 lab=REF}
C {lab_pin.sym} 940 260 0 0 {name=l37 lab=REF}
C {lab_pin.sym} 980 290 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 980 260 0 1 {name=l39 lab=VSS}
T {unit copy into the tail diode} 1320 190 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 260 0 0 {name=MPT L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 290 0 1 {name=l40 lab=TAILB}
C {lab_pin.sym} 1260 260 0 0 {name=l41 lab=VBP}
C {lab_pin.sym} 1300 230 0 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 1300 260 0 1 {name=l43 lab=VDDA}
T {tail diode, low overdrive} 1640 190 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=MNT1 L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 230 0 1 {name=l44 lab=TAILB}
C {lab_pin.sym} 1580 260 0 0 {name=l45 lab=TAILB}
C {lab_pin.sym} 1620 290 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1620 260 0 1 {name=l47 lab=VSS}
T {12 uA tail, a quarter unit} 40 450 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNT2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 1 {name=l48 lab=TAIL}
C {lab_pin.sym} -20 520 0 0 {name=l49 lab=TAILB}
C {lab_pin.sym} 20 550 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l51 lab=VSS}
T {low VGS keeps the tail in saturation} 360 450 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 520 0 0 {name=MA L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 490 0 1 {name=l52 lab=AMP}
C {lab_pin.sym} 300 520 0 0 {name=l53 lab=G}
C {lab_pin.sym} 340 550 0 1 {name=l54 lab=TAIL}
C {lab_pin.sym} 340 520 0 1 {name=l55 lab=VSS}
T {matched to MA} 680 450 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 520 0 0 {name=MB L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 490 0 1 {name=l56 lab=LOAD}
C {lab_pin.sym} 620 520 0 0 {name=l57 lab=REF}
C {lab_pin.sym} 660 550 0 1 {name=l58 lab=TAIL}
C {lab_pin.sym} 660 520 0 1 {name=l59 lab=VSS}
T {mirror load} 1000 450 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 520 0 0 {name=ML1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 550 0 1 {name=l60 lab=LOAD}
C {lab_pin.sym} 940 520 0 0 {name=l61 lab=LOAD}
C {lab_pin.sym} 980 490 0 1 {name=l62 lab=VDDA}
C {lab_pin.sym} 980 520 0 1 {name=l63 lab=VDDA}
T {mirror load} 1320 450 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 520 0 0 {name=ML2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 550 0 1 {name=l64 lab=AMP}
C {lab_pin.sym} 1260 520 0 0 {name=l65 lab=LOAD}
C {lab_pin.sym} 1300 490 0 1 {name=l66 lab=VDDA}
C {lab_pin.sym} 1300 520 0 1 {name=l67 lab=VDDA}
T {sets the diode current from the amplifier} 1640 450 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=MX L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 490 0 1 {name=l68 lab=VBP}
C {lab_pin.sym} 1580 520 0 0 {name=l69 lab=AMP}
C {lab_pin.sym} 1620 550 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1620 520 0 1 {name=l71 lab=VSS}
T {2 pF, dominant pole of the loop} 40 710 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=CC W=31.6 L=31.6 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 0 750 0 1 {name=l72 lab=AMP}
C {lab_pin.sym} 0 810 0 1 {name=l73 lab=VSS}
T {pulls VBP to VDDA in power-down} 360 710 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 780 0 0 {name=MP5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 810 0 1 {name=l74 lab=VBP}
C {lab_pin.sym} 300 780 0 0 {name=l75 lab=EN}
C {lab_pin.sym} 340 750 0 1 {name=l76 lab=VDDA}
C {lab_pin.sym} 340 780 0 1 {name=l77 lab=VDDA}
T {pulls VBN to VSS in power-down} 680 710 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 780 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 750 0 1 {name=l78 lab=VBN}
C {lab_pin.sym} 620 780 0 0 {name=l79 lab=EN_N}
C {lab_pin.sym} 660 810 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 660 780 0 1 {name=l81 lab=VSS}
T {holds MX off in power-down} 1000 710 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 780 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 750 0 1 {name=l82 lab=AMP}
C {lab_pin.sym} 940 780 0 0 {name=l83 lab=EN_N}
C {lab_pin.sym} 980 810 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 980 780 0 1 {name=l85 lab=VSS}
T {enable inverter} 1320 710 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 780 0 0 {name=MP6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 810 0 1 {name=l86 lab=EN_N}
C {lab_pin.sym} 1260 780 0 0 {name=l87 lab=EN}
C {lab_pin.sym} 1300 750 0 1 {name=l88 lab=VDDA}
C {lab_pin.sym} 1300 780 0 1 {name=l89 lab=VDDA}
T {enable inverter} 1640 710 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=MN6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 750 0 1 {name=l90 lab=EN_N}
C {lab_pin.sym} 1580 780 0 0 {name=l91 lab=EN}
C {lab_pin.sym} 1620 810 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1620 780 0 1 {name=l93 lab=VSS}
T {unit copy that senses the core current} 40 970 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MP7 L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1070 0 1 {name=l94 lab=SENSE}
C {lab_pin.sym} -20 1040 0 0 {name=l95 lab=VBP}
C {lab_pin.sym} 20 1010 0 1 {name=l96 lab=VDDA}
C {lab_pin.sym} 20 1040 0 1 {name=l97 lab=VDDA}
T {weak pull-down, a few uA} 360 970 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1040 0 0 {name=MN7 L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 1010 0 1 {name=l98 lab=SENSE}
C {lab_pin.sym} 300 1040 0 0 {name=l99 lab=VDDA}
C {lab_pin.sym} 340 1070 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 340 1040 0 1 {name=l101 lab=VSS}
T {opens the start-up supply in power-down} 680 970 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1040 0 0 {name=MP8 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 1070 0 1 {name=l102 lab=INJECT}
C {lab_pin.sym} 620 1040 0 0 {name=l103 lab=EN_N}
C {lab_pin.sym} 660 1010 0 1 {name=l104 lab=VDDA}
C {lab_pin.sym} 660 1040 0 1 {name=l105 lab=VDDA}
T {start-up current into the amplifier output, about 40 uA} 1000 970 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1040 0 0 {name=MP9 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 1070 0 1 {name=l106 lab=AMP}
C {lab_pin.sym} 940 1040 0 0 {name=l107 lab=SENSE}
C {lab_pin.sym} 980 1010 0 1 {name=l108 lab=INJECT}
C {lab_pin.sym} 980 1040 0 1 {name=l109 lab=VDDA}
T {setting decode} 1320 970 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1040 0 0 {name=MPO1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 1070 0 1 {name=l110 lab=NOR_MID}
C {lab_pin.sym} 1260 1040 0 0 {name=l111 lab=ISET1}
C {lab_pin.sym} 1300 1010 0 1 {name=l112 lab=VDDA}
C {lab_pin.sym} 1300 1040 0 1 {name=l113 lab=VDDA}
T {LOW is high for code 00} 1640 970 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1040 0 0 {name=MPO2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1070 0 1 {name=l114 lab=LOW}
C {lab_pin.sym} 1580 1040 0 0 {name=l115 lab=ISET0}
C {lab_pin.sym} 1620 1010 0 1 {name=l116 lab=NOR_MID}
C {lab_pin.sym} 1620 1040 0 1 {name=l117 lab=VDDA}
T {setting decode} 40 1230 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNO1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1270 0 1 {name=l118 lab=LOW}
C {lab_pin.sym} -20 1300 0 0 {name=l119 lab=ISET1}
C {lab_pin.sym} 20 1330 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l121 lab=VSS}
T {setting decode} 360 1230 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1300 0 0 {name=MNO2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 1270 0 1 {name=l122 lab=LOW}
C {lab_pin.sym} 300 1300 0 0 {name=l123 lab=ISET0}
C {lab_pin.sym} 340 1330 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 340 1300 0 1 {name=l125 lab=VSS}
T {SEL_B high in 01, 10 and 11} 680 1230 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1300 0 0 {name=MPB1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 1330 0 1 {name=l126 lab=B_MID}
C {lab_pin.sym} 620 1300 0 0 {name=l127 lab=LOW}
C {lab_pin.sym} 660 1270 0 1 {name=l128 lab=VDDA}
C {lab_pin.sym} 660 1300 0 1 {name=l129 lab=VDDA}
T {and only while enabled} 1000 1230 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1300 0 0 {name=MPB2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 1330 0 1 {name=l130 lab=SEL_B}
C {lab_pin.sym} 940 1300 0 0 {name=l131 lab=EN_N}
C {lab_pin.sym} 980 1270 0 1 {name=l132 lab=B_MID}
C {lab_pin.sym} 980 1300 0 1 {name=l133 lab=VDDA}
T {setting decode} 1320 1230 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1300 0 0 {name=MNB1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 1270 0 1 {name=l134 lab=SEL_B}
C {lab_pin.sym} 1260 1300 0 0 {name=l135 lab=LOW}
C {lab_pin.sym} 1300 1330 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 1300 1300 0 1 {name=l137 lab=VSS}
T {setting decode} 1640 1230 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=MNB2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1270 0 1 {name=l138 lab=SEL_B}
C {lab_pin.sym} 1580 1300 0 0 {name=l139 lab=EN_N}
C {lab_pin.sym} 1620 1330 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 1620 1300 0 1 {name=l141 lab=VSS}
T {ISET1 inverter} 40 1490 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1590 0 1 {name=l142 lab=ISET1_N}
C {lab_pin.sym} -20 1560 0 0 {name=l143 lab=ISET1}
C {lab_pin.sym} 20 1530 0 1 {name=l144 lab=VDDA}
C {lab_pin.sym} 20 1560 0 1 {name=l145 lab=VDDA}
T {ISET1 inverter} 360 1490 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1560 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 1530 0 1 {name=l146 lab=ISET1_N}
C {lab_pin.sym} 300 1560 0 0 {name=l147 lab=ISET1}
C {lab_pin.sym} 340 1590 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 340 1560 0 1 {name=l149 lab=VSS}
T {SEL_C high in 10 and 11} 680 1490 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1560 0 0 {name=MPC1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 1590 0 1 {name=l150 lab=C_MID}
C {lab_pin.sym} 620 1560 0 0 {name=l151 lab=ISET1_N}
C {lab_pin.sym} 660 1530 0 1 {name=l152 lab=VDDA}
C {lab_pin.sym} 660 1560 0 1 {name=l153 lab=VDDA}
T {and only while enabled} 1000 1490 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1560 0 0 {name=MPC2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 1590 0 1 {name=l154 lab=SEL_C}
C {lab_pin.sym} 940 1560 0 0 {name=l155 lab=EN_N}
C {lab_pin.sym} 980 1530 0 1 {name=l156 lab=C_MID}
C {lab_pin.sym} 980 1560 0 1 {name=l157 lab=VDDA}
T {setting decode} 1320 1490 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1560 0 0 {name=MNC1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 1530 0 1 {name=l158 lab=SEL_C}
C {lab_pin.sym} 1260 1560 0 0 {name=l159 lab=ISET1_N}
C {lab_pin.sym} 1300 1590 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 1300 1560 0 1 {name=l161 lab=VSS}
T {setting decode} 1640 1490 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1560 0 0 {name=MNC2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1530 0 1 {name=l162 lab=SEL_C}
C {lab_pin.sym} 1580 1560 0 0 {name=l163 lab=EN_N}
C {lab_pin.sym} 1620 1590 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 1620 1560 0 1 {name=l165 lab=VSS}
T {The loop holds V(G) at V(REF), so the unit current is V(REF) / R1, flat over temperature and supply and first order in R.} -300 1860 0 0 0 0.3 0.3 {}
T {The start-up injects into AMP only while EN is high and SENSE is low (no core current), which turns MX on.} -300 1890 0 0 0 0.3 0.3 {}
T {MP8 opens the start-up supply in power-down, so MP9 never fights MN8 while EN is low.} -300 1920 0 0 0 0.3 0.3 {}
