startup: analog core from a supply ramp
.param vdd=3.3 vddd=1.8
.include ../circuit/destac_core.sp

Vvdd vdd 0 pwl(0 0 10u {vdd})
Vvddd vddd 0 pwl(0 0 10u {vddd})
Iiref vdd iref 5u
Riref vdd iref 20meg
Rvref1 vdd vref 200k
Rvref2 vref 0 200k
Rinp vref inp 1k
Rinn vref inn 1k
Vt5 t5 0 pwl(0 0 10u {vddd})
Vcal cal 0 pwl(0 0 10u {vddd})
Vlo lo 0 0

Xcore vdd 0 vddd iref vref inp inn p q lo lo cal lo lo lo lo lo t5 lo cmp lo lo destac_core

.save v(p) v(q) v(vref) v(xcore.ibm)
.tran 10n 50u uic
.control
set num_threads=1
run
let dpq = v(p) - v(q)
let dq = v(q) - v(vref)
let bm = v(xcore.ibm)
meas tran dpq_f find dpq at=50u
meas tran dq_f find dq at=50u
meas tran bm_f find bm at=50u
let e1 = abs(dpq - dpq_f) - 10m
let e2 = abs(dq - dq_f) - 10m
let e3 = abs(bm - bm_f) - 10m
let n = length(e1)
let k = n - 1
let tlast = 0
while k > 0
  if e1[k] > 0
    let tlast = time[k]
    break
  end
  if e2[k] > 0
    let tlast = time[k]
    break
  end
  if e3[k] > 0
    let tlast = time[k]
    break
  end
  let k = k - 1
end
let settle_us = (tlast - 10u) * 1e6
if tlast < 10u
  let settle_us = 0
end
if tlast > 45u
  echo "startup: not settled within the run"
else
  print settle_us
end
.endc
.end
