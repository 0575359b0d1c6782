vimux_mux2_4 alone at 1.2 pF, A0 through with S low, for the hand calculation of the drive ratio
vdd vdd 0 {vdd}
vlo lo 0 0
vin in 0 pwl(0 0 1n 0 1.161n {vdd} 6n {vdd} 6.161n 0)
xdut out in lo lo vdd 0 vimux_mux2_4
cload out 0 1.2p
.control
tran 1p 11n
let top = 0.8 * v(vdd)[0]
let bottom = 0.2 * v(vdd)[0]
meas tran rise trig v(out) val=$&bottom rise=1 targ v(out) val=$&top rise=1
meas tran fall trig v(out) val=$&top fall=1 targ v(out) val=$&bottom fall=1
.endc
.end
