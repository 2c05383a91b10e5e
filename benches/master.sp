master: load current of the drawn master core for 40 mV pp at 125 kHz
.param vdd=3.3

Vvdd vdd 0 {vdd}
Vvref vref0 0 {vdd/2}
Rvref vref0 vref 1k
Iibm ibm 0 5u
Ribm ibm 0 20meg

* loops closed: X to XD, Y to YD; FA and FB carry no trim current
Xdut vdd 0 inp inn vref p fa fb ibm x x y y ddta_core

* input: 20 mV pp a side in antiphase about VREF
Vinp inp 0 dc {vdd/2} sin({vdd/2} 10m 125k)
Vinn inn 0 dc {vdd/2} sin({vdd/2} -10m 125k)

* load held at VREF; its current is the output
Vps ps 0 {vdd/2}
Vp p ps 0

.save i(vp)
.control
set num_threads=1
tran 10n 24u
meas tran iout_max max i(vp) from=8u to=24u
meas tran iout_min min i(vp) from=8u to=24u
let iout_uapp = (iout_max - iout_min) * 1e6
print iout_uapp
.endc
.end
