blk_trim: trim transfer through the master
.param vdd=3.3 vddd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option wnflag=1
.include ../circuit/bias.sp
.include ../circuit/ddta_core.sp
.include ../circuit/ddta.sp
.include ../circuit/lvlshift.sp
.include ../circuit/trimdac.sp

Vdd  vdd  0 {vdd}
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
* IREF: 5 uA from VDD with a 20 MOhm shunt
Iref vdd iref 5u
Rirf vdd iref 20meg
* mid-supply reference; the master's inputs and VREF through 1 kOhm each, P held by Vp
Vrs  vrs 0 {vdd/2}
Rref vrs vref 1k
Rinp vrs inp 1k
Rinn vrs inn 1k
Vp   p vrs 0
* the slave's bias output is not used here: a 100 kOhm load to VDD keeps its sink in saturation
Ribs vdd ibs 100k

Xb vdd 0 iref ibm ibs ibd bias
Xm vdd 0 inp inn vref p fa fb ibm ddta
Xt vdda 0 vddd t0 t1 t2 t3 t4 t5 th ibd fa fb trimdac

* trim bits: DC sources on VDDD through 50 Ohm
Vt0 t0s 0 0
Vt1 t1s 0 0
Vt2 t2s 0 0
Vt3 t3s 0 0
Vt4 t4s 0 0
Vt5 t5s 0 0
Vth ths 0 0
Rt0 t0s t0 50
Rt1 t1s t1 50
Rt2 t2s t2 50
Rt3 t3s t3 50
Rt4 t4s t4 50
Rt5 t5s t5 50
Rth ths th 50

.control
set num_threads=1
* VDDD as the deck sets it, read from a first operating point
op
let vdv = v(vddd)
setplot const
let vddd = op1.vdv
destroy op1
let ip = vector(64) * 0
let code = 0
while code < 64
  let b0 = vddd * (code - 2 * floor(code / 2))
  let b1 = vddd * (floor(code / 2) - 2 * floor(code / 4))
  let b2 = vddd * (floor(code / 4) - 2 * floor(code / 8))
  let b3 = vddd * (floor(code / 8) - 2 * floor(code / 16))
  let b4 = vddd * (floor(code / 16) - 2 * floor(code / 32))
  let b5 = vddd * floor(code / 32)
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vt4 dc = $&b4
  alter vt5 dc = $&b5
  op
  let ipc = i(vp) / 1u
  let vib = v(ibd)
  let vfa = v(fa)
  let vfb = v(fb)
  let idd = -(i(vdda) + i(vddd)) / 1u
  setplot const
  let ip[code] = op1.ipc
  if code eq 32
    let i_mid_ua = op1.ipc
    let v_ibd = op1.vib
    let v_fa = op1.vfa
    let v_fb = op1.vfb
    let idd_dac_ua = op1.idd
  end
  destroy op1
  let code = code + 1
end
* code 32 with the half-LSB unit on
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
let b5 = vddd
alter vt5 dc = $&b5
alter vth dc = $&b5
op
let ipc = i(vp) / 1u
setplot const
let i_th = op1.ipc
destroy op1

let range_lo_ua = ip[0]
let range_hi_ua = ip[63]
let range_half_ua = (ip[63] - ip[0]) / 2
let lsb_ua = (ip[63] - ip[0]) / 63
let steps = ip[1,63] - ip[0,62]
let dnl = abs(steps / lsb_ua - 1)
let dnl_max_lsb = vecmax(dnl)
let ideal = ip[0] + lsb_ua * vector(64)
let inl_max_lsb = vecmax(abs(ip - ideal)) / lsb_ua
let th_step_lsb = (i_th - i_mid_ua) / lsb_ua
print ip
print lsb_ua dnl_max_lsb inl_max_lsb
print range_lo_ua range_hi_ua range_half_ua i_mid_ua
print th_step_lsb idd_dac_ua
print v_ibd v_fa v_fb
.endc
.end
