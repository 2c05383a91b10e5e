zout: differential output impedance
.param vdd=3.3 vddd=1.8 rpath=100k
.include ../circuit/destac_core.sp

Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Iiref vdd iref 5u
Riref vdd iref 20meg
Vvref vref0 0 {vdd/2}
Rvref vref0 vref 1k
Rinp vref inp 1k
Rinn vref inn 1k
Vt5 t5 0 {vddd}
Vlo lo 0 0
* AMP: full scale; the control block steps it at the end
Vamp0 amp0 0 0
Vamp1 amp1 0 0

Xcore vdd 0 vddd iref vref inp inn p q lo lo lo lo lo lo lo lo t5 lo cmp amp0 amp1 destac_core

Itest q p dc 0 ac 1
Rpath p pathm {rpath}
Vpath pathm q 0

.control
set num_threads=1
ac lin 1 125k 125k
let z125 = (v(p) - v(q)) / (1 - i(vpath))
ac lin 1 300k 300k
let z300 = (v(p) - v(q)) / (1 - i(vpath))
let zdiff_125k_mohm = mag(ac1.z125) / 1e6
let zdiff_300k_kohm = mag(ac2.z300) / 1e3
print zdiff_125k_mohm zdiff_300k_kohm
set znom = $&zdiff_125k_mohm

* the DC path 14% low and high (review F7): the figure must not follow it
alterparam rpath=86k
reset
ac lin 1 125k 125k
let zlo = mag((v(p) - v(q)) / (1 - i(vpath))) / 1e6
set zlo = $&zlo
alterparam rpath=114k
reset
ac lin 1 125k 125k
let zhi = mag((v(p) - v(q)) / (1 - i(vpath))) / 1e6
let dlo = abs($zlo / $znom - 1)
let dhi = abs(zhi / $znom - 1)
let path_shift_pct = 100 * dlo
if dhi gt dlo
  let path_shift_pct = 100 * dhi
end
print path_shift_pct

* the same method over 10 kHz to 1 MHz for the datasheet's curve (make curves)
alterparam rpath=100k
reset
ac dec 20 10k 1meg
let zdiff_ohm = mag((v(p) - v(q)) / (1 - i(vpath)))
let zphase_deg = 180 / pi * cph((v(p) - v(q)) / (1 - i(vpath)))
set wr_singlescale
set wr_vecnames
wrdata zout_curve.txt zdiff_ohm zphase_deg

* each reduced amplitude setting at 125 kHz (the full scale is the figure above)
let vh = @vvddd[dc]
set vhigh = $&vh
alter vamp0 dc = $vhigh
ac lin 1 125k 125k
let zdiff_125k_half_mohm = mag((v(p) - v(q)) / (1 - i(vpath))) / 1e6
print zdiff_125k_half_mohm
set zhalf = $&zdiff_125k_half_mohm
alter vamp0 dc = 0
alter vamp1 dc = $vhigh
ac lin 1 125k 125k
let zdiff_125k_quarter_mohm = mag((v(p) - v(q)) / (1 - i(vpath))) / 1e6
print zdiff_125k_quarter_mohm
set zquarter = $&zdiff_125k_quarter_mohm
alter vamp0 dc = $vhigh
ac lin 1 125k 125k
let zdiff_125k_eighth_mohm = mag((v(p) - v(q)) / (1 - i(vpath))) / 1e6
let z = vector(4)
let z[0] = $znom
let z[1] = $zhalf
let z[2] = $zquarter
let z[3] = zdiff_125k_eighth_mohm
let zdiff_125k_amp_mohm = vecmin(z)
print zdiff_125k_eighth_mohm zdiff_125k_amp_mohm
.endc
.end
