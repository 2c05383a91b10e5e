# Destac datasheet

Self-calibrating differential excitation current driver, SKY130, 3.3 V (g5v0d10v5 devices).

This guide is for you if you put Destac on a tactile-sensor chip and drive a hydrogel electrode
pair with it. It tells you what the IP does, how to connect and start it, what it delivers over
supply, temperature, process and mismatch, and where it is still short of its specification.
Every figure names the run that made it and whether it comes from the schematic, the extracted
slave core or the model. Only a `signoff` run that ends in SIGNOFF PASS is signed off; Destac's
configuration ends in SIGNOFF OPEN, and what is open stands in `signoff/pending` and under
[Limitations](#limitations) below.

## What it does

You give Destac a differential voltage on INP and INN about VREF; it turns it into a current of
1 uA per mV (Gm = 1/Rf, Rf = 1 kOhm of the kit's high-resistance poly) and drives that current
out of P, through your load, and back into Q. A master DDTA sets the current through a replica
leg and Rf and copies it into P with a cascoded output leg. A slave DDA inverter drives Q to
2 VREF - V(P), so the load's common mode stays at VREF, the two ends of the load swing in
antiphase, and the output impedance doubles (eqs. (1), (2) and (5) of "A 199 uW, 82.9%
Efficiency Current Driver with Active Common-Mode Reduction for Impedance-Based Tactile
Sensors", section II). After reset a 6-bit SAR trim reads the master's DC current through a
100 kOhm calibration resistor with a StrongARM comparator and nulls it, so the electrodes carry
less than 1 uA of DC at the temperature and supply of the calibration.

Typical use: 40 uA pp at 125 kHz into an electrode pair of 1 kOhm to 100 kOhm, up to 50 uA pp.

## Block diagram

```
  AMP[1:0]       +----------------------- ddta (master) ------------------------+
 INP,INN -atten->| n+p input pairs --+                    +-> M_rep -> X -[Rf]- Y |  Y held at VREF
                 | n+p sense pairs --+-> folded cascode --+         (local return)|
 trimdac -FA,FB->| (X, Y)            |   (dominant pole)  +-> M_out -----------------+--> P
   ^ T[5:0], TH  +-------------------+--------------------+----------------------+  |
   |                                                                                | electrode
 calctl (SAR) <- CMP <- comparator (StrongARM + SR latch) <- CA, CB                 | pair
   ^ CLK, RST_N -> DONE, CAL, EN             calsw: CAL closes P -S1- CA -[Rcal 100k]- CB -S2- Q
                                                                                    |
 bias: IREF 5 uA -> IBM, IBS, IBD            dda (slave): Q = 2 VREF - P ------------+--> Q
```

## Pins

| Pin | Direction | Domain | What to connect |
|---|---|---|---|
| VDD | supply | 3.3 V | analog supply, 3.0 to 3.6 V |
| VSS | supply | 0 V | ground and substrate |
| VDDD | supply | 1.8 V | logic supply (controller, comparator output, level shifters' low side), 1.62 to 1.98 V |
| IREF | input | VDD | 5 uA sunk by the IP; source it from VDD (it counts in the supply current) |
| VREF | input | VDD | mid-supply reference, VDD/2; gates only, no signal current (benched through 1 kOhm) |
| INP, INN | input | VDD | differential drive about VREF: 40 mV pp gives 40 uA pp at tt (35.8 to 44.6 uA pp over the corners); benched through 1 kOhm each |
| P | output | VDD | electrode terminal; the load current leaves P |
| Q | output | VDD | electrode terminal; the load current returns into Q |
| CLK | input | VDDD | 1 MHz clock for the calibration controller |
| RST_N | input | VDDD | active-low reset; asserting it starts over, releasing it starts calibration |
| DONE | output | VDDD | high once the trim code is set: connect the electrodes |
| AMP1, AMP0 | input | VDDD | amplitude setting: 00 full scale (50 uA pp for 50 mV pp), 01 half, 10 quarter, 11 eighth; may change at any time |

Inside the IP the controller `calctl` (rtl/calctl.sv) drives the trim code T[5:0] and TH, CAL
and EN of the analog core `destac_core` (circuit/destac_core.sp) through level shifters, and
reads the comparator's CMP.

The controller is synthesisable SystemVerilog. Through the stock OpenROAD flow on sky130hd
(`flow/`, `make flow`) it takes 100 cells, 21 of them flip-flops, on a 51.4 x 51.4 um die, with
no routing or antenna violation, setup slack 9.77 ns (slow library) and 9.98 ns (fast), hold
slack 0.289 ns (slow) and 0.150 ns (fast) at a 1 MHz clock with 5% derates (clean-clone CI at
2fa753c; per-corner figures from `signoff sim signoff/destac.toml flow` at a3d4a5a). Inside the
comparator EN must reach its pin at least 0.66 ns after CLK rises (blk_lvlshift, schematic, at
ss_cold): `flow/constraint.sdc` asks for 1 ns, and the routed logic gives 1.31 ns (fast) and
3.94 ns (slow). If you route the controller yourself, keep that constraint. The routed netlist
passes the controller's two benches with the kit's cell models at unit delay (`make gatesim`).

## Operating conditions

| Quantity | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V | |
| VDDD | 1.62 | 1.8 | 1.98 | V | |
| Temperature | -20 | 27 | 85 | C | corners ss_cold (-20 C, 3.0 V) and ff_hot (85 C, 3.6 V) |
| IREF | | 5 | | uA | sunk by the IP |
| VREF | | VDD/2 | | V | |
| Input differential amplitude | | 40 | 44.4 to 55.5 | mV pp | 1 uA pp per mV pp at tt; the maximum is the input for 50 uA pp at the corner, 50 uA pp times Rf (44.36 mV pp at ff_hot to 55.47 mV pp at ss_cold in the amp bench); 40 uA pp keeps THD within 1% at every corner into 100 kOhm (thd_100k), and 50 uA pp into 100 kOhm reads 1.54% at ss_cold (swing_50u); clean-clone CI at 3e0a398, both cores extracted |
| Input common mode | | VREF | | V | |
| Drive frequency | | 125 | | kHz | the rows are taken at 125 kHz; curves below 10 kHz to 1 MHz |
| CLK frequency | | 1 | | MHz | calibration takes 16.5 cycles after release, at most 50 us |
| Load between P and Q | 1 | | 100 | kOhm | resistive, as benched |
| P, Q voltage | 0.3 | | VDD - 0.3 | V | the swing VREF +- I_peak Z_L / 2 must stay inside |

## Electrical characteristics

The table below is generated from a full sign-off run by `scripts/datasheet.py`. The whole-circuit
rows are transistor-level transients in ngspice with the controller in d_cosim: reset,
calibration, then drive.

<!-- characteristics: generated by scripts/datasheet.py, do not edit by hand -->

Run: signoff run on signoff/destac.toml, signoff/dda.toml and signoff/ddta.toml by .ci/run, clean-clone CI at commit 3e0a398 (16.2 min on 8 cores). Min and max are over the corners tt, ss_cold and ff_hot (and the mismatch samples
where the condition names them); typical is the tt value, or the median of the tt samples.

| Parameter | Conditions | Limit | Min | Typ | Max | Unit | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Load current, typical | 40 mV pp in, 125 kHz, 100 kOhm | >= 38, <= 42 | 39.7 | 39.7 | 39.7 | uA | met | X |
| Load current, every corner | 40 mV pp in, 125 kHz, 100 kOhm | >= 30, <= 50 | 35.8 | 39.7 | 44.6 | uA | met | X |
| Amplitude 100 kOhm against 1 kOhm | abs(I100k/I1k - 1), 40 mV pp in | <= 10 | 0.239 | 0.247 | 0.275 | % | met | X |
| Load-current THD | 40 uA pp set from a replica of Rf, 125 kHz, 100 kOhm | <= 1 | 0.484 | 0.509 | 0.572 | % | met | X |
| Load-current THD, typical (stretch) | 40 uA pp set from a replica of Rf, 125 kHz, 100 kOhm | <= 0.4 (stretch) | 0.509 | 0.509 | 0.509 | % | stretch unmet | X |
| Load-current THD, every sample (stretch) | 40 uA pp set from a replica of Rf, 125 kHz, 100 kOhm, 10 mismatch samples a corner | <= 1 (stretch) | 0.45 | 0.531 | 0.897 | % | stretch met | X |
| THD at 50 uA pp | input set from a replica of Rf for 50 uA pp, trim mid-code; 1 kOhm | <= 1 | 0.612 | 0.678 | 0.869 | % | met | X |
| THD at 50 uA pp | input set from a replica of Rf for 50 uA pp, trim mid-code; 100 kOhm | <= 1 | 0.884 | 0.884 | 1.54 | % | **unmet** | X |
| Load common mode | 40 uA pp set from a replica of Rf, 100 kOhm, 10 mismatch samples a corner | <= 50 | 13.5 | 18.8 | 44.3 | mV | met | X |
| Load common mode, slave alone | 40 uA pp from a bench current, 100 kOhm | <= 50 | 11.7 | 11.7 | 14.6 | mV | met | L |
| Load current, master alone, typical | 40 mV pp in, 125 kHz, P held near VREF | >= 38, <= 42 | 39.8 | 39.8 | 39.8 | uA | met | D |
| Load current, master alone, every corner | 40 mV pp in, 125 kHz, P held near VREF | >= 30, <= 50 | 36.0 | 39.8 | 44.9 | uA | met | D |
| Differential output impedance | 125 kHz | >= 1 | 4.78 | 4.82 | 4.84 | MOhm | met | X |
| Differential output impedance (stretch) | 300 kHz | >= 500 (stretch) | 1964 | 1979 | 1980 | kOhm | stretch met | X |
| Output current noise density (estimate) | 125 kHz, .noise | none | 46.9 | 58.3 | 74.8 | pA/rtHz | printed | X |
| DC output current before trim | 10 mismatch samples a corner | none | 0.661 | 2.42 | 4.90 | uA | printed | X |
| DC output current after trim | 10 mismatch samples a corner | <= 1 | 0.00343 | 0.144 | 0.503 | uA | met | X |
| Calibration time | RST_N release to DONE, 1 MHz CLK | <= 50 | 16.5 | 16.5 | 16.5 | us | met | X |
| Supply current from VDD | 3.3 V, 40 uA pp set from a replica of Rf, IREF included | <= 150 | 146.9 | 146.9 | 146.9 | uA | met | X |
| Start-up | end of a 10 us supply ramp to settled | <= 20 | 0.065 | 0.065 | 2.69 | us | met | X |
| Master loop phase margin | 1 kOhm | >= 45 | 55.9 | 65.3 | 72.1 | deg | met | X |
| Master loop phase margin | 100 kOhm | >= 45 | 62.1 | 70.7 | 74.8 | deg | met | X |
| Master return loop phase margin | 1 kOhm | >= 45 | 91.1 | 92.6 | 94.5 | deg | met | X |
| Master return loop phase margin | 100 kOhm | >= 45 | 91.0 | 92.4 | 94.3 | deg | met | X |
| Slave loop phase margin | 1 kOhm | >= 45 | 55.1 | 57.1 | 57.1 | deg | met | X |
| Slave loop phase margin | 100 kOhm | >= 45 | 57.3 | 65.3 | 72.3 | deg | met | X |
| Amplitude setting: step against its ratio | AMP = 01, 10, 11 against 1/2, 1/4, 1/8 of AMP = 00, 100 kOhm, worst setting | <= 3 | 0.229 | 0.301 | 0.957 | % | met | X |
| Amplitude setting: THD at each full scale | 50, 25, 12.5, 6.25 uA pp, 100 kOhm, after calibration, worst setting | <= 1 | 0.908 | 0.908 | 1.45 | % | **unmet** | X |
| Amplitude setting: DC load current | one calibration, each setting with the input running, worst | <= 1 | 0.303 | 0.303 | 0.337 | uA | met | X |
| Amplitude setting: DC change between settings | AMP stepped after DONE, electrodes on | <= 0.25 | 0.0032 | 0.0191 | 0.087 | uA | met | X |
| Amplitude setting: supply current from VDD | each setting's full scale, greatest | none | 146.0 | 150.0 | 153.9 | uA | printed | X |
| Amplitude setting: differential output impedance | 125 kHz, worst setting | >= 1 | 4.78 | 4.82 | 4.84 | MOhm | met | X |
| Amplitude setting: master loop phase margin | AMP = 01, 10, 11, worst setting; 1 kOhm | >= 45 | 58.2 | 67.0 | 73.2 | deg | met | X |
| Amplitude setting: master loop phase margin | AMP = 01, 10, 11, worst setting; 100 kOhm | >= 45 | 64.1 | 72.1 | 75.7 | deg | met | X |
| Amplitude setting: slave loop phase margin | AMP = 01, 10, 11, worst setting; 1 kOhm | >= 45 | 54.9 | 56.9 | 56.9 | deg | met | X |
| Amplitude setting: slave loop phase margin | AMP = 01, 10, 11, worst setting; 100 kOhm | >= 45 | 57.0 | 65.2 | 72.2 | deg | met | X |
| Model against transistors | amplitude into 100 kOhm, 40 mV pp in | <= 3 | 0.000136 | 0.00782 | 0.0253 | % | met | M |
| Model against transistors, AMP = 11 | amplitude into 100 kOhm, 40 mV pp in | <= 3 | 0.00819 | 0.0277 | 0.0861 | % | met | M |
| Controller bench: failed checks | Icarus, RTL | <= 0 | 0 | 0 | 0 |  | met | R |
| Controller reset test: unknown outputs | Icarus, RTL | <= 0 | 0 | 0 | 0 |  | met | R |
| Controller layout: routing and antenna violations | OpenROAD, sky130hd | <= 0 | 0 | 0 | 0 |  | met | F |
| Controller setup slack | slow and fast, 5% derate | >= 0 | 9.77 | 9.77 | 9.77 | ns | met | F |
| Controller hold slack | slow and fast, 5% derate | >= 0 | 0.15 | 0.15 | 0.15 | ns | met | F |

Sources:

- X: whole circuit on transistors, the slave and master cores extracted from their layouts, the other blocks on the schematic.
- L: the slave core alone, extracted from its layout.
- D: the master core alone, extracted from its layout.
- M: the Python model against the transistor transient at the same corner.
- R: the controller's RTL in Icarus.
- F: the controller routed by the stock OpenROAD flow, timed at the kit's slow and fast libraries.

<!-- characteristics: end -->

### Supply current by block

`make supply-split` (benches/blocks/supply.sp: each block's VDD through its own 0 V source in the
deck's copy of the top level's wiring; tt, 3.3 V, 40 uA pp into 100 kOhm, trim at mid-code; the
circuits of 3e0a398, both cores extracted, the other blocks on the schematic):

| Block | Current from VDD (uA) |
|---|---|
| ddta (master) | 91.12 |
| dda (slave) | 48.49 |
| trimdac | 2.25 |
| comparator | 0.0001 |
| calsw | 0.00004 |
| atten | 0.00005 |
| bias (its own VDD pin) | 0 |
| IREF (sunk by the IP, sourced from VDD) | 5.05 |
| Total | 146.91 |

The supply row's 146.95 uA comes from the drive bench (calibrated trim, 40 uA pp set from a
replica of Rf; clean-clone CI at 3e0a398).

### The model

`model/` predicts the load current, its THD, the common mode and the noise from block
simulations at the same corner (eqs. (1), (2), (4), (5), (7) and (12) of the reference, section II
and III; doc/model.md). Against the ratio bench's transient on the whole circuit it reads (model /
transistors; the model bench of the clean-clone CI at 3e0a398, both cores extracted, the other
blocks on the schematic):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Load current into 100 kOhm (uA pp) | 39.646 / 39.649 | 35.813 / 35.813 | 44.623 / 44.634 |
| Amplitude error (%, limit 3) | 0.008 | 0.000 | 0.025 |
| Load current at AMP = 11 (uA pp) | 4.9607 / 4.9620 | 4.4799 / 4.4803 | 5.5880 / 5.5928 |
| Amplitude error at AMP = 11 (%, limit 3) | 0.028 | 0.008 | 0.086 |
| Amplitude 100 kOhm against 1 kOhm (%) | 0.278 / 0.247 | 0.301 / 0.275 | 0.284 / 0.239 |
| THD into 100 kOhm (%) | 0.520 / 0.531 | 0.437 / 0.455 | 0.760 / 0.770 |
| Common mode on 100 kOhm, no mismatch (mV pp) | 12.4 / 12.7 | 12.0 / 12.2 | 16.8 / 17.1 |

Use the model for what the benches do not cover: other amplitudes (the THD curve below),
calibration over many offsets, the trim transfer.

## Calibration sequence

1. Power up VDD and VDDD with RST_N low. Reset holds CAL high, so the calibration resistor lies
   across P and Q, and the trim at mid-code (T = 32, TH = 0); P and Q have a DC path from the first
   moment. Keep the electrodes disconnected and the input at mid-scale (INP = INN = VREF). The
   core settles within 2.7 us of the end of a 10 us supply ramp (startup row; clean-clone CI at 3e0a398, both cores extracted, other blocks on the schematic).
2. Release RST_N (synchronised to CLK by two flops). The controller waits four cycles at
   mid-code, then decides one bit every two cycles, MSB first: a trial bit rises on a rising CLK
   edge, the comparator decides on the next falling edge, and the controller reads it on the
   rising edge after that. CMP = 1 means the DC current out of P is above the comparator's
   decision point, a small positive current, and the trial bit is dropped.
3. With the last bit the half-LSB unit TH is switched on. The residual after trim is at most
   0.50 uA over the samples run (dc_after_trim, ff_hot sample 10). DONE rises 16.5 us after the
   release at 1 MHz, with CAL still high (cal_time row; both from the clean-clone CI at 3e0a398, both cores
   extracted, other blocks on the schematic).
4. Connect the electrodes when DONE rises; CAL falls one cycle later (make before break), which
   opens the calibration switches. Start the input signal then.
5. To calibrate again, pull RST_N low: it acts at once, without a clock edge, also in the middle
   of a search, and the outputs return to the reset state. Disconnect the electrodes before you
   do, because CAL closes the calibration resistor across P and Q again.

The trim transfer (`make model-trim`: benches/blk_trim.sp at each corner, schematic, commit
f894fe3) has an LSB of 0.389 uA at ss_cold, 0.473 uA at tt and 0.602 uA at ff_hot, a range of
-12.4 to +12.1 uA at ss_cold (the smallest; -15.1 to +14.7 at tt, -19.3 to +18.6 at ff_hot), DNL
under 0.04 LSB and a TH step of 0.49 to 0.51 LSB without mismatch. Over 1000 offsets drawn
uniformly over 1.1 times the range at each corner (`make model-cal`, the model's SAR on the
measured transfer with drawn DAC and comparator mismatch, seed 20240101), every offset inside the
range ends within 0.57 uA, and the 18 to 43 calibrations a corner that end above 1 uA all start
outside it. On transistors the residual after trim is at most 0.50 uA over 10 mismatch samples
at each corner, and the largest offset before trim is 4.9 uA (dc_after_trim and dc_before_trim;
clean-clone CI at 3e0a398, both cores extracted, other blocks on the schematic).

![trim transfer](curve_trim_transfer.png)

![calibration and drive](curve_calibration.png)

## Amplitude setting

AMP[1:0] sets the full scale for the same input: the load current is the input times Gm, and
AMP divides Gm by 1, 2, 4 or 8.

| AMP1 AMP0 | Gm | Full scale for 50 mV pp in |
|---|---|---|
| 00 | 1/Rf (1 mS) | 50 uA pp |
| 01 | 1/(2 Rf) | 25 uA pp |
| 10 | 1/(4 Rf) | 12.5 uA pp |
| 11 | 1/(8 Rf) | 6.25 uA pp |

An attenuator (circuit/atten.sp) sits between the INP and INN pins and the master: a string of
16 equal poly resistors, 1 MOhm in all, across INP and INN, whose taps at 1, 1/2, 1/4 and 1/8 of
the differential input reach the master's input gates through n-channel switches. The gates draw
no current, so each step is a ratio of equal resistors, and the master, Rf and the trim are those
of the full scale. One calibration therefore serves every setting, and you may change AMP at any
time, also with the electrodes connected and the input running: the load current takes its new
amplitude within 1 us, and its DC moves by at most 0.06 uA (below). The string loads your source:
with 1 kOhm a side, as benched, the full scale is 0.2% lower than without it.

Each setting at its own full scale into 100 kOhm: the input set from a replica of Rf for 50 uA pp
at AMP = 00 (50.05, 55.47 and 44.36 mV pp at tt, ss_cold and ff_hot), calibrated once at AMP = 00,
then AMP stepped with the electrodes on (the amp bench in `.ci/run` on a clean clone at commit
3e0a398; the impedance, margins and noise from zout, loops, loops_amp and noise in the same run;
nominal, both cores extracted from their layouts, the other blocks on the schematic):

| Figure | AMP | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Load current | 00 | 49.33 | 48.51 | 49.39 | uA pp |
|  | 01 | 24.82 | 24.84 | 24.80 | uA pp |
|  | 10 | 12.42 | 12.42 | 12.40 | uA pp |
|  | 11 | 6.21 | 6.21 | 6.20 | uA pp |
| Step against its ratio (fundamental) | 01 | +0.25 | +0.89 | +0.18 | % |
|  | 10 | +0.28 | +0.93 | +0.21 | % |
|  | 11 | +0.30 | +0.96 | +0.23 | % |
| THD | 00 | 0.908 | 1.452 | 1.043 | % |
|  | 01 | 0.309 | 0.346 | 0.270 | % |
|  | 10 | 0.125 | 0.205 | 0.080 | % |
|  | 11 | 0.062 | 0.115 | 0.052 | % |
| DC load current | 00 | 0.303 | 0.335 | 0.337 | uA |
|  | 01 | 0.284 | 0.248 | 0.334 | uA |
|  | 10 | 0.285 | 0.249 | 0.335 | uA |
|  | 11 | 0.285 | 0.249 | 0.336 | uA |
| Supply current from VDD | 00 | 150.0 | 146.0 | 153.9 | uA |
|  | 01 | 143.3 | 139.2 | 147.4 | uA |
|  | 10 | 140.8 | 136.6 | 145.1 | uA |
|  | 11 | 140.3 | 135.9 | 144.7 | uA |
| Largest DC change between settings |  | 0.019 | 0.087 | 0.003 | uA |
| Differential output impedance, 125 kHz | 00 / 01 / 10 / 11 | 4.82 / 4.82 / 4.82 / 4.82 | 4.78 / 4.78 / 4.78 / 4.78 | 4.84 / 4.84 / 4.84 / 4.84 | MOhm |
| Master loop phase margin, 1 kOhm | 00 / 01 / 10 / 11 | 65.3 / 67.8 / 67.6 / 67.0 | 55.9 / 58.9 / 58.8 / 58.2 | 72.1 / 74.4 / 74.0 / 73.2 | deg |
| Master loop phase margin, 100 kOhm | 00 / 01 / 10 / 11 | 70.7 / 73.1 / 72.8 / 72.1 | 62.1 / 65.0 / 64.8 / 64.1 | 74.8 / 76.9 / 76.4 / 75.7 | deg |
| Slave loop phase margin, 1 kOhm | 00 / 01 / 10 / 11 | 57.1 / 56.9 / 56.9 / 56.9 | 55.5 / 55.4 / 55.4 / 55.4 | 55.1 / 54.9 / 54.9 / 54.9 | deg |
| Slave loop phase margin, 100 kOhm | 00 / 01 / 10 / 11 | 65.3 / 65.2 / 65.2 / 65.2 | 72.3 / 72.2 / 72.2 / 72.2 | 57.3 / 57.0 / 57.0 / 57.1 | deg |
| Output current noise density, 125 kHz (estimate) | 00 / 01 / 10 / 11 | 58.3 / 86.5 / 80.2 / 71.8 | 46.9 / 72.6 / 67.1 / 59.4 | 74.8 / 105.4 / 98.5 / 89.2 | pA/rtHz |

The project's rows hold the steps within 3% of 1/2, 1/4 and 1/8, the THD within 1%, the DC within
1 uA and its change between settings within 0.25 uA, the impedance above 1 MOhm and the margins
above 45 deg at every setting. The full scale's THD at 50 uA pp is the one miss, at ss_cold and
ff_hot (0.908, 1.452 and 1.043% at tt, ss_cold and ff_hot). At ss_cold P's low crest reaches about
0.28 V at 3.0 V, where the output leg compresses, as for the 50 uA pp row below (see
[Limitations](#limitations)); the legs' source resistors that hold the second harmonic under
mismatch take 0.13 V of that headroom (design notes, items 76 and 99). The reduced settings stay at 0.35% or less. The steps read slightly
above their ratios because the full scale itself is compressed at 100 kOhm; within the attenuator
alone they are within 0.07% of their ratios at every corner (benches/blk_atten.sp).

Changing AMP after DONE: in the same run the DC load current, averaged over one period at each
setting, moves by at most 0.019, 0.087 and 0.003 uA at tt, ss_cold and ff_hot. The three reduced
settings agree within 2 nA; the full scale's slightly higher DC is the rectified distortion of its
larger swing. No recalibration is needed after a change.

Noise at the reduced settings is higher than at full scale, while the signal is smaller: the
string's own thermal noise at the tap reaches the master's gates undivided. If the signal-to-noise
ratio matters more than the amplitude, lower the input at AMP = 00 instead of using a reduced
setting.

## Application notes: a hydrogel electrode pair

- **Amplitude.** The current is set by Rf, a kit poly resistor, so it follows the resistor's
  corner: 35.8 uA pp at ss_cold (res high) to 44.6 uA pp at ff_hot (res low) for 40 mV pp in (drive_all; clean-clone CI at 3e0a398, both cores extracted, other blocks on the schematic). If
  your readout needs the absolute current, measure it against an on-chip reference resistor of
  the same kind (the ratio cancels the sheet resistance) rather than trusting the nominal 1 uA per
  mV.
- **Load range.** From 1 kOhm to 100 kOhm the current changes by less than 0.3% (load_ratio; clean-clone CI at 3e0a398, both cores extracted, other blocks on the schematic). The
  electrodes' impedance at 125 kHz must keep the swing inside 0.3 V of each rail: each terminal
  swings I_peak |Z_L| / 2 about VREF, so at 3.0 V and 40 uA pp |Z_L| can reach 100 kOhm (P and Q
  at VREF +- 1.0 V). At 50 uA pp into 100 kOhm the THD reaches 1.54% at ss_cold and 3.0 V, where
  P's low crest comes to about 0.28 V (swing_50u; see Limitations).
- **DC path.** P is a current-source node and Q follows it, so the load must carry DC: the gel's
  resistance, or a shunt across the electrodes. A purely capacitive electrode interface would
  integrate the residual DC (up to 0.50 uA, dc_after_trim above) until P reaches a rail. A shunt of R_sh across P and
  Q takes |Z_L| / R_sh of the signal current and sets a DC voltage of I_residual R_sh across the
  electrodes (for example 0.50 V with 1 MOhm); this is arithmetic from the figures above, not a
  simulated case.
- **Electrode switches.** The benches connect P and Q to the load through transmission gates of
  40 um n-channel and 120 um p-channel devices at L = 0.5 um, driven from DONE through the IP's
  level shifter. Their on-resistance mismatch adds i (Ron(V_P) - Ron(V_Q)) / 2 to the common
  mode, so keep them at least that size and flat over 0.3 to 3.0 V.
- **Common mode.** The slave holds the load's common mode near VREF: 12.5 to 15.2 mV pp at
  40 uA pp into 100 kOhm without mismatch, and 36.6 to 44.3 mV pp at the worst of 10 mismatch
  samples a corner, within the 50 mV pp limit (clean-clone CI at 3e0a398, both cores extracted,
  other blocks on the schematic). What is left at the worst samples is the mismatch of the
  slave's halves: a fundamental in phase with P, because each half cycle has its own offset
  (38.7, 43.6 and 33.7 mV pp of it at tt, ss_cold and ff_hot, one sample worst at all three). On
  two other draws of the drive bench with the circuits of 3e0a398 (`make cm-draw`, seeds 2 and
  3, 10 samples at ss_cold and tt, both cores extracted) the worst reads 29.1 and 28.9 mV pp, and
  the slave alone on its schematic over 100 samples a corner (`make cm-samples`, the same
  circuits) reads at most 37.5 to 40.4 mV pp. Into 1 kOhm at
  50 uA pp the swing bench of the CI run reads 22 to 30 mV pp (CAL low, trim at mid-code, no
  mismatch); no other load was simulated for this row.
- **Amplitude above 40 uA pp.** The model's THD (`make model-thd`, commit f894fe3) rises from
  0.54% at 40 uA pp to 0.88% (tt), 1.04% (ss_cold) and 0.92% (ff_hot) at 50 uA pp into 100 kOhm,
  where P's low crest comes within 0.25 V of VSS at ss_cold (the model's record; the circuits before
  the legs' source resistors). On transistors the swing bench, which sets 50 uA pp at each corner
  from a replica of Rf, reads 0.88% (tt), 1.54% (ss_cold) and 0.99% (ff_hot) into 100 kOhm, and
  0.61 to 0.87% into 1 kOhm (clean-clone CI at 3e0a398, both cores extracted). Its fixed 50 mV pp
  input reads 1.98% at ff_hot (54.9 uA pp). The largest input that kept THD within 1% at every
  corner was 46 mV pp on the circuits of 71e6ec4 (the master on its schematic); it was not
  rerun for this revision, and at ss_cold 50 uA pp is now over 1%, so keep I_pp |Z_L| under about
  4 V pp at 3.0 V if THD matters (40 uA pp into 100 kOhm reads at most 0.57%).
- **Noise.** The output current noise density at 125 kHz is about 59 pA/rtHz at tt (47 to 75 over
  corners; noise row, clean-clone CI at 3e0a398, both cores extracted, other blocks on the schematic), an estimate from .noise at the drive's operating point: ngspice has no periodic
  noise analysis and the trim and switches' clocked behaviour is not in it.
- **Temperature and supply changes.** The trim nulls the offset at the conditions of the last
  calibration. A code held from 27 C to either end of the temperature range can leave more than
  1 uA of DC in a part with a large offset before trim, so recalibrate after a change of
  temperature or supply.

## Curves

Each plot names its run in its caption; scripts/curves.py generates them.

![load current and output impedance against frequency](curve_frequency.png)

![THD and amplitude against output amplitude](curve_thd_amplitude.png)

![common mode over the mismatch samples at each corner](curve_cm_samples.png)

![load current and THD at each amplitude setting](curve_setting.png)

The frequency curve and the calibration curve come from `make curves` at 894f500 (the slave
extracted, the master on its schematic, before the amplitude setting), and the THD and trim curves
from the model's records at f894fe3; they were not rerun with the drawn master. The common-mode
and setting curves come from the clean-clone CI at 3e0a398, both cores extracted.

The drawn slave core (311.3 x 569.9 um), from `make picture` with the layout script and netlist of 3e0a398:

![dda_core layout](dda_core_layout.png)

The drawn master core (225.7 x 373.1 um), from `make picture` with the layout script and netlist
of 407e653 (the input and sense pairs in the common-centroid arrays at the right, the legs and
their source resistors at the bottom right, Rf at the top right):

![ddta_core layout](ddta_core_layout.png)

## Limitations

What the specification asks and this version does not yet meet; each stands in
`signoff/pending` with its best figure and the attempts recorded in doc/design-notes.md.

<!-- pending: generated by scripts/datasheet.py, do not edit by hand -->

| Item | Status and reason |
|---|---|
| destac:spec:swing_50u | unmet: 1.542% at ss_cold into 100 kOhm (clean-clone CI at 3e0a398, both cores extracted; 1.501% at 407e653 with the slave before its tail resistors; 1.047% at 2fa753c on the master's schematic before the legs' source resistors), limit 1%; the other corners and loads are met; P's low crest reaches about 0.28 V at 3.0 V, below the 0.3 V swing budget, and the output leg compresses there; the legs' source resistors that fixed the second harmonic under mismatch take 0.13 V of that headroom (doc/design-notes.md items 75, 76 and 99); three attempts at ff_hot in item 38, the figure with 50 uA pp at every corner in item 70 |
| destac:spec:amp_thd | unmet: the full scale (AMP = 00, 50 uA pp into 100 kOhm after calibration) reads 1.452% at ss_cold and 1.043% at ff_hot, 0.908% at tt (clean-clone CI at 3e0a398, both cores extracted; 1.513 and 1.230% with XCMB, doc/design-notes.md item 99), limit 1%; the reduced settings read at most 0.346%; the same output-leg compression at P's low crest as swing_50u, whose attempts (items 38, 70, 75, 76, 99) stand for this row, since at AMP = 00 the attenuator hands the master the input undivided (its string and switches cost 0.2% of the amplitude, doc/design-notes.md item 88) and the compression is the output leg's |
| thd_100k_tt | stretch unmet: 0.509% at tt with both cores extracted, 40 uA pp set from a replica of Rf (stretch 0.4%, clean-clone CI at 3e0a398; 0.518% at 407e653 with 40 mV pp in); printed, gates nothing |
| blk_ddta_leg | listed miss: the output leg's I(P) moves 0.76% (tt), 0.53% (ss_cold), 1.24% (ff) over P = 0.3 to 2.7 V at 3.0 V against the plan's 0.3%; four attempts and the analysis in doc/design-notes.md (items 37, 39) |
| blk_dda_dc | listed miss: review R3 is met at ss_cold, 3.0 V (every tail at least 134.4 mV above Vdsat) and R2's range holds (1.58 V or more at every corner), but (P + Q)/2 - VREF over P = 0.3 to 2.7 V at 3.3 V reaches 4.9 mV at tt, 5.9 mV at ff_hot and 4.3 mV at ss_cold against the plan's 4 mV (blk_dda_dc through scripts/cm_rank.py --block on the schematic of 3e0a398; both halves bend alike at the crest, design notes item 107); at the skews, with the slave before its tail resistors (item 67, not rerun), the clipped p tail kept 31.8 mV at sf, -20 C, 3.0 V (plan 100 mV) and the DC deviation reached 8.0 mV, at fs 7.2 mV |
| model_thd_50u_ss_cold | listed miss: the model's THD at ss_cold, 50 uA pp into 100 kOhm reads 1.044% against 1% (make model-thd at f894fe3; doc/model.md): P's low crest reaches 0.25 V and the output leg's current moves by 1.34 uA there; the model's record was not rerun with the legs' source resistors or the drawn master; the swing bench, which sets 50 uA pp, reads 1.542% there on transistors (clean-clone CI at 3e0a398, both cores extracted) |
| cm_parts | listed miss: the plan's budget of the common mode's parts (architecture, section 3): the in-phase fundamental at the worst sample reads 38.7 / 43.6 / 33.7 mV pp at tt / ss_cold / ff_hot (budget 20; cm_100k itself, 50 mV pp, is met) and the nominal quadrature +5.3 mV pp at ff_hot (budget 5); clean-clone CI at 3e0a398, both cores extracted; the in-phase part is each half cycle's own offset from the slave's tails, design notes items 105 to 107 |

<!-- pending: end -->
