select edge disturbance of a vimux_mux2i_1 shift-by-1 stage, driven data nets against ideal data pins

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear

* ngspice takes M cards only for built-in models, and the kit's sg13_lv_nmos and
* sg13_lv_pmos are subcircuits, so the cell's CDL cannot be included as it is.
* These are its eight devices, copied from cells/vimux_mux2i_1.cdl as X cards.
.subckt mux2i Y A0 A1 S VDD VSS
xps SB S VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
xns SB S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
xpt0 M S A0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
xnt0 M SB A0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
xpt1 M SB A1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
xnt1 M S A1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
xpy Y M VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
xny Y M VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ends

vdd vdd 0 1.2

* select: S rises at 1 ns and falls at 4 ns through an inverter per setup
vsel sel 0 pwl(0 1.2 1n 1.2 1.1n 0 4n 0 4.1n 1.2)

* setup a: data nets 0 1 0 1 held by sg13g2_inv_1
vin0 in0 0 1.2
vin1 in1 0 0
vin2 in2 0 1.2
vin3 in3 0 0
xd0 d0 in0 vdd 0 sg13g2_inv_1
xd1 d1 in1 vdd 0 sg13g2_inv_1
xd2 d2 in2 vdd 0 sg13g2_inv_1
xd3 d3 in3 vdd 0 sg13g2_inv_1
xsa sa sel vdd 0 sg13g2_inv_1
xa0 ya0 d0 d1 sa vdd 0 mux2i
xa1 ya1 d1 d2 sa vdd 0 mux2i
xa2 ya2 d2 d3 sa vdd 0 mux2i
xa3 ya3 d3 d0 sa vdd 0 mux2i
cya0 ya0 0 5f
cya1 ya1 0 5f
cya2 ya2 0 5f
cya3 ya3 0 5f

* setup b: the same values from ideal sources on every data pin
ve0 e0 0 0
ve1 e1 0 1.2
ve2 e2 0 0
ve3 e3 0 1.2
ve0b e0b 0 0
ve1b e1b 0 1.2
ve2b e2b 0 0
ve3b e3b 0 1.2
xsb sb sel vdd 0 sg13g2_inv_1
xb0 yb0 e0 e1b sb vdd 0 mux2i
xb1 yb1 e1 e2b sb vdd 0 mux2i
xb2 yb2 e2 e3b sb vdd 0 mux2i
xb3 yb3 e3 e0b sb vdd 0 mux2i
cyb0 yb0 0 5f
cyb1 yb1 0 5f
cyb2 yb2 0 5f
cyb3 yb3 0 5f

.control
tran 1p 7n 0 2p

* excursion from the rail, s rising (0.9 to 3.9 ns) and falling (3.9 to 7 ns)
let rail = vector(4) * 0
let rail[1] = 1.2
let rail[3] = 1.2
let start_rise = 0.9n
let stop_rise = 3.9n
let start_fall = 3.9n
let stop_fall = 7n
foreach edge rise fall
  let start = start_{$edge}
  let stop = stop_{$edge}
  foreach net 0 1 2 3
    meas tran high max v(d$net) from=$&start to=$&stop
    meas tran low min v(d$net) from=$&start to=$&stop
    let above = 1000 * (high - rail[$net])
    let below = 1000 * (rail[$net] - low)
    let excursion = above
    if below > above
      let excursion = below
    end
    echo "a_d{$net}_excursion_s_{$edge}_mv = $&excursion"
  end
end

* s to y of mux 0: s rise gives y fall, s fall gives y rise
foreach setup a b
  meas tran s_rise_{$setup} when v(s$setup)=0.6 rise=1
  meas tran y_fall_{$setup} when v(y{$setup}0)=0.6 fall=1
  meas tran s_fall_{$setup} when v(s$setup)=0.6 fall=1
  meas tran y_rise_{$setup} when v(y{$setup}0)=0.6 rise=1
  meas tran s_slew_rise_{$setup} trig v(s$setup) val=0.12 rise=1 targ v(s$setup) val=1.08 rise=1
  meas tran s_slew_fall_{$setup} trig v(s$setup) val=1.08 fall=1 targ v(s$setup) val=0.12 fall=1
  let delay_fall = 1e12 * (y_fall_{$setup} - s_rise_{$setup})
  let delay_rise = 1e12 * (y_rise_{$setup} - s_fall_{$setup})
  let slew_rise = 1e12 * s_slew_rise_{$setup}
  let slew_fall = 1e12 * s_slew_fall_{$setup}
  echo "{$setup}_s_to_y_fall_ps = $&delay_fall"
  echo "{$setup}_s_to_y_rise_ps = $&delay_rise"
  echo "{$setup}_s_slew_rise_ps = $&slew_rise"
  echo "{$setup}_s_slew_fall_ps = $&slew_fall"
end
.endc

.end
