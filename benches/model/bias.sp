* Model block run: bias from power-down and from an enabled start

* supplies
vdda VDDA 0 {vdd}
vss VSS 0 0

* converter's bias loads, as in the start-up bench
.subckt bias_loads VDDA VSS VBP VBN
xloadp loadp VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=8 m=8
vprobep loadp VSS 0
xloadn loadn VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=12 m=12
vproben VDDA loadn 0
cvbp VBP VSS 100f
cvbn VBN VSS 100f
.ends

* bias-current setting
viset1 ISET1 0 {iset1*vdd}
viset0 ISET0 0 {iset0*vdd}

* powered down, then enabled at t_enable
ven en_drive 0 pwl(0 0 {t_enable} 0 {t_enable + 100p} {vdd})
ren en_drive EN 100
xbias VDDA VSS EN ISET1 ISET0 VBP VBN SEL_B SEL_C bias
xloads VDDA VSS VBP VBN bias_loads

* Kick the enabled copy with 20 uA into VBN for its first 200 ns, because a bias whose start-up is broken
* also has the zero-current state, and the enabled-start parameters are those of a bias that runs.
vdda_on VDDA_ON 0 {vdd}
xbias_on VDDA_ON VSS VDDA_ON ISET1 ISET0 VBP_ON VBN_ON SEL_B_ON SEL_C_ON bias
xloads_on VDDA_ON VSS VBP_ON VBN_ON bias_loads
ikick 0 VBN_ON pwl(0 20u 200n 20u 250n 0)

.control
set wr_singlescale
* print the scale in full, because ten digits can give two time steps at a breakpoint the same time
set numdgt=16
set wr_vecnames
save v(VBN) v(VBN_ON) v(VBP_ON) v(SEL_B_ON) v(SEL_C_ON) i(vdda) i(vdda_on) i(v.xloads.vproben) i(v.xloads_on.vproben) i(v.xloads_on.vprobep)
tran 1n 4u
let unit = i(v.xloads.vproben) / 12
let unit_on = i(v.xloads_on.vproben) / 12
let idd = -i(vdda)
let own_on = -i(vdda_on) - i(v.xloads_on.vproben) - i(v.xloads_on.vprobep)
wrdata bias.dat unit unit_on idd own_on v(VBN) v(VBN_ON) v(VBP_ON) v(SEL_B_ON) v(SEL_C_ON)
.endc
.end
