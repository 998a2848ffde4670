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
C {opin.sym} -400 -320 0 0 {name=p10 lab=OUTP}
C {opin.sym} -400 -300 0 0 {name=p11 lab=OUTN}
C {ipin.sym} -400 -280 0 0 {name=p12 lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1P L=0.15 W=160 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=XP}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {input device, 2 mA for gm near 25 mS} 140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M1N L=0.15 W=160 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=XN}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=VSS}
T {input device, 2 mA for gm near 25 mS} 420 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 0 {name=M2P L=0.5 W=320 nf=80 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 30 0 1 {name=l9 lab=XP}
C {lab_pin.sym} 740 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 780 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 780 0 0 1 {name=l12 lab=VDDA}
T {40 bias units, 2 mA} 700 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M2N L=0.5 W=320 nf=80 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 30 0 1 {name=l13 lab=XN}
C {lab_pin.sym} 1020 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 1060 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 1060 0 0 1 {name=l16 lab=VDDA}
T {40 bias units, 2 mA} 980 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 0 0 0 {name=RFP W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -30 0 1 {name=l17 lab=XP}
C {lab_pin.sym} 1320 30 0 1 {name=l18 lab=INP}
C {lab_pin.sym} 1300 0 0 0 {name=l19 lab=VSS}
T {8 times the output degeneration, sets the DC of X} 1260 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RFN W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l20 lab=XN}
C {lab_pin.sym} 1600 30 0 1 {name=l21 lab=INN}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=VSS}
T {8 times the output degeneration, sets the DC of X} 1540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=M5P L=0.15 W=80 nf=40 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 230 0 1 {name=l23 lab=OUTP}
C {lab_pin.sym} 180 260 0 0 {name=l24 lab=XP}
C {lab_pin.sym} 220 290 0 1 {name=l25 lab=SOP}
C {lab_pin.sym} 220 260 0 1 {name=l26 lab=VSS}
T {output device, near the input device's current density} 140 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 260 0 0 {name=M5N L=0.15 W=80 nf=40 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 230 0 1 {name=l27 lab=OUTN}
C {lab_pin.sym} 460 260 0 0 {name=l28 lab=XN}
C {lab_pin.sym} 500 290 0 1 {name=l29 lab=SON}
C {lab_pin.sym} 500 260 0 1 {name=l30 lab=VSS}
T {output device, near the input device's current density} 420 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 260 0 0 {name=RSP W=5.73 L=2.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 230 0 1 {name=l31 lab=SOP}
C {lab_pin.sym} 760 290 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 740 260 0 0 {name=l33 lab=VSS}
T {170 ohm, output transconductance near 3.5 mS} 700 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 260 0 0 {name=RSN W=5.73 L=2.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 230 0 1 {name=l34 lab=SON}
C {lab_pin.sym} 1040 290 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 260 0 0 {name=l36 lab=VSS}
T {170 ohm, output transconductance near 3.5 mS} 980 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 260 0 0 {name=M6P L=0.15 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1340 230 0 1 {name=l37 lab=INN}
C {lab_pin.sym} 1300 260 0 0 {name=l38 lab=XP}
C {lab_pin.sym} 1340 290 0 1 {name=l39 lab=SRP}
C {lab_pin.sym} 1340 260 0 1 {name=l40 lab=VSS}
T {replica 1/8, cross-coupled feedback} 1260 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=M6N L=0.15 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 230 0 1 {name=l41 lab=INP}
C {lab_pin.sym} 1580 260 0 0 {name=l42 lab=XN}
C {lab_pin.sym} 1620 290 0 1 {name=l43 lab=SRN}
C {lab_pin.sym} 1620 260 0 1 {name=l44 lab=VSS}
T {replica 1/8, cross-coupled feedback} 1540 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 520 0 0 {name=RRP W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 490 0 1 {name=l45 lab=SRP}
C {lab_pin.sym} 200 550 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 180 520 0 0 {name=l47 lab=VSS}
T {8 times the output degeneration} 140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 520 0 0 {name=RRN W=1.41 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 490 0 1 {name=l48 lab=SRN}
C {lab_pin.sym} 480 550 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 460 520 0 0 {name=l50 lab=VSS}
T {8 times the output degeneration} 420 590 0 0 0.2 0.2 {}
