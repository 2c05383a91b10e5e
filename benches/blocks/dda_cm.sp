dda_cm: slave alone: common mode at 125 kHz, 40 uA pp into 100 kOhm
.include header.spice
.include dda_core.sp
.include dda.sp
.options reltol=1e-4 vntol=1e-7 abstol=1e-13

* supply, reference and bias current
Vdd vdd 0 {vdd}
Vrs vrefs 0 {vdd/2}
Rvr vrefs vref 1k
Iib ibs 0 5u
Rib ibs 0 20meg

* drive and load
Vmid pmid 0 {vdd/2}
Rpm p pmid 10meg
Cpm p 0 1p
Ipm pmid p dc 0 sin(0 20u 125k)
Cqm q 0 0.88p
Cqw q 0 0.15p
Rl p q 100k
X1 vdd 0 p vref q ibs dda

.control
set num_threads=1
tran 5n 24u 0 5n
let cm = (v(p) + v(q))/2 - v(vref)
meas tran cm_max max cm from=8u to=24u
meas tran cm_min min cm from=8u to=24u
meas tran cm_avg avg cm from=8u to=24u
let cm_mvpp = (cm_max - cm_min)*1000
let cm_mean_mv = cm_avg*1000
print cm_mvpp cm_mean_mv
.endc
.end
