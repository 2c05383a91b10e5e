blk_dda_loop: slave loop gain, Tian probe at QD
.param vdd=3.3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/dda_core.sp
.include ../circuit/dda.sp

Vdd vdd 0 {vdd}
Vrs vrefs 0 {vdd/2}
Rvr vrefs vref 1k
* bias current as the bias cell sinks it (cascoded NMOS sink)
Iib ibs 0 5u
Rib ibs 0 20meg
* master output model on P
Vmid pmid 0 {vdd/2}
Rpm p pmid 10meg
Cpm p 0 1p
Ipm pmid p dc 0 ac 0
* Q side: calsw S2 off, wiring and electrode lead
Cqx q 0 1p
Rl p q 100k
* the block, with its loop opened for the probe only
X1 vdd 0 p vref qd q ibs dda_core
Vz q qd dc 0 ac 1
Iz 0 q dc 0 ac 0

.control
set num_threads=1
* case list (vectors in the const plot, visible from every analysis): load, master DC current
compose rlv values 1e5 1e3 1e5 1e5 1e3 1e3
compose ipv values 0 0 24e-6 (-24e-6) 25e-6 (-25e-6)
let res_pm  = vector(6)
let res_gm  = vector(6)
let res_ugf = vector(6)
let res_a0  = vector(6)
let res_a125 = vector(6)
let k = 0
let idd_ua = 0
let aol_125k_loaded = 0
op
let const.idd_ua = -i(vdd)*1e6
let vq_op = v(q)
let vibs_op = v(ibs)
print vq_op vibs_op
while k < 6
  alter Rl = rlv[k]
  alter @ipm[dc] = ipv[k]
  alter @Vz[acmag] = 1
  alter @Iz[acmag] = 0
  ac dec 40 10 1g
  set vplot = $curplot
  let tv = -v(qd)/v(q)
  let aolm = mag(-v(qd)/(v(p)+v(q)))
  meas ac a0 find aolm at=10
  meas ac a125 find aolm at=125k
  alter @Vz[acmag] = 0
  alter @Iz[acmag] = 1
  ac dec 40 10 1g
  let tv = {$vplot}.tv
  let ti = i(vz)/(1 - i(vz))
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0 fall=1
  meas ac ph find tph at=ugf
  meas ac f180 when tph=-180 fall=1
  meas ac g180 find tdb at=f180
  let const.res_pm[k] = 180 + ph
  let const.res_gm[k] = -g180
  let const.res_ugf[k] = ugf/1e6
  let const.res_a0[k] = {$vplot}.a0
  let const.res_a125[k] = {$vplot}.a125
  let k = k + 1
end
* closed loop with 100 kOhm, P driven by the master model's current: the gain that sets the
* load's common mode, A = -A_CL/(1 + A_CL), A_CL = Q/P, CM = (1 + A_CL) P / 2 (architecture
* section 3). Unlike aol_125k above (P follows Q there, so the load carries almost no current),
* the load current flows here.
alter Rl = 1e5
alter @ipm[dc] = 0
alter @ipm[acmag] = 1e-6
alter @Vz[acmag] = 0
alter @Iz[acmag] = 0
ac lin 1 125k 125k
let acl = v(q)/v(p)
let const.aol_125k_loaded = mag(acl/(1 + acl))
setplot const
let slave_pm_deg_100k = res_pm[0]
let slave_pm_deg_1k = res_pm[1]
let slave_gm_db_100k = res_gm[0]
let slave_gm_db_1k = res_gm[1]
let ugf_mhz_100k = res_ugf[0]
let ugf_mhz_1k = res_ugf[1]
let aol_dc = res_a0[0]
let aol_125k = res_a125[0]
let slave_pm_deg_100k_hi = res_pm[2]
let slave_pm_deg_100k_lo = res_pm[3]
let slave_pm_deg_1k_hi = res_pm[4]
let slave_pm_deg_1k_lo = res_pm[5]
let slave_gm_db_min = vecmin(res_gm)
let aol_125k_hi = res_a125[2]
let aol_125k_lo = res_a125[3]
print idd_ua
print slave_pm_deg_100k slave_pm_deg_1k slave_gm_db_100k slave_gm_db_1k ugf_mhz_100k ugf_mhz_1k
print aol_dc aol_125k aol_125k_loaded
print slave_pm_deg_100k_hi slave_pm_deg_100k_lo slave_pm_deg_1k_hi slave_pm_deg_1k_lo slave_gm_db_min
print aol_125k_hi aol_125k_lo
print res_ugf res_pm res_gm
.endc
.end
