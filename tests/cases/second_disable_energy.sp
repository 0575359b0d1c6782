second deck: vimux_einv_1 supply energy of the disabling EN edge, Z on its load
.lib cornerMOSlv.lib mos_{process}
.include {netlist}
.temp {temp}
vdd vdd 0 {vdd}
vss vss 0 0
va a 0 {a}
ven en 0 pulse({vdd} 0 1n {ramp}n {ramp}n 5n 20n)
x1 z a en vdd vss vimux_einv_1
cload z 0 {load}p
.ic v(z)={driven}
.control
tran 0.5p 3n
meas tran charge integ i(vdd) from=1n to=3n
echo "result $&charge"
.endc
.end
