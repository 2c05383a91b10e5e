slave: common mode of the drawn slave core on 100 kOhm at 125 kHz
.param vdd=3.3

Vvdd vdd 0 {vdd}
Vvref vref0 0 {vdd/2}
Rvref vref0 vref 1k
Iibs ibs 0 5u
Ribs ibs 0 20meg

Xdut vdd 0 p vref q q ibs dda_core

* drive and load
Ip 0 p sin(0 20u 125k)
Rload p q 100k
Cp p 0 1p
Cqm q 0 0.88p
Cqw q 0 0.15p

.save v(p) v(q)
.control
set num_threads=1
tran 10n 24u
let cm = (v(p) + v(q)) / 2
meas tran cm_max max cm from=8u to=24u
meas tran cm_min min cm from=8u to=24u
let cm_mvpp = (cm_max - cm_min) * 1e3
print cm_mvpp
.endc
.end
