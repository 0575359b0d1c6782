drive: output transition of each vimux cell over that of its kit reference, at 0.0966 ns input slew and 0.3 pF per unit of drive
* The plan's drive row, with design review R3: a plain last stage is held against sg13g2_inv_1 at
* 0.3 pF, a stacked stage against sg13g2_einvn_2 (drive 2) at 0.6 pF, and each vimux cell drives
* 0.3 pF per unit of its own drive. Transitions are 20 to 80 % of the supply, as in the Liberty.
* Each ratio is printed as "ratio = value", one line for each cell and output edge, in the order
* einv_1 rise, einv_1 fall, mux2i_1 rise, mux2i_1 fall, mux2_4 rise, mux2_4 fall, mux4_2 rise,
* mux4_2 fall.

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
* a linear ramp whose 20 to 80 % time is 0.0966 ns takes 0.161 ns from rail to rail
vin in 0 pwl(0 0 1n 0 1.161n {vdd} 6n {vdd} 6.161n 0)

* vimux_einv_1, drive 1, enabled: 0.3 pF
xeinv zeinv in hi vdd 0 vimux_einv_1
ceinv zeinv 0 0.3p
* vimux_mux2i_1, drive 1, A0 through with S low: 0.3 pF
xmux2i ymux2i in lo lo vdd 0 vimux_mux2i_1
cmux2i ymux2i 0 0.3p
* vimux_mux2_4, drive 4, A0 through with S low: 1.2 pF
xmux24 xmux24 in lo lo vdd 0 vimux_mux2_4
cmux24 xmux24 0 1.2p
* vimux_mux4_2, drive 2, A0 through with S0 and S1 low: 0.6 pF
xmux42 xmux42 in lo lo lo lo lo vdd 0 vimux_mux4_2
cmux42 xmux42 0 0.6p

* references
xeref zeref in lo vdd 0 sg13g2_einvn_2
ceref zeref 0 0.6p
xiref yiref in vdd 0 sg13g2_inv_1
ciref yiref 0 0.3p

.control
tran 1p 11n
let top = 0.8 * v(vdd)[0]
let bottom = 0.2 * v(vdd)[0]
meas tran einv_rise trig v(zeinv) val=$&bottom rise=1 targ v(zeinv) val=$&top rise=1
meas tran einv_fall trig v(zeinv) val=$&top fall=1 targ v(zeinv) val=$&bottom fall=1
meas tran mux2i_rise trig v(ymux2i) val=$&bottom rise=1 targ v(ymux2i) val=$&top rise=1
meas tran mux2i_fall trig v(ymux2i) val=$&top fall=1 targ v(ymux2i) val=$&bottom fall=1
meas tran mux24_rise trig v(xmux24) val=$&bottom rise=1 targ v(xmux24) val=$&top rise=1
meas tran mux24_fall trig v(xmux24) val=$&top fall=1 targ v(xmux24) val=$&bottom fall=1
meas tran mux42_rise trig v(xmux42) val=$&bottom rise=1 targ v(xmux42) val=$&top rise=1
meas tran mux42_fall trig v(xmux42) val=$&top fall=1 targ v(xmux42) val=$&bottom fall=1
meas tran eref_rise trig v(zeref) val=$&bottom rise=1 targ v(zeref) val=$&top rise=1
meas tran eref_fall trig v(zeref) val=$&top fall=1 targ v(zeref) val=$&bottom fall=1
meas tran iref_rise trig v(yiref) val=$&bottom rise=1 targ v(yiref) val=$&top rise=1
meas tran iref_fall trig v(yiref) val=$&top fall=1 targ v(yiref) val=$&bottom fall=1
let r1 = einv_rise / eref_rise
let r2 = einv_fall / eref_fall
let r3 = mux2i_rise / iref_rise
let r4 = mux2i_fall / iref_fall
let r5 = mux24_rise / iref_rise
let r6 = mux24_fall / iref_fall
let r7 = mux42_rise / iref_rise
let r8 = mux42_fall / iref_fall
echo "ratio = $&r1"
echo "ratio = $&r2"
echo "ratio = $&r3"
echo "ratio = $&r4"
echo "ratio = $&r5"
echo "ratio = $&r6"
echo "ratio = $&r7"
echo "ratio = $&r8"
.endc
.end
