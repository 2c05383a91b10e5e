ddta_hd2: master's second harmonic against one matched group
.param vdd=3.3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../circuit/ddta_core.sp
.include ../../circuit/ddta.sp

* supplies and bias as the whole circuit gives them
Vdd vdd 0 {vdd}
Vrs vrs 0 {vdd/2}
Rref vrs vref 1k
Iib ibm 0 5u
Rib ibm 0 20e6

* input: 40 mV pp differential at 125 kHz about VREF, each side through 1 kOhm
Vsp inp0 inpt sin(0 10m 125k 0 0 0)
Vsn inn0 innt sin(0 -10m 125k 0 0 0)
Vcp inpt vrs 0
Vcn innt vrs 0
Rinp inp0 inp 1k
Rinn inn0 inn 1k

* trim stand-in: a DC current from FA to FB, set so that no DC current leaves P
Itrim fa fb 0
Rfa fa 0 1e12
Rfb fb 0 1e12

Xd vdd 0 inp inn vref p fa fb ibm ddta

* load: 100 kOhm between P and Q = 2 VREF - P is 50 kOhm from P to VREF
* C on P: the slave's input gates and the wiring (the plan, section 3)
Rl p pl 50k
Vml pl vrs 0
Cp p 0 0.5p
.save i(vml)

.control
set num_threads=1
* kit's threshold mismatch coefficients, V um
set avt_n = 8.2e-3
set avt_p = 12e-3

* Each case moves one matched group's threshold by its Pelgrom sigma (all its units together),
* nulls the DC load current with the trim stand-in and reads the load current's harmonics.
* h2 static: the part in phase with a static nonlinearity (sign kept); quadrature: the rest.
set cases = ( nominal out rep inn sense_n inp sense_p xret pret fold top )
set nmodel = msky130_fd_pr__nfet_g5v0d10v5
set pmodel = msky130_fd_pr__pfet_g5v0d10v5
set gain0 = 0
foreach c $cases
  * shift the group
  set model = $nmodel
  set avt = $avt_n
  strcmp same $c out
  if $same = 0
    set devs = ( xmo1 xmo2 xmo3 xmo4 )
  end
  strcmp same $c rep
  if $same = 0
    set devs = ( xmr1 xmr2 xmr3 xmr4 )
  end
  strcmp same $c inn
  if $same = 0
    set devs = ( xmn1b )
  end
  strcmp same $c sense_n
  if $same = 0
    set devs = ( xmn2b )
  end
  strcmp same $c inp
  if $same = 0
    set devs = ( xmp1b )
    set model = $pmodel
    set avt = $avt_p
  end
  strcmp same $c sense_p
  if $same = 0
    set devs = ( xmp2b )
    set model = $pmodel
    set avt = $avt_p
  end
  strcmp same $c xret
  if $same = 0
    set devs = ( xmqx1 xmqx2 xmqx3 xmqx4 xmqx5 xmqx6 )
    set model = $pmodel
    set avt = $avt_p
  end
  strcmp same $c pret
  if $same = 0
    set devs = ( xmqp1 xmqp2 xmqp3 xmqp4 xmqp5 xmqp6 )
    set model = $pmodel
    set avt = $avt_p
  end
  strcmp same $c fold
  if $same = 0
    set devs = ( xmnbb )
  end
  strcmp same $c top
  if $same = 0
    set devs = ( xmptb )
    set model = $pmodel
    set avt = $avt_p
  end
  strcmp same $c nominal
  if $same <> 0
    let area = 0
    foreach d $devs
      let area = area + @m.xd.x1.{$d}.{$model}[w] * @m.xd.x1.{$d}.{$model}[l] * 1e12
    end
    let sg = $avt / sqrt(area)
    set sigma = "$&sg"
    foreach d $devs
      let vt = @m.xd.x1.{$d}.{$model}[delvto] + sg
      alter @m.xd.x1.{$d}.{$model}[delvto] = vt
    end
  end
  * null the DC load current (secant on the trim stand-in)
  alter itrim dc = 0
  op
  let e = i(vml)
  set e0 = "$&e"
  alter itrim dc = 1e-7
  op
  let e = i(vml)
  set e1 = "$&e"
  let tr = -1e-7 * $e0 / ($e1 - $e0)
  set tr = "$&tr"
  alter itrim dc = $tr
  op
  let e = i(vml)
  set edc = "$&e"
  * two settled periods
  tran 10n 32u 16u 10n
  linearize i(vml)
  let np = length(time) - 1
  let tw = time[0,np-1]
  let y0 = i(vml)
  let yy = y0[0,np-1]
  let a1 = mean(yy*cos(2*pi*125e3*tw))
  let b1 = mean(yy*sin(2*pi*125e3*tw))
  let a2 = mean(yy*cos(4*pi*125e3*tw))
  let b2 = mean(yy*sin(4*pi*125e3*tw))
  let a3 = mean(yy*cos(6*pi*125e3*tw))
  let b3 = mean(yy*sin(6*pi*125e3*tw))
  let m1 = sqrt(a1^2 + b1^2)
  let pp = a1^2 - b1^2
  let qq = 2*a1*b1
  let h2s = 100 * (a2*pp + b2*qq) / m1^3
  let h2q = 100 * (a2*qq - b2*pp) / m1^3
  let h3 = 100 * sqrt(a3^2 + b3^2) / m1
  let gain = 4 * m1 / 40e-3 * 1e3
  strcmp same $c nominal
  if $same = 0
    set gain0 = "$&gain"
  end
  let dgain = (gain / $gain0 - 1) * 100
  let smv = 0
  strcmp same $c nominal
  if $same <> 0
    let smv = $sigma * 1e3
  end
  let idc = $edc * 1e6
  let itr = $tr * 1e6
  echo "$c: sigma_mv = $&smv gain_pct = $&dgain h2_static_pct = $&h2s h2_quadrature_pct = $&h2q h3_pct = $&h3 idc_ua = $&idc trim_ua = $&itr"
  destroy all
  * put the group back
  strcmp same $c nominal
  if $same <> 0
    foreach d $devs
      let vt = @m.xd.x1.{$d}.{$model}[delvto] - $sigma
      alter @m.xd.x1.{$d}.{$model}[delvto] = vt
    end
  end
end
.endc
.end
