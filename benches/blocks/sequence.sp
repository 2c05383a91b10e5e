sequence: calibration, then 40 uA pp into 100 kOhm, with the controller's pins saved
.param vdd=3.3 vddd=1.8
.param trel=2u ton=18.5u rload=100k
.include ../../circuit/destac_core.sp
.include ../harness.sp

* input: 40 mV pp differential at 125 kHz about VREF, each side through 1 kOhm
Vinp inp0 0 sin({vdd/2} 10m 125k {ton} 0 0)
Vinn inn0 0 sin({vdd/2} -10m 125k {ton} 0 0)
Rinp inp0 inp 1k
Rinn inn0 inn 1k

* electrode switches close at DONE through the project's level shifter
Xlson vdd 0 vddd done on onb lvlshift
.include ../esw.sp
Vpton pton 0 {ton}
Rload la lsense {rload}
Vsense lsense lb 0

* Rcal replica, as the cal bench reads the current through Rcal
Irep 0 rrep 1u
XRrep rrep 0 0 calsw_rcal

.save v(vddd) v(pton) v(ptrel) v(rst_n) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(th)
.save v(cmp) v(done) v(cal) v(xcore.ca) v(xcore.cb) v(rrep) i(vsense)
.tran 20n {ton+24u}
.option method=trap klu
.control
set num_threads=1
run
let vh = v(vddd)[0] / 2
let trel = v(ptrel)[0]
let t_done = -1
meas tran t_done when v(done)=$&vh rise=1
if t_done > 0
  let done_us = (t_done - trel) * 1e6
  echo "done_us = $&done_us"
  let idc_ua = (v(xcore.ca) - v(xcore.cb)) / (v(rrep) / 1u) * 1e6
  let iload_ua = i(vsense) * 1e6
  set wr_singlescale
  set wr_vecnames
  wrdata sequence_wave.txt v(rst_n) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(th) v(cmp) v(done) v(cal) idc_ua iload_ua v(vddd)
else
  echo "sequence: DONE never rose"
end
.endc
.end
