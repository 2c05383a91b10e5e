Destac: second review of the plan
=================================

Cases found in a second reading of the plan (Destac: architecture and budgets) and the
specification, with nothing simulated at the time. Each case below held for the plan as it then
stood. This file records each briefly, what the project changed, and the run or row that now
shows it. Figures quoted here name the run that made them; "schematic" means the hand-written
netlists with estimated wire loads, no layout.

1. The always-on half-LSB unit did not centre the trim residual
----------------------------------------------------------------

Plan: an always-on unit of half an LSB in the trim DAC was to centre the final residual to
+-LSB/2. It does not: the unit is on during every SAR trial, so the comparator sees it and the
search cancels it with the rest of the offset. The residual then spans a whole LSB on one side
(truncation), and at ff_hot, with an LSB near 0.7 uA, the budget of dc_after_trim (1 uA) no longer
closes; ten samples a corner would seldom land on the worst residual.

Change: the half-LSB unit has its own control bit, TH (``rtl/calctl.sv``, port ``th``; trim DAC
pin ``th``). It is off during reset and every trial and is switched on together with the final
code, before DONE, in the direction that raises the current out of P. The SAR therefore truncates
to the code below the null, and TH adds half an LSB, which leaves the residual within +-LSB/2.

Shown by: the controller's self-checking bench (``tb/calctl_tb.sv``, TH low through every trial
and high with the final code) and the planted logic fault ``logic_half_lsb_off``, which the
bench catches; the cal bench reads ``idc_after_ua`` after TH is on (dc_after_trim).

Result: the trim DAC's TH step is 0.497 LSB at tt (blk_trim, ``make blocks`` at commit 1c2faad, schematic), and dc_after_trim
is at most 0.837 uA over 30 mismatch samples at tt, ss_cold and ff_hot (worst at ff_hot; limit
1 uA; ``signoff run`` at commit 1c2faad, schematic). Status: fixed.

2. 25 uA class-A output legs could not deliver 50 uA pp
-------------------------------------------------------

Plan: the master's replica and output legs and their bias returns at 25 uA. The specification
asks for up to 50 uA pp, i.e. 25 uA peak: at the negative peak the leg current reaches zero, the
replica leg's gm vanishes, the loop opens and the half-wave clips; a bias 4% low clips at 48 uA pp.
The rows at 40 uA pp would still pass.

Change: both legs and both bias returns run at 30 uA (six 5 uA units each; ``circuit/ddta.sp``),
and the advice to trim the legs' bias first for supply current is withdrawn. A project row,
``swing_50u``, runs 50 uA pp into 1 kOhm and 100 kOhm at every corner and holds the load
current's THD to 1% (``benches/swing.sp``, trim at mid-code, CAL low).

Result (``signoff run`` at commit 1c2faad, schematic): into 1 kOhm 0.75% tt, 0.47% ss_cold,
1.69% ff_hot; into 100 kOhm 0.97% tt, 1.67% ss_cold, 1.88% ff_hot. The 30 uA legs deliver
50 uA pp without a dead half-wave, but the distortion at 50 uA pp passes 1% at the corners, from
the output leg's headroom at 3.0 V and the master's loop gain at 125 kHz. Status: still open,
listed in signoff/pending (swing_50u).

3. The stability of the master's local return was never shown
-------------------------------------------------------------

Plan: three feedback amplifiers (the master's replica loop, the slave, and the small class-AB
return that holds Y at VREF), but the loops bench probed only two. The master's probe hardly sees
the third: the sense pair reads X - Y, which is the current times Rf whatever Y does, so a return
with little phase margin rings X and Y together while master_pm still reads well.

Change: the loops bench has a third Tian probe, between the return's follower sources and node Y
(``ddta_core`` brings both out as ``yd`` and ``y``), and a project row ``return_pm`` holds its
phase margin to at least 45 degrees at every corner and both loads.

Result: return_pm is 98.6 degrees at worst (ff_hot), 101.3 at ss_cold (``signoff run`` at
commit 1c2faad, schematic). Status: fixed.
