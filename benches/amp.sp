amp: calibration once, then each amplitude setting into 100 kOhm
.param vdd=3.3 vddd=1.8
.param trel=2u ton=18.5u
.include ../circuit/destac_core.sp
.include harness.sp

* AMP counts 00, 01, 10, 11; each setting is read over the period before the next step, which
* leaves 4 us after DONE and 1 us after each step to settle (0.5 us was enough at tt)
.param amp=0 tamp={ton+12u} tstep=9u

* input from ton: 50 uA pp at full scale, set from a replica of Rf at this corner (50 mV pp at
* 1 kOhm), each side through 1 kOhm
Irf 0 rrf 1u
XRFrep rrf 0 0 ddta_rf
Binp inp0 0 V = {vdd/2} + (time > {ton} ? 12.5 * v(rrf) * sin(2 * pi * 125k * (time - {ton})) : 0)
Binn inn0 0 V = {vdd/2} - (time > {ton} ? 12.5 * v(rrf) * sin(2 * pi * 125k * (time - {ton})) : 0)
Rinp inp0 inp 1k
Rinn inn0 inn 1k

* the electrode switches close when DONE rises: the project's level shifter takes DONE to VDD
Xlson vdd 0 vddd done on onb lvlshift
.include esw.sp
Vpton pton 0 {ton}
Rload la lsense 100k
Vsense lsense lb 0

.save v(rrf) v(vddd) v(pton) v(done) v(la) v(lb) i(vsense) i(vvdd) v(amp0) v(amp1)
.tran 20n {tamp+3*tstep}
.option method=trap klu
.control
set num_threads=1
run
let input_mvpp = 50u * v(rrf)[0] / 1u * 1e3
print input_mvpp
let vh = v(vddd)[0] / 2
let ton = v(pton)[0]
let t_done = -1
meas tran t_done when v(done)=$&vh rise=1
if t_done > 0
  if abs(t_done - ton) < 0.1u
    let iload = i(vsense)
    let idd = -i(vvdd)
    set wr_singlescale
    set wr_vecnames
    wrdata amp_wave.txt iload idd v(la) v(lb) v(amp0) v(amp1)
  else
    echo "amp: DONE did not rise within 0.1 us of ton, where the input starts"
  end
else
  echo "amp: DONE never rose"
end
.endc
.end
