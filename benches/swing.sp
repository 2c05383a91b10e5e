swing: 50 uA pp into each load
.param vdd=3.3 vddd=1.8 rload=100k
.include ../circuit/destac_core.sp

Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Iiref vdd iref 5u
Riref vdd iref 20meg
Vvref vref0 0 {vdd/2}
Rvref vref0 vref 1k

* input set from a replica of Rf at this corner for 50 uA pp (12.5 uA Rf a side) to 24 us,
* then the fixed 50 mV pp (12.5 mV a side); both switch at a zero crossing
Irf 0 rrf 1u
XRFrep rrf 0 0 ddta_rf
Binp inp0 0 V = {vdd/2} + (time < 24u ? 12.5 * v(rrf) : 12.5m) * sin(2 * pi * 125k * time)
Binn inn0 0 V = {vdd/2} - (time < 24u ? 12.5 * v(rrf) : 12.5m) * sin(2 * pi * 125k * time)
Rinp inp0 inp 1k
Rinn inn0 inn 1k
Vt5 t5 0 {vddd}
Vlo lo 0 0
Xcore vdd 0 vddd iref vref inp inn p q lo lo lo lo lo lo lo lo t5 lo cmp lo lo destac_core

Von on 0 {vdd}
Vonb onb 0 0
.include esw.sp
Rload la lsense {rload}
Vsense lsense lb 0

.save v(la) v(lb) i(vsense) v(rrf)
.tran 20n 48u
.option method=gear klu
.control
set num_threads=1
run
let rf_ohm = v(rrf)[0] / 1u
let input_mvpp = 50u * rf_ohm * 1e3
print rf_ohm input_mvpp
let iload = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata swing_wave.txt iload v(la) v(lb)
.endc
.end
