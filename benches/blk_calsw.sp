blk_calsw: switch on-resistance, Rcal and leakage
.param vdd=3.3 vddd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/lvlshift.sp
.include ../circuit/calsw.sp
.temp 27

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
* VREF from the reference buffer: mid-supply through 1 kOhm
Vref vrefs 0 {vdd/2}
Rref vrefs vref 1k
* CAL logic input through 50 Ohm (static in these analyses)
Vcal cals 0 {vddd}
Rcal_in cals cal 50
* P forced by Vp (swept); Q follows P (Eq) plus a step Vq used for the Rcal test
Vp p 0 dc 1.65 ac 1
Eq qx 0 p 0 1
Vq q qx 0
* 1 uA test current into CA for Ron (20 MOhm shunt)
Itest 0 ca 1u
Rtest ca 0 20meg

X1 vdd 0 vddd cal vref p q ca cb calsw

.control
set num_threads=1
* --- Ron of S1 with CAL = 1: P = Q = V, 1 uA into CA; Ron = (V(CA) - V(P)) / I(S1)
dc Vp 0.3 3.01 0.01
let is1 = i(vp)
let ron = (v(ca) - v(p)) / is1
let ron_k = ron / 1k
meas dc ron_kohm_0v3 find ron_k at=0.3
meas dc ron_kohm_1v0 find ron_k at=1.0
meas dc ron_kohm_1v65 find ron_k at=1.65
meas dc ron_kohm_2v3 find ron_k at=2.3
meas dc ron_kohm_3v0 find ron_k at=3.0
let ron_max_kohm = vecmax(ron_k)
print ron_max_kohm
* --- Rcal: CAL = 1, no test current, P = 1.75, Q = 1.55; Rcal = V(CA,CB) / I(S1)
alter Itest dc = 0
alter Vp dc = 1.75
alter Vq dc = -0.2
op
let rcal_kohm = abs((v(ca) - v(cb)) / i(vp)) / 1k
let ron_s1s2_kohm = abs((v(p) - v(q)) / i(vp)) / 1k - rcal_kohm
print rcal_kohm ron_s1s2_kohm
* --- CAL = 0: off capacitance at P (1 MHz) and leakage into P
alter Vcal dc = 0
alter Vq dc = 0
set cv = ( 0.3 1.65 3.0 )
set i = 0
foreach vp $cv
  alter Vp dc = $vp
  ac lin 1 1meg 1meg
  let c = abs(imag(i(vp))) / (2 * pi * 1e6) / 1e-15
  echo c_p_off_ff_at_$vp = $&c
  set c$i = "$&c"
  let i = $i + 1
  set i = "$&i"
end
foreach vp 0.3 3.0
  alter Vp dc = $vp
  op
  let l = abs(i(vp)) / 1e-12
  echo ileak_p_pa_at_$vp = $&l
  set l$vp = "$&l"
end
let caoff = (v(ca) - v(vref)) / 1m
let ca_off_mv = caoff
print ca_off_mv
* worst cases (variables survive the change of plot)
let c_p_off_ff = max($c0, max($c1, $c2))
let ileak_p_pa = max($l0.3, $l3.0)
print c_p_off_ff ileak_p_pa
.endc
.end
