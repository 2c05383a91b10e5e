swing: 50 uA pp, the specification's largest output, into each load without clipping
* The analog core with the trim held at mid-code and CAL low by the bench (no calibration: a
* row about headroom, not offset); 50 mV pp differential at 125 kHz; load {rload} between the
* load terminals through the bench's electrode switches. One period settles, two are measured.
* A class-A leg that runs out of bias current clips one half-wave, which shows as THD.
* benches/waveform.py prints thd_pct, iload_uapp and cm_mvpp.
.param vdd=3.3 vddd=1.8 rload=100k
.include ../circuit/destac_core.sp

Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Iiref vdd iref 5u
Riref vdd iref 20meg
Vvref vref0 0 {vdd/2}
Rvref vref0 vref 1k
Vinp inp0 0 sin({vdd/2} 12.5m 125k 0 0 0)
Vinn inn0 0 sin({vdd/2} -12.5m 125k 0 0 0)
Rinp inp0 inp 1k
Rinn inn0 inn 1k
Vt5 t5 0 {vddd}
Vlo lo 0 0
Xcore vdd 0 vddd iref vref inp inn p q lo lo lo lo lo lo lo lo t5 lo cmp destac_core

Von on 0 {vdd}
Vonb onb 0 0
.include esw.sp
Rload la lsense {rload}
Vsense lsense lb 0

.save v(la) v(lb) i(vsense)
.tran 20n 24u
.option method=gear
.control
set num_threads=1
run
let iload = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata swing_wave.txt iload v(la) v(lb)
.endc
.end
