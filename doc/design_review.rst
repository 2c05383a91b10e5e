Destac: design review table
===========================

Every finding of the reviews of the plan (Destac: design review of the plan, first round F1 to
F11, second round R1 to R5, third round T1 to T5), the three cases of the second reading of the plan (S1 to S3)
and the case found on other mismatch draws than the CI's (W1),
with the failing case, its severity, the fix or the reason for none, the test or run that shows
it, and the result. Severity: *high* means a locked row would fail, *medium* a margin or a check
that could not be trusted, *low* a cost in run time or a bench's accuracy.

Unless a cell names another run, results come from ``signoff run signoff/destac.toml`` at commit
1b286e2 (corners tt, ss_cold and ff_hot; 10 fixed-seed mismatch samples a corner where a row
asks), with the slave core extracted from its layout and every other block on the schematic.
"Block" means a block bench in plain ngspice in the kit's hsa mode; ``make review`` and ``make
crossings`` are the once-only runs of the review's tests outside CI.
The third round's results (T1 to T5), and the third-revision figures in F2 and R3, come from the
clean-clone run that the README's results table names (commit 3e0a398, both cores extracted) unless
a cell names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 20 23

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - F1
     - 40 uA pp into 100 kOhm: a sense pair on P crosses its n/p handover, the gain follows the
       pairs' gm ratio (about 4% HD3)
     - high
     - The loop closes through Rf on a replica leg into Y held at VREF; a matched cascoded
       output leg copies the current into P
     - blk_ddta_leg (I(P) against a forced V(P), 0.3 to 2.7 V); drive.thd_pct at every corner
     - thd_100k 0.525% (tt), 0.498% (ss_cold), 0.656% (ff_hot): met. The P return's cascode at L = 2 had drawn an impact-ionisation current into P at ss, -20 C (design notes, item 33). blk_ddta_leg at 3.0 V: 0.76%, 0.53%, 1.24% against the plan's 0.3% (listed miss; at the corners' own supplies 0.25%, 0.53%, 0.24%); leg impedance at least 10.8 MOhm at 125 kHz
   * - F2
     - 100 kOhm, 40 uA pp: the DDA's pairs are not odd about VREF, so their even part stays in the
       common mode
     - high
     - Steered, degenerated complementary pairs with a tail floor; the p halves' RS 3% longer
     - blk_dda_dc ((P+Q)/2 - VREF over P = 0.3 to 2.7 V); drive.cm_mvpp nominal and with samples
     - Third revision and the tail resistors (see T1, T2, W1; design notes, items 64 to 71 and 104 to 107), 40 uA pp set at every corner: CM nominal 12.5 (tt), 13.3 (ss_cold), 15.2 mV pp (ff_hot); worst sample 40.2, 44.3, 36.6 mV pp: cm_100k met (clean-clone run named in the README). Before the third revision: nominal 34.0, 31.2, 41.7; worst 52.7, 59.7, 57.6 mV pp after four attempts (items 43, 44). blk_dda_dc (schematic of 3e0a398): see R3
   * - F3
     - dc_after_trim at ff_hot, worst sample: a sign-only SAR truncates and the LSB scales with
       the corner
     - high
     - Half-LSB unit on its own bit TH (see S1); range set at ss_cold, LSB at ff_hot; one sized
       device a bit; the top three bits as equal segments
     - blk_trim at the corners, with and without mismatch; cal at every corner with 10 samples
     - dc_after_trim at most 0.380 uA over the 30 samples (ff_hot sample 9), before trim up to 10.3 uA: met. blk_trim LSB 0.473, 0.394, 0.603 uA and range +-15, +-12.3, +-19 uA at tt, ss_cold, ff_hot; worst DNL under mismatch 0.34 LSB over 8 seeds (design notes, item 41)
   * - F4
     - Power-up, reset and hand-over left P and Q with no DC path (d_cosim starts at all zeros)
     - high
     - Reset state CAL = 1, T = mid-code, coded so that all-zero cosim outputs are that state;
       RST_N released after start-up; make-before-break hand-over
     - logic_reset and logic_bench; startup with CAL high; ``make review``: cal_reset (supply
       ramp, RST_N released at the ramp's end and asserted again at bit 3, electrodes at DONE)
     - logic_reset 0 unknown outputs, logic_bench 0 failures; startup at most 2.64 us (ss_cold). cal_reset (extracted slave, commit 3176c30's circuits): with CAL high from power-up P and Q stay within 22 mV of VREF early in the ramp; after RST_N is asserted again at bit 3 the SAR restarts and DONE comes 16.0 us after the second release at every corner; when CAL falls with the electrodes on, P moves at most 23 to 40 mV from VREF (the residual over 100 kOhm). The bench switches' closing at DONE kicks P by 125 to 233 mV for a few ns
   * - F5
     - d_cosim after ``reset`` resends nothing; an unresolved CMP reads as the last decision; the
       StrongARM resets on the controller's sampling edge
     - high
     - No ``reset`` in a deck with d_cosim; an SR latch after the StrongARM; benches flag CMP
       between 0.3 and 0.7 VDDD and read the code at the DAC's pins
     - blk_comparator (decisions, delay, mid-level flags); ratio.code_at_done
     - blk_comparator: 13 of 13 decisions right, delay at most 3.4 ns, no mid-level sample; the first cut's latch had 10 to 20 mV of hysteresis, hidden by the bench's time step, now fixed (design notes, item 32). ratio code_at_done 32 at every corner. A cal run with the comparator input held at its offset, and the whole-circuit mid-level flag: not run
   * - F6
     - Miller capacitance across the output device cuts Zout five-fold
     - high
     - Dominant pole inside the master; nothing touches the output leg
     - zout at every corner; blk_ddta_leg's leg impedance at 125 kHz
     - zout_125k at least 6.02 MOhm (ss_cold), zout_300k at least 2.50 MOhm: met
   * - F7
     - zout subtracts its 100 kOhm DC path: a 14% res corner turns 2 MOhm into 0.69 or 0.89
     - medium
     - A 0 V sense source in the path; Z = V(P,Q) / (I_test - I_path)
     - zout reruns with the path at 86 and 114 kOhm and prints path_shift_pct
     - path_shift_pct at most 0.007% (ss_cold): the figure does not follow the path
   * - F8
     - slave_pm at 1 kOhm: P follows Q through the load, a probe on the Q-to-pair wire breaks only
       one of the two paths
     - high
     - The slave's probe between the class-AB drains and Q (dda_core brings out QD, review R4)
     - loops at 1 kOhm and 100 kOhm, on the extracted slave
     - slave_pm at least 47.6 deg (ff_hot, 100 kOhm) on the extracted slave, 49.4 on the schematic; master_pm at least 53.9 deg (ss_cold, 1 kOhm). The comparison with a probe on the Q-to-pair wire: not run
   * - F9
     - The sign-off run would take 25 to 40 min on 8 cores
     - low
     - 10 samples a corner, short drive and cal windows, saved nodes only, faults on short benches
     - Wall times in the README
     - ``.ci/run`` on a clean clone: 821 s (13.7 min) on 8 cores at commit a9e7cc7, of which the destac spec check took 721 s; drive at tt 70 s for the nominal run (the plan's 45 s: missed)
   * - F10
     - At the res-low crossing, 3.0 V, 47 uA pp takes P and Q to 0.32 and 2.68 V
     - high
     - Swing budget VREF +- 1.2 V; legs and class-AB to 0.3 V of a rail; project row swing_50u
     - swing_50u at every corner; ``make crossings`` (drive and cal with 10 samples at ss res low
       3.0 V -20 C, ss res high 3.0 V 85 C, ff res high 3.0 V 85 C)
     - swing_50u 0.84% (tt), 0.64% (ss_cold), 1.70% (ff_hot): open at ff_hot (see S2). ``make crossings`` (extracted slave, circuits of 2317e3d): 47.2 uA pp with 0.89% THD at ss res low 3.0 V -20 C; every row met at the three crossings but cm_100k, whose worst sample reads 51.6 and 50.9 mV pp at the two slow crossings (design notes, item 57)
   * - F11
     - The bench's electrode switches add i (Ron(V_P) - Ron(V_Q)) / 2 to the CM
     - medium
     - Switches of 40 um n and 120 um p; CM taken at the load's terminals
     - ``make review``: drive with the switches at half width
     - Switches at half width (drive, extracted slave): CM 34.11 against 34.00 mV pp at tt and 31.19 against 31.17 at ss_cold, so the switches add about 0.1 mV; THD 0.42% against 0.53% at tt and 0.37% against 0.50% at ss_cold, so the full-width switches' junctions add about 0.1% of THD to the bench
   * - S1
     - An always-on half-LSB unit is cancelled by the SAR, so the residual spans a whole LSB
     - high
     - TH off through every trial, on with the final code
     - logic_bench; planted fault logic_half_lsb_off; cal
     - logic_bench 0 failures; the planted fault logic_half_lsb_off is caught; th step 0.49 to 0.51 LSB (blk_trim); dc_after_trim met
   * - S2
     - 25 uA class-A legs empty at 50 uA pp and clip a half-wave
     - high
     - Legs and returns at 30 uA; project row swing_50u
     - swing at every corner
     - swing_50u 0.84% (tt), 0.64% (ss_cold), 1.70% (ff_hot, 100 kOhm): open at ff_hot, where the fixed 50 mV pp input drives 56 uA pp; three attempts recorded (design notes, item 38)
   * - S3
     - The master's local return was never probed; a ringing return leaves master_pm unchanged
     - high
     - A third Tian probe at the return's output into Y; project row return_pm
     - loops
     - return_pm at least 96.5 deg (ff_hot): met
   * - R1
     - cm_100k at ff_hot, worst sample: the summing mirrors' ratio error gives a second harmonic
       and a mean shift whatever the linear range
     - high
     - Summing mirrors larger and degenerated (15 kOhm), on the matched list
     - ``make cm-rank`` (one matched group moved by one Pelgrom sigma); drive with samples
     - cm-rank: a one-sigma shift of a summing mirror moves the mean CM by about 6 mV (first cut about 30); the 30-sample check of the mirrors' ratio error: not run (Pelgrom estimate about 2.6% at the worst of 30)
   * - R2
     - The linear-range rule was set at nominal RS, not at ff_hot's 0.9 RS and highest gain
     - high
     - Range by current at fixed RS, the current from the bias chains
     - blk_dda_dc prints (I_half / 2) RS at each corner; supply at tt
     - With the tail resistors (items 106, 107; blk_dda_dc on the schematic of 3e0a398): (I_half / 2) RS 1.61 (tt), 1.60 (ss_cold), 1.58 V (ff_hot) for the n halves, 1.67, 1.70, 1.62 V for the p halves, against 1.56 V needed at ff_hot now that the drive sets 40 uA pp at every corner (1.5 times 1.04 V, the highest-gain sample and the mean shift included; 1.71 V for the 44.8 uA pp of 40 mV pp in); supply 146.95 uA at tt: met. Before: 2.01, 2.14, 1.85 V (n halves)
   * - R3
     - The clipped p half's tail has no headroom at ss_cold, 3.0 V
     - high
     - Floor current at 0.23 uA from a strong-inversion reference; p tails sized for headroom
     - blk_dda_dc prints every tail's Vds - Vdsat at ss_cold over P = 0.3 to 2.7 V
     - With the tail resistors (blk_dda_dc on the schematic of 3e0a398): at ss_cold, 3.0 V every tail keeps at least 134.4 mV (p tails 134.4 and 189.3, n tails 203.1 and 270.5 mV): met there; (P+Q)/2 - VREF stays within 4.3 mV at ss_cold and reaches 4.9 mV at tt and 5.9 mV at ff_hot over P = 0.3 to 2.7 V at 3.3 V (plan 4 mV, listed in signoff/pending, blk_dda_dc). Third revision before them (p inputs W 48 L 0.5, item 67): 105.6 mV and 2.8 mV at ss_cold; at sf, -20 C, 3.0 V the clipped p tail kept 31.8 mV and the DC deviation 8.0 mV, at fs 7.2 mV (not rerun with the tail resistors). First: 2 mV (signal side) and 64 mV (VREF side), 12.8 mV
   * - R4
     - Extracting ``dda`` joins QD and Q, so loops cannot break the slave's loop
     - high
     - ``dda_core`` is the drawn cell with QD and Q as ports; ``dda`` is a SPICE wrapper
     - loops on the extracted slave; LVS of dda_core
     - dda_core drawn with QD and Q apart; LVS matches; loops runs on the extracted slave (see F8)
   * - R5
     - A model built on DC-point parameters explains 0.6% of the 4.2% load_ratio loss
     - high
     - Parameters at the corner's own swing: P forced at the swing with the master driven, the
       lost current's fundamental (doc/model.md)
     - The model bench prints model_load_ratio_pct beside tran_load_ratio_pct (``signoff sim
       signoff/destac.toml model``, commit 7a6ff8c)
     - Model 0.417, 0.361, 0.529% against 0.392, 0.337, 0.492% on transistors (tt, ss_cold,
       ff_hot); amplitude within 0.03%. With the master at rest the loss read half (design notes,
       item 60)
   * - T1
     - slave_pm at ss_cold and ff_hot, 1 kOhm: a phase-lead capacitor across pair 1's RS and
       larger tails sit inside the slave's loop, since P follows Q through the load at the
       crossover
     - high
     - The margin found first: the steering paths' share of the loop measured, the summing nodes'
       and mirror diodes' wiring shortened (design notes, items 64, 65); the phase lead bounded by
       1 MOhm in series with each 68 fF MIM, from pair 1's signal-side sources to their VREF
       sides, and the gates' compensation retuned (C_L 0.66 pF, R_L 73 kOhm; item 66); the p
       tails sized against slave_pm at both loads (item 71)
     - loops at both loads, every corner, extracted slave; ``make steer-loop``
     - slave_pm at least 55.1 deg (ff_hot, 1 kOhm; limit 45, aim 50); pair 2's
       steering carries 6 to 21% of the loop gain at the crossover and 1.3 to 1.8% at 125 kHz
       (``make steer-loop`` on the extracted slave of 0d96467, design notes item 64);
       the nominal CM's quadrature part +1.9 / -1.5 / +5.3 mV pp (tt / ss_cold / ff_hot; budget 5,
       missed by 0.3 at ff_hot) against 20.9 / 20.3 / 22.3 before the phase lead
   * - T2
     - cm_100k at ss_cold, worst sample: the budget added the common mode's parts as if they were
       in phase, and gave the nominal even harmonics nothing
     - high
     - The budget as parts (architecture, section 3); the drive's post script splits the CM; the
       even harmonics traced to the p halves' headroom at cold and the p tails' handover and closed
       there (items 67, 68); the tails' match balanced against slave_pm (item 71)
     - drive with ``--split`` at every sample (cm_h1_inphase_mvpp, cm_h1_quad_mvpp, cm_h2_mvpp,
       cm_even_mvpp); tests/test_waveform.py on synthetic records
     - cm_100k worst sample 40.2 / 44.3 / 36.6 mV pp (limit 50): met at every corner. Nominal even
       harmonics 5.4 / 5.7 / 7.4 (budget 10); worst sample's second harmonic at most 7.9 (budget
       15); worst sample's in-phase part 38.7 / 43.6 / 33.7 (budget 20, missed: each half cycle's
       own offset from the tails, items 105 to 107)
   * - T3
     - master_pm at the lower amplitude settings, and the 1/8 setting's ratio under mismatch
     - high
     - Input attenuator with gate-only taps preferred; master_pm and slave_pm rows at every setting
     - loops at every setting
     - Input attenuator built (circuit/atten.sp, design notes items 85 to 92). loops_amp and zout
       at AMP = 01, 10, 11 (nominal, both cores extracted): master_pm at least 58.2 deg and
       slave_pm at least 54.9 deg over the reduced settings and both loads at every corner (55.9
       at ss_cold and 55.1 at ff_hot, 1 kOhm, at AMP = 00); zout_125k 4.78 MOhm or more at every
       setting; the steps within 0.96% of 1/2, 1/4, 1/8 (amp bench, limit 3%)
   * - T4
     - dc_after_trim after AMP changes with the electrodes on: a calibration restarted against the
       signal
     - medium
     - AMP sampled at reset release only wherever the DC current depends on the setting
     - a bench that changes AMP after DONE
     - The amp bench steps AMP after DONE with 100 kOhm on and the
       input running: the DC load current moves by at most 0.019 / 0.087 / 0.003 uA (tt / ss_cold / ff_hot;
       row amp_dc_change, at most 0.25 uA), so AMP is not sampled at reset release (design notes
       item 89)
   * - T5
     - The supply budget that would fund larger tails from the slave's bias: it is 9 uA, not 15
     - medium
     - The split corrected in the plan; the third revision's changes draw no current
     - ``make supply-split`` (benches/blocks/supply.sp: 0 V sources in the deck's own copy of the
       top level's wiring, tt, 40 uA pp into 100 kOhm)
     - ``make supply-split`` with the circuits of 71e6ec4, slave extracted: ddta 91.16, dda 50.37,
       trimdac 2.25, comparator 0.0001, calsw 0.00004, IREF 5.05 uA; 148.83 in all against the
       drive's 148.78 uA (supply row, limit 150). With the slave of 0d96467 the same bench read
       dda 50.33 and 148.80 in all: the phase lead, the headroom and the tails draw no current.
       With the tail resistors and 2.2 uA of steering (3e0a398): dda 48.49, 146.91 in all against
       the drive's 146.95 uA at 40 uA pp
   * - W1
     - cm_100k on another draw: 63.0 mV pp at ss_cold (seed 2)
     - high
     - Tail units over 21 kOhm, steering for range, top mirror over 25 kOhm (items 104 to 107)
     - ``make cm-draw``, ``make cm-samples``
     - Seeds 1, 2, 3: worst 44.3, 29.1, 28.9 mV pp
