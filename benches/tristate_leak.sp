tristate_leak: current into Z with the driver off, per um of output-stack width, over that of sg13g2_einvn_2
* The plan's tristate_leak row, with design review R2. Z is held at VDD, where the NMOS stack leaks,
* and at ground, where the PMOS stack does, with the data input at each level. The stacks of
* vimux_einv_1 are 0.74 um (NMOS) and 1.12 um (PMOS) wide, those of sg13g2_einvn_2 1.48 um and 2.24 um.
* Each ratio is printed as "ratio = value", in the order (A low, Z high), (A high, Z high),
* (A low, Z low), (A high, Z low).

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* vimux_einv_1 disabled, EN low
vz1 z1 0 {vdd}
x1 z1 lo lo vdd 0 vimux_einv_1
vz2 z2 0 {vdd}
x2 z2 hi lo vdd 0 vimux_einv_1
vz3 z3 0 0
x3 z3 lo lo vdd 0 vimux_einv_1
vz4 z4 0 0
x4 z4 hi lo vdd 0 vimux_einv_1

* sg13g2_einvn_2 disabled, TE_B high
vk1 k1 0 {vdd}
xk1 k1 lo hi vdd 0 sg13g2_einvn_2
vk2 k2 0 {vdd}
xk2 k2 hi hi vdd 0 sg13g2_einvn_2
vk3 k3 0 0
xk3 k3 lo hi vdd 0 sg13g2_einvn_2
vk4 k4 0 0
xk4 k4 hi hi vdd 0 sg13g2_einvn_2

.control
op
* ngspice's i(source) is negative where the source drives current into the pin
let r1 = (abs(i(vz1)) / 0.74) / (abs(i(vk1)) / 1.48)
let r2 = (abs(i(vz2)) / 0.74) / (abs(i(vk2)) / 1.48)
let r3 = (abs(i(vz3)) / 1.12) / (abs(i(vk3)) / 2.24)
let r4 = (abs(i(vz4)) / 1.12) / (abs(i(vk4)) / 2.24)
echo "ratio = $&r1"
echo "ratio = $&r2"
echo "ratio = $&r3"
echo "ratio = $&r4"
.endc
.end
