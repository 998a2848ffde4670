* Written by xschem from xschem/lna.sch (the Makefile's netlist rule), after M4 went to W=4.8 and the low-power resistors R_L to L=0.7, and kept as the reference that a redrawn schematic's netlist must match
.subckt lna VDDA VSS INP INN OUTP OUTN VBN SEL_B SEL_C
*.PININFO VDDA:B VSS:B INP:I INN:I OUTP:O OUTN:O VBN:I SEL_B:I SEL_C:I
XM2P XP GP VDDA VDDA sky130_fd_pr__pfet_01v8_hvt L=0.18 W=360 nf=90 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM1P XP INP VSS VSS sky130_fd_pr__nfet_01v8 L=0.18 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC1P INP GP sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
XR1P GP BP VSS sky130_fd_pr__res_high_po W=0.35 L=8 mult=1 m=1
XRFP INP XP VSS sky130_fd_pr__res_high_po W=1.41 L=10.5 mult=1 m=1
XM5P OUTP XP SOP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=50 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRSP SBP SOP VSS sky130_fd_pr__res_high_po W=5.73 L=2.1 mult=1 m=1
XM6P INN XP SRP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM7P SRP VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2N XN GN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt L=0.18 W=360 nf=90 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM1N XN INN VSS VSS sky130_fd_pr__nfet_01v8 L=0.18 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC1N INN GN sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
XR1N GN BP VSS sky130_fd_pr__res_high_po W=0.35 L=8 mult=1 m=1
XRFN INN XN VSS sky130_fd_pr__res_high_po W=1.41 L=10.5 mult=1 m=1
XM5N OUTN XN SON VSS sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=50 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRSN SBN SON VSS sky130_fd_pr__res_high_po W=5.73 L=2.1 mult=1 m=1
XM6N INP XN SRN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM7N SRN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRDEG SRN SRP VSS sky130_fd_pr__res_high_po W=1.41 L=10 mult=1 m=1
XM3 BP BP VDDA VDDA sky130_fd_pr__pfet_01v8_hvt L=0.18 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM4 BP VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4.8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRLP VSS SBP VSS sky130_fd_pr__res_high_po W=1.41 L=0.7 mult=1 m=1
XMSBP SBP SEL_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRHP SHP SOP VSS sky130_fd_pr__res_high_po W=2.82 L=1 mult=1 m=1
XMSCP SHP SEL_C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRLN VSS SBN VSS sky130_fd_pr__res_high_po W=1.41 L=0.7 mult=1 m=1
XMSBN SBN SEL_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRHN SHN SON VSS sky130_fd_pr__res_high_po W=2.82 L=1 mult=1 m=1
XMSCN SHN SEL_C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
