blk_dda_loop -- slave DDA loop gain (Tian/Middlebrook double injection between class-AB drains and Q)
* The probe sits between the class-AB drains (dda_core port qd) and node Q, so it breaks both the
* local path (Q -> pair 2) and the path through the load (Q -> load -> P -> pair 1) (review F8).
* P hangs on the master's output model: a current source with 10 MOhm || 0.9 pF.
* Load 100 kOhm, then 1 kOhm. Prints slave_pm_deg_100k, slave_pm_deg_1k, ugf_mhz_*, aol_dc,
* aol_125k (the DDA's own gain -v(qd)/(v(p)+v(q)) with 100 kOhm), t_125k_100k.
.param vdd=3.3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/dda.sp

Vdd vdd 0 {vdd}
Vrs vrefs 0 {vdd/2}
Rvr vrefs vref 1k
* bias current as the bias cell sinks it
Iib ibs 0 5u
Rib ibs 0 20meg
* master output model on P
Vmid pmid 0 {vdd/2}
Rpm p pmid 10meg
Cpm p 0 0.9p
Ipm pmid p dc 0
* Q side: calsw S2 off, wiring and electrode lead
Cqx q 0 0.3p
Rl p q 100k
* the block, with its loop opened for the probe only
X1 vdd 0 p vref qd q ibs dda_core
Vz q qd dc 0 ac 1
Iz 0 q dc 0 ac 0

.control
set num_threads=1
op
let idd_q_ua = -i(vdd)*1e6
let vq_op = v(q)
print idd_q_ua vq_op
* ---- 100 kOhm: ac1 voltage injection, ac2 current injection
alter Rl = 100k
alter @Vz[acmag] = 1
alter @Iz[acmag] = 0
ac dec 40 10 1g
alter @Vz[acmag] = 0
alter @Iz[acmag] = 1
ac dec 40 10 1g
* ---- 1 kOhm: ac3, ac4
alter Rl = 1k
alter @Vz[acmag] = 1
alter @Iz[acmag] = 0
ac dec 40 10 1g
alter @Vz[acmag] = 0
alter @Iz[acmag] = 1
ac dec 40 10 1g

* Middlebrook/Tian: Tv = -v(qd)/v(q), Ti = -i_drv/i_load, T = (Tv Ti - 1)/(Tv + Ti + 2)
setplot ac2
let tv = -ac1.v(qd)/ac1.v(q)
let ti = i(vz)/(1 - i(vz))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tmag = mag(t)
meas ac ugf100 when tdb=0
meas ac ph100 find tph when tdb=0
meas ac t125_100 find tmag at=125k
let slave_pm_deg_100k = 180 + ph100
let ugf_mhz_100k = ugf100/1e6
print slave_pm_deg_100k ugf_mhz_100k t125_100
setplot ac4
let tv = -ac3.v(qd)/ac3.v(q)
let ti = i(vz)/(1 - i(vz))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf1 when tdb=0
meas ac ph1 find tph when tdb=0
let slave_pm_deg_1k = 180 + ph1
let ugf_mhz_1k = ugf1/1e6
print slave_pm_deg_1k ugf_mhz_1k
* DDA open-loop gain with 100 kOhm: Q = A ((VREF - P) + (VREF - Q))
setplot ac1
let aolm = mag(-v(qd)/(v(p)+v(q)))
meas ac aol_dc find aolm at=10
meas ac aol_125k find aolm at=125k
meas ac aol_1mhz find aolm at=1meg
print aol_dc aol_125k
.endc
.end
