second deck: vimux_einv_1 A to Z, supply energy over one whole pulse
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
meas tran charge integ i(vdd) from=0 to=7n
echo "result $&charge"
.endc
.end
