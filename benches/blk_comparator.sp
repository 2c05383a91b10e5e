blk_comparator: decisions and decision delay
.param vdd=3.3 vddd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/lvlshift.sp
.include ../circuit/comparator.sp
.temp 27

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
* differential input d(t) and the two inputs about VREF
Vd dn 0 PWL(0 0.001 1e-06 0.001 1.005e-06 -0.001 2e-06 -0.001 2.005e-06 0.01 3e-06 0.01 3.005e-06 -0.01 4e-06 -0.01 4.005e-06 1 5e-06 1 5.005e-06 -1 6e-06 -1 6.005e-06 0.0001 7e-06 0.0001 7.005e-06 -0.0001 8e-06 -0.0001 8.005e-06 1.5 9e-06 1.5 9.005e-06 -1.5 1e-05 -1.5 1.0005e-05 1 1.1e-05 1 1.1005e-05 1 1.2e-05 1 1.2005e-05 0.001)
Bca cas 0 V = {vdd/2} + v(dn)/2
Bcb cbs 0 V = {vdd/2} - v(dn)/2
Rsa cas ca 2k
Rsb cbs cb 2k
* clock and enable (normalised PWL times VDDD), 50 Ohm source resistance
Vcn cn 0 PWL(0 1 5e-07 1 5.05e-07 0 1e-06 0 1.005e-06 1 1.5e-06 1 1.505e-06 0 2e-06 0 2.005e-06 1 2.5e-06 1 2.505e-06 0 3e-06 0 3.005e-06 1 3.5e-06 1 3.505e-06 0 4e-06 0 4.005e-06 1 4.5e-06 1 4.505e-06 0 5e-06 0 5.005e-06 1 5.5e-06 1 5.505e-06 0 6e-06 0 6.005e-06 1 6.5e-06 1 6.505e-06 0 7e-06 0 7.005e-06 1 7.5e-06 1 7.505e-06 0 8e-06 0 8.005e-06 1 8.5e-06 1 8.505e-06 0 9e-06 0 9.005e-06 1 9.5e-06 1 9.505e-06 0 1e-05 0 1.0005e-05 1 1.05e-05 1 1.0505e-05 0 1.1e-05 0 1.1005e-05 1 1.15e-05 1 1.1505e-05 0 1.2e-05 0 1.2005e-05 1 1.25e-05 1 1.2505e-05 0 1.3e-05 0 1.3005e-05 1)
Ven enn 0 PWL(0 1 1e-06 1 1.005e-06 1 2e-06 1 2.005e-06 1 3e-06 1 3.005e-06 1 4e-06 1 4.005e-06 1 5e-06 1 5.005e-06 1 6e-06 1 6.005e-06 1 7e-06 1 7.005e-06 1 8e-06 1 8.005e-06 1 9e-06 1 9.005e-06 1 1e-05 1 1.0005e-05 0 1.1e-05 0 1.1005e-05 0 1.2e-05 0 1.2005e-05 1 1.3e-05 1 1.3005e-05 0)
Bclk clks 0 V = {vddd} * v(cn)
Ben ens 0 V = {vddd} * v(enn)
Rclk clks clk 50
Ren ens en 50

X1 vdd 0 vddd ca cb clk en cmp comparator
* SR latch starts from a defined state (CMP = 0)
.ic v(x1.q)=0 v(x1.qb)={vdd}

.control
set num_threads=1
save v(clk) v(cmp) v(ca) v(cb) v(en) i(vdd) i(vddd) v(vddd) v(x1.xa) v(x1.xb)
* a 1 mV decision needs the regeneration resolved: with a 0.5 ns step the old latch read right
* where a 0.04 ns step showed it 10 mV off
tran 0.01n 1.6e-05 0 0.04n uic
let vh = v(vddd)[0] / 2
let vlo = 0.3 * v(vddd)[0]
let vhi = 0.7 * v(vddd)[0]
let nbad = 0
let nmid = 0
let dmax = 0
set exp = ( 1 0 1 0 1 0 1 0 1 0 0 0 1 )
set enl = ( 1 1 1 1 1 1 1 1 1 1 0 0 1 )
let k = 0
foreach e $exp
  let ts = (k + 1) * 1e-06 - 10n
  let tf = k * 1e-06 + 5e-07
  let dec = -1
  meas tran dec find v(cmp) at=$&ts
  if dec lt -0.5
    let nbad = nbad + 1
  end
  if dec gt vlo
    if dec lt vhi
      let nmid = nmid + 1
    end
  end
  let b = dec gt vh
  let okk = b eq $e
  if okk eq 0
    let nbad = nbad + 1
  end
  echo dec_$&k = $&b
  echo ok_$&k = $&okk
  let k = k + 1
end
* delays only where EN was high and the decision flips CMP; in cycle 12 EN rises with CLK, and
* the short evaluation between the two level shifters' edges decides on cycle 11's +1 V first
compose expv values 1 0 1 0 1 0 1 0 1 0 0 0 1
let k = 0
foreach e $enl
  let tf = k * 1e-06 + 5e-07
  let before = -1
  meas tran before find v(cmp) at=$&tf
  let held = (before gt vh) eq expv[k]
  if held eq 1
    echo delay_ns_$&k = none, CMP already held the decision
  end
  let todo = ($e eq 1) and (held eq 0)
  if todo
    let tdl = -1
    meas tran tdl trig v(clk) val=$&vh fall=1 td=$&tf targ v(cmp) val=$&vh cross=1 td=$&tf
    let dns = tdl / 1n
    if tdl lt 0
      let nbad = nbad + 1
      echo delay_ns_$&k = failed
    else
      echo delay_ns_$&k = $&dns
      if dns gt dmax
        let dmax = dns
      end
    end
  end
  let k = k + 1
end
let delay_max_ns = dmax
let decisions_ok = nbad eq 0
let mid_level_flags = nmid
* idle: CLK high, EN low, last period
meas tran iddi avg i(vdd) from=1.5e-05 to=1.6e-05
meas tran idddi avg i(vddd) from=1.5e-05 to=1.6e-05
let idle_ua = (abs(iddi) + abs(idddi)) / 1u
print delay_max_ns decisions_ok mid_level_flags idle_ua
* CMP's edges (10 to 90 %), the input transition the controller's SDC allows for
let v10 = 0.1 * v(vddd)[0]
let v90 = 0.9 * v(vddd)[0]
meas tran trc trig v(cmp) val=$&v10 rise=1 targ v(cmp) val=$&v90 rise=1
meas tran tfc trig v(cmp) val=$&v90 fall=1 td=1u targ v(cmp) val=$&v10 fall=1 td=1u
let cmp_rise_ns = trc / 1n
let cmp_fall_ns = tfc / 1n
print cmp_rise_ns cmp_fall_ns
.endc
.end
