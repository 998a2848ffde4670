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
C {ipin.sym} -400 -280 0 0 {name=p12 lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1P L=0.15 W=200 nf=40 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=XP}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {input device, gm near 30 mS} 140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M1N L=0.15 W=200 nf=40 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=XN}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=VSS}
T {input device, gm near 30 mS} 420 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 760 0 0 0 {name=M2P L=0.15 W=200 nf=50 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 30 0 1 {name=l9 lab=XP}
C {lab_pin.sym} 740 0 0 0 {name=l10 lab=GP}
C {lab_pin.sym} 780 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 780 0 0 1 {name=l12 lab=VDDA}
T {input device and current source, 50 diode units, 2.5 mA} 700 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 0 0 0 {name=M2N L=0.15 W=200 nf=50 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 30 0 1 {name=l13 lab=XN}
C {lab_pin.sym} 1020 0 0 0 {name=l14 lab=GN}
C {lab_pin.sym} 1060 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 1060 0 0 1 {name=l16 lab=VDDA}
T {input device and current source, 50 diode units, 2.5 mA} 980 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 0 0 0 {name=C1P W=32 L=32 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 1320 -30 0 1 {name=l17 lab=INP}
C {lab_pin.sym} 1320 30 0 1 {name=l18 lab=GP}
T {2 pF, couples the PMOS gate above 2 MHz} 1260 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C1N W=32 L=32 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l19 lab=INN}
C {lab_pin.sym} 1600 30 0 1 {name=l20 lab=GN}
T {2 pF, couples the PMOS gate above 2 MHz} 1540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 260 0 0 {name=R1P W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 230 0 1 {name=l21 lab=BP}
C {lab_pin.sym} 200 290 0 1 {name=l22 lab=GP}
C {lab_pin.sym} 180 260 0 0 {name=l23 lab=VSS}
T {about 45 k, gate bias} 140 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 260 0 0 {name=R1N W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 230 0 1 {name=l24 lab=BP}
C {lab_pin.sym} 480 290 0 1 {name=l25 lab=GN}
C {lab_pin.sym} 460 260 0 0 {name=l26 lab=VSS}
T {about 45 k, gate bias} 420 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 760 260 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 290 0 1 {name=l27 lab=BP}
C {lab_pin.sym} 740 260 0 0 {name=l28 lab=BP}
C {lab_pin.sym} 780 230 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 780 260 0 1 {name=l30 lab=VDDA}
T {diode unit, 1/50 of an input PMOS} 700 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 230 0 1 {name=l31 lab=BP}
C {lab_pin.sym} 1020 260 0 0 {name=l32 lab=VBN}
C {lab_pin.sym} 1060 290 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1060 260 0 1 {name=l34 lab=VSS}
T {one bias unit, 50 uA} 980 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 260 0 0 {name=RFP W=1.41 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 230 0 1 {name=l35 lab=XP}
C {lab_pin.sym} 1320 290 0 1 {name=l36 lab=INP}
C {lab_pin.sym} 1300 260 0 0 {name=l37 lab=VSS}
T {2.6 k, sets the output pair's current with the replica tail} 1260 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 260 0 0 {name=RFN W=1.41 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 230 0 1 {name=l38 lab=XN}
C {lab_pin.sym} 1600 290 0 1 {name=l39 lab=INN}
C {lab_pin.sym} 1580 260 0 0 {name=l40 lab=VSS}
T {2.6 k, sets the output pair's current with the replica tail} 1540 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=M5P L=0.15 W=100 nf=50 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 490 0 1 {name=l41 lab=OUTP}
C {lab_pin.sym} 180 520 0 0 {name=l42 lab=XP}
C {lab_pin.sym} 220 550 0 1 {name=l43 lab=SOP}
C {lab_pin.sym} 220 520 0 1 {name=l44 lab=VSS}
T {output device, about 0.8 mA at typical} 140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 520 0 0 {name=M5N L=0.15 W=100 nf=50 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 490 0 1 {name=l45 lab=OUTN}
C {lab_pin.sym} 460 520 0 0 {name=l46 lab=XN}
C {lab_pin.sym} 500 550 0 1 {name=l47 lab=SON}
C {lab_pin.sym} 500 520 0 1 {name=l48 lab=VSS}
T {output device, about 0.8 mA at typical} 420 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 520 0 0 {name=RSP W=5.73 L=2.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 490 0 1 {name=l49 lab=SOP}
C {lab_pin.sym} 760 550 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 740 520 0 0 {name=l51 lab=VSS}
T {170 ohm, output transconductance near 3.5 mS} 700 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 520 0 0 {name=RSN W=5.73 L=2.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 490 0 1 {name=l52 lab=SON}
C {lab_pin.sym} 1040 550 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1020 520 0 0 {name=l54 lab=VSS}
T {170 ohm, output transconductance near 3.5 mS} 980 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 520 0 0 {name=M6P L=0.15 W=16 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1340 490 0 1 {name=l55 lab=INN}
C {lab_pin.sym} 1300 520 0 0 {name=l56 lab=XP}
C {lab_pin.sym} 1340 550 0 1 {name=l57 lab=SRP}
C {lab_pin.sym} 1340 520 0 1 {name=l58 lab=VSS}
T {replica pair, cross-coupled, low threshold for tail headroom} 1260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 520 0 0 {name=M6N L=0.15 W=16 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 490 0 1 {name=l59 lab=INP}
C {lab_pin.sym} 1580 520 0 0 {name=l60 lab=XN}
C {lab_pin.sym} 1620 550 0 1 {name=l61 lab=SRN}
C {lab_pin.sym} 1620 520 0 1 {name=l62 lab=VSS}
T {replica pair, cross-coupled, low threshold for tail headroom} 1540 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 780 0 0 {name=RDEG W=1.41 L=13.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 750 0 1 {name=l63 lab=SRP}
C {lab_pin.sym} 200 810 0 1 {name=l64 lab=SRN}
C {lab_pin.sym} 180 780 0 0 {name=l65 lab=VSS}
T {3.4 k, replica transconductance near 0.45 mS} 140 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 780 0 0 {name=M7P L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 750 0 1 {name=l66 lab=SRP}
C {lab_pin.sym} 460 780 0 0 {name=l67 lab=VBN}
C {lab_pin.sym} 500 810 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 500 780 0 1 {name=l69 lab=VSS}
T {tail, 2 bias units, caps the replica current} 420 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 780 0 0 {name=M7N L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 750 0 1 {name=l70 lab=SRN}
C {lab_pin.sym} 740 780 0 0 {name=l71 lab=VBN}
C {lab_pin.sym} 780 810 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 780 780 0 1 {name=l73 lab=VSS}
T {tail, 2 bias units, caps the replica current} 700 850 0 0 0.2 0.2 {}
