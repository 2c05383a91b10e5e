drive: calibration, then 40 uA pp and 40 mV pp into 100 kOhm
.param vdd=3.3 vddd=1.8
.param trel=2u ton=18.5u rload=100k
.include ../circuit/destac_core.sp
.include harness.sp

* input from ton at 125 kHz about VREF, each side through 1 kOhm: 40 uA pp set from a replica of
* Rf at this corner (10 uA Rf a side) to ton + 24 us, then the fixed 40 mV pp (10 mV a side);
* the step falls on a zero crossing
Irf 0 rrf 1u
XRFrep rrf 0 0 ddta_rf
Binp inp0 0 V = {vdd/2} + (time < {ton} ? 0 : (time < {ton+24u} ? 10 * v(rrf) : 10m)) * sin(2 * pi * 125k * (time - {ton}))
Binn inn0 0 V = {vdd/2} - (time < {ton} ? 0 : (time < {ton+24u} ? 10 * v(rrf) : 10m)) * sin(2 * pi * 125k * (time - {ton}))
Rinp inp0 inp 1k
Rinn inn0 inn 1k

* electrode switches close at ton; load with a 0 V sense source
* the electrode switches close when DONE rises: the project's level shifter takes DONE to VDD
Xlson vdd 0 vddd done on onb lvlshift
.include esw.sp
Vpton pton 0 {ton}
Rload la lsense {rload}
Vsense lsense lb 0

.save v(vddd) v(pton) v(done) v(la) v(lb) v(p) v(vref) v(rrf) i(vsense) i(vvdd)
.tran 20n {ton+36u}
.option method=trap klu
.control
set num_threads=1
run
let vh = v(vddd)[0] / 2
let ton = v(pton)[0]
let t_done = -1
meas tran t_done when v(done)=$&vh rise=1
let tm0 = ton + 8u
let tm1 = ton + 24u
meas tran idd avg i(vvdd) from=$&tm0 to=$&tm1
if t_done > 0
  if abs(t_done - ton) < 0.1u
    let idd_ua = abs(idd) * 1e6
    echo "idd_ua = $&idd_ua"
    let input_set_mvpp = 40u * v(rrf)[0] / 1u * 1e3
    echo "input_set_mvpp = $&input_set_mvpp"
    let iload = i(vsense)
    set wr_singlescale
    set wr_vecnames
    wrdata drive_wave.txt iload v(la) v(lb) v(p) v(vref)
  else
    echo "drive: DONE did not rise within 0.1 us of ton, where the input starts"
  end
else
  echo "drive: DONE never rose"
end
.endc
.end
