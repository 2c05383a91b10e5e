steer_loop: the slave's steering paths inside its loop, Tian probes
.param vdd=3.3 vddd=1.8 rload=100k
.param inj=0
.include ../../circuit/destac_core.sp
* dda_core with each steering gate on a port of its own (sp: XS1A, sq: XS2A), made by
* `make steer-loop` from the extracted or the schematic slave
.include ../../build/steer-loop/dda_steer.sp

Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Vvref vref0 0 {vdd/2}
Rvref vref0 vref 1k
Rinp vref inp 1k
Rinn vref inn 1k

* logic levels held by the bench: mid-code (T = 32), TH, CAL, EN, CLK low
Vt5 t5 0 {vddd}
Vlo lo 0 0

* the loops bench's core, with the slave's steering gates brought out
.subckt score vdd vddd vref inp inn t5 lo qd q p sp sq
Iiref vdd iref 5u
Riref vdd iref 20meg
Xbias vdd 0 iref ibm ibs ibd bias
Xatt vdd 0 vddd lo lo inp inn ina inb atten
Xddta vdd 0 ina inb vref p fa fb ibm ddta
Xdda vdd 0 p vref qd q ibs sp sq dda_steer
Xtrim vdd 0 vddd lo lo lo lo lo t5 lo ibd fa fb trimdac
Xcmp vdd 0 vddd ca cb lo lo cmp comparator
Xsw vdd 0 vddd lo vref p q ca cb calsw
Xw 0 p q fa fb ca cb destac_wires
Rl p q {rload}
.ends score

* main-loop probes at QD/Q; each steering gate driven by its own signal times k (k = 1: as the
* product; k = 0: a DC copy, the path cut). The DC copy is the signal through 1 GOhm into 1 F.
* k1 k2 = 1 1
Xa vdd vddd vref inp inn t5 lo qa qap pa sa1 sa2 score
Via qap qa dc 0 ac {1-inj}
Iia 0 qap dc 0 ac {inj}
Ea1 sa1 0 pa 0 1
Ea2 sa2 0 qap 0 1
* k1 k2 = 1 0: pair 2's steering cut
Xb vdd vddd vref inp inn t5 lo qb qbp pb sb1 sb2 score
Vib qbp qb dc 0 ac {1-inj}
Iib 0 qbp dc 0 ac {inj}
Eb1 sb1 0 pb 0 1
Rb2 qbp qbl 1g
Cb2 qbl 0 1
Eb2 sb2 0 qbl 0 1
* k1 k2 = 0 0: both steerings cut
Xc vdd vddd vref inp inn t5 lo qc qcp pc sc1 sc2 score
Vic qcp qc dc 0 ac {1-inj}
Iic 0 qcp dc 0 ac {inj}
Rc1 pc pcl 1g
Cc1 pcl 0 1
Ec1 sc1 0 pcl 0 1
Rc2 qcp qcl 1g
Cc2 qcl 0 1
Ec2 sc2 0 qcl 0 1

* the steering paths' own return ratios, broken at the steering gate, main loop closed
* pair 2 (gate on Q)
Xd vdd vddd vref inp inn t5 lo qd qd pd pd sdp score
Vid sdp qd dc 0 ac {1-inj}
Iid 0 sdp dc 0 ac {inj}
* pair 1 (gate on P)
Xe vdd vddd vref inp inn t5 lo qe qe pe sep qe score
Vie sep pe dc 0 ac {1-inj}
Iie 0 sep dc 0 ac {inj}

.control
set num_threads=1
op
let op_dev_mv = 1e3 * abs(v(qa) - v(qd))
print op_dev_mv
ac dec 20 10 1g
alterparam inj=1
reset
ac dec 20 10 1g
let ta = -1/(1-1/(2*(ac1.i(via)*ac2.v(qap)-ac1.v(qap)*ac2.i(via))+ac1.v(qap)+ac2.i(via)))
let tb = -1/(1-1/(2*(ac1.i(vib)*ac2.v(qbp)-ac1.v(qbp)*ac2.i(vib))+ac1.v(qbp)+ac2.i(vib)))
let tc = -1/(1-1/(2*(ac1.i(vic)*ac2.v(qcp)-ac1.v(qcp)*ac2.i(vic))+ac1.v(qcp)+ac2.i(vic)))
let td = -1/(1-1/(2*(ac1.i(vid)*ac2.v(sdp)-ac1.v(sdp)*ac2.i(vid))+ac1.v(sdp)+ac2.i(vid)))
let te = -1/(1-1/(2*(ac1.i(vie)*ac2.v(sep)-ac1.v(sep)*ac2.i(vie))+ac1.v(sep)+ac2.i(vie)))
let dba = db(ta)
let dbb = db(tb)
let dbc = db(tc)
let pha = 180/pi*cph(ta)
let phb = 180/pi*cph(tb)
let phc = 180/pi*cph(tc)
* the part of the main loop's gain that goes through pair 2's steering, and through both
let s2 = ta - tb
let s12 = ta - tc
let share2 = mag(s2)/mag(ta)
let share12 = mag(s12)/mag(ta)
let dbd = db(td)
let dbe = db(te)
let phd = 180/pi*cph(td)
let phe = 180/pi*cph(te)
meas ac ugf_full_hz when dba=0 fall=1
meas ac ugf_cut2_hz when dbb=0 fall=1
meas ac ugf_cut12_hz when dbc=0 fall=1
meas ac ph_a find pha at=ugf_full_hz
meas ac ph_b find phb at=ugf_cut2_hz
meas ac ph_c find phc at=ugf_cut12_hz
meas ac steer2_share_at_ugf find share2 at=ugf_full_hz
meas ac steer12_share_at_ugf find share12 at=ugf_full_hz
meas ac steer2_share_125k find share2 at=125k
meas ac steer2_db_at_ugf find dbd at=ugf_full_hz
meas ac steer2_ph_at_ugf find phd at=ugf_full_hz
meas ac steer1_db_at_ugf find dbe at=ugf_full_hz
meas ac steer1_ph_at_ugf find phe at=ugf_full_hz
let pm_full_deg = 180 + ph_a
let pm_cut2_deg = 180 + ph_b
let pm_cut12_deg = 180 + ph_c
let steer2_t0 = mag(td[0])
let steer1_t0 = mag(te[0])
print pm_full_deg pm_cut2_deg pm_cut12_deg ugf_full_hz ugf_cut2_hz ugf_cut12_hz
print steer2_share_at_ugf steer12_share_at_ugf steer2_share_125k
print steer2_t0 steer2_db_at_ugf steer2_ph_at_ugf steer1_t0 steer1_db_at_ugf steer1_ph_at_ugf
wrdata steer_loop_ac.txt dba pha dbb phb dbc phc dbd phd dbe phe
.endc
.end
