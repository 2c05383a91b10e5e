model noise: master and slave at 125 kHz
.param vdd=3.3 vddd=1.8
.include ../circuit/destac_core.sp

Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Vvref vref0 0 {vdd/2}
Rvref vref0 vref 1k

* master: input as the noise bench drives it, P into a noiseless 1 kOhm
Iiref vdd iref 5u
Riref vdd iref 20meg
Vin inp0 0 dc {vdd/2} ac 1
Rinp inp0 inp 1k
Rinn vref inn 1k
Vps ps 0 {vdd/2}
Rpm p ps 1k noisy=0
.include ../circuit/ddta.sp
Xb vdd 0 iref ibm ibs ibd bias
Ribs vdd ibs 100k
Xa vdd 0 vddd 0 0 inp inn ina inb atten
Xm vdd 0 ina inb vref p fa fb ibm ddta
Xt vdd 0 vddd t0 t1 t2 t3 t4 t5 th ibd fa fb trimdac
Vhi hi 0 {vddd}
Rt0 0 t0 50
Rt1 0 t1 50
Rt2 0 t2 50
Rt3 0 t3 50
Rt4 0 t4 50
Rt5 hi t5 50
Rth hi th 50

* slave: its own bias, P held, Q into a noiseless 1 kOhm to P
Iiref2 vdd iref2 5u
Riref2 vdd iref2 20meg
Vp2 p2 0 dc {vdd/2} ac 1
Rq2 q2 p2 1k noisy=0
Xb2 vdd 0 iref2 ibm2 ibs2 ibd2 bias
Rbm2 vdd ibm2 100k
Rbd2 vdd ibd2 100k
Xs2 vdd 0 p2 vref q2 ibs2 dda
Xw2 0 p2 q2 0 0 0 0 destac_wires

.control
noise v(p,ps) vin lin 1 125k 125k 1
echo "== master"
print all
noise v(q2) vp2 lin 1 125k 125k 1
echo "== slave"
print all
echo "noise_done = 1"
.endc
.end
