ratio: load current into 100 kOhm against 1 kOhm
.param vdd=3.3 vddd=1.8
.param trel=2u ton=18.5u
.include ../circuit/destac_core.sp
.include harness.sp

* the model's copy alone sets ampto (1 to 3): AMP jumps from 00 to ampto at ton + 48 us, after the
* 100 kOhm window, and the run lasts one settle (1 us) and one period (8 us) longer
.param ampto=0
.param abit0='ampto - 2 * floor(ampto / 2)' abit1='floor(ampto / 2)'
.param tamp='ton + 48u + (1 - abit0)' tamp1='ton + 48u + (1 - abit1)' tstep=1

Vinp inp0 0 sin({vdd/2} 10m 125k {ton} 0 0)
Vinn inn0 0 sin({vdd/2} -10m 125k {ton} 0 0)
Rinp inp0 inp 1k
Rinn inn0 inn 1k

* the electrode switches close when DONE rises: the project's level shifter takes DONE to VDD
Xlson vdd 0 vddd done on onb lvlshift
.include esw.sp
Vpton pton 0 {ton}
Rload la lsense 100k
Vsense lsense lb 0
* the 1 kOhm share, through its own bench switch (open from ton + 24 us)
Vk1 k1 0 pwl(0 {vdd} {ton+24u} {vdd} {ton+24u+5n} 0)
Vk1b k1b 0 pwl(0 0 {ton+24u} 0 {ton+24u+5n} {vdd})
XK1n la k1 lk 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=40 nf=1 ad=20 as=20 pd=81 ps=81
XK1p la k1b lk vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=120 nf=1 ad=60 as=60 pd=241 ps=241
R1k lk lsense 1.0101k

.save v(vddd) v(pton) v(done) v(la) v(lb) i(vsense) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(amp0) v(amp1)
.tran 20n {ton+48u+min(ampto,1)*9u}
.option method=trap klu
.control
set num_threads=1
run
let vh = v(vddd)[0] / 2
let ton = v(pton)[0]
let t_done = -1
meas tran t_done when v(done)=$&vh rise=1
if t_done > 0
  if abs(t_done - ton) < 0.1u
    let tc = t_done + 0.5u
    meas tran b0 find v(t0) at=$&tc
    meas tran b1 find v(t1) at=$&tc
    meas tran b2 find v(t2) at=$&tc
    meas tran b3 find v(t3) at=$&tc
    meas tran b4 find v(t4) at=$&tc
    meas tran b5 find v(t5) at=$&tc
    let h = vh
    let code_at_done = (b0 gt h) + 2*(b1 gt h) + 4*(b2 gt h) + 8*(b3 gt h) + 16*(b4 gt h) + 32*(b5 gt h)
    print code_at_done
    let iload = i(vsense)
    set wr_singlescale
    set wr_vecnames
    wrdata ratio_wave.txt iload
  else
    echo "ratio: DONE did not rise within 0.1 us of ton, where the input starts"
  end
else
  echo "ratio: DONE never rose"
end
.endc
.end
