# Destac: design notes

Each design failure met on the way to the first cut, with its cause and its fix. Every figure
is from the schematic (hand-written netlists with estimated wire loads; nothing is drawn yet) and
names the bench that made it. "Block bench" means a deck in benches/blk_*.sp run with ngspice at
the typical corner; "signoff sim" means `signoff sim signoff/destac.toml BENCH --corner C
--samples 0` (kit compatibility mode hsa, no mismatch); "full run" means `signoff run
signoff/destac.toml` at commit 1c2faad. A figure inside a note is that of the circuit as it stood
at that step, before the fix the note describes; several of those steps were never committed. The
figures of the finished first cut are those of the README and doc/review-first-round.md.

## Master (ddta)

1. **Master loop too slow for the THD row (thd_100k, attempt 1).** With M_rep and M_out at L = 1 um, W = 60 um (60 um2 of
   gate a leg on mb) the loop crossed at 2.6 to 3.3 MHz, |T(125 kHz)| about 26, and the load
   current's THD was 0.92% into 1 kOhm and 1.06% into 50 kOhm to VREF (blk_ddta_tran, tt). Cause:
   the legs' square law at 30 +- 20 uA is divided only by the loop gain at 125 kHz. Fix: legs at
   L = 0.5, W = 32 (four times less gate) and the folded-cascode mirror at W 1, L 2 (its pole at
   ma had cut the phase margin to 42 deg): crossover 8.5 to 10.8 MHz, PM 57 to 68 deg.
2. **Output leg in triode at P low.** With the shorter legs, the 1.05 V cascode gate left M_out at
   Vds 0.09 V at 50 uA, and I(P) moved 12% over P = 0.3 to 2.7 V (dc sweep, tt). Fix: the leg
   cascode gate raised to 1.2 V (its diode L 12 um) and the cascodes at L = 2 (gm ro about 1000).
   Block THD at 40 uA pp: 0.41% into 1 kOhm, 0.43% into 50 kOhm to VREF.
3. **THD over 1% at the corners (thd_100k, attempt 2).** drive (signoff sim) gave 1.39% at ss_cold and
   1.00% at ff_hot (tt 0.71%). Change: the four pairs' tails doubled to 3 uA and the folded
   cascode branches to 2 uA (+8 uA), Cc 72 fF: |T(125 kHz)| 129, PM 53 and 65 deg at 1 kOhm and
   100 kOhm (blk_ddta_loop). drive: tt 0.60%, ff_hot 0.78%, ss_cold 1.36%: the corner that fails
   did not move, so the loop gain is not its cause (item 5). The trim DAC's unit was doubled with
   the pairs' gm (see the trim DAC notes below).
4. **Block benches and sign-off disagreed at the slow corner.** Plain ngspice (with wnflag) gave
   35.8 uA pp and 0.31% THD at ss_cold where signoff's runs, in the kit's hsa mode, gave 34.5 uA pp
   and 1.29% with the same netlist and ideal switches. Cause: the compatibility mode changes the
   devices' bins and geometry terms. Fix: `make blocks` runs every block bench in hsa mode, as
   signoff does.
5. **THD at ss_cold (thd_100k, attempt 3: analysis and one change; still open).** In hsa mode at ss, -20 C, 3.0 V the
   output leg's current moves 8% over P = 0.7 to 2.7 V and its impedance at 125 kHz is 0.9 MOhm
   (blk_ddta_leg copy at ss, hsa): the p bias returns sit at Vsd 0.17 V (source node rp at 2.83 V)
   and are in triode. A longer diode for the p cascode gate (L 13 -> 20 um) moved the figure from
   12.7% to 12.2% only. The return needs its own headroom design at 3.0 V and -20 C; thd_100k at
   ss_cold stays on the pending list.

## Slave (dda)

6. **Slave loop unstable (PM 4 deg at 100 kOhm, -33 deg at 1 kOhm, crossover 40 MHz).** Cause:
   cascode capacitors into 1 uA cascode nodes (about 48 kOhm) made a complex pole pair near the
   crossover, and at 1 kOhm P follows Q, which doubles the loop gain. Fix: the dominant pole at
   the output node, with a lag-lead network on each output gate (blk_dda_loop: PM 68 and 66 deg).
7. **Flat loop gain from 6 to 40 MHz (gain margin 6 dB).** Cause: the degeneration resistors' own
   capacitance bypasses them above about 6 MHz and the pairs' Gm rises. Fix then: 53 fF on each
   output gate; removed later, once the other poles were faster.
8. **V-shaped DC deviation from odd symmetry, 17 mV at P = 0.3 and 2.7 V (F2).** Cause: the n and
   p halves' slope factors differ, so their 1/gm beside RS differs by about 3% of RS. Fix: the p
   halves' RS 3% longer (1070 against 1040 um): 1.7 mV at 3.3 V, 2.5 mV at 3.0 V (blk_dda_dc, tt).
   The ratio is set at 27 C: 4.2 mV at 85 C and 3.0 V, over the 4 mV budget.
9. **Common-mode spike after each zero crossing (cm_mvpp 52 mV pp).** Cause: the steering hands
   the tail over while the fading half has already clipped; the pairs' Gm fell from 5.5 to 0.8 uS
   at 0.15 V of signal. Fix: a tail floor of 0.23 uA into each steering diode keeps each half
   linear past the handover: cm_mvpp 19.7 mV pp (blk_dda_dc, tt, 40 uA pp into 100 kOhm).
10. **Output conductance took 40% of the drive.** Cause: class-AB devices at L = 0.5 (ro about
    130 kOhm). Fix: L = 1 and W doubled; the compensation was retuned after it.
11. **Loop crossover doubled at +-25 uA into 1 kOhm (PM 20 deg).** Cause: one device of the
    floating class-AB control turns off and the gates part. Fix: 0.52 pF between the output gates
    and the class-AB control at twice its width and current: worst PM 52 deg at tt.
12. **Slave unstable in the whole circuit though stable in its block bench.** The block bench put
    1 pF on Q; in destac_core Q carried about 0.3 pF, and the loops bench found the slave crossing
    at 45 MHz with no phase margin (signoff sim loops, tt). Cause: the slave's dominant pole is
    its output node. Fix: a MIM capacitor at Q in destac_core (Q is driven by the slave, so it
    does not enter the output impedance). At 0.97 pF the first full run gave slave_pm 41.6 deg at
    ff_hot, 100 kOhm (and 1.25 pF 36.7 deg: more capacitance put the crossover where the
    lag-lead's zero no longer helps); 0.65 pF gives 46.7 deg worst over the corners.
13. **Master margin 42 deg at ss_cold, 1 kOhm (first full run).** Fix: Cc 72 -> 98 fF: 47 deg.

## Trim DAC (trimdac)

14. **Bit ratios wrong because the model bin followed total width.** A 32 um device gave 0.41
    times the current per um of the 1 um unit. Fix: each bit is 2^k fingers of the unit finger;
    the kit's hsa mode bins by finger width (plain ngspice needs `.option wnflag=1`, or stops on a
    negative pclm).
15. **Half unit 0.66 Iu as a narrow finger, 0.47 Iu as a stack.** Fix: the unit is two 2 um
    fingers and the half unit one of them: th step 0.50 LSB (blk_trim, tt).
16. **MSB step 0.90 LSB with one switch size for all bits.** Cause: bit 5's switch needed more Vsg,
    its source lost Vsd, and DIBL took 1%. Fix: switches scaled with their bit: DNL 0.02 LSB.
17. **Bits not binary at ss and ff.** Cause: the kit's corner shift of Vt uses the instance's total
    width. Fix: 2 um fingers and 2-finger units (1.2% over bits 0 to 5).
18. **LSB 0.80 uA instead of 0.5.** Cause: the plan assumed 44 uS of sense gm, the ddta gave
    29.5 uS. Fix: unit current from the measured gm (and doubled again with item 3: LSB 0.565 uA
    at tt).
19. **Gate line took 30 us to settle after the supply ramp; the kick that fixed it left the core
    without an operating point.** A start-up loop (sense device, 12 nA reference, inverter,
    pull-down) settled in 11 us but gmin and source stepping failed for the whole core in every
    .ac bench. Fix: no loop; a 400 um2 n-channel gate capacitor from the gate line to VSS holds
    it low during the ramp and the diode pulls it up: same 11 us, the operating point converges.

## Benches

20. **Braces in .control are not evaluated.** cal and drive measured at `{vddd/2}` and failed.
    Fix: the decks read VDDD, the release time and ton from nodes (v(vddd), v(ptrel), v(pton)).
21. **`>` in a .control expression is an output redirect.** ratio's code read-back failed with
    "ambiguous output redirect". Fix: `gt`.
22. **`ac lin 2 125k 300k` gave one point in ngspice 45.** zout failed on indexing; fix: two
    one-point analyses. noise likewise indexed a scalar; fix: `mag(onoise_spectrum)`.
23. **A listed cell is supplied only when the deck instantiates it by name.** The loops deck used
    only ddta_core and dda_core; signoff did not supply their files. Fix: a reference copy of
    destac_core in the deck, which also reports the core's quiescent current.
24. **DONE came at 36.5 us, not 36 us, with the harness's clock phase.** drive would have
    started its sine before DONE. Fix: the electrode switches close from DONE through the
    project's level shifter, the sine starts at ton = 36.5 us, and the deck checks DONE against
    ton.
25. **Bench switches at ss_cold.** At 3.0 V and -20 C both halves of the 40/120 um transmission
    gates are near threshold at mid-rail (drive THD 1.38% against 1.29% with ideal switches);
    80/240 um gates read 1.50% from their larger junction currents. Kept at 40/120 um.
26. **waveform.py rejected a record with a repeated breakpoint.** ngspice writes some time points
    twice; the script now keeps the last of equal times and still fails when time goes back.

## Open after the first cut (met in the full run, not fixed)

27. **Common mode with mismatch (cm_100k).** Full run: 30 to 125 mV pp over the 30 samples
    (worst ss_cold sample 2), against 20.0 mV pp at tt without mismatch. Cause, as far as the
    runs go: the slave's two pairs do not match well enough (pair Gm ratio, steering and
    tail-floor currents); the samples were not broken down by device. Fix: next, with the corners
    and mismatch work; listed in signoff/pending.
28. **THD at 50 uA pp (swing_50u).** Full run: 1.88% at ff_hot into 100 kOhm, 1.67% at ss_cold,
    1.69% at ff_hot into 1 kOhm. Cause: the output leg's headroom (item 5) and the master's loop
    gain at 125 kHz (items 1, 3) at the largest swing. Not fixed; listed.
29. **Output leg flatness (F1).** blk_ddta_leg (make blocks at 1c2faad): I(P) moves 1.42% over
    P = 0.3 to 2.7 V at 3.0 V, against the plan's 0.3%; the deviation sits at the ends of the
    range, where the n leg's bottom and the p return's bottom run out of Vds. Not fixed; listed.
30. **Comparator decision after re-enable (fixed in item 32).** blk_comparator (make blocks at 1c2faad): +1 mV after
    two cycles with EN low, EN rising on the same edge as CLK, reads 0; the other 12 decisions
    are right. Seen in a waveform dump: the enable edge racing CLK's rise lets the latch decide
    once on the old +1 V input, and the next decision at +1 mV comes out 0. Cause not settled
    (about 1 mV of history after a large input, 10 nA at Rcal). Not fixed; listed.
31. **Drive run time (F9).** drive at tt takes 70 s for the nominal run and 142 s with its 10
    samples on 8 cores (aim 45 s). `make` (which runs drive at tt) exited 1 while the samples'
    cm_100k misses counted; it now runs the nominal case alone (`--samples 0`), which is the
    drive_tt row; the samples run in `make check`.


## Second cut: corners, mismatch and the drawn slave

32. **Comparator hysteresis of 10 to 20 mV, hidden by the bench's time step.** blk_comparator's
    decision 12 (+1 mV after two disabled cycles) read 0. With the bench's 0.5 ns maximum step the
    simulator did not resolve the latch's regeneration; at 0.04 ns the first-cut latch read 0 for
    +0.1, +1 and +10 mV as well, and a sequence of -1 V then +d read 0 up to d = 10 mV and 1 at
    20 mV (plain ngspice in hsa mode, tt, build/cmp copies of the block bench). Cause: the NAND SR
    latch hung on the StrongARM outputs xa and xb, and its load on each side depends on its state
    (an on n-channel gate on one side, an off one on the other), so a decision favoured the last
    one. At Rcal that is 0.1 to 0.2 uA of trim error. Fix: an inverter on each StrongARM output,
    then a NOR SR latch; the bench runs with a 0.04 ns step. All 13 decisions are right, the -1 V
    then +5 mV sequence reads 1, and the decision delay is 3.4 ns at most (blk_comparator, tt).
    In cycle 12, where EN rises with CLK, the short evaluation between the two level shifters'
    edges decides on the previous +1 V input, so CMP already holds 1 when CLK falls; the bench
    reports that cycle's delay as none. The controller raises EN after CLK's rising edge, so the
    SAR does not meet that sequence, and a decision made there is overwritten at the next fall.
