blk_ddta_leg: output leg current against V(P)
.param vdd=3.3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/ddta_core.sp
.include ../circuit/ddta.sp

.subckt legdut p params: vs=3.3
Vdd vdd 0 {vs}
Vrs vrs 0 {vs/2}
Rref vrs vref 1k
Vip vip 0 {vs/2+0.01}
Vin vin 0 {vs/2-0.01}
Rinp vip inp 1k
Rinn vin inn 1k
Iib ibm 0 5u
Rib ibm 0 20e6
Rfa fa 0 1e12
Rfb fb 0 1e12
Xd vdd 0 inp inn vref p fa fb ibm ddta
.ends legdut

Xa pa legdut vs={vdd}
Xb pb legdut vs=3.0
Vpa pa 0 dc {vdd/2} ac 1
Vpb pb 0 dc 1.5 ac 1

.control
set num_threads=1
dc vpa 0.3 2.7 0.01
let ia = i(vpa)
let vha = v(xa.vrs)[0]
meas dc ia_ref find ia at=$&vha
let dva = abs(ia/ia_ref - 1)*100
meas dc flat_a max dva
dc vpb 0.3 2.7 0.01
let ib = i(vpb)
meas dc ib_ref find ib at=1.5
let dvb = abs(ib/ib_ref - 1)*100
meas dc flat_b max dvb
ac lin 1 125k 125k
let za = abs(1/i(vpa))
let zb = abs(1/i(vpb))
let ca = imag(i(vpa))/(2*pi*125e3)
let leg_flat_pct = dc1.flat_a
if dc2.flat_b > dc1.flat_a
  let leg_flat_pct = dc2.flat_b
end
let zleg_125k_mohm = za/1e6
if zb < za
  let zleg_125k_mohm = zb/1e6
end
let c_p_ff = abs(ca)*1e15
print dc1.ia_ref dc2.ib_ref dc1.flat_a dc2.flat_b
print leg_flat_pct zleg_125k_mohm c_p_ff
.endc
.end
