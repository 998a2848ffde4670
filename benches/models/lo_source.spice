* Bench LO, complementary square waves

* The swing is the deck's global vdd, so the LO follows each corner's supply.
* lo_on=0 holds both outputs at 0 V for power-down and test mode.
.subckt lo_source LOP LON params: lo_on=1 freq=915e6 edge=100p
vlop lop_emf 0 pulse(0 {lo_on*vdd} 0 {edge} {edge} {0.5/freq-edge} {1/freq})
vlon lon_emf 0 pulse({lo_on*vdd} 0 0 {edge} {edge} {0.5/freq-edge} {1/freq})
rlop lop_emf LOP 50
rlon lon_emf LON 50
.ends lo_source
