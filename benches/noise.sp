noise: output current noise at 125 kHz
.param vdd=3.3 vddd=1.8
.include ../circuit/destac_core.sp

Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Iiref vdd iref 5u
Riref vdd iref 20meg
Vvref vref0 0 {vdd/2}
Rvref vref0 vref 1k
Vin inp0 0 dc {vdd/2} ac 1
Rinp inp0 inp 1k
Rinn vref inn 1k
Vt5 t5 0 {vddd}
Vlo lo 0 0

* AMP: full scale; the control block steps it at the end
Vamp0 amp0 0 0
Vamp1 amp1 0 0

Xcore vdd 0 vddd iref vref inp inn p q lo lo lo lo lo lo lo lo t5 lo cmp amp0 amp1 destac_core
Rload p q 1k noisy=0

.control
set num_threads=1
noise v(p,q) vin lin 1 125k 125k
setplot noise1
let density_125k_pa_rthz = mag(onoise_spectrum) / 1k * 1e12
print density_125k_pa_rthz

* each reduced amplitude setting: the string's thermal noise joins at the input gates
let vh = @vvddd[dc]
set vhigh = $&vh
alter vamp0 dc = $vhigh
noise v(p,q) vin lin 1 125k 125k
let density_125k_half_pa_rthz = mag(onoise_spectrum) / 1k * 1e12
print density_125k_half_pa_rthz
alter vamp0 dc = 0
alter vamp1 dc = $vhigh
noise v(p,q) vin lin 1 125k 125k
let density_125k_quarter_pa_rthz = mag(onoise_spectrum) / 1k * 1e12
print density_125k_quarter_pa_rthz
alter vamp0 dc = $vhigh
noise v(p,q) vin lin 1 125k 125k
let density_125k_eighth_pa_rthz = mag(onoise_spectrum) / 1k * 1e12
print density_125k_eighth_pa_rthz
.endc
.end
