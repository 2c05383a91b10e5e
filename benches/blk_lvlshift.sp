blk_lvlshift: level shifter load and the comparator's CLK and EN paths
.param vdd=3.3 vddd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/lvlshift.sp
.include ../circuit/comparator.sp
.temp 27

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
* comparator inputs held apart; only its CLK and EN paths are read
Vca ca 0 {vdd/2 + 0.01}
Vcb cb 0 {vdd/2 - 0.01}
* CLK and EN from the controller's output cells: 0.3 ns edges through 50 Ohm
Vclk clks 0 PWL(0 0 100n 0 100.3n {vddd} 600n {vddd} 600.3n 0)
Ven ens 0 PWL(0 0 200n 0 200.3n {vddd} 1200n {vddd} 1200.3n 0)
Rclk clks clk 50
Ren ens en 50
X1 vdd 0 vddd ca cb clk en cmp comparator
* one level shifter alone for its input capacitance, input low and input high
Va0 a0 0 0 ac 1
X2 vdd 0 vddd a0 y0 yb0 lvlshift
Va1 a1 0 {vddd} ac 1
X3 vdd 0 vddd a1 y1 yb1 lvlshift

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_in_low_ff = abs(imag(i(va0))) / (2 * pi * 1e6) / 1e-15
let c_in_high_ff = abs(imag(i(va1))) / (2 * pi * 1e6) / 1e-15
print c_in_low_ff c_in_high_ff
save v(clk) v(en) v(x1.clkbh) v(x1.enh) v(vddd) v(vdd)
tran 0.01n 1.5u 0 0.02n
let hl = v(vddd)[0] / 2
let hh = v(vdd)[0] / 2
meas tran tcr trig v(clk) val=$&hl rise=1 targ v(x1.clkbh) val=$&hh fall=1
meas tran tcf trig v(clk) val=$&hl fall=1 targ v(x1.clkbh) val=$&hh rise=1
meas tran ter trig v(en) val=$&hl rise=1 targ v(x1.enh) val=$&hh rise=1
meas tran tef trig v(en) val=$&hl fall=1 targ v(x1.enh) val=$&hh fall=1
let clk_rise_ns = tcr / 1n
let clk_fall_ns = tcf / 1n
let en_rise_ns = ter / 1n
let en_fall_ns = tef / 1n
* phi = EN and not CLK: EN must reach its pin this long after CLK rises, and its fall this long
* before CLK falls, or phi pulses
let en_lag_ns = clk_rise_ns - en_rise_ns
let en_lead_ns = en_fall_ns - clk_fall_ns
print clk_rise_ns clk_fall_ns en_rise_ns en_fall_ns en_lag_ns en_lead_ns
.endc
.end
