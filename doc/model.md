# Destac: the model

The model predicts the load current, its distortion, the load's common mode and the output
current noise from a few block simulations at one corner. It follows section II of "A 199 uW,
82.9% Efficiency Current Driver with Active Common-Mode Reduction for Impedance-Based Tactile
Sensors" (eqs. (1) to (5)) and the master's closed loop of section III (eqs. (6) to (8), (12)).
The code is `model/`: the equations in `model/equations.py`, Rf from the kit in `model/kit.py`,
the block decks `model/*.sp`, and the command bench `model/bench.py`.

## Equations

The master is a Norton source at P: I_o is its current into P held at VREF, and Z_P is everything
on P that takes current away from the load (the output leg, the slave's input, the calibration
switch, wiring, and the bench's electrode switches). The reference calls Z_P the master's R_o.

| Quantity | Equation | Reference |
|---|---|---|
| Open-loop Gm of the DDTA | Gm_DDTA = I_Rf / (v_in - I_Rf Rf) | eq. (6) |
| Master's transconductance | Gm_M = Gm_DDTA / (1 + Gm_DDTA Rf) | eq. (7) |
| Current into P | I_o = k_leg Gm_M v_in, with k_leg the output leg's copy of the replica leg | eq. (7) |
| Load current | I_L = I_o Z_P / (Z_P + Z_L / (1 - A_CL)) | eq. (1) |
| Output impedance | R_out = (1 - A_CL) Z_P | eq. (2) |
| Signal at P | V_P = I_o Z_P Z_L / (Z_L + (1 - A_CL) Z_P) | eq. (4) |
| Common mode, fundamental | V_cm = (1 + A_CL) V_P / 2 | eq. (5) |
| Slave's gain from its open loop | A_CL = A_OL / (1 - A_OL) | eq. (12) |
| Slave's output noise into the load | I_L = -v_nq / (Z_L + (1 - A_CL) Z_P) | KCL at P, eq. (3) |

Every quantity is a complex amplitude at 125 kHz, so Z_P carries the capacitance on P as well as
its resistance. Rf is computed from the kit's model of res_high_po at the corner: the sheet
resistance of the res corner, the head resistance and its corner factor, the poly CD of the
process corner, and the body's tc1 and tc2 at the corner's temperature. The bench stops if this
value differs by more than 0.5% from the simulator's own Rf.

The load current's harmonics come from one period of a trajectory, not from an equation:

    i_L(t) = i_o(t) + dI_leg(V_P(t), i_o(t)) - i_other(t),   V_P(t) = VREF + Re(Z_L / (1 - A_CL)) i_L(t)

Here i_o(t) is the master's current into P held at VREF, dI_leg is the output leg's change of
current against V(P) at the leg's own current, and i_other(t) holds the harmonics that the other
loads on P take at the swing. The equation is solved by fixed-point iteration and
Fourier-summed as `benches/waveform.py` does (harmonics 2 to 10). Eq. (1) sets the fundamental of
the printed waveform, and the trajectory sets its harmonics, so the printed amplitude is a
peak-to-peak value as the transistor bench measures it.

The common mode is eq. (5) for the fundamental plus the even- and odd-order terms of the slave
that the node deck measures at the load's terminals. Up to 200 harmonics are kept for a
peak-to-peak value, because the slave's common mode has sharp features that ten harmonics miss.

The noise is the root sum of squares of the device contributions that `.noise` prints. A device
whose total is not a number (the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so
the trim DAC's logic reads `nan`) keeps its finite, positive parts. The bench checks that Rf
makes its thermal noise at the output, between 0.8 and 1.25 times sqrt(4kT/Rf); it reads 0.997
to 0.999. ngspice has no periodic noise analysis, so the figure is an estimate at the drive's
operating point with the input at rest.

## Where the parameters come from

Every deck runs at the bench's corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the
slave is its extracted layout and every other block its schematic, as in the whole-circuit
benches. The master's input is 40 mV pp differential at 125 kHz, each side through 1 kOhm; the
trim sits at mid-code with the half-LSB unit on.

| Parameter | Deck | What is read |
|---|---|---|
| Rf (check) | `model/master.sp`, operating point | a copy of Rf with 20 mV across it: `rf_sim_ohm` |
| Gm_DDTA, k_leg, I_o, i_o(t) | `model/master.sp`, transient, P held at VREF by a 0 V source | fundamentals of v(inp) - v(inn), v(xm.x) - v(xm.y) (across Rf) and i(vp) over two periods after one |
| dI_leg(V_P, i_o) | `model/leg.sp`, five masters at DC inputs 0, +-13 and +-26 mV | i(vp1..5) while P ramps from 0.2 V to VDD - 0.2 V over 200 us |
| Z_P, A_CL, Z_L, i_other, common-mode terms | `model/node.sp`, master, slave, calibration switch, wiring and the ratio bench's electrode network; P forced by a sine in phase with I_o at the swing I_o Z_L / 2 | i(vsrc) (into P), i(vmst) (into the master's pin), i(vsense) (load), v(p), v(q), v(la), v(lb); run once with 100 kOhm and once with the 1 kOhm share switched in |
| Noise | `model/noise.sp`, `.noise` at 125 kHz | the master's contributions across a noiseless 1 kOhm at P; the slave's output noise at Q with P held |

Z_P comes from the lost current at swing: Z_P = V_P / (I_src - I_L + I_o), where I_src is the
current that the forcing source puts into P and I_o the master's current with P held. The master
is driven in the node deck as in the master deck, so the output leg carries its signal current
while P swings; the leg's output resistance at swing is about half of its value at rest (design
notes, item 60). A_CL = V_Q / V_P, and Z_L = (V_P - V_Q) / I_L is the load as the bench builds it,
switches included.

## Running it

The command bench runs at each corner in CI (`signoff run signoff/destac.toml`) and alone with

    signoff sim signoff/destac.toml model --corner tt

It runs the four block decks, then the model, and beside them one transistor transient:
`benches/ratio.sp` on the whole circuit (calibration, 1 kOhm, then 100 kOhm, 40 mV pp at
125 kHz), read with the ratio bench's windows. It prints these figures, and exits non-zero when a
simulation fails or a figure is missing:

| Figure | Meaning |
|---|---|
| `amplitude_error_pct` | abs(I_model - I_tran) / I_tran x 100, peak-to-peak into 100 kOhm (row model_agreement, at most 3) |
| `model_iload_uapp`, `tran_iload_uapp` | load current into 100 kOhm, model and transistors |
| `model_load_ratio_pct`, `tran_load_ratio_pct` | abs(I100k / I1k - 1) x 100, model and transistors (review R5) |
| `model_thd_pct`, `tran_thd_pct` | THD into 100 kOhm |
| `model_cm_mvpp`, `tran_cm_mvpp` | common mode at the load's terminals, 100 kOhm |
| `model_noise_pa_rthz` | output current noise into 1 kOhm at 125 kHz (estimate) |
| `rf_kit_ohm`, `rf_sim_ohm`, `gm_ddta_ma_v`, `leg_ratio`, `zp_100k_mohm`, `rp_100k_mohm`, `cp_100k_ff`, `leg_r_100k_mohm`, `a_cl_100k_mag`, `a_cl_100k_deg` | the parameters |

Each run takes about 2 minutes at one corner, most of it the transient.

## Model against transistors

From `signoff sim signoff/destac.toml model --corner tt` and `--corner ss_cold,ff_hot` at
commit 7a6ff8c. "Model" figures are from the model; "transistors" are the ratio bench's
transient on the whole circuit with the extracted slave and every other block on the schematic.
`signoff sim signoff/destac.toml model --corner tt,ss_cold,ff_hot` at commit a02a269 gave the
same figures to the last digit printed.

| Figure | tt model / transistors | ss_cold model / transistors | ff_hot model / transistors |
|---|---|---|---|
| Load current into 100 kOhm (uA pp) | 39.729 / 39.735 | 35.902 / 35.907 | 44.689 / 44.701 |
| amplitude_error_pct (limit 3) | 0.015 | 0.013 | 0.027 |
| Load current into 1 kOhm (uA pp) | 39.896 / 39.892 | 36.033 / 36.028 | 44.927 / 44.922 |
| load_ratio (%) | 0.417 / 0.392 | 0.361 / 0.337 | 0.529 / 0.492 |
| THD into 100 kOhm (%) | 0.542 / 0.550 | 0.482 / 0.532 | 0.680 / 0.681 |
| Common mode on 100 kOhm (mV pp) | 33.0 / 34.0 | 31.0 / 31.2 | 40.2 / 41.7 |
| Output current noise (pA/rtHz, estimate) | 58.6 | 47.5 | 74.6 |

The parameters behind them:

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rf from the kit / simulated (Ohm) | 1001.06 / 1001.06 | 1109.44 / 1109.44 | 887.30 / 887.30 |
| abs(Gm_DDTA) at 125 kHz (mA/V) | 71.5 | 91.8 | 51.0 |
| abs(Gm_M) Rf - 1 (%) | -0.17 | -0.08 | -0.31 |
| k_leg | 1.00005 | 1.00005 | 1.00006 |
| Swing at P on 100 kOhm (V) | 0.997 | 0.901 | 1.124 |
| Z_P on 100 kOhm: parallel R (MOhm) and C (fF) | 16.4, 769 | 18.7, 758 | 13.0, 776 |
| Output leg's parallel R at swing (MOhm) | 16.1 | 18.2 | 12.9 |
| abs(A_CL), its angle (deg) | 0.99990, 178.8 | 0.99959, 178.7 | 0.99978, 178.9 |
| Slave's share of the output noise (pA/rtHz) | 0.17 | 0.15 | 0.17 |

The model's amplitude lies within 0.03% of the transistors' at every corner, and its load_ratio
within 0.04 points of theirs. The remaining difference in load_ratio is in the peak-to-peak
values: the model's 100 kOhm waveform reads a little low and its 1 kOhm waveform a little high.
The model's THD at ss_cold is 0.05 points under the transistors'. Its common mode misses the
transistors' by up to 1.5 mV pp.

Two figures are not comparable with a row. The noise figure agrees with the noise bench (58.62,
47.49 and 74.65 pA/rtHz in the README's run) because it is the same `.noise` of the same master.
R_out from eq. (2) with this Z_P, about 3.3 MOhm, includes the bench's electrode switches and the
1 kOhm share's switch on P, which the zout bench leaves out.

## Records

The long records are make targets, not CI rows. Each writes `build/model/NAME.md` and prints its
failures. The figures below are from one run of each with the code of commit 7a6ff8c.

### THD and amplitude against output amplitude (make model-thd)

`signoff sim signoff/records/model.toml model_sweep` runs the model into 100 kOhm at each
corner, with the input set to the target current times the corner's Rf. `drive_points` runs the
drive bench on the whole circuit at tt with its input scaled the same way, for comparison.

| Target (uA pp) | tt: load current, THD, CM | ss_cold: load current, THD, CM | ff_hot: load current, THD, CM |
|---|---|---|---|
| 5 | 4.984 uA pp, 0.066%, 2.3 mV pp | 4.987, 0.122%, 3.4 | 4.979, 0.045%, 2.1 |
| 10 | 9.968, 0.134%, 5.4 | 9.975, 0.211%, 6.9 | 9.958, 0.087%, 5.3 |
| 20 | 19.931, 0.274%, 12.6 | 19.945, 0.341%, 14.5 | 19.908, 0.193%, 13.1 |
| 25 | 24.907, 0.340%, 16.5 | 24.925, 0.388%, 20.5 | 24.876, 0.261%, 17.5 |
| 30 | 29.877, 0.401%, 21.4 | 29.898, 0.427%, 25.0 | 29.838, 0.338%, 22.7 |
| 40 | 39.770, 0.542%, 33.0 | 39.793, 0.536%, 35.0 | 39.714, 0.531%, 34.2 |
| 50 | 49.441, 0.881%, 45.1 | 48.913, 1.044%, 45.1 | 49.428, 0.924%, 46.0 |

| At tt, target (uA pp) | Model (uA pp) | Transistors, drive bench (uA pp) | Difference | Model THD | Transistors THD |
|---|---|---|---|---|---|
| 10 | 9.968 | 9.969 | 0.008% | 0.134% | 0.116% |
| 25 | 24.907 | 24.910 | 0.011% | 0.340% | 0.332% |
| 50 | 49.441 | 49.467 | 0.054% | 0.881% | 0.862% |

Failure: at ss_cold, 50 uA pp, the model's THD is 1.044%, above the 1% that the swing_50u row
sets (that row drives a fixed 50 mV pp, so it is not this point; it misses at ff_hot on
transistors). There P swings 1.25 V about 1.5 V, so its low crest reaches 0.25 V, where the leg
ramps of that run show the output leg's current (56 uA) moved by 1.34 uA from its value at VREF,
against 0.29 uA at 0.4 V. The THD rises steeply above 40 uA pp at every corner. At the 40 uA pp
point the sweep reads 39.770 uA pp at tt where the model bench reads 39.729, because the sweep
sets its input to 40 uA times Rf, 40.04 mV pp at tt.

### Trim transfer over 64 codes (make model-trim)

`signoff sim signoff/records/model.toml trim` runs `benches/blk_trim.sp` (bias, master and trim
DAC on transistors, nominal) at each corner; the 64 currents go to `build/model/trim_CORNER.csv`.

| Corner | LSB (uA) | Code 0 (uA) | Code 63 (uA) | DNL max (LSB) | INL max (LSB) | TH step (LSB) | Code 32 (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.4731 | -15.14 | 14.67 | 0.014 | 0.096 | 0.498 | 0.015 |
| ss_cold | 0.3885 | -12.41 | 12.07 | 0.037 | 0.128 | 0.511 | 0.024 |
| ff_hot | 0.6022 | -19.31 | 18.63 | 0.027 | 0.103 | 0.489 | -0.005 |

No failure: the range at ss_cold is +-12.24 uA (review F3 asks for +-11 uA) and the LSB at
ff_hot is 0.602 uA (at most 0.7 uA). These transfers are nominal; the DAC's mismatch enters the
calibration record below as a drawn error.

### Calibration yield over 1000 offsets (make model-cal)

`model/calibration.py` restates the SAR of `rtl/calctl.sv`: code 32 first, one bit a step from
the MSB, the bit dropped when the comparator reads a positive current, and the half-LSB unit
raised with the final code. The current at each code is the corner's measured transfer moved by
the master's offset, plus a drawn error for each DAC device (a unit's 3.5% sigma, the figure the
DAC's sizing states, over the square root of its units). The comparator's offset is drawn with
the 2.9 mV sigma of its input pair (the kit's Pelgrom coefficient, design notes), once alone and
once on top of 16 mV, the largest offset that cal samples showed in place (design notes, item
41). The 1000 offsets are drawn uniformly over 1.1 times the trim range, seed 20240101.

| Corner | Comparator | Yield, all | Yield, offset inside the range | Worst residual inside (uA) | Offsets outside |
|---|---|---|---|---|---|
| tt | 2.9 mV sigma | 96.9% | 100% | 0.452 | 103 |
| tt | plus 16 mV | 96.2% | 100% | 0.486 | 97 |
| ss_cold | 2.9 mV sigma | 98.2% | 100% | 0.269 | 93 |
| ss_cold | plus 16 mV | 98.1% | 100% | 0.416 | 101 |
| ff_hot | 2.9 mV sigma | 95.7% | 100% | 0.405 | 91 |
| ff_hot | plus 16 mV | 96.0% | 100% | 0.569 | 86 |

Failures: 18 to 43 of the 1000 calibrations at each corner end above 1 uA, every one with its
offset outside the trim range, where no code can null it. Every offset inside the range ends
within 0.57 uA.

## What the model leaves out

The model runs without mismatch samples. The common mode on the worst sample (row cm_100k) comes
from the slave's tails and mirrors, which the node deck would show only with the kit's mismatch
on. The THD trajectory takes V(P) as real and in phase with the load current, and the leg curves
are quasi-static; the dynamic part of the leg's loss enters only the fundamental, through Z_P.
The noise is the `.noise` of the master and the slave at rest. The clocked comparator and the
controller are left out, because CAL low ties the comparator's inputs to VREF, away from P.
