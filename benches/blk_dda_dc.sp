blk_dda_dc: slave DC transfer, tail headroom and common mode
.param vdd=3.3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/dda_core.sp
.include ../circuit/dda.sp
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 itl1=500 itl2=500

* shared reference and bias current, as the system gives them (VREF through 1 kOhm; ibs sunk by
* the bias cell's cascoded NMOS sink, modelled with 20 MOhm)
Vrs vrefs 0 {vdd/2}
Rvr vrefs vref 1k

* ---- part 1: DC transfer
Vdd1 vdd1 0 {vdd}
Iib1 ibs1 0 5u
Rib1 ibs1 0 20meg
Vpf p1 0 {vdd/2}
Cq1 q1 0 1p
Rld1 p1 q1 1e12
X1 vdd1 0 p1 vref q1 ibs1 dda

* copy of RS for its value at this corner and temperature
Irs 0 rs1 1u
XRSc rs1 0 0 sky130_fd_pr__res_high_po W=0.69 L=1040

* ---- part 2: 125 kHz drive into 100 kOhm
Vdd2 vdd2 0 {vdd}
Iib2 ibs2 0 5u
Rib2 ibs2 0 20meg
Vmid pmid 0 {vdd/2}
Rpm p2 pmid 10meg
Cpm p2 0 1p
Ipm pmid p2 dc 0 sin(0 20u 125k)
Cq2 q2 0 1p
Rl2 p2 q2 100k
X2 vdd2 0 p2 vref q2 ibs2 dda

.save v(p1) v(q1) v(vref) v(ibs1) v(p2) v(q2) i(vdd2) v(rs1)
.save @m.x1.xcore.xt1na1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.x1.xcore.xt1na1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.x1.xcore.xt1nb1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.x1.xcore.xt1nb1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.x1.xcore.xt2na1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.x1.xcore.xt2na1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.x1.xcore.xt2nb1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.x1.xcore.xt2nb1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.x1.xcore.xt1pa1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.x1.xcore.xt1pa1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.x1.xcore.xt1pb1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.x1.xcore.xt1pb1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.x1.xcore.xt2pa1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.x1.xcore.xt2pa1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.x1.xcore.xt2pb1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.x1.xcore.xt2pb1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.x1.xcore.xt1na1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.x1.xcore.xt1pa1.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
set num_threads=1
* figures live in the const plot, so that later analyses see them
let cm_dev_mv_max_3v3 = 0
let cm_dev_mv_max_3v0 = 0
let cm_dev_mv_max_25ua = 0
let cm_dev_mv_max = 0
let cm_dc_mv_3v3 = 0
let vibs_3v0_v = 0
let iq_ua_max = 0
let margin_mv_t1na = 0
let margin_mv_t1nb = 0
let margin_mv_t2na = 0
let margin_mv_t2nb = 0
let margin_mv_t1pa = 0
let margin_mv_t1pb = 0
let margin_mv_t2pa = 0
let margin_mv_t2pb = 0
let margin_mv_min = 0
let range_v_n = 0
let range_v_p = 0
let vp_hi = 0
let vp_lo = 0
let rs = 0
let iq_ua_min = 0
let cm_mvpp = 0
let vq_pp_v = 0
let idd_ua_40uapp = 0
* -- DC at 3.3 V; the linear range with P at VREF +- 1.2 V (two tail units a side)
op
let const.rs = v(rs1)/1u
let const.vp_hi = v(vref) + 1.2
let const.vp_lo = v(vref) - 1.2
alter Vpf dc = $&vp_hi
op
let const.range_v_n = 2*abs(@m.x1.xcore.xt1na1.msky130_fd_pr__nfet_g5v0d10v5[id])*const.rs
alter Vpf dc = $&vp_lo
op
let const.range_v_p = 2*abs(@m.x1.xcore.xt1pa1.msky130_fd_pr__pfet_g5v0d10v5[id])*const.rs
dc Vpf 0.3 2.7 0.05
let cm = ((v(p1) + v(q1))/2 - v(vref))*1000
let const.cm_dev_mv_max_3v3 = vecmax(abs(cm))
meas dc cm0 find cm at=1.65
let const.cm_dc_mv_3v3 = cm0
* -- DC at 3.0 V
alter Vdd1 dc = 3.0
alter Vdd2 dc = 3.0
alter Vrs dc = 1.5
alter Vmid dc = 1.5
dc Vpf 0.3 2.7 0.05
let cm = ((v(p1) + v(q1))/2 - v(vref))*1000
let const.cm_dev_mv_max_3v0 = vecmax(abs(cm))
let vibs = v(ibs1)
meas dc vib find vibs at=1.5
let const.vibs_3v0_v = vib
let mg = 1000*(abs(@m.x1.xcore.xt1na1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.x1.xcore.xt1na1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
let const.margin_mv_t1na = vecmin(mg)
let mg = 1000*(abs(@m.x1.xcore.xt1nb1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.x1.xcore.xt1nb1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
let const.margin_mv_t1nb = vecmin(mg)
let mg = 1000*(abs(@m.x1.xcore.xt2na1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.x1.xcore.xt2na1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
let const.margin_mv_t2na = vecmin(mg)
let mg = 1000*(abs(@m.x1.xcore.xt2nb1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.x1.xcore.xt2nb1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
let const.margin_mv_t2nb = vecmin(mg)
let mg = 1000*(abs(@m.x1.xcore.xt1pa1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.x1.xcore.xt1pa1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let const.margin_mv_t1pa = vecmin(mg)
let mg = 1000*(abs(@m.x1.xcore.xt1pb1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.x1.xcore.xt1pb1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let const.margin_mv_t1pb = vecmin(mg)
let mg = 1000*(abs(@m.x1.xcore.xt2pa1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.x1.xcore.xt2pa1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let const.margin_mv_t2pa = vecmin(mg)
let mg = 1000*(abs(@m.x1.xcore.xt2pb1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.x1.xcore.xt2pb1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let const.margin_mv_t2pb = vecmin(mg)
compose mgall values const.margin_mv_t1na const.margin_mv_t1nb const.margin_mv_t2na const.margin_mv_t2nb const.margin_mv_t1pa const.margin_mv_t1pb const.margin_mv_t2pa const.margin_mv_t2pb
let const.margin_mv_min = vecmin(mgall)
* -- 3.0 V with +-25 uA through 96 kOhm
alter Rld1 = 96k
dc Vpf 0.3 2.7 0.05
let cm = ((v(p1) + v(q1))/2 - v(vref))*1000
let const.cm_dev_mv_max_25ua = vecmax(abs(cm))
let iq = (v(p1) - v(q1))/96k*1e6
let const.iq_ua_max = vecmax(iq)
let const.iq_ua_min = vecmin(iq)
let const.cm_dev_mv_max = const.cm_dev_mv_max_3v3
if const.cm_dev_mv_max_3v0 > const.cm_dev_mv_max
  let const.cm_dev_mv_max = const.cm_dev_mv_max_3v0
end
* -- transient at 3.3 V
alter Rld1 = 1e12
alter Vdd1 dc = 3.3
alter Vdd2 dc = 3.3
alter Vrs dc = 1.65
alter Vmid dc = 1.65
alter Vpf dc = 1.65
tran 5n 24u 0 5n
let cmt = (v(p2) + v(q2))/2
meas tran cmt_max max cmt from=8u to=24u
meas tran cmt_min min cmt from=8u to=24u
meas tran vq_max max v(q2) from=8u to=24u
meas tran vq_min min v(q2) from=8u to=24u
meas tran idd2_avg avg i(vdd2) from=8u to=24u
let const.cm_mvpp = (cmt_max - cmt_min)*1000
let const.vq_pp_v = vq_max - vq_min
let const.idd_ua_40uapp = -idd2_avg*1e6
setplot const
print cm_dev_mv_max_3v3 cm_dev_mv_max_3v0 cm_dev_mv_max cm_dc_mv_3v3 vibs_3v0_v
print cm_dev_mv_max_25ua iq_ua_max iq_ua_min
print cm_mvpp vq_pp_v idd_ua_40uapp
print margin_mv_t1na margin_mv_t1nb margin_mv_t2na margin_mv_t2nb
print margin_mv_t1pa margin_mv_t1pb margin_mv_t2pa margin_mv_t2pb margin_mv_min
print range_v_n range_v_p
.endc
.end
