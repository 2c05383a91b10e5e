supply: each block's current from the 3.3 V rail, 40 uA pp into 100 kOhm
.param vdd=3.3 vddd=1.8
.include ../../circuit/destac_core.sp

Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Vvref vref0 0 {vdd/2}
Rvref vref0 vref 1k
Vinp inp0 0 sin({vdd/2} 10m 125k 0 0 0)
Vinn inn0 0 sin({vdd/2} -10m 125k 0 0 0)
Rinp inp0 inp 1k
Rinn inn0 inn 1k
Vt5 t5 0 {vddd}
Vlo lo 0 0

* destac_core's wiring, each block's VDD through its own 0 V source (mid-code, CAL and EN low)
Viref vdd vdd_iref 0
Iiref vdd_iref iref 5u
Riref vdd_iref iref 20meg
Vbias vdd vdd_bias 0
Xbias vdd_bias 0 iref ibm ibs ibd bias
Vddta vdd vdd_ddta 0
Xddta vdd_ddta 0 ina inb vref p fa fb ibm ddta
Vatt vdd vdd_att 0
Xatt vdd_att 0 vddd lo lo inp inn ina inb atten
Vdda vdd vdd_dda 0
Xdda vdd_dda 0 p vref q ibs dda
Vtrim vdd vdd_trim 0
Xtrim vdd_trim 0 vddd lo lo lo lo lo t5 lo ibd fa fb trimdac
Vcmp vdd vdd_cmp 0
Xcmp vdd_cmp 0 vddd ca cb lo lo cmp comparator
Vsw vdd vdd_sw 0
Xsw vdd_sw 0 vddd lo vref p q ca cb calsw
Xw 0 p q fa fb ca cb destac_wires

Von on 0 {vdd}
Vonb onb 0 0
.include ../esw.sp
Rload la lb 100k

.save i(vvdd) i(viref) i(vbias) i(vddta) i(vdda) i(vtrim) i(vcmp) i(vsw) i(vatt)
.tran 20n 24u
.option method=gear klu
.control
set num_threads=1
run
meas tran i_total avg i(vvdd) from=8u to=24u
meas tran i_iref avg i(viref) from=8u to=24u
meas tran i_bias avg i(vbias) from=8u to=24u
meas tran i_ddta avg i(vddta) from=8u to=24u
meas tran i_dda avg i(vdda) from=8u to=24u
meas tran i_trim avg i(vtrim) from=8u to=24u
meas tran i_cmp avg i(vcmp) from=8u to=24u
meas tran i_sw avg i(vsw) from=8u to=24u
meas tran i_att avg i(vatt) from=8u to=24u
let total_ua = -i_total * 1e6
let iref_ua = i_iref * 1e6
let bias_ua = i_bias * 1e6
let ddta_ua = i_ddta * 1e6
let dda_ua = i_dda * 1e6
let trimdac_ua = i_trim * 1e6
let comparator_ua = i_cmp * 1e6
let calsw_ua = i_sw * 1e6
let atten_ua = i_att * 1e6
let blocks_sum_ua = iref_ua + bias_ua + ddta_ua + dda_ua + trimdac_ua + comparator_ua + calsw_ua + atten_ua
print total_ua iref_ua bias_ua ddta_ua dda_ua trimdac_ua comparator_ua calsw_ua atten_ua blocks_sum_ua
.endc
.end
