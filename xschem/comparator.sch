v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Self-test comparator} -300 -620 0 0 0 0.5 0.5 {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -480 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -460 0 0 {name=p3 lab=IFP}
C {ipin.sym} -300 -440 0 0 {name=p4 lab=IFN}
C {opin.sym} -300 -420 0 0 {name=p5 lab=CMP}
C {ipin.sym} -300 -400 0 0 {name=p6 lab=EN}
C {ipin.sym} -300 -380 0 0 {name=p7 lab=VBP}
C {ipin.sym} -300 -360 0 0 {name=p8 lab=VBN}
T {MP2 and MP3 have their own tails and are joined at the sources by RD, so the difference current is} -300 800 0 0 0 0.3 0.3 {}
T {(IFP - IFN) / RD. FIRST rises once MP3 carries twice MP2's current (MN2A and MN2B against MN1), that is} -300 830 0 0 0 0.3 0.3 {}
T {once IFP - IFN exceeds about a third of the tail current times RD. The tail is a fixed fraction of the} -300 860 0 0 0 0.3 0.3 {}
T {bias unit current, which is a reference voltage over the bias resistor, so V_TH follows a resistor} -300 890 0 0 0 0.3 0.3 {}
T {ratio and stays near 200 mV at every corner. Keep MP1 and MP1B equal and MN1, MN2A and MN2B equal.} -300 920 0 0 0 0.3 0.3 {}
T {While SECOND is low, MPH2 adds about 1 uA into FIRST, which lowers the falling threshold and gives one clean edge each way.} -300 950 0 0 0 0.3 0.3 {}
T {HOLD is high when EN is low or VBP carries no current, and then the NOR holds CMP low. MN10 and MP10 hold} -300 980 0 0 0 0.3 0.3 {}
T {FIRST low and SECOND high in that state, so CMP does not pulse high while the bias starts. VBN is not used.} -300 1010 0 0 0 0.3 0.3 {}
T {tail, long so that the two tails match} 240 -380 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -320 0 0 {name=MP1 L=2 W=7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 -320 220 -350 {lab=VDDA}
T {tail, equal to MP1} 640 -380 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -320 0 0 {name=MP1B L=2 W=7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 620 -320 620 -350 {lab=VDDA}
T {hysteresis current, about 1 uA} 1040 -380 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -320 0 0 {name=MPH1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1020 -320 1020 -350 {lab=VDDA}
T {second stage load, 1/8 unit for fast edges} 1240 -380 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -320 0 0 {name=MP4 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1220 -320 1220 -350 {lab=VDDA}
T {bias present detector} 1440 -380 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -320 0 0 {name=MP5 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1420 -320 1420 -350 {lab=VDDA}
T {output NOR, long for low leakage} 2840 -380 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -320 0 0 {name=MP8 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2820 -320 2820 -350 {lab=VDDA}
T {LVT in its own well, for headroom at a 0.53 V input} 240 -60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP2 L=1 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 0 220 -30 {lab=S2}
T {matches MP2} 640 -60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP3 L=1 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 620 0 620 -30 {lab=S3}
T {switches the hysteresis current in while CMP is high} 1040 -60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPH2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold NAND} 1640 -60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1620 0 1620 -30 {lab=VDDA}
T {hold NAND} 1840 -60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1820 0 1820 -30 {lab=VDDA}
T {parks SECOND high without bias} 2040 -60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP10 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2020 0 2020 -30 {lab=VDDA}
T {output NOR, long for low leakage} 2440 -60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MP9 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror input, long for matching} 240 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 400 220 430 {lab=VSS}
T {two copies of MN1 make the 1:2 mirror} 440 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN2A L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 420 400 420 430 {lab=VSS}
T {two copies of MN1 make the 1:2 mirror} 640 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN2B L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 620 400 620 430 {lab=VSS}
T {second stage, trips near 0.5 V on FIRST} 840 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 820 400 820 430 {lab=VSS}
T {weak pull-down, a few uA} 1440 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MN5 L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1420 400 1420 430 {lab=VSS}
T {hold NAND} 1640 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output NOR, holds CMP low} 2040 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2020 400 2020 430 {lab=VSS}
T {output NOR} 2240 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MN9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2220 400 2220 430 {lab=VSS}
T {parks FIRST low while held} 2640 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MN10 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2620 400 2620 430 {lab=VSS}
T {hold NAND} 1840 560 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 620 0 0 {name=MN7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1820 620 1820 650 {lab=VSS}
T {four bias-resistor lengths, sets V_TH with the tail} 340 -200 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -140 1 0 {name=RD W=1.41 L=283.2 model=res_high_po spiceprefix=X mult=1}
N 220 -290 220 -250 {lab=S2}
N 220 -30 220 -250 {lab=S2}
N 370 -140 370 -250 {lab=S2}
N 220 -250 370 -250 {lab=S2}
N 180 -320 180 -440 {lab=VBP}
N 580 -320 580 -440 {lab=VBP}
N 980 -320 980 -440 {lab=VBP}
N 1180 -320 1180 -440 {lab=VBP}
N 1380 -320 1380 -440 {lab=VBP}
N -100 -440 180 -440 {lab=VBP}
N 180 -440 580 -440 {lab=VBP}
N 580 -440 980 -440 {lab=VBP}
N 980 -440 1180 -440 {lab=VBP}
N 1180 -440 1380 -440 {lab=VBP}
N 620 -290 620 -230 {lab=S3}
N 620 -30 620 -230 {lab=S3}
N 430 -140 430 -230 {lab=S3}
N 430 -230 620 -230 {lab=S3}
N 1020 -290 1020 -210 {lab=HY}
N 1020 -30 1020 -210 {lab=HY}
N 1220 -290 1220 60 {lab=SECOND}
N 980 0 980 60 {lab=SECOND}
N 2020 30 2020 60 {lab=SECOND}
N 2380 0 2380 60 {lab=SECOND}
N 820 370 820 60 {lab=SECOND}
N 2180 400 2180 60 {lab=SECOND}
N 820 60 980 60 {lab=SECOND}
N 980 60 1220 60 {lab=SECOND}
N 1220 60 2020 60 {lab=SECOND}
N 2020 60 2180 60 {lab=SECOND}
N 2180 60 2380 60 {lab=SECOND}
N 1420 -290 1420 80 {lab=BIAS_OK}
N 1580 0 1580 80 {lab=BIAS_OK}
N 1980 0 1980 80 {lab=BIAS_OK}
N 1420 370 1420 80 {lab=BIAS_OK}
N 1580 400 1580 80 {lab=BIAS_OK}
N 1420 80 1580 80 {lab=BIAS_OK}
N 1580 80 1980 80 {lab=BIAS_OK}
N 2820 -290 2820 -190 {lab=PULLUP}
N 2420 -30 2420 -190 {lab=PULLUP}
N 2420 -190 2820 -190 {lab=PULLUP}
N 2780 -320 2780 100 {lab=HOLD}
N 1620 30 1620 100 {lab=HOLD}
N 1820 30 1820 100 {lab=HOLD}
N 1620 370 1620 100 {lab=HOLD}
N 1980 400 1980 100 {lab=HOLD}
N 2580 400 2580 100 {lab=HOLD}
N 1620 100 1820 100 {lab=HOLD}
N 1820 100 1980 100 {lab=HOLD}
N 1980 100 2580 100 {lab=HOLD}
N 2580 100 2780 100 {lab=HOLD}
N 220 30 220 120 {lab=D2}
N 220 370 220 120 {lab=D2}
N 180 400 180 120 {lab=D2}
N 380 400 380 120 {lab=D2}
N 580 400 580 120 {lab=D2}
N 180 120 220 120 {lab=D2}
N 220 120 380 120 {lab=D2}
N 380 120 580 120 {lab=D2}
N 180 0 180 -170 {lab=IFP}
N -100 -170 180 -170 {lab=IFP}
N 620 30 620 140 {lab=FIRST}
N 1020 30 1020 140 {lab=FIRST}
N 420 370 420 140 {lab=FIRST}
N 620 370 620 140 {lab=FIRST}
N 780 400 780 140 {lab=FIRST}
N 2620 370 2620 140 {lab=FIRST}
N 420 140 620 140 {lab=FIRST}
N 620 140 780 140 {lab=FIRST}
N 780 140 1020 140 {lab=FIRST}
N 1020 140 2620 140 {lab=FIRST}
N 580 0 580 -150 {lab=IFN}
N -100 -150 580 -150 {lab=IFN}
N 1780 0 1780 160 {lab=EN}
N 1780 620 1780 160 {lab=EN}
N -100 160 1780 160 {lab=EN}
N 2420 30 2420 180 {lab=CMP}
N 2020 370 2020 180 {lab=CMP}
N 2220 370 2220 180 {lab=CMP}
N -100 180 2020 180 {lab=CMP}
N 2020 180 2220 180 {lab=CMP}
N 2220 180 2420 180 {lab=CMP}
N 1620 430 1620 460 {lab=STACK}
N 1820 590 1820 460 {lab=STACK}
N 1620 460 1820 460 {lab=STACK}
C {lab_pin.sym} 220 -350 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 -350 0 0 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 -350 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 -350 0 0 {name=l4 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 -350 0 0 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2820 -350 0 0 {name=l6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 0 0 0 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 -30 0 0 {name=l8 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 -30 0 0 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 -30 0 0 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2420 0 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 430 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 430 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 430 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 430 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 430 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 400 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 400 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 430 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 430 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 430 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 650 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -160 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -250 0 0 {name=l24 sig_type=std_logic lab=S2}
C {lab_pin.sym} -100 -440 0 0 {name=l25 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 430 -230 0 0 {name=l26 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1020 -210 0 0 {name=l27 sig_type=std_logic lab=HY}
C {lab_pin.sym} 820 60 0 0 {name=l28 sig_type=std_logic lab=SECOND}
C {lab_pin.sym} 1420 80 0 0 {name=l29 sig_type=std_logic lab=BIAS_OK}
C {lab_pin.sym} 2420 -190 0 0 {name=l30 sig_type=std_logic lab=PULLUP}
C {lab_pin.sym} 1620 100 0 0 {name=l31 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 180 120 0 0 {name=l32 sig_type=std_logic lab=D2}
C {lab_pin.sym} -100 -170 0 0 {name=l33 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 420 140 0 0 {name=l34 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} -100 -150 0 0 {name=l35 sig_type=std_logic lab=IFN}
C {lab_pin.sym} -100 160 0 0 {name=l36 sig_type=std_logic lab=EN}
C {lab_pin.sym} -100 180 0 0 {name=l37 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1620 460 0 0 {name=l38 sig_type=std_logic lab=STACK}
