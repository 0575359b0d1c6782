second deck: vimux_einv_1 A to Z, delay and transition by ngspice's own measures
.lib cornerMOSlv.lib mos_{process}
.include {netlist}
.temp {temp}
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
va a 0 pulse(0 {vdd} 50p {ramp}n {ramp}n 3n 10n)
x1 z a en vdd vss vimux_einv_1
cload z 0 {load}p
.control
tran 0.5p 7n
meas tran fall_delay trig v(a) val={half} rise=1 targ v(z) val={half} fall=1
meas tran rise_delay trig v(a) val={half} fall=1 targ v(z) val={half} rise=1
meas tran fall_slew trig v(z) val={high} fall=1 targ v(z) val={low} fall=1
meas tran rise_slew trig v(z) val={low} rise=1 targ v(z) val={high} rise=1
echo "result $&fall_delay $&rise_delay $&fall_slew $&rise_slew"
.endc
.end
