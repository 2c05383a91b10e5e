cal_reset: power-up, a reset mid-SAR and the hand-over to the electrodes
.param vdd=3.3 vddd=1.8
.param trel=10u tdone=0
.include ../../circuit/destac_core.sp
.include ../harness.sp

* supplies ramp from 0 over 10 us; RST_N released at the ramp's end, asserted again at bit 3
.param vstart=0 tramp=10u tpulse=20.5u tpw=1u

* input at mid-scale; electrodes (100 kOhm) connect at DONE through the bench switches
Rinp vref inp 1k
Rinn vref inn 1k
Xlson vdd 0 vddd done on onb lvlshift
.include ../esw.sp
Rload la lb 100k

.save v(vddd) v(vref) v(p) v(q) v(done) v(cal) v(rst_n)
.tran 20n 45u
.option method=gear
.control
set num_threads=1
run
let vh = v(vddd)[length(v(vddd)) - 1] / 2
* P and Q early in the ramp, while CAL holds Rcal across them
meas tran p0 find v(p) at=0.2u
meas tran q0 find v(q) at=0.2u
meas tran vref0 find v(vref) at=0.2u
* CAL at the same moment, as a fraction of VDDD (the controller in d_cosim takes its reset at CLK's first edge)
meas tran cal0 find v(cal) at=0.2u
meas tran vddd0 find v(vddd) at=0.2u
let pq_start_mv = abs(p0 - q0) * 1000
* the second release, then DONE and CAL's fall
let t_done = -1
meas tran t_rel2 when v(rst_n)=$&vh rise=2
meas tran t_done when v(done)=$&vh rise=1
meas tran t_calfall when v(cal)=$&vh fall=1
if t_done > 0
  let done_after_pulse_us = (t_done - t_rel2) * 1e6
  let t1 = t_calfall + 3u
  let pmid = v(p) - v(vref)
  meas tran handover_peak max pmid from=$&t_done to=$&t1
  meas tran handover_min min pmid from=$&t_done to=$&t1
  let handover_peak_mv = 1000 * abs(handover_peak)
  if abs(handover_min) gt abs(handover_peak)
    let handover_peak_mv = 1000 * abs(handover_min)
  end
  meas tran calfall_peak max pmid from=$&t_calfall to=$&t1
  meas tran calfall_min min pmid from=$&t_calfall to=$&t1
  let calfall_peak_mv = 1000 * abs(calfall_peak)
  if abs(calfall_min) gt abs(calfall_peak)
    let calfall_peak_mv = 1000 * abs(calfall_min)
  end
  let p_start_mv = 1000 * abs(p0 - vref0)
  let q_start_mv = 1000 * abs(q0 - vref0)
  echo "p_start_mv = $&p_start_mv"
  echo "q_start_mv = $&q_start_mv"
  echo "pq_start_mv = $&pq_start_mv"
  let cal_start_frac = cal0 / vddd0
  echo "cal_start_frac = $&cal_start_frac"
  echo "done_after_pulse_us = $&done_after_pulse_us"
  echo "handover_peak_mv = $&handover_peak_mv"
  echo "calfall_peak_mv = $&calfall_peak_mv"
else
  echo "cal_reset: DONE never rose"
end
.endc
.end
