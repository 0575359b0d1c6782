second deck: vimux_einv_1 leakage with A and EN high
.lib cornerMOSlv.lib mos_{process}
.include {netlist}
.temp {temp}
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
va a 0 {vdd}
x1 z a en vdd vss vimux_einv_1
.control
op
echo "result $&vdd#branch $&ven#branch $&va#branch"
.endc
.end
