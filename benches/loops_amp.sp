loops_amp: the master's and the slave's loops at the reduced amplitude settings
.param vdd=3.3 vddd=1.8 rload=100k
.include ../circuit/destac_core.sp
.include lcore.sp

Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Vvref vref0 0 {vdd/2}
Rvref vref0 vref 1k
Rinp vref inp 1k
Rinn vref inn 1k

* logic levels held by the bench as in the loops bench; AMP set in the control block
Vt5 t5 0 {vddd}
Vlo lo 0 0
Vamp0 amp0 0 0
Vamp1 amp1 0 0

* master probe
Xm vdd vddd vref inp inn t5 lo xm xmp ym ym qm qm pm amp0 amp1 lcore
Vim xmp xm dc 0 ac 1
Iim 0 xmp dc 0 ac 0
* slave probe
Xs vdd vddd vref inp inn t5 lo xs xs ys ys qs qsp ps amp0 amp1 lcore
Vis qsp qs dc 0 ac 1
Iis 0 qsp dc 0 ac 0

.control
set num_threads=1
let vh = @vvddd[dc]
set vhigh = $&vh

* AMP = 01: voltage injection, then current injection, without a reset
alter vamp0 dc = $vhigh
alter vamp1 dc = 0
alter vim acmag = 1
alter iim acmag = 0
alter vis acmag = 1
alter iis acmag = 0
ac dec 20 100k 1g
alter vim acmag = 0
alter iim acmag = 1
alter vis acmag = 0
alter iis acmag = 1
ac dec 20 100k 1g
let tm = -1/(1-1/(2*(ac1.i(vim)*ac2.v(xmp)-ac1.v(xmp)*ac2.i(vim))+ac1.v(xmp)+ac2.i(vim)))
let ts = -1/(1-1/(2*(ac1.i(vis)*ac2.v(qsp)-ac1.v(qsp)*ac2.i(vis))+ac1.v(qsp)+ac2.i(vis)))
let dbm = db(tm)
let dbs = db(ts)
let phm = 180/pi*cph(tm)
let phs = 180/pi*cph(ts)
meas ac master_ugf_half_hz when dbm=0 fall=1
meas ac slave_ugf_half_hz when dbs=0 fall=1
meas ac ph_m_half find phm at=master_ugf_half_hz
meas ac ph_s_half find phs at=slave_ugf_half_hz
let master_pm_half_deg = 180 + ph_m_half
let slave_pm_half_deg = 180 + ph_s_half
print master_pm_half_deg slave_pm_half_deg
set master_half = $&master_pm_half_deg
set slave_half = $&slave_pm_half_deg

* AMP = 10: voltage injection, then current injection, without a reset
alter vamp0 dc = 0
alter vamp1 dc = $vhigh
alter vim acmag = 1
alter iim acmag = 0
alter vis acmag = 1
alter iis acmag = 0
ac dec 20 100k 1g
alter vim acmag = 0
alter iim acmag = 1
alter vis acmag = 0
alter iis acmag = 1
ac dec 20 100k 1g
let tm = -1/(1-1/(2*(ac3.i(vim)*ac4.v(xmp)-ac3.v(xmp)*ac4.i(vim))+ac3.v(xmp)+ac4.i(vim)))
let ts = -1/(1-1/(2*(ac3.i(vis)*ac4.v(qsp)-ac3.v(qsp)*ac4.i(vis))+ac3.v(qsp)+ac4.i(vis)))
let dbm = db(tm)
let dbs = db(ts)
let phm = 180/pi*cph(tm)
let phs = 180/pi*cph(ts)
meas ac master_ugf_quarter_hz when dbm=0 fall=1
meas ac slave_ugf_quarter_hz when dbs=0 fall=1
meas ac ph_m_quarter find phm at=master_ugf_quarter_hz
meas ac ph_s_quarter find phs at=slave_ugf_quarter_hz
let master_pm_quarter_deg = 180 + ph_m_quarter
let slave_pm_quarter_deg = 180 + ph_s_quarter
print master_pm_quarter_deg slave_pm_quarter_deg
set master_quarter = $&master_pm_quarter_deg
set slave_quarter = $&slave_pm_quarter_deg

* AMP = 11: voltage injection, then current injection, without a reset
alter vamp0 dc = $vhigh
alter vamp1 dc = $vhigh
alter vim acmag = 1
alter iim acmag = 0
alter vis acmag = 1
alter iis acmag = 0
ac dec 20 100k 1g
alter vim acmag = 0
alter iim acmag = 1
alter vis acmag = 0
alter iis acmag = 1
ac dec 20 100k 1g
let tm = -1/(1-1/(2*(ac5.i(vim)*ac6.v(xmp)-ac5.v(xmp)*ac6.i(vim))+ac5.v(xmp)+ac6.i(vim)))
let ts = -1/(1-1/(2*(ac5.i(vis)*ac6.v(qsp)-ac5.v(qsp)*ac6.i(vis))+ac5.v(qsp)+ac6.i(vis)))
let dbm = db(tm)
let dbs = db(ts)
let phm = 180/pi*cph(tm)
let phs = 180/pi*cph(ts)
meas ac master_ugf_eighth_hz when dbm=0 fall=1
meas ac slave_ugf_eighth_hz when dbs=0 fall=1
meas ac ph_m_eighth find phm at=master_ugf_eighth_hz
meas ac ph_s_eighth find phs at=slave_ugf_eighth_hz
let master_pm_eighth_deg = 180 + ph_m_eighth
let slave_pm_eighth_deg = 180 + ph_s_eighth
print master_pm_eighth_deg slave_pm_eighth_deg
set master_eighth = $&master_pm_eighth_deg
set slave_eighth = $&slave_pm_eighth_deg

* worst over the reduced settings (the loops bench has the full scale)
let master = vector(3)
let slave = vector(3)
let master[0] = $master_half
let master[1] = $master_quarter
let master[2] = $master_eighth
let slave[0] = $slave_half
let slave[1] = $slave_quarter
let slave[2] = $slave_eighth
let master_pm_amp_deg = vecmin(master)
let slave_pm_amp_deg = vecmin(slave)
print master_pm_amp_deg slave_pm_amp_deg
.endc
.end
