second deck: vimux_einv_1 EN falling with Z held at mid-supply, release and supply energy by ngspice's measures
.lib cornerMOSlv.lib mos_{process}
.include {netlist}
.temp {temp}
vdd vdd 0 {vdd}
vss vss 0 0
va a 0 {a}
ven en 0 pulse({vdd} 0 1n {ramp}n {ramp}n 5n 20n)
vhold z 0 {half}
x1 z a en vdd vss vimux_einv_1
.control
tran 0.5p 3n
meas tran on avg i(vhold) from=0.8n to=1n
let target = 0.1 * on
meas tran enable_half when v(en)={half} fall=1
meas tran released when i(vhold)=$&target cross=1 from=1n
echo "result $&enable_half $&released"
.endc
.end
