model master: Gm, Rf and the legs' ratio
.param vdd=3.3 vddd=1.8 vinpp=40m rfw=1.41 rfl=3.14
.include ../circuit/ddta.sp

* supplies, IREF and VREF as the harness gives them
Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Iiref vdd iref 5u
Riref vdd iref 20meg
Vvref vref0 0 {vdd/2}
Rvref vref0 vref 1k

* input: half the differential on INP, its mirror on INN, each through 1 kOhm
Vcm cm 0 {vdd/2}
Vdp inp0 cm dc 0 sin(0 {vinpp/4} 125k 0 0 0)
Einn inn0 cm inp0 cm -1
Rinp inp0 inp 1k
Rinn inn0 inn 1k

* P held at mid-supply
Vps ps 0 dc {vdd/2}
Vp p ps 0

Xb vdd 0 iref ibm ibs ibd bias
Ribs vdd ibs 100k
Xm vdd 0 inp inn vref p fa fb ibm ddta
Xt vdd 0 vddd t0 t1 t2 t3 t4 t5 th ibd fa fb trimdac

* trim at mid-code with the half-LSB unit on, as after calibration
Vhi hi 0 {vddd}
Vlo lo 0 0
Rt0 lo t0 50
Rt1 lo t1 50
Rt2 lo t2 50
Rt3 lo t3 50
Rt4 lo t4 50
Rt5 hi t5 50
Rth hi th 50

* a copy of Rf with 20 mV across it: the simulator's own value of Rf
XRc rc rcy 0 sky130_fd_pr__res_high_po W={rfw} L={rfl}
Vrc rc 0 {vdd/2+20m}
Vrcy rcy 0 {vdd/2}

.control
* operating point: Rf and the DC current out of P
op
let rf_sim_ohm = 0.02 / i(vrcy)
let idc_p_ua = i(vp) * 1e6
print rf_sim_ohm idc_p_ua

* one period settles, two are measured
tran 10n 24u
set wr_singlescale
set wr_vecnames
wrdata master_tran.txt v(inp) v(inn) v(xm.x) v(xm.y) i(vp)

echo "master_done = 1"
.endc
.end
