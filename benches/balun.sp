Balun insertion loss and match
.include models/balun.spice

* port source
vport emf 0 dc 0 ac 1
rport emf port 50
xbalun port outp outn balun

* The load is two 50 ohm resistors to ground. A floating 100 ohm resistor
* would leave the outputs a large common mode and read 0.15 dB less loss.
rloadp outp 0 50
rloadn outn 0 50

.control
ac lin 401 0.7g 1.1g

* available power over differential load power, and S11 from the port voltage
let vd = (v(outp) - v(outn)) / v(emf)
let loss = -db(sqrt(2) * vd)
let s11 = db(2 * v(port) / v(emf) - 1)

meas ac il_db find loss at=915meg
meas ac s11_db find s11 at=915meg
meas ac s11_max_db max s11 from=0.8g to=1.0g
.endc
.end
