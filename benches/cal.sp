cal: calibration of the whole circuit
.param vdd=3.3 vddd=1.8
.param trel=2u
.include ../circuit/destac_core.sp
.include harness.sp

* input at mid-scale: both inputs at VREF through 1 kOhm
Rinp vref inp 1k
Rinn vref inn 1k

* Rcal replica: a second instance of calsw's own Rcal subcircuit (circuit/calsw.sp)
Irep 0 rrep 1u
XRrep rrep 0 0 calsw_rcal

.save v(vddd) v(ptrel) v(done) v(rrep) v(xcore.ca) v(xcore.cb)
.tran 20n 19.5u
.option method=trap klu
.control
set num_threads=1
run
let vh = v(vddd)[0] / 2
let trel = v(ptrel)[0]
let t_done = -1
meas tran t_done when v(done)=$&vh rise=1
if t_done > 0
  let tb = trel + 3u
  meas tran vab_before find v(xcore.ca) at=$&tb
  meas tran vbb_before find v(xcore.cb) at=$&tb
  meas tran rrep_v find v(rrep) at=$&tb
  let t_after = t_done + 0.5u
  meas tran vaa find v(xcore.ca) at=$&t_after
  meas tran vba find v(xcore.cb) at=$&t_after
  let rcal = rrep_v / 1u
  let done_us = (t_done - trel) * 1e6
  let idc_before_ua = abs(vab_before - vbb_before) / rcal * 1e6
  let idc_after_ua = abs(vaa - vba) / rcal * 1e6
  echo "done_us = $&done_us"
  echo "idc_before_ua = $&idc_before_ua"
  echo "idc_after_ua = $&idc_after_ua"
else
  echo "cal: DONE never rose"
end
.endc
.end
