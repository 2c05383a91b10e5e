blk_ddta_loop: master and return loops, Tian probes
.param vdd=3.3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/ddta_core.sp
.include ../circuit/ddta.sp
.param inj=0
Vdd vdd 0 {vdd}
Vrs vrs 0 {vdd/2}
Rref vrs vref 1k
Rinp vrs inp 1k
Rinn vrs inn 1k

* trim pins float as they would with the DAC's current sources (high impedance)
.subckt ldut vdd vref inp inn xd x yd y params: rl=1k
Iib ibm 0 5u
Rib ibm 0 20e6
Rl p vl {rl}
Vl vl 0 {vdd/2}
Rfa fa 0 1e12
Rfb fb 0 1e12
Cfa fa 0 20f   $ trim DAC drain estimate
Cfb fb 0 20f
Xd vdd 0 inp inn vref p fa fb ibm xd x yd y ddta_core
.ends ldut

* master probe: + side x (Rf and sense pair), - side xd (replica cascode drain)
Xm1 vdd vref inp inn xm1 xm1x ym1 ym1 ldut rl=1k
Vim1 xm1x xm1 dc 0 ac {1-inj}
Iim1 0 xm1x dc 0 ac {inj}
Xm2 vdd vref inp inn xm2 xm2x ym2 ym2 ldut rl=100k
Vim2 xm2x xm2 dc 0 ac {1-inj}
Iim2 0 xm2x dc 0 ac {inj}
* return probe: + side y (Rf, sense pair, error amp), - side yd (follower sources)
Xr1 vdd vref inp inn xr1 xr1 yr1 yr1y ldut rl=1k
Vir1 yr1y yr1 dc 0 ac {1-inj}
Iir1 0 yr1y dc 0 ac {inj}
Xr2 vdd vref inp inn xr2 xr2 yr2 yr2y ldut rl=100k
Vir2 yr2y yr2 dc 0 ac {1-inj}
Iir2 0 yr2y dc 0 ac {inj}

.control
set num_threads=1
ac dec 20 10 1g
alterparam inj=1
reset
ac dec 20 10 1g
let tm1 = -1/(1-1/(2*(ac1.i(vim1)*ac2.v(xm1x)-ac1.v(xm1x)*ac2.i(vim1))+ac1.v(xm1x)+ac2.i(vim1)))
let tm2 = -1/(1-1/(2*(ac1.i(vim2)*ac2.v(xm2x)-ac1.v(xm2x)*ac2.i(vim2))+ac1.v(xm2x)+ac2.i(vim2)))
let tr1 = -1/(1-1/(2*(ac1.i(vir1)*ac2.v(yr1y)-ac1.v(yr1y)*ac2.i(vir1))+ac1.v(yr1y)+ac2.i(vir1)))
let tr2 = -1/(1-1/(2*(ac1.i(vir2)*ac2.v(yr2y)-ac1.v(yr2y)*ac2.i(vir2))+ac1.v(yr2y)+ac2.i(vir2)))
let dbm1 = db(tm1)
let dbm2 = db(tm2)
let dbr1 = db(tr1)
let dbr2 = db(tr2)
let phm1 = 180/pi*cph(tm1)
let phm2 = 180/pi*cph(tm2)
let phr1 = 180/pi*cph(tr1)
let phr2 = 180/pi*cph(tr2)
meas ac master_ugf_1k when dbm1=0 fall=1
meas ac master_ugf_100k when dbm2=0 fall=1
meas ac return_ugf_1k when dbr1=0 fall=1
meas ac return_ugf_100k when dbr2=0 fall=1
meas ac ph_m1 find phm1 at=master_ugf_1k
meas ac ph_m2 find phm2 at=master_ugf_100k
meas ac ph_r1 find phr1 at=return_ugf_1k
meas ac ph_r2 find phr2 at=return_ugf_100k
let master_t0_1k = mag(tm1[0])
let master_t0_100k = mag(tm2[0])
let master_pm_1k = 180 + ph_m1
let master_pm_100k = 180 + ph_m2
let return_pm_1k = 180 + ph_r1
let return_pm_100k = 180 + ph_r2
let return_t0 = mag(tr1[0])
let master_t0 = min(master_t0_1k, master_t0_100k)
let master_pm_deg = min(master_pm_1k, master_pm_100k)
let master_ugf_hz = min(master_ugf_1k, master_ugf_100k)
let return_pm_deg = min(return_pm_1k, return_pm_100k)
let return_ugf_hz = min(return_ugf_1k, return_ugf_100k)
print master_t0_1k master_t0_100k master_pm_1k master_pm_100k master_ugf_1k master_ugf_100k
print return_t0 return_pm_1k return_pm_100k return_ugf_1k return_ugf_100k
print master_t0 master_pm_deg master_ugf_hz return_pm_deg return_ugf_hz
.endc
.end
