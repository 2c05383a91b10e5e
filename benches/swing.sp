swing: 50 uA pp into each load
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
