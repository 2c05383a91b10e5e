# Destac: design notes

Each design failure met on the way to the first cut, with its cause and its fix. Every figure
is from the schematic (hand-written netlists with estimated wire loads; nothing is drawn yet) and
names the bench that made it. "Block bench" means a deck in benches/blk_*.sp run with ngspice at
the typical corner; "signoff sim" means `signoff sim signoff/destac.toml BENCH --corner C
--samples 0` (kit compatibility mode hsa, no mismatch); "full run" means `signoff run
signoff/destac.toml` at commit 1c2faad. A figure inside a note is that of the circuit as it stood
at that step, before the fix the note describes; several of those steps were never committed. The
figures of the finished first cut are those of the README and doc/review-first-round.md.

## How the blocks work

This part keeps the reasoning that used to open the circuit files. The sizes themselves, with a
short reason each, stand beside the devices.

**Master (ddta).** I(out of P) = (V(INP) - V(INN)) / Rf, with Rf = 1.00 kOhm of res_high_po, its
head resistance included. Rail-to-rail subthreshold n and p input pairs (INP, INN) and sense
pairs (X, Y), all at VREF +- 25 mV, are summed into one folded cascode. Its output node mb drives
two matched cascoded n legs: the replica leg (drain X, Rf from X to Y) and the output leg (drain
P). Each leg has a cascoded p bias return of 30 uA. A small class-AB return holds Y at VREF, so
only the replica loop sees Rf and P carries only two cascode drains. FA and FB are the n-side
folding nodes for the trim DAC: current into FA lowers mb and raises the DC current out of P. IBM
sinks 5 uA into the p diode MPB, and every other bias voltage is made inside the cell.
`ddta_core` brings out the replica-leg drain (xd) and the return output (yd) for the loops
bench's Tian probes; `ddta` joins them. The gain is (gm_in / gm_sense) / Rf times the output leg's
copy of the replica leg: in weak inversion the pairs' gm follows their tails, so the tails' match
and the legs' match set the gain's spread over mismatch (item 34).

**Trim DAC (trimdac).** The 1 uA of IBD is scaled into the DAC's own p diode, which sets the gate
line of the sources. Bits 0 to 2 are one p device of 2^k units each; bits 3 to 5 are decoded on
the 3.3 V side into seven equal segments of 8 units (one device a segment), so a carry into the
top bits switches matched units (item 41). Each source is steered by a p differential pair to FA
(on) or FB (off). All current always flows, so a code change only moves current
between the folding nodes: I(FA) - I(FB) = (2 code - 63) Iu + (2 TH - 1) Iu / 2, and the output
LSB is 2 Iu / (gm_sense Rf). The on switch stays saturated about 0.75 V above FA or FB, so the
long sources see a fixed Vsd. The unit is two fingers of W = 2 um, L = 10 um, and the half unit is
one of them: fingers, not total width, must set the model bin (the kit's hsa mode bins by W/nf;
plain ngspice needs `.option wnflag=1`), and the kit's corner shift of Vt scales with an
instance's total width, so equal fingers keep the bits binary at ss and ff. A 400 um2 n-channel
gate capacitor from the gate line to VSS replaced a start-up loop (item 19); the sources' own gate
capacitance to VDD is larger, so the line rises with the supply ramp and the reference current
pulls it down to its operating point (item 42). The level shifters have no static current.

**Comparator.** A StrongARM latch evaluates while phi = EN and not CLK (on VDD levels): CLK high
precharges all four internal nodes to VDD with the tail off, so no static current flows in any
logic state. Inverters buffer its outputs into a NOR SR latch (item 32), which holds CMP through
the precharge, so the controller reads a settled CMP on CLK's rising edge; EN low holds the latch
in reset and CMP keeps its value. CMP = 1 when V(CA) > V(CB). The input pair sets the offset: the
kit's 8.2 mV um for nfet_g5v0d10v5 gives sigma(dVth) = 8.2 sqrt(2) / sqrt(16) = 2.9 mV for a
W/L = 16/1 pair, 29 nA at Rcal.

**Calibration switches (calsw).** With CAL high, S1 joins P to CA and S2 joins Q to CB, Rcal lies
across CA and CB, and the comparator reads V(CA) - V(CB) = I Rcal. With CAL low the switches open
and CA, CB are tied to VREF, so the comparator's inputs never float. S1 and S2 are kit
transmission gates; open, only S1's drain hangs on P (about 13 fF). Their on-resistance, under
2 kOhm over 0.3 to 3.0 V, is in series with Rcal but outside what the comparator reads. Rcal is
res_high_po, W = 1.41 um, folded in four equal segments, its length set on the simulated value
(100 kOhm at tt, heads included).

**Level shifter (lvlshift).** Cross-coupled p-channel loads with n-channel pull-downs driven by
the input and its local complement on VDDD; no static current in either state. The pull-downs
(gate at VDDD only) must overpower the loads at ss, -20 C, VDDD 1.62 V and VDD 3.6 V: W/L = 4/0.5
against 0.5/1 loads. Output inverters restore the edges and isolate the latch from its load.

**Bias.** IREF (5 uA, sourced from VDD) enters a cascoded n-channel diode stack of five 1 uA units.
Each block gets its own current, sunk from its bias pin by a cascoded mirror output, so no bias
voltage is shared between blocks: IBM 5 uA (master), IBS 5 uA (slave), IBD 1 uA (trim DAC). The
units (W = 2 um, L = 8 um, about 12 /V of gm/ID at 1 uA) are repeated instances, each with its own
mismatch; sigma(Vt) is about 2.5 mV a unit. The simple cascode (W = 2, L = 1, gate on the stacked
diode) needs about 1.1 V (1.25 V at ss_cold) at the output; each block's pin sits one p-channel Vsg
below VDD, 1.8 V or more at 3.0 V.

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

In items 33 to 38 "block" means a bench run with plain ngspice in the kit's hsa mode, one thread,
with the corner's sections of the combined models in place of the deck's `.lib ... tt` line, as
signoff runs it (ss_cold: ss, res and cap high, -20 C, 3.0 V; ff_hot: ff, res and cap low, 85 C,
3.6 V); "signoff sim" means `signoff sim signoff/destac.toml BENCH --corner C`.

33. **THD at ss_cold: impact ionisation in the P return's cascode, not headroom.** The first cut read
    thd_100k 1.39% at ss_cold, and the output leg moved 11.5% over P = 0.3 to 2.7 V at 3.0 V (block
    blk_ddta_leg at ss_cold; the tt figure was 1.42%). The channel currents of the n leg and the p
    return, read from the devices, moved by less than 0.5% over that range, but the current into the
    P source differed by up to 2 uA. The difference is the p cascode's substrate current: at ss,
    -20 C, the kit's pfet_g5v0d10v5 bin used at L = 2 gives an impact-ionisation current of 5.5% of
    Id at 30 uA and 2.4 V of Vsd (2.1 uA at P = 0.3 V, 0.26 uA at P = 1.5 V). At tt the same device gives
    0.002%, and at ss, -20 C the same W at L = 0.5, 1, 3, 4 and 8 gives 1e-7% to 0.004% (diagnostic deck
    with one device at 30 uA, Vs forced by a current source, gate 1.5 V, drain 0.6 V). So the
    distortion came from a current into P that grows as P falls. The return was not in triode: its
    sources sat at Vsd 0.17 V against a Vdsat of 0.13 V. Fix: both return cascodes at L = 1, same W.
    Block results at ss_cold: leg 11.5% -> 0.90%, leg impedance at 125 kHz 1.12 -> 12.2 MOhm,
    blk_ddta_tran THD at 40 uA pp into 50 kOhm to VREF 1.30% -> 0.26%. Whole circuit: `signoff sim
    signoff/destac.toml drive --corner ss_cold --samples 0` 1.39% -> 0.54% (commit da1c4f5).
    Other L = 2 pfets in the ddta (bias diodes' mirrors, p pairs) also see 1.5 to 2 V of Vsd; their
    substrate current only shifts bias, or returns to the pair's own well at the common source. The
    slave's devices were not checked; they are not in this work.

34. **Gain spread over mismatch samples: the legs' match, then the tails'.** The DDTA's gain is
    (gm_in / gm_sense) / Rf times the output leg's copy of the replica leg. In weak inversion a pair's
    gm follows its tail current, so the ratio follows the input and sense tails' match. The copy
    follows the legs' threshold match times their gm/ID. benches/blocks/blk_ddta_gain.sp moves one
    matched group's threshold by one Pelgrom sigma (sw_mm_vth0 over the square root of the group's
    gate area, 8.2 mV um n, 12 mV um p) and prints the gain's move:

    | Group (one sigma) | First cut (da1c4f5), tt | Now, tt | Now, ss_cold | Now, ff_hot |
    |---|---|---|---|---|
    | input pair's n tail | -1.10% | -0.30% | -0.32% | -0.27% |
    | sense pair's n tail | +1.11% | +0.30% | +0.31% | +0.27% |
    | input pair's p tail | +1.16% | +0.29% | +0.32% | +0.26% |
    | sense pair's p tail | -1.14% | -0.29% | -0.32% | -0.26% |
    | output leg (4 units) | -2.52% | -1.09% | -1.29% | -0.92% |
    | replica leg (4 units) | +2.54% | +1.09% | +1.28% | +0.92% |
    | one n device of a pair | 0.00% | 0.00% | 0.00% | 0.00% |
    | folding mirror, output side | +0.05% | +0.05% | +0.06% | +0.05% |
    | root sum of squares | 4.23% | 1.65% | 1.92% | 1.41% |

    Command: `benches/blocks/blk_ddta_gain.sp` (hsa mode, corner sections as
    above). The first cut's 4.2% a sigma fits the +-9% seen over 10 tt samples. The tails went to
    W48 L8 (16 times the area, lower gm/ID): a quarter of their share. The legs went to L = 1 (twice
    the area, lower gm/ID): 2.5% to 1.1%. A further halving of the legs' share needs four times
    their gate area on mb, which would cut the loop's crossover and raise THD at ff_hot.

35. **Dominant pole at mb without Cc.** With the legs at L = 1 and Cc still at 98 fF the master's
    crossover halved (ss_cold 13.6 -> 7.9 MHz) and the block THD at ff_hot rose from 0.56% to 0.73%.
    With Cc removed the legs' own gate (64 um2) sets the pole: block blk_ddta_loop master_pm 52.1 deg
    at ss_cold (was 48.6), 62.8 deg at tt, 71.1 deg at ff_hot; crossover 11.4, 8.6 and 6.0 MHz;
    return_pm 101.4, 99.6, 97.8 deg. Block THD at 40 uA pp into 50 kOhm: 0.21% ss_cold, 0.29% tt,
    0.49% ff_hot (was 0.26, 0.34, 0.56 after item 33 alone).

36. **Trim residual above LSB/2 at ff_hot.** With the master of items 33 to 35 and the first cut's
    DAC, cal (signoff sim, 10 samples each) read idc_before_ua up to 7.10 uA at tt, 6.51 uA at
    ss_cold and 7.80 uA at ff_hot, and idc_after_ua up to 0.61 (tt), 0.47 (ss_cold) and 0.88 uA
    (ff_hot, sample 3; samples 5 and 10 at 0.86 and 0.84). The DAC's LSB there is 0.79 uA at ff_hot
    (blk_trim), so the worst residual is 1.1 LSB, not LSB/2. The comparator's offset over Rcal is about
    0.05 uA (5 mV over 100 kOhm) and leakage at P and Q flows in both the decision and the reading, so
    neither explains it. What does is the DAC's step error under mismatch: a unit's sigma is 3.5%, so
    the MSB carry's step error has a sigma of about 0.28 LSB, and over 10 samples about 0.6 LSB adds
    to the half LSB. That error scales with the LSB. The nominal ff_hot run read 0.42 uA after trim,
    just above its LSB/2 of 0.39 uA, from the th step of 0.49 LSB and DNL. Fix applied: the
    LSB scaled by 32/42 (MPR 64 -> 84 fingers), so that the range at ss_cold, the smallest, is
    -12.4 to +12.1 uA, 1.5 times the worst offset of 7.8 uA (blk_trim at ss_cold). The LSB is now
    0.388 uA at ss_cold, 0.473 uA at tt and 0.603 uA at ff_hot.

    Why the aim of 0.5 uA after trim is still missed at ff_hot (one attempt, the LSB scaling above).
    The DAC's step error under mismatch stays the largest term. blk_trim at ff_hot with the kit's
    mismatch on (MC_MM_SWITCH=1, seeds 1 to 4, the DAC of commit 866f840) reads dnl_max_lsb 0.35,
    0.19, 0.48 and 0.42, and th_step_lsb 0.47 to 0.50. The worst cal samples at ff_hot are those with
    a small offset (samples 8 and 10, 1.0 and 0.37 uA before trim), whose search ends near the
    mid-code carry where all six bits change. Halving that error needs four times the bits' gate area
    (about 19000 um2 for the bits and MPR instead of 4800), or a segmented MSB. Neither was tried.

37. **Output leg flatness at 3.0 V at tt and ff (second pass in item 39).** After item 33, blk_ddta_leg reads
    0.64% at ss_cold, 0.95% at tt and 1.70% at ff_hot (copy b, 3.0 V supply), against the plan's
    0.3%. The deviation sits at P = 2.7 V, where the P return's cascode leaves saturation: the source
    node rp sits at 2.79 V at ss_cold, 2.73 V at tt and 2.66 V at ff (3.0 V supply, P = 1.5 V), so the
    sources get 0.21 to 0.34 V and the cascode 0.09 down to -0.04 V at P = 2.7 V. The cascode gate
    comes from a long (L = 13) p diode at 0.25 uA whose Vsg does not track the L = 1 cascode's over
    the corners. A cascode twice as wide lowered its Vdsat from 0.09 to 0.07 V but also its Vsg,
    which moved rp down by 30 mV and left the tt and ff figures as they were (block, not committed).
    A cascode bias that tracks (a replica of one source unit and a narrower L = 1 cascode diode in
    series) is the next step. At the whole-circuit corners the supply is 3.3 V at tt and 3.6 V at
    ff_hot, so this end is reached only at the low-supply crossings.

38. **swing_50u at ff_hot (not fixed).** The swing bench applies 50 mV pp, which at ff_hot (Rf
    0.85 kOhm with its head) is 55.9 uA pp into 1 kOhm (block blk_ddta_tran). Each leg and return
    carries 30 uA, so at the crest the n leg falls to about 2 uA, where its gm and with it the loop
    gain at 125 kHz collapse. Block THD at 50 mV pp into 1 kOhm: 1.29% at ff_hot, 0.54% at tt,
    0.33% at ss_cold (commit ce1ea46). Meeting it needs more leg current at ff_hot (about +5 uA a
    return, +10 uA of supply), which the supply budget does not hold once the slave takes its
    +7 to +12 uA.

    swing_50u, three attempts (none meets 1% at ff_hot):

    | Attempt | Change | ff_hot figure | Command |
    |---|---|---|---|
    | 1 | return cascodes at L = 1 (item 33) | block THD 50 mV pp: 1.37% into 1 kOhm, 1.44% into 50 kOhm | block blk_ddta_tran at ff_hot, commit da1c4f5 |
    | 2 | tails W48 L8, legs L = 1, Cc kept | 1.82% into 1 kOhm, 1.88% into 50 kOhm (slower loop) | same, working copy before ce1ea46 |
    | 3 | Cc removed (ce1ea46) and LSB scaled (866f840) | swing 1.51% into 1 kOhm, 1.70% into 100 kOhm | `signoff sim signoff/destac.toml swing --corner ff_hot` at 866f840 |

39. **Output leg flatness at 3.0 V, second pass (blk_ddta_leg; listed miss).** The return
    cascode's gate came from an L = 13 p diode whose Vsg did not track the L = 1 cascode's.
    Attempts (leg_flat_pct, worst copy, tt / ss_cold / ff_hot; block runs at commit f92392f and
    before it): 1, a replica source plus one L = 1 cascode diode: tracks, but sits 0.27 V short of
    the best gate voltage because the replica runs in triode at the 0.25 uA sink; not kept. 2, six
    L = 1 W = 0.42 p devices in series (the cascodes' own bin) and W = 240 cascodes: 0.60 / 0.53 /
    0.94%, but the leg's impedance fell to 8.3 MOhm and drive THD at ff_hot rose to 2.65% (item
    40); not kept. 3, the same stack with W = 160 cascodes: 0.78 / 0.56 / 1.25%; kept. 4, the n
    legs' cascode gate from two L = 2 devices in series: 0.76 / 0.53 / 1.24%; kept. Analysis: with
    an ideal gate voltage swept per corner, P = 2.7 V at 3.0 V still deviates -0.83% (tt), -0.62%
    (ss_cold), -1.20% (ff_hot): the return's sources get about 0.22 V and the cascode 0.08 V
    against its 0.09 V Vdsat, and two stacked devices near weak inversion need about 10 UT, 0.31 V
    at 85 C. Between the ends, the return's 24 MOhm (L = 1 cascode, chosen in item 33) costs about
    0.35% from 0.5 to 2.5 V. At the corners' own supplies the leg is flat to 0.25% (tt) and 0.24%
    (ff_hot). Meeting 0.3% at 3.0 V needs lower-density return sources (their own gate line, or
    every IBM mirror four times wider) and a longer cascode (L = 3 or 4, clean of impact
    ionisation at ss, -20 C); not tried. drive thd_pct after the change: 0.520% tt, 0.493%
    ss_cold, 0.651% ff_hot (signoff sim, nominal); master_pm 65.3 / 53.4 / 72.8 deg, leg
    impedance at 125 kHz 10.8 MOhm at worst.

40. **Leg cascode gate too low: THD 2.65% at ff_hot.** With one L = 2 n diode the legs' cascode
    gate fell to 0.90 V at ff_hot. The flatness bench holds the n leg near 10 uA, but in drive the
    leg reaches 50 uA with P low, where its L = 1 units need more Vds than the gate leaves them.
    Fix: two L = 2 devices in series (1.03 V at ff_hot); thd_100k at ff_hot 0.651%.

41. **Trim residual: the DAC's carries, then the comparator (dc_after_trim aim 0.5 uA).** With
    the master of items 33 to 35 the worst residual over 10 samples a corner was 0.534 uA (tt),
    0.294 (ss_cold) and 0.710 (ff_hot) (signoff sim cal at 866f840). With the fixed comparator
    (item 32) and the same DAC: 0.342, 0.362, 0.379 uA. The rest was the DAC's step error under
    mismatch at the carries into the top bits (blk_trim with the kit's mismatch, seeds 1 to 8:
    worst DNL 0.75 LSB at ss_cold, 0.48 at ff_hot). Fix: bits 3 to 5 as seven equal 8-unit
    segments decoded by static CMOS after the level shifters (44 devices, no static current, the
    same total switch width on FA and FB); the controller's binary interface stays. Worst DNL
    under mismatch 0.34 LSB (ss_cold) and 0.24 LSB (ff_hot); dc_after_trim worst 0.370 uA (tt
    sample 7), 0.279 (ss_cold sample 1), 0.413 (ff_hot sample 4), before trim up to 7.75 uA
    (signoff sim cal at 26f862f). What is left: in those samples the comparator decided wrongly
    with +12 to +16 mV at its input (0.12 to 0.16 uA at Rcal), always with the same sign, read
    from V(CA) - V(CB) at each decision; that is above the plan's 5 mV sigma, and the comparator's
    offset in place (input pair, latch, and the kickback into CA on P's high impedance against CB
    on the slave's output) is the next term to study.

42. **Twice the DAC's gate area slowed start-up five-fold (reverted).** With four fingers a unit
    and 200 nA into the reference (same unit current) startup read 8.2 us at tt and 17.1 us at
    ss_cold (limit 20, plan 10), against 0.025 and 2.7 us. The sources' gate capacitance to VDD
    (about 6 pF) exceeds the 1.2 pF gate capacitor to VSS, so the gate line rises with the supply
    ramp and the DAC starts nearly off; the reference then slews it down at its own current, and
    until it arrives P - Q sits 10 mV off. Fix: the unit back to two fingers and 400 nA; the
    segments alone halve the carry error. More area here needs more capacitance to VSS or a
    larger reference current.
