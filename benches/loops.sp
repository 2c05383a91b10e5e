loops: Tian probes of the three feedback loops
.param vdd=3.3 vddd=1.8 rload=100k
.param inj=0
.include ../circuit/destac_core.sp
.include lcore.sp

Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Vvref vref0 0 {vdd/2}
Rvref vref0 vref 1k
Rinp vref inp 1k
Rinn vref inn 1k

* logic levels held by the bench: mid-code (T = 32), TH, CAL, EN, CLK low
Vt5 t5 0 {vddd}
Vlo lo 0 0

* master probe
Xm vdd vddd vref inp inn t5 lo xm xmp ym ym qm qm pm lo lo lcore
Vim xmp xm dc 0 ac {1-inj}
Iim 0 xmp dc 0 ac {inj}
* return probe
Xr vdd vddd vref inp inn t5 lo xr xr yr yrp qr qr pr lo lo lcore
Vir yrp yr dc 0 ac {1-inj}
Iir 0 yrp dc 0 ac {inj}
* slave probe
Xs vdd vddd vref inp inn t5 lo xs xs ys ys qs qsp ps lo lo lcore
Vis qsp qs dc 0 ac {1-inj}
Iis 0 qsp dc 0 ac {inj}
* reference copy: destac_core itself, unprobed, on its own supply, with the same load and levels;
* it reports the core's quiescent supply current (CAL low, mid-code, no signal) and checks that
* the probed copies sit at its operating point
Vvddr vddr 0 {vdd}
Iirefr vddr irefr 5u
Rirefr vddr irefr 20meg
Xref vddr 0 vddd irefr vref inp inn pref qref lo lo lo lo lo lo lo lo t5 lo cmpr lo lo destac_core
Rlr pref qref {rload}

.control
set num_threads=1
op
let core_idle_ua = -i(vvddr) * 1e6
let op_dev_mv = 1e3 * abs(v(pm) - v(pref))
print core_idle_ua op_dev_mv
ac dec 20 10 1g
alterparam inj=1
reset
ac dec 20 10 1g
let tm = -1/(1-1/(2*(ac1.i(vim)*ac2.v(xmp)-ac1.v(xmp)*ac2.i(vim))+ac1.v(xmp)+ac2.i(vim)))
let tr = -1/(1-1/(2*(ac1.i(vir)*ac2.v(yrp)-ac1.v(yrp)*ac2.i(vir))+ac1.v(yrp)+ac2.i(vir)))
let ts = -1/(1-1/(2*(ac1.i(vis)*ac2.v(qsp)-ac1.v(qsp)*ac2.i(vis))+ac1.v(qsp)+ac2.i(vis)))
let dbm = db(tm)
let dbr = db(tr)
let dbs = db(ts)
let phm = 180/pi*cph(tm)
let phr = 180/pi*cph(tr)
let phs = 180/pi*cph(ts)
meas ac master_ugf_hz when dbm=0 fall=1
meas ac return_ugf_hz when dbr=0 fall=1
meas ac slave_ugf_hz when dbs=0 fall=1
meas ac ph_m find phm at=master_ugf_hz
meas ac ph_r find phr at=return_ugf_hz
meas ac ph_s find phs at=slave_ugf_hz
let master_t0 = mag(tm[0])
let return_t0 = mag(tr[0])
let slave_t0 = mag(ts[0])
let master_pm_deg = 180 + ph_m
let return_pm_deg = 180 + ph_r
let slave_pm_deg = 180 + ph_s
print master_t0 return_t0 slave_t0 master_ugf_hz return_ugf_hz slave_ugf_hz
print master_pm_deg return_pm_deg slave_pm_deg
.endc
.end
