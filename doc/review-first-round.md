# Destac: review table

The findings F1 to F11 of the design review of the plan ("Destac: design review of the plan"),
each with the test or run that shows it and its result in this first cut. All figures are from the
schematic (no layout drawn yet). "Full run" is `signoff run signoff/destac.toml` at commit 1c2faad
(corners tt, ss_cold, ff_hot; 10 mismatch samples a corner where the row asks); "blocks" is
`make blocks` at the same circuits (typical corner, kit hsa mode). The cases of the second review
are in doc/design_review.rst.

| Finding | Test or run | Result |
|---|---|---|
| F1 master gain from the pair ratio; sense pair on P | Replica leg through Rf into Y held at VREF, matched output leg (circuit/ddta.sp). blocks: blk_ddta_leg forces V(P) 0.3 to 2.7 V at 3.3 and 3.0 V; full run: drive.thd_pct | Output leg flat to 1.42% over 0.3 to 2.7 V at 3.0 V, worst at the ends (plan 0.3%: listed miss); leg impedance 12.0 MOhm at 125 kHz. THD into 100 kOhm: 0.61% tt, 0.81% ff_hot, 1.39% ss_cold (thd_100k unmet at ss_cold, pending) |
| F2 slave's odd symmetry | Steered degenerated complementary pairs with a tail floor, p-half RS 3% longer (circuit/dda.sp). blocks: blk_dda_dc; full run: drive.cm_mvpp | (P+Q)/2 - VREF within 1.70 mV (3.3 V) and 2.48 mV (3.0 V) over P = 0.3 to 2.7 V, 3.39 mV at +-25 uA; A_OL(125 kHz) 145 and 132 at VREF +- 1.2 V, 95 with the load current flowing. CM at 40 uA pp into 100 kOhm: 20.0 mV pp at tt without mismatch (signoff sim drive, tt, samples 0, at 1c2faad); with mismatch 30 to 125 mV pp (cm_100k unmet, pending) |
| F3 trim range against LSB | Steered binary DAC, one fingered device a bit, half-LSB unit on its own bit TH (circuit/trimdac.sp). blocks: blk_trim; full run: cal at every corner with 10 samples | At tt: LSB 0.565 uA, range -18.1 to +17.5 uA, DNL 0.018 LSB, TH step 0.497 LSB, 2.46 uA. dc_after_trim worst 0.837 uA (ff_hot sample 2; limit 1), before trim up to 5.62 uA. The trim transfer at ss_cold and ff_hot on the final DAC: not run yet (an earlier DAC at half the unit current, with the ddta's pairs at 1.5 uA, gave LSB 0.42 and 0.58 uA and ranges +-13.2 and +-18 uA in blk_trim copies at those corners, plain ngspice); the model's calibration record over 1000 offsets: not built yet |
| F4 no DC path at power-up, reset and hand-over | calctl reset state CAL = 1 and mid-code, all-zero cosim output is that state (tb/calctl_reset_tb.sv); make-before-break in calctl (tb/calctl_tb.sv); startup bench with CAL high | logic_reset 0 unknown outputs, logic_bench 0 failures; startup settles 1.8 us after the ramp at worst (ss_cold). The cal variants with RST_N released at the ramp's end and pulsed during bit 3: not run yet |
| F5 d_cosim reset, unknown inputs, sampling race | No `reset` in any deck with d_cosim (ratio runs in one transient); SR latch after the StrongARM; ratio prints the code seen at the DAC's pins; blk_comparator flags CMP between 0.3 and 0.7 VDDD at a sample | ratio code_at_done 32 at tt (full run); comparator: no mid-level sample, 12 of 13 decisions right, decision delay 2.8 ns at most; decision 12 (+1 mV after two disabled cycles, EN rising with CLK) reads 0: listed miss. The whole-circuit mid-level warning and a cal run with the comparator input held at its offset: not run yet |
| F6 Miller capacitance would cut Zout | Dominant pole at the folded-cascode output to VSS; no capacitor on the output leg. zout (full run), blk_ddta_leg | zout_125k 7.69 MOhm tt, 2.15 MOhm ss_cold (limit 1); zout_300k 1.85 MOhm worst (stretch 0.5); output leg 12.0 MOhm at 125 kHz |
| F7 zout subtraction ill-conditioned | 0 V sense source in the DC path, Z = V(P,Q) / (I_test - I_path) (benches/zout.sp) | Method in place; the run with the DC path forced +-14%: not run yet |
| F8 slave's second loop through the load | Tian probes at the replica leg's drain, at the return's output into Y, and between the class-AB drains and Q (benches/loops.sp), at 1 kOhm and 100 kOhm | master_pm 47.0 deg worst (ss_cold, 1 kOhm), slave_pm 46.7 deg worst (ff_hot, 100 kOhm), return_pm 98.6 deg worst. The comparison of both slave probe placements at 1 kOhm: not run yet |
| F9 sign-off run time | 10 samples a corner, one device a DAC bit, drive from DONE with 1 + 2 periods, cal stops 1 us after DONE, ratio in one transient, saved nodes only | drive at tt: 70 s wall for the nominal run, 142 s with its 10 samples (`signoff sim signoff/destac.toml drive --corner tt`, 8 cores; aim 45 s: missed); whole `signoff run`: 9.8 min on 8 cores; the CI time is in the README |
| F10 swing at the res-low crossing, 3.0 V | Output legs and class-AB to 0.3 V of a rail; project row swing_50u (50 uA pp at every corner) | swing_50u unmet (THD 0.97% tt, up to 1.88% ff_hot into 100 kOhm; pending). The drive run at the res-low, 3.0 V crossing: not run yet |
| F11 bench electrode switches add CM | Kit transmission gates, 40 um n and 120 um p, L 0.5 (benches/esw.sp); CM taken at the load's terminals | At ss_cold the switches add THD (copies of the ss_cold drive deck of signoff sim at commit 267c1be, hsa mode, switches varied: 1.38% at 40/120 um, 1.29% with ideal switches, 1.50% at 80/240 um; doc/design-notes.md); the run with the switches at half width: not run yet |
