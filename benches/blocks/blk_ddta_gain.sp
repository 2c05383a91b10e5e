blk_ddta_gain: master gain against one matched group
.param vdd=3.3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/ddta_core.sp
.include ../../circuit/ddta.sp
Vdd vdd 0 {vdd}
Vrs vrs 0 {vdd/2}
Rref vrs vref 1k
Ep inp0 vrs vdm 0 0.5
En inn0 vrs vdm 0 -0.5
Rinp inp0 inp 1k
Rinn inn0 inn 1k
Iib ibm 0 5u
Rib ibm 0 20e6
Rfa fa 0 1e12
Rfb fb 0 1e12
Xd vdd 0 inp inn vref p fa fb ibm ddta
Rl p pl 1k
Vml pl vrs 0
Vdm vdm 0 0

.control
set num_threads=1
* kit's threshold mismatch coefficients, V um
set avt_n = 8.2e-3
set avt_p = 12e-3
set total = 0

* nominal gain
dc vdm -0.01 0.01 0.02
let g0 = (i(vml)[1] - i(vml)[0]) / 0.02 * 1e3
echo "gain_nominal_ms = $&g0"
set g0 = "$&g0"

* input pair's n tail
let sg = $avt_n / sqrt((@m.xd.x1.xmnt1.msky130_fd_pr__nfet_g5v0d10v5[w] * @m.xd.x1.xmnt1.msky130_fd_pr__nfet_g5v0d10v5[l]) * 1e12)
set sigma = "$&sg"
let vt = @m.xd.x1.xmnt1.msky130_fd_pr__nfet_g5v0d10v5[delvto]
set v_xmnt1 = "$&vt"
alter @m.xd.x1.xmnt1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmnt1 + $sigma
dc vdm -0.01 0.01 0.02
let gain_tail_in_n_pct = ((i(vml)[1] - i(vml)[0]) / 0.02 * 1e3 / $g0 - 1) * 100
echo "gain_tail_in_n_pct = $&gain_tail_in_n_pct"
let tt = $total + gain_tail_in_n_pct^2
set total = "$&tt"
alter @m.xd.x1.xmnt1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmnt1

* sense pair's n tail
let sg = $avt_n / sqrt((@m.xd.x1.xmnt2.msky130_fd_pr__nfet_g5v0d10v5[w] * @m.xd.x1.xmnt2.msky130_fd_pr__nfet_g5v0d10v5[l]) * 1e12)
set sigma = "$&sg"
let vt = @m.xd.x1.xmnt2.msky130_fd_pr__nfet_g5v0d10v5[delvto]
set v_xmnt2 = "$&vt"
alter @m.xd.x1.xmnt2.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmnt2 + $sigma
dc vdm -0.01 0.01 0.02
let gain_tail_sense_n_pct = ((i(vml)[1] - i(vml)[0]) / 0.02 * 1e3 / $g0 - 1) * 100
echo "gain_tail_sense_n_pct = $&gain_tail_sense_n_pct"
let tt = $total + gain_tail_sense_n_pct^2
set total = "$&tt"
alter @m.xd.x1.xmnt2.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmnt2

* input pair's p tail
let sg = $avt_p / sqrt((@m.xd.x1.xmpt1.msky130_fd_pr__pfet_g5v0d10v5[w] * @m.xd.x1.xmpt1.msky130_fd_pr__pfet_g5v0d10v5[l]) * 1e12)
set sigma = "$&sg"
let vt = @m.xd.x1.xmpt1.msky130_fd_pr__pfet_g5v0d10v5[delvto]
set v_xmpt1 = "$&vt"
alter @m.xd.x1.xmpt1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $v_xmpt1 + $sigma
dc vdm -0.01 0.01 0.02
let gain_tail_in_p_pct = ((i(vml)[1] - i(vml)[0]) / 0.02 * 1e3 / $g0 - 1) * 100
echo "gain_tail_in_p_pct = $&gain_tail_in_p_pct"
let tt = $total + gain_tail_in_p_pct^2
set total = "$&tt"
alter @m.xd.x1.xmpt1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $v_xmpt1

* sense pair's p tail
let sg = $avt_p / sqrt((@m.xd.x1.xmpt2.msky130_fd_pr__pfet_g5v0d10v5[w] * @m.xd.x1.xmpt2.msky130_fd_pr__pfet_g5v0d10v5[l]) * 1e12)
set sigma = "$&sg"
let vt = @m.xd.x1.xmpt2.msky130_fd_pr__pfet_g5v0d10v5[delvto]
set v_xmpt2 = "$&vt"
alter @m.xd.x1.xmpt2.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $v_xmpt2 + $sigma
dc vdm -0.01 0.01 0.02
let gain_tail_sense_p_pct = ((i(vml)[1] - i(vml)[0]) / 0.02 * 1e3 / $g0 - 1) * 100
echo "gain_tail_sense_p_pct = $&gain_tail_sense_p_pct"
let tt = $total + gain_tail_sense_p_pct^2
set total = "$&tt"
alter @m.xd.x1.xmpt2.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $v_xmpt2

* output leg's four units
let sg = $avt_n / sqrt((@m.xd.x1.xmo1.msky130_fd_pr__nfet_g5v0d10v5[w] * @m.xd.x1.xmo1.msky130_fd_pr__nfet_g5v0d10v5[l] + @m.xd.x1.xmo2.msky130_fd_pr__nfet_g5v0d10v5[w] * @m.xd.x1.xmo2.msky130_fd_pr__nfet_g5v0d10v5[l] + @m.xd.x1.xmo3.msky130_fd_pr__nfet_g5v0d10v5[w] * @m.xd.x1.xmo3.msky130_fd_pr__nfet_g5v0d10v5[l] + @m.xd.x1.xmo4.msky130_fd_pr__nfet_g5v0d10v5[w] * @m.xd.x1.xmo4.msky130_fd_pr__nfet_g5v0d10v5[l]) * 1e12)
set sigma = "$&sg"
let vt = @m.xd.x1.xmo1.msky130_fd_pr__nfet_g5v0d10v5[delvto]
set v_xmo1 = "$&vt"
alter @m.xd.x1.xmo1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmo1 + $sigma
let vt = @m.xd.x1.xmo2.msky130_fd_pr__nfet_g5v0d10v5[delvto]
set v_xmo2 = "$&vt"
alter @m.xd.x1.xmo2.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmo2 + $sigma
let vt = @m.xd.x1.xmo3.msky130_fd_pr__nfet_g5v0d10v5[delvto]
set v_xmo3 = "$&vt"
alter @m.xd.x1.xmo3.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmo3 + $sigma
let vt = @m.xd.x1.xmo4.msky130_fd_pr__nfet_g5v0d10v5[delvto]
set v_xmo4 = "$&vt"
alter @m.xd.x1.xmo4.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmo4 + $sigma
dc vdm -0.01 0.01 0.02
let gain_leg_out_pct = ((i(vml)[1] - i(vml)[0]) / 0.02 * 1e3 / $g0 - 1) * 100
echo "gain_leg_out_pct = $&gain_leg_out_pct"
let tt = $total + gain_leg_out_pct^2
set total = "$&tt"
alter @m.xd.x1.xmo1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmo1
alter @m.xd.x1.xmo2.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmo2
alter @m.xd.x1.xmo3.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmo3
alter @m.xd.x1.xmo4.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmo4

* replica leg's four units
let sg = $avt_n / sqrt((@m.xd.x1.xmr1.msky130_fd_pr__nfet_g5v0d10v5[w] * @m.xd.x1.xmr1.msky130_fd_pr__nfet_g5v0d10v5[l] + @m.xd.x1.xmr2.msky130_fd_pr__nfet_g5v0d10v5[w] * @m.xd.x1.xmr2.msky130_fd_pr__nfet_g5v0d10v5[l] + @m.xd.x1.xmr3.msky130_fd_pr__nfet_g5v0d10v5[w] * @m.xd.x1.xmr3.msky130_fd_pr__nfet_g5v0d10v5[l] + @m.xd.x1.xmr4.msky130_fd_pr__nfet_g5v0d10v5[w] * @m.xd.x1.xmr4.msky130_fd_pr__nfet_g5v0d10v5[l]) * 1e12)
set sigma = "$&sg"
let vt = @m.xd.x1.xmr1.msky130_fd_pr__nfet_g5v0d10v5[delvto]
set v_xmr1 = "$&vt"
alter @m.xd.x1.xmr1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmr1 + $sigma
let vt = @m.xd.x1.xmr2.msky130_fd_pr__nfet_g5v0d10v5[delvto]
set v_xmr2 = "$&vt"
alter @m.xd.x1.xmr2.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmr2 + $sigma
let vt = @m.xd.x1.xmr3.msky130_fd_pr__nfet_g5v0d10v5[delvto]
set v_xmr3 = "$&vt"
alter @m.xd.x1.xmr3.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmr3 + $sigma
let vt = @m.xd.x1.xmr4.msky130_fd_pr__nfet_g5v0d10v5[delvto]
set v_xmr4 = "$&vt"
alter @m.xd.x1.xmr4.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmr4 + $sigma
dc vdm -0.01 0.01 0.02
let gain_leg_replica_pct = ((i(vml)[1] - i(vml)[0]) / 0.02 * 1e3 / $g0 - 1) * 100
echo "gain_leg_replica_pct = $&gain_leg_replica_pct"
let tt = $total + gain_leg_replica_pct^2
set total = "$&tt"
alter @m.xd.x1.xmr1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmr1
alter @m.xd.x1.xmr2.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmr2
alter @m.xd.x1.xmr3.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmr3
alter @m.xd.x1.xmr4.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmr4

* input n pair, inp side
let sg = $avt_n / sqrt((@m.xd.x1.xmn1b.msky130_fd_pr__nfet_g5v0d10v5[w] * @m.xd.x1.xmn1b.msky130_fd_pr__nfet_g5v0d10v5[l]) * 1e12)
set sigma = "$&sg"
let vt = @m.xd.x1.xmn1b.msky130_fd_pr__nfet_g5v0d10v5[delvto]
set v_xmn1b = "$&vt"
alter @m.xd.x1.xmn1b.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmn1b + $sigma
dc vdm -0.01 0.01 0.02
let gain_pair_in_n_pct = ((i(vml)[1] - i(vml)[0]) / 0.02 * 1e3 / $g0 - 1) * 100
echo "gain_pair_in_n_pct = $&gain_pair_in_n_pct"
let tt = $total + gain_pair_in_n_pct^2
set total = "$&tt"
alter @m.xd.x1.xmn1b.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmn1b

* sense n pair, x side
let sg = $avt_n / sqrt((@m.xd.x1.xmn2a.msky130_fd_pr__nfet_g5v0d10v5[w] * @m.xd.x1.xmn2a.msky130_fd_pr__nfet_g5v0d10v5[l]) * 1e12)
set sigma = "$&sg"
let vt = @m.xd.x1.xmn2a.msky130_fd_pr__nfet_g5v0d10v5[delvto]
set v_xmn2a = "$&vt"
alter @m.xd.x1.xmn2a.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmn2a + $sigma
dc vdm -0.01 0.01 0.02
let gain_pair_sense_n_pct = ((i(vml)[1] - i(vml)[0]) / 0.02 * 1e3 / $g0 - 1) * 100
echo "gain_pair_sense_n_pct = $&gain_pair_sense_n_pct"
let tt = $total + gain_pair_sense_n_pct^2
set total = "$&tt"
alter @m.xd.x1.xmn2a.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmn2a

* folding mirror's output side
let sg = $avt_n / sqrt((@m.xd.x1.xmnbb.msky130_fd_pr__nfet_g5v0d10v5[w] * @m.xd.x1.xmnbb.msky130_fd_pr__nfet_g5v0d10v5[l]) * 1e12)
set sigma = "$&sg"
let vt = @m.xd.x1.xmnbb.msky130_fd_pr__nfet_g5v0d10v5[delvto]
set v_xmnbb = "$&vt"
alter @m.xd.x1.xmnbb.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmnbb + $sigma
dc vdm -0.01 0.01 0.02
let gain_mirror_fold_pct = ((i(vml)[1] - i(vml)[0]) / 0.02 * 1e3 / $g0 - 1) * 100
echo "gain_mirror_fold_pct = $&gain_mirror_fold_pct"
let tt = $total + gain_mirror_fold_pct^2
set total = "$&tt"
alter @m.xd.x1.xmnbb.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $v_xmnbb
* all groups together
let gain_sigma_pct = sqrt($total)
echo "gain_sigma_pct = $&gain_sigma_pct"
.endc
.end
