drive: the whole circuit calibrates, then drives 40 uA pp at 125 kHz into 100 kOhm
* Sequence (architecture section 4): RST_N released at trel = 20 us; DONE comes 16 clock cycles
* later (calctl), at ton = 36 us, when the electrode switches close and the input sine starts;
* one period settles and two are measured (ton + 8 us to ton + 24 us), where the run stops.
* The deck checks that DONE did rise before ton. Prints idd_ua (mean current from the 3.3 V rail,
* IREF included); benches/waveform.py prints iload_uapp, thd_pct and cm_mvpp from the saved window.
.param vdd=3.3 vddd=1.8
.param trel=20u ton=36u rload=100k
.include ../circuit/destac_core.sp
.include harness.sp

* input: 40 mV pp differential at 125 kHz about VREF, each side through 1 kOhm
Vinp inp0 0 sin({vdd/2} 10m 125k {ton} 0 0)
Vinn inn0 0 sin({vdd/2} -10m 125k {ton} 0 0)
Rinp inp0 inp 1k
Rinn inn0 inn 1k

* electrode switches close at ton; load with a 0 V sense source
Von on 0 pwl(0 0 {ton} 0 {ton+5n} {vdd})
Vonb onb 0 pwl(0 {vdd} {ton} {vdd} {ton+5n} 0)
.include esw.sp
Rload la lsense {rload}
Vsense lsense lb 0

.save v(done) v(la) v(lb) i(vsense) i(vvdd)
.tran 20n {ton+24u}
.option method=gear
.control
set num_threads=1
run
meas tran t_done when v(done)={vddd/2} rise=1
meas tran idd avg i(vvdd) from={ton+8u} to={ton+24u}
if t_done > 0
  if t_done < {ton}
    let idd_ua = abs(idd) * 1e6
    echo "idd_ua = $&idd_ua"
    let iload = i(vsense)
    set wr_singlescale
    set wr_vecnames
    wrdata drive_wave.txt iload v(la) v(lb)
  else
    echo "drive: DONE rose after the drive started"
  end
else
  echo "drive: DONE never rose"
end
.endc
.end
