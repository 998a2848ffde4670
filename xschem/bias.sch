v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias} -300 -320 0 0 0 0.5 0.5 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=EN}
C {opin.sym} -300 -140 0 0 {name=p4 lab=VBP}
C {opin.sym} -300 -120 0 0 {name=p5 lab=VBN}
T {The start-up injects into VBN only while EN is high and SENSE is low (no core current).} -300 600 0 0 0 0.3 0.3 {}
T {MP8 opens its supply in power-down, so MP9 never fights MN5 while EN is low.} -300 630 0 0 0 0.3 0.3 {}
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
T {unit diode, two set VBP} 680 -70 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MP3 L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=VBP}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDDA}
T {unit diode, two set VBP} 1000 -70 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MP4 L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=VBP}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VDDA}
T {unit diode, two set VBN} 1320 -70 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MN1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=VBN}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {unit diode, two set VBN} 1640 -70 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=VBN}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=VSS}
T {K = 4 against MN1 and MN2} 40 150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN3 L=0.5 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=VBP}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=DEGEN}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=VSS}
T {about 1.5 kohm for 50 uA a unit} 360 150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 220 0 0 {name=R1 W=1.41 L=4.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 190 0 1 {name=l29 lab=DEGEN}
C {lab_pin.sym} 320 250 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 300 220 0 0 {name=l31 lab=VSS}
T {pulls VBP to VDDA in power-down} 680 150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 220 0 0 {name=MP5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 250 0 1 {name=l32 lab=VBP}
C {lab_pin.sym} 620 220 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 660 190 0 1 {name=l34 lab=VDDA}
C {lab_pin.sym} 660 220 0 1 {name=l35 lab=VDDA}
T {pulls VBN to VSS in power-down} 1000 150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 190 0 1 {name=l36 lab=VBN}
C {lab_pin.sym} 940 220 0 0 {name=l37 lab=EN_N}
C {lab_pin.sym} 980 250 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 980 220 0 1 {name=l39 lab=VSS}
T {enable inverter} 1320 150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 220 0 0 {name=MP6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 250 0 1 {name=l40 lab=EN_N}
C {lab_pin.sym} 1260 220 0 0 {name=l41 lab=EN}
C {lab_pin.sym} 1300 190 0 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 1300 220 0 1 {name=l43 lab=VDDA}
T {enable inverter} 1640 150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=MN6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 190 0 1 {name=l44 lab=EN_N}
C {lab_pin.sym} 1580 220 0 0 {name=l45 lab=EN}
C {lab_pin.sym} 1620 250 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1620 220 0 1 {name=l47 lab=VSS}
T {unit copy senses core current} 40 370 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MP7 L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 1 {name=l48 lab=SENSE}
C {lab_pin.sym} -20 440 0 0 {name=l49 lab=VBP}
C {lab_pin.sym} 20 410 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 20 440 0 1 {name=l51 lab=VDDA}
T {weak pull-down, a few uA} 360 370 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 440 0 0 {name=MN7 L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 410 0 1 {name=l52 lab=SENSE}
C {lab_pin.sym} 300 440 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 340 470 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 340 440 0 1 {name=l55 lab=VSS}
T {start-up supply switch} 680 370 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 440 0 0 {name=MP8 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 470 0 1 {name=l56 lab=INJECT}
C {lab_pin.sym} 620 440 0 0 {name=l57 lab=EN_N}
C {lab_pin.sym} 660 410 0 1 {name=l58 lab=VDDA}
C {lab_pin.sym} 660 440 0 1 {name=l59 lab=VDDA}
T {long, limits the injected current} 1000 370 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 440 0 0 {name=MP9 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 470 0 1 {name=l60 lab=VBN}
C {lab_pin.sym} 940 440 0 0 {name=l61 lab=SENSE}
C {lab_pin.sym} 980 410 0 1 {name=l62 lab=INJECT}
C {lab_pin.sym} 980 440 0 1 {name=l63 lab=VDDA}
