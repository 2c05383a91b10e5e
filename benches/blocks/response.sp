response: load current against frequency into 1 kOhm and 100 kOhm
.param vdd=3.3 vddd=1.8 rload=100k
.include ../../circuit/destac_core.sp

* supplies, reference current, VREF
Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Iiref vdd iref 5u
Riref vdd iref 20meg
Vvref vref0 0 {vdd/2}
Rvref vref0 vref 1k

* differential input of 1 V about VREF, each side through 1 kOhm
Vinp inp0 vref0 dc 0 ac 0.5
Vinn inn0 vref0 dc 0 ac 0.5 180
Rinp inp0 inp 1k
Rinn inn0 inn 1k

* trim at mid-code, CAL low, controller pins quiet
Vt5 t5 0 {vddd}
Vlo lo 0 0
Xcore vdd 0 vddd iref vref inp inn p q lo lo lo lo lo lo lo lo t5 lo cmp lo lo destac_core

* load between P and Q with a 0 V sense source
Rload p lsense {rload}
Vsense lsense q 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10k 1meg
let iload_ms = mag(i(vsense)) * 1e3
let phase_deg = 180 / pi * cph(i(vsense))
wrdata response_100k.txt iload_ms phase_deg
meas ac gm_125k_ms_100k find iload_ms at=125k
alterparam rload=1k
reset
ac dec 20 10k 1meg
let iload_ms = mag(i(vsense)) * 1e3
let phase_deg = 180 / pi * cph(i(vsense))
wrdata response_1k.txt iload_ms phase_deg
meas ac gm_125k_ms_1k find iload_ms at=125k
.endc
.end
