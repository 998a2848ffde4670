* Lattice balun, 50 ohm to 100 ohm at 915 MHz

* A lattice balun matches R1 to R2 when each arm has Z = sqrt(R1 R2) = 70.71 ohm
* at w0 = 2 pi 915 MHz, so L = Z / w0 = 12.30 nH and C = 1 / (w0 Z) = 2.460 pF.
* A Q of 20 gives every element a series resistance of Z / 20 = 3.536 ohm.
.subckt balun PORT OUTP OUTN

* low-pass arm to OUTP
llow PORT low_l 12.30n
rlow_l low_l low 3.536
clow low low_c 2.460p
rlow_c low_c 0 3.536

* high-pass arm to OUTN
chigh PORT high_c 2.460p
rhigh_c high_c high 3.536
lhigh high high_l 12.30n
rhigh_l high_l 0 3.536

* board DC blocks
cblockp low OUTP 100p
cblockn high OUTN 100p
.ends balun
