sg13g2_inv_1 alone at 0.3 pF, for the hand calculation of the drive ratio
vdd vdd 0 {vdd}
vin in 0 pwl(0 0 1n 0 1.161n {vdd} 6n {vdd} 6.161n 0)
xdut out in vdd 0 sg13g2_inv_1
cload out 0 0.3p
.control
tran 1p 11n
let top = 0.8 * v(vdd)[0]
let bottom = 0.2 * v(vdd)[0]
meas tran rise trig v(out) val=$&bottom rise=1 targ v(out) val=$&top rise=1
meas tran fall trig v(out) val=$&top fall=1 targ v(out) val=$&bottom fall=1
.endc
.end
