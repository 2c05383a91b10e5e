zout: differential output impedance
.param vdd=3.3 vddd=1.8
.include ../circuit/destac_core.sp

Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Iiref vdd iref 5u
Riref vdd iref 20meg
Vvref vref0 0 {vdd/2}
Rvref vref0 vref 1k
Rinp vref inp 1k
Rinn vref inn 1k
Vt5 t5 0 {vddd}
Vlo lo 0 0

Xcore vdd 0 vddd iref vref inp inn p q lo lo lo lo lo lo lo lo t5 lo cmp destac_core

Itest q p dc 0 ac 1
Rpath p pathm 100k
Vpath pathm q 0

.control
set num_threads=1
ac lin 1 125k 125k
let z125 = (v(p) - v(q)) / (1 - i(vpath))
ac lin 1 300k 300k
let z300 = (v(p) - v(q)) / (1 - i(vpath))
let zdiff_125k_mohm = mag(ac1.z125) / 1e6
let zdiff_300k_kohm = mag(ac2.z300) / 1e3
print zdiff_125k_mohm zdiff_300k_kohm
.endc
.end
