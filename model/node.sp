model node: P's loss and A_CL at swing
.param vdd=3.3 vddd=1.8 vinpp=40m vpamp=1 vpphase=0 rload=100k k1on=0
.include ../circuit/destac_core.sp

Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Iiref vdd iref 5u
Riref vdd iref 20meg
Vvref vref0 0 {vdd/2}
Rvref vref0 vref 1k

* the master's input as in the master deck
Vcm cm 0 {vdd/2}
Vdp inp0 cm dc 0 sin(0 {vinpp/4} 125k 0 0 0)
Einn inn0 cm inp0 cm -1
Rinp inp0 inp 1k
Rinn inn0 inn 1k

* P forced at the swing, in phase with the master's current; the master's pin and the load
* each through a sense source
Vpd pd 0 dc {vdd/2} sin({vdd/2} {vpamp} 125k 0 0 {vpphase})
Vsrc pd p 0
Vmst p pm 0

.include ../circuit/ddta.sp
Xb vdd 0 iref ibm ibs ibd bias
Xa vdd 0 vddd 0 0 inp inn ina inb atten
Xm vdd 0 ina inb vref pm fa fb ibm ddta
Xs vdd 0 p vref q ibs dda
Xt vdd 0 vddd t0 t1 t2 t3 t4 t5 th ibd fa fb trimdac
Xsw vdd 0 vddd cal vref p q ca cb calsw
Xw 0 p q fa fb ca cb destac_wires

* trim at mid-code with the half-LSB unit on, calibration switches open
Vhi hi 0 {vddd}
Rt0 0 t0 50
Rt1 0 t1 50
Rt2 0 t2 50
Rt3 0 t3 50
Rt4 0 t4 50
Rt5 hi t5 50
Rth hi th 50
Rcal 0 cal 50

* the ratio bench's electrodes: switches, load, and the 1 kOhm share with its switch
Von on 0 {vdd}
Vonb onb 0 0
.include ../benches/esw.sp
Rload la lsense {rload}
Vsense lsense lb 0
Vk1 k1 0 {k1on*vdd}
Vk1b k1b 0 {(1-k1on)*vdd}
XK1n la k1 lk 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=40 nf=1 ad=20 as=20 pd=81 ps=81
XK1p la k1b lk vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=120 nf=1 ad=60 as=60 pd=241 ps=241
R1k lk lsense 1.0101k

.control
* one period settles, two are measured
tran 10n 24u
set wr_singlescale
set wr_vecnames
wrdata node_tran.txt v(p) v(q) v(la) v(lb) i(vsrc) i(vmst) i(vsense)
echo "node_done = 1"
.endc
.end
