v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3.2 pF, couples the PMOS gate above 5 MHz} -865 -285 0 0 0.2 0.2 {}
T {about 8 k, gate bias, settles the PMOS gate within 0.2 us of wake-up} -725 -430 0 0 0.2 0.2 {}
T {2.6 k, sets the output pair's current with the replica tail} -965 -115 0 0 0.2 0.2 {}
T {input device and current source, 22.5 times M3, L=0.18 for output resistance} -605 -350 0 0 0.2 0.2 {}
T {input device, L=0.18 raises the loop gain A to 16} -605 -20 0 0 0.2 0.2 {}
T {output device, about 0.8 mA at typical in the nominal setting} -265 -205 0 0 0.2 0.2 {}
T {150 ohm, with the switch in series sets the nominal current} -265 -25 0 0 0.2 0.2 {}
T {replica pair, cross-coupled, low threshold for tail headroom} -335 140 0 1 0.2 0.2 {}
T {tail, 2 bias units, caps the replica current} -295 315 0 1 0.2 0.2 {}
T {3.2 pF, couples the PMOS gate above 5 MHz} 865 -285 0 1 0.2 0.2 {}
T {about 8 k, gate bias, settles the PMOS gate within 0.2 us of wake-up} 725 -430 0 1 0.2 0.2 {}
T {2.6 k, sets the output pair's current with the replica tail} 965 -115 0 1 0.2 0.2 {}
T {input device and current source, 22.5 times M3, L=0.18 for output resistance} 605 -350 0 1 0.2 0.2 {}
T {input device, L=0.18 raises the loop gain A to 16} 605 -20 0 1 0.2 0.2 {}
T {output device, about 0.8 mA at typical in the nominal setting} 265 -205 0 1 0.2 0.2 {}
T {150 ohm, with the switch in series sets the nominal current} 265 -25 0 1 0.2 0.2 {}
T {replica pair, cross-coupled, low threshold for tail headroom} 335 140 0 0 0.2 0.2 {}
T {tail, 2 bias units, caps the replica current} 295 315 0 0 0.2 0.2 {}
T {2.5 k, replica transconductance near 0.5 mS} 15 200 0 0 0.2 0.2 {}
T {diode, 4 fingers of an input PMOS} 15 -520 0 0 0.2 0.2 {}
T {2.4 bias units, slews both PMOS gates at wake-up and sets 2.3 mA a side for the noise figure at ss_hot} 15 -325 0 0 0.2 0.2 {}
N -880 -360 -980 -360 {lab=INP}
N -980 -360 -980 -200 {lab=INP}
N -980 -200 -980 -130 {lab=INP}
N -980 -130 -980 -60 {lab=INP}
N -980 -60 -980 0 {lab=INP}
N -980 -60 -660 -60 {lab=INP}
N -880 -300 -800 -300 {lab=GP}
N -800 -300 -740 -300 {lab=GP}
N -740 -300 -660 -300 {lab=GP}
N -740 -350 -740 -300 {lab=GP}
N -820 -210 -820 -230 {lab=XP}
N -820 -230 -620 -230 {lab=XP}
N -820 -150 -820 -130 {lab=INP}
N -820 -130 -980 -130 {lab=INP}
N -620 -270 -620 -230 {lab=XP}
N -620 -230 -620 -160 {lab=XP}
N -620 -160 -620 -90 {lab=XP}
N -620 -300 -510 -300 {lab=VDDA}
N -620 -60 -510 -60 {lab=VSS}
N -620 -160 -500 -160 {lab=XP}
N -500 -160 -400 -160 {lab=XP}
N -400 -160 -320 -160 {lab=XP}
N -280 -130 -280 -110 {lab=SOP}
N -280 -110 -280 -100 {lab=SOP}
N -280 -190 -280 -580 {lab=OUTP}
N -280 -580 1060 -580 {lab=OUTP}
N -400 -160 -400 100 {lab=XP}
N -400 100 -320 100 {lab=XP}
N -280 70 -280 40 {lab=INN}
N -280 40 -60 40 {lab=INN}
N -60 40 60 0 {lab=INN}
N -60 0 -980 0 {lab=INP}
N -280 130 -280 190 {lab=SRP}
N -280 190 -280 240 {lab=SRP}
N -280 270 -390 270 {lab=VSS}
N -240 270 0 270 {lab=VBN}
N -740 -410 -300 -410 {lab=BP}
N -300 -410 -40 -410 {lab=BP}
N -40 -410 0 -410 {lab=BP}
N 880 -360 980 -360 {lab=INN}
N 980 -360 980 -200 {lab=INN}
N 980 -200 980 -130 {lab=INN}
N 980 -130 980 -60 {lab=INN}
N 980 -60 980 0 {lab=INN}
N 980 -60 660 -60 {lab=INN}
N 880 -300 800 -300 {lab=GN}
N 800 -300 740 -300 {lab=GN}
N 740 -300 660 -300 {lab=GN}
N 740 -350 740 -300 {lab=GN}
N 820 -210 820 -230 {lab=XN}
N 820 -230 620 -230 {lab=XN}
N 820 -150 820 -130 {lab=INN}
N 820 -130 980 -130 {lab=INN}
N 620 -270 620 -230 {lab=XN}
N 620 -230 620 -160 {lab=XN}
N 620 -160 620 -90 {lab=XN}
N 620 -300 510 -300 {lab=VDDA}
N 620 -60 510 -60 {lab=VSS}
N 620 -160 500 -160 {lab=XN}
N 500 -160 400 -160 {lab=XN}
N 400 -160 320 -160 {lab=XN}
N 280 -130 280 -110 {lab=SON}
N 280 -110 280 -100 {lab=SON}
N 280 -190 280 -540 {lab=OUTN}
N 280 -540 1060 -540 {lab=OUTN}
N 400 -160 400 100 {lab=XN}
N 400 100 320 100 {lab=XN}
N 280 70 280 40 {lab=INP}
N 280 40 60 40 {lab=INP}
N 60 40 -60 0 {lab=INP}
N 60 0 980 0 {lab=INN}
N 280 130 280 190 {lab=SRN}
N 280 190 280 240 {lab=SRN}
N 280 270 390 270 {lab=VSS}
N 240 270 0 270 {lab=VBN}
N 740 -410 300 -410 {lab=BP}
N 300 -410 40 -410 {lab=BP}
N 40 -410 0 -410 {lab=BP}
N -280 -160 0 -160 {lab=VSS}
N 0 -160 280 -160 {lab=VSS}
N -280 100 0 100 {lab=VSS}
N 0 100 280 100 {lab=VSS}
N -280 130 -150 130 {lab=SRP}
N -150 130 0 130 {lab=SRP}
N 0 190 150 190 {lab=SRN}
N 150 190 280 190 {lab=SRN}
N 0 -430 0 -410 {lab=BP}
N 0 -410 0 -400 {lab=BP}
N -40 -460 -40 -410 {lab=BP}
N 0 -460 110 -460 {lab=VDDA}
N 0 -370 110 -370 {lab=VSS}
N -1060 -200 -980 -200 {lab=INP}
N -1060 380 980 380 {lab=INN}
N 980 380 980 0 {lab=INN}
N 0 270 0 340 {lab=VBN}
N 0 340 -1060 340 {lab=VBN}
C {iopin.sym} -1060 -500 0 1 {name=p6 lab=VDDA}
C {iopin.sym} -1060 440 0 1 {name=p7 lab=VSS}
C {ipin.sym} -1060 -200 0 0 {name=p8 lab=INP}
C {ipin.sym} -1060 380 0 0 {name=p9 lab=INN}
C {opin.sym} 1060 -580 0 0 {name=p10 lab=OUTP}
C {opin.sym} 1060 -540 0 0 {name=p11 lab=OUTN}
C {ipin.sym} -1060 340 0 0 {name=p12 lab=VBN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -640 -300 0 0 {name=M2P L=0.18 W=360 nf=90 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -640 -60 0 0 {name=M1P L=0.18 W=240 nf=48 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -880 -330 0 0 {name=C1P W=40 L=40 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {sky130_fd_pr/res_high_po.sym} -740 -380 0 0 {name=R1P W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -820 -180 0 0 {name=RFP W=1.41 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -300 -160 0 0 {name=M5P L=0.15 W=100 nf=50 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} -280 -70 0 0 {name=RSP W=5.73 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 100 0 0 {name=M6P L=0.15 W=16 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -260 270 0 1 {name=M7P L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_wire.sym} -800 -300 0 1 {name=l1 sig_type=std_logic lab=GP}
C {lab_pin.sym} -760 -380 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -840 -180 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -620 -330 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -620 -30 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -510 -300 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -510 -60 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -500 -160 0 1 {name=l8 sig_type=std_logic lab=XP}
C {lab_pin.sym} -280 -110 0 0 {name=l9 sig_type=std_logic lab=SOP}
C {lab_pin.sym} -280 -40 0 1 {name=l10 sig_type=std_logic lab=SBP}
C {lab_pin.sym} -300 -70 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -390 270 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 -300 0 1 {name=M2N L=0.18 W=360 nf=90 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 640 -60 0 1 {name=M1N L=0.18 W=240 nf=48 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -330 0 1 {name=C1N W=40 L=40 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {sky130_fd_pr/res_high_po.sym} 740 -380 0 1 {name=R1N W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 820 -180 0 1 {name=RFN W=1.41 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 1 {name=M5N L=0.15 W=100 nf=50 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 280 -70 0 1 {name=RSN W=5.73 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 1 {name=M6N L=0.15 W=16 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 260 270 0 0 {name=M7N L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_wire.sym} 800 -300 0 0 {name=l14 sig_type=std_logic lab=GN}
C {lab_pin.sym} 760 -380 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 -180 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -330 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 -30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 510 -300 0 0 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 510 -60 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 500 -160 0 0 {name=l21 sig_type=std_logic lab=XN}
C {lab_pin.sym} 280 -110 0 1 {name=l22 sig_type=std_logic lab=SON}
C {lab_pin.sym} 280 -40 0 0 {name=l23 sig_type=std_logic lab=SBN}
C {lab_pin.sym} 300 -70 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 300 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 390 270 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -300 -410 0 1 {name=l27 sig_type=std_logic lab=BP}
C {lab_wire.sym} 0 -160 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 0 100 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=RDEG W=1.41 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_wire.sym} -150 130 0 1 {name=l30 sig_type=std_logic lab=SRP}
C {lab_wire.sym} 150 190 0 1 {name=l31 sig_type=std_logic lab=SRN}
C {lab_pin.sym} -20 160 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -20 -460 0 0 {name=M3 L=0.18 W=16 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -20 -370 0 0 {name=M4 L=0.5 W=4.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 -490 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 -340 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 -370 0 0 {name=l35 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 110 -460 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 110 -370 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {bypassed outside the low-power setting, cuts the output pair to 45 %, which keeps the noise figure under 5 dB} -620 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -600 580 0 0 {name=RLP W=1.41 L=0.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -600 550 0 1 {name=l101 sig_type=std_logic lab=SBP}
C {lab_pin.sym} -600 610 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -620 580 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {bypass switch, under 25 ohm} -460 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 580 0 0 {name=MSBP L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -460 550 0 1 {name=l104 sig_type=std_logic lab=SBP}
C {lab_pin.sym} -500 580 0 0 {name=l105 sig_type=std_logic lab=SEL_B}
C {lab_pin.sym} -460 610 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 580 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {in parallel in the high-linearity setting, 1.47 times the current} -340 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -320 580 0 0 {name=RHP W=2.82 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -320 550 0 1 {name=l108 sig_type=std_logic lab=SOP}
C {lab_pin.sym} -320 610 0 1 {name=l109 sig_type=std_logic lab=SHP}
C {lab_pin.sym} -340 580 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 580 0 0 {name=MSCP L=0.15 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 550 0 1 {name=l111 sig_type=std_logic lab=SHP}
C {lab_pin.sym} -220 580 0 0 {name=l112 sig_type=std_logic lab=SEL_C}
C {lab_pin.sym} -180 610 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 580 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {bypassed outside the low-power setting, cuts the output pair to 45 %, which keeps the noise figure under 5 dB} 280 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 580 0 0 {name=RLN W=1.41 L=0.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 550 0 1 {name=l115 sig_type=std_logic lab=SBN}
C {lab_pin.sym} 300 610 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 580 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {bypass switch, under 25 ohm} 440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 580 0 0 {name=MSBN L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 550 0 1 {name=l118 sig_type=std_logic lab=SBN}
C {lab_pin.sym} 400 580 0 0 {name=l119 sig_type=std_logic lab=SEL_B}
C {lab_pin.sym} 440 610 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 580 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {in parallel in the high-linearity setting, 1.47 times the current} 560 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 580 580 0 0 {name=RHN W=2.82 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 550 0 1 {name=l122 sig_type=std_logic lab=SON}
C {lab_pin.sym} 580 610 0 1 {name=l123 sig_type=std_logic lab=SHN}
C {lab_pin.sym} 560 580 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 580 0 0 {name=MSCN L=0.15 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 550 0 1 {name=l125 sig_type=std_logic lab=SHN}
C {lab_pin.sym} 680 580 0 0 {name=l126 sig_type=std_logic lab=SEL_C}
C {lab_pin.sym} 720 610 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 580 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {ipin.sym} -1060 300 0 0 {name=p13 lab=SEL_B}
C {ipin.sym} -1060 260 0 0 {name=p14 lab=SEL_C}
