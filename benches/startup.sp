* Bias start-up from the zero-current state
.param vdd=1.8

* Supply and enable
VDDA VDDA 0 {vdd}
VSS VSS 0 0
VEN EN_DRIVE 0 PWL(0 0 100n 0 101n {vdd})

* bias-current setting, nominal unless a setting deck overrides it
.param iset1=0 iset0=1
viset1 ISET1 0 {iset1*vdd}
viset0 ISET0 0 {iset0*vdd}
REN EN_DRIVE EN 100

xbias VDDA VSS EN ISET1 ISET0 VBP VBN SEL_B SEL_C bias

* Load VBP with the comparator and spare mirror gates, 8 units
XLOADP LOADP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=8 m=8
VPROBEP LOADP 0 0

* Load VBN with the IF buffer, LNA and spare mirror gates, 12 units
XLOADN LOADN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=12 m=12
VPROBEN VDDA LOADN 0

.control
echo "startup: transient from all nodes at 0 V, EN rises at 100 ns"
tran 0.2n 3.1u uic

* Take final values over the last 200 ns
let unit_p = i(vprobep) / 8
let unit_n = i(vproben) / 12
let own = -i(vdda) - i(vprobep) - i(vproben)
let final_p = -1
let final_n = -1
let final_own = -1
meas tran final_p avg unit_p from=2.9u to=3.1u
meas tran final_n avg unit_n from=2.9u to=3.1u
meas tran final_own avg own from=2.9u to=3.1u

* Find the last entry into the 1% band
let settled_at = -1
if final_p > 10u
  let band = abs(unit_p / final_p - 1)
  meas tran settled_at when band=0.01 fall=last
end

* Print figures only when every measure ran
if final_p > -1 and final_n > -1 and final_own > -1
  let i_unit_ua = final_p * 1e6
  let i_unit_n_ua = final_n * 1e6
  let i_bias_ua = final_own * 1e6
  if final_p > 10u and settled_at > 100n
    let t_start_ns = (settled_at - 100n) * 1e9
    print t_start_ns
  end
  if final_p <= 10u
    echo "startup: the bias did not start, t_start_ns is the run length after EN, a lower bound"
    let t_start_ns = 3000
    print t_start_ns
  end
  if final_p > 10u and settled_at <= 100n
    echo "startup: the settling measure failed, no t_start_ns printed"
  end
  print i_unit_ua
  print i_unit_n_ua
  print i_bias_ua
else
  echo "startup: a measure failed, no figures printed"
end
.endc
.end
