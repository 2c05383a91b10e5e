blk_atten: the attenuator's 125 kHz steps on the master's input gates
.param vdd=3.3 vddd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/lvlshift.sp
.include ../circuit/atten.sp
.include ../circuit/bias.sp
.include ../circuit/ddta.sp
.include ../circuit/ddta_core.sp
.include ../circuit/trimdac.sp
.temp 27

Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Iiref vdd iref 5u
Riref vdd iref 20meg
Vvref vref0 0 {vdd/2}
Rvref vref0 vref 1k

* input: half the differential on INP, its mirror on INN, each through 1 kOhm
Vcm cm 0 {vdd/2}
Vdp inp0 cm dc 0 ac 0.5
Einn inn0 cm inp0 cm -1
Rinp inp0 inp 1k
Rinn inn0 inn 1k

* setting, stepped in the control block
Vamp0 amp0 0 0
Vamp1 amp1 0 0
Xatt vdd 0 vddd amp0 amp1 inp inn ina inb atten

* master with its bias and the trim at mid-code, P held at mid-supply
Xb vdd 0 iref ibm ibs ibd bias
Ribs vdd ibs 100k
Xm vdd 0 ina inb vref p fa fb ibm ddta
Xt vdd 0 vddd lo lo lo lo lo hi hi ibd fa fb trimdac
Vhi hi 0 {vddd}
Vlo lo 0 0
Vps ps 0 {vdd/2}
Vp p ps 0

.control
set num_threads=1
op
let vh = v(vddd)
set vhigh = $&vh
ac lin 1 125k 125k
let g = v(ina, inb) / v(inp0, inn0)
let ip = i(vp)
alter vamp0 dc = $vhigh
ac lin 1 125k 125k
let g = v(ina, inb) / v(inp0, inn0)
let ip = i(vp)
alter vamp0 dc = 0
alter vamp1 dc = $vhigh
ac lin 1 125k 125k
let g = v(ina, inb) / v(inp0, inn0)
let ip = i(vp)
alter vamp0 dc = $vhigh
ac lin 1 125k 125k
let g = v(ina, inb) / v(inp0, inn0)
let ip = i(vp)

* each step's gain against its ideal share of the full scale, and its phase
let step2_pct = 100 * (mag(ac2.g / ac1.g) * 2 - 1)
let step4_pct = 100 * (mag(ac3.g / ac1.g) * 4 - 1)
let step8_pct = 100 * (mag(ac4.g / ac1.g) * 8 - 1)
let phase2_deg = 180 / pi * cph(ac2.g / ac1.g)
let phase4_deg = 180 / pi * cph(ac3.g / ac1.g)
let phase8_deg = 180 / pi * cph(ac4.g / ac1.g)
let full_gain = mag(ac1.g)
let ip_step2_pct = 100 * (mag(ac2.ip / ac1.ip) * 2 - 1)
let ip_step4_pct = 100 * (mag(ac3.ip / ac1.ip) * 4 - 1)
let ip_step8_pct = 100 * (mag(ac4.ip / ac1.ip) * 8 - 1)
let gm_full_ms = mag(ac1.ip) * 1e3
print full_gain step2_pct step4_pct step8_pct phase2_deg phase4_deg phase8_deg
print gm_full_ms ip_step2_pct ip_step4_pct ip_step8_pct
.endc
.end
