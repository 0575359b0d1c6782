narrow gate: on-resistance and A0 to X delay of vimux_mux4_2 with 0.89/0.51 um transmission gates against 1.12/0.74 um

* ngspice takes M cards only for built-in models, so the devices of cells/vimux_mux4_2.cdl are
* written here as X cards, with the widths of the eight transmission gates as parameters.
* Junction areas are left to the kit's schematic defaults (as = ad = w * 0.34 um for one finger),
* so the diffusion on N01 and M shrinks with the gate width as it would in the layout.
.subckt mux4 x a0 a1 a2 a3 s0 s1 vdd vss wp=1.12u wn=0.74u
xps0 s0b s0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xns0 s0b s0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xps1 s1b s1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xns1 s1b s1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xpa0 n01 s0 a0 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xna0 n01 s0b a0 vss sg13_lv_nmos w={wn} l=0.13u ng=1
xpa1 n01 s0b a1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xna1 n01 s0 a1 vss sg13_lv_nmos w={wn} l=0.13u ng=1
xpa2 n23 s0 a2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xna2 n23 s0b a2 vss sg13_lv_nmos w={wn} l=0.13u ng=1
xpa3 n23 s0b a3 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xna3 n23 s0 a3 vss sg13_lv_nmos w={wn} l=0.13u ng=1
xpb0 m s1 n01 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xnb0 m s1b n01 vss sg13_lv_nmos w={wn} l=0.13u ng=1
xpb1 m s1b n23 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xnb1 m s1 n23 vss sg13_lv_nmos w={wn} l=0.13u ng=1
xpxb xb m vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xnxb xb m vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xpx x xb vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xnx x xb vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2
.ends

* one gate, both devices on, and each of its devices alone, between hi and lo
.subckt gate hi lo vdd vss wp=1.12u wn=0.74u
xp hi vss lo vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xn hi vdd lo vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends
.subckt pside hi lo vdd vss wp=1.12u
xp hi vss lo vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends
.subckt nside hi lo vdd vss wn=0.74u
xn hi vdd lo vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends

vdd vdd 0 {vdd}
.csparam supply = {vdd}

* on-resistance: 10 mV across each gate, centred on the common mode cm
vcm cm 0 0
vhi_narrow hi_narrow cm 5m
vlo_narrow cm lo_narrow 5m
vhi_unit hi_unit cm 5m
vlo_unit cm lo_unit 5m
vhi_narrow_p hi_narrow_p cm 5m
vlo_narrow_p cm lo_narrow_p 5m
vhi_narrow_n hi_narrow_n cm 5m
vlo_narrow_n cm lo_narrow_n 5m
vhi_unit_p hi_unit_p cm 5m
vlo_unit_p cm lo_unit_p 5m
vhi_unit_n hi_unit_n cm 5m
vlo_unit_n cm lo_unit_n 5m
xg_narrow hi_narrow lo_narrow vdd 0 gate wp=0.89u wn=0.51u
xg_unit hi_unit lo_unit vdd 0 gate
xg_narrow_p hi_narrow_p lo_narrow_p vdd 0 pside wp=0.89u
xg_narrow_n hi_narrow_n lo_narrow_n vdd 0 nside wn=0.51u
xg_unit_p hi_unit_p lo_unit_p vdd 0 pside
xg_unit_n hi_unit_n lo_unit_n vdd 0 nside

* delay: A0 through with S0 and S1 low, a ramp of 0.0966 ns from 20 to 80 %
vs s 0 0
vother other 0 0
va0 a0 0 pwl(0 0 1n 0 {1n + 0.161n} {vdd} 9n {vdd} {9n + 0.161n} 0)
xnarrow_23ff x_narrow_23ff a0 other other other s s vdd 0 mux4 wp=0.89u wn=0.51u
xunit_23ff x_unit_23ff a0 other other other s s vdd 0 mux4
xnarrow_47ff x_narrow_47ff a0 other other other s s vdd 0 mux4 wp=0.89u wn=0.51u
xunit_47ff x_unit_47ff a0 other other other s s vdd 0 mux4
xnarrow_600ff x_narrow_600ff a0 other other other s s vdd 0 mux4 wp=0.89u wn=0.51u
xunit_600ff x_unit_600ff a0 other other other s s vdd 0 mux4
c_narrow_23ff x_narrow_23ff 0 0.0234p
c_unit_23ff x_unit_23ff 0 0.0234p
c_narrow_47ff x_narrow_47ff 0 0.0468p
c_unit_47ff x_unit_47ff 0 0.0468p
c_narrow_600ff x_narrow_600ff 0 0.6p
c_unit_600ff x_unit_600ff 0 0.6p

.control
* the biases are kept in the const plot, so that each op can find them
setplot const
let bias_low = 0.05
let bias_mid = supply / 2
let bias_high = supply - 0.05

* resistances in ohm and device conductances in microsiemens
foreach point low mid high
  let bias = bias_{$point}
  alter vcm dc = bias
  op
  foreach width narrow unit
    let resistance = 0.01 / -i(vhi_{$width})
    let conductance_p = -1e6 * i(vhi_{$width}_p) / 0.01
    let conductance_n = -1e6 * i(vhi_{$width}_n) / 0.01
    echo "{$width}_r_{$point}_ohm = $&resistance"
    echo "{$width}_gp_{$point}_us = $&conductance_p"
    echo "{$width}_gn_{$point}_us = $&conductance_n"
  end
  let ratio = i(vhi_unit) / i(vhi_narrow)
  echo "r_ratio_{$point} = $&ratio"
end

* a 2 ps step moved the delays of the extracted 2:1 mux by 0.003 ps against 1 ps
tran 2p 17.001n
let half = 0.5 * supply
let top = 0.8 * supply
let bottom = 0.2 * supply
foreach load 23ff 47ff 600ff
  foreach width narrow unit
    meas tran {$width}_rise_{$load} trig v(a0) val=$&half rise=1 targ v(x_{$width}_{$load}) val=$&half rise=1
    meas tran {$width}_fall_{$load} trig v(a0) val=$&half fall=1 targ v(x_{$width}_{$load}) val=$&half fall=1
    meas tran {$width}_slew_rise_{$load} trig v(x_{$width}_{$load}) val=$&bottom rise=1 targ v(x_{$width}_{$load}) val=$&top rise=1
    meas tran {$width}_slew_fall_{$load} trig v(x_{$width}_{$load}) val=$&top fall=1 targ v(x_{$width}_{$load}) val=$&bottom fall=1
    foreach edge rise fall
      let delay = 1e12 * {$width}_{$edge}_{$load}
      let transition = 1e12 * {$width}_slew_{$edge}_{$load}
      echo "{$width}_{$edge}_ps_{$load} = $&delay"
      echo "{$width}_{$edge}_transition_ps_{$load} = $&transition"
    end
  end
  foreach edge rise fall
    let added = 1e12 * (narrow_{$edge}_{$load} - unit_{$edge}_{$load})
    let share = 100 * (narrow_{$edge}_{$load} / unit_{$edge}_{$load} - 1)
    echo "added_{$edge}_ps_{$load} = $&added"
    echo "added_{$edge}_percent_{$load} = $&share"
  end
end
.endc
.end
