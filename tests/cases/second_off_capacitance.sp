second deck: vimux_einv_1 output Z switched off, small-signal capacitance at mid-supply
.lib cornerMOSlv.lib mos_{process}
.include {netlist}
.temp {temp}
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 0
va a 0 {a}
vz z 0 dc {half} ac 1
x1 z a en vdd vss vimux_einv_1
.control
ac lin 1 1meg 1meg
let c = -imag(i(vz)) / (2 * pi * 1e6)
echo "result $&c"
.endc
.end
