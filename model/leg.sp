model leg: I(P) against V(P)
.param vdd=3.3 vddd=1.8 vdstep=13m
.include ../circuit/ddta.sp

* one master with its bias and trim at mid-code, DC input vd, P at the pin
.subckt master_copy vdd vddd p params: vd=0
Iiref vdd iref 5u
Riref vdd iref 20meg
Vvref vref0 0 {vdd/2}
Rvref vref0 vref 1k
Vinp inp0 0 {vdd/2+vd/2}
Vinn inn0 0 {vdd/2-vd/2}
Rinp inp0 inp 1k
Rinn inn0 inn 1k
Xb vdd 0 iref ibm ibs ibd bias
Ribs vdd ibs 100k
Xm vdd 0 inp inn vref p fa fb ibm ddta
Xt vdd 0 vddd t0 t1 t2 t3 t4 t5 th ibd fa fb trimdac
Vhi hi 0 {vddd}
Rt0 0 t0 50
Rt1 0 t1 50
Rt2 0 t2 50
Rt3 0 t3 50
Rt4 0 t4 50
Rt5 hi t5 50
Rth hi th 50
.ends master_copy

Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}

* P: down to 0.2 V, then a slow ramp to 0.2 V under VDD. At 15 kV/s the leg's 0.11 pF on P
* takes a nearly constant 2 nA, under 0.01% of the signal.
Vps ps 0 pwl(0 {vdd/2} 5u 0.2 15u 0.2 215u {vdd-0.2})
Vp1 p1 ps 0
Vp2 p2 ps 0
Vp3 p3 ps 0
Vp4 p4 ps 0
Vp5 p5 ps 0
X1 vdd vddd p1 master_copy vd={-2*vdstep}
X2 vdd vddd p2 master_copy vd={-vdstep}
X3 vdd vddd p3 master_copy vd=0
X4 vdd vddd p4 master_copy vd={vdstep}
X5 vdd vddd p5 master_copy vd={2*vdstep}

.control
tran 100n 215u 15u
set wr_singlescale
set wr_vecnames
wrdata leg_ramp.txt v(ps) i(vp1) i(vp2) i(vp3) i(vp4) i(vp5)
echo "leg_done = 1"
.endc
.end
