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
| Input attenuator (amplitude setting) | v_in = a_k v_s R_string / (R_string + 2 R_s), a_k = 1, 1/2, 1/4, 1/8 | before eq. (7) |
| Current into P at setting k | I_o = k_leg Gm_M a_k v_s R_string / (R_string + 2 R_s) | eq. (7) |
| Load current | I_L = I_o Z_P / (Z_P + Z_L / (1 - A_CL)) | eq. (1) |
| Output impedance | R_out = (1 - A_CL) Z_P | eq. (2) |
| Signal at P | V_P = I_o Z_P Z_L / (Z_L + (1 - A_CL) Z_P) | eq. (4) |
| Common mode, fundamental | V_cm = (1 + A_CL) V_P / 2 | eq. (5) |
| Slave's gain from its open loop | A_CL = A_OL / (1 - A_OL) | eq. (12) |
| Slave's output noise into the load | I_L = -v_nq / (Z_L + (1 - A_CL) Z_P) | KCL at P, eq. (3) |

Here v_s is the open-circuit differential voltage of the two input sources, R_s each (1 kOhm in
the decks), R_string the attenuator's string across INP and INN, and a_k the share of the string
between the two taps that AMP selects. The selected taps feed the input pairs' gates, which draw
no current, so the switches carry none and a_k is a ratio of resistors. The setting is therefore a
step of the master's Gm: Gm_DDTA, Rf, k_leg and the loop are those of the full scale.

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

## The amplitude setting

The model takes the attenuator as an equation, not as a second master deck at the reduced
setting. The master deck already holds the attenuator at AMP = 00 (design notes, item 93), so
its Gm_DDTA and k_leg are measured with the string on the two 1 kOhm sources, and the
differential voltage that it reads at the input pins checks the equation's loading: the model
stops when the pins differ from v_s R_string / (R_string + 2 R_s) by more than 0.05% (the loading
is 0.2%, so a string off by a factor of 2 stops it). A run at AMP = 11 would add the tap's
departure from its ratio, which benches/blk_atten.sp puts within 0.015% of 1/8 at every corner
(item 85), and Gm_DDTA at an eighth of the signal, whose whole effect through eq. (7),
1/(1 + Gm_DDTA Rf), is -0.08 to -0.31% at the full scale, so its change with the signal's size is
a fraction of that. It would cost a run of the master deck a corner and tell nothing that the
transistor transient does not check.

The string and the taps come from the netlist that signoff hands the bench, as Rf does:
`model/setting.py` walks the string of cell `atten` from INP to INN (its resistors, or cells that
hold one res_high_po each), follows the switch tree for each AMP code from the two level
shifters' outputs (an n-channel switch conducts when its gate is high), and finds the string node
that reaches INA and INB. Each resistor's value comes from the kit's equations at the corner
(`model/kit.py`, head and body), and a_k is the share of the string's resistance between the two
taps, so unequal units would give their own ratio. The model stops if a code reaches no string
node or more than one, if the string branches or breaks, or if AMP = 00 does not take the whole
string.

At the reduced setting (AMP = 11) the model reuses the full scale's runs:

- I_o from the equation above with a_k = 1/8; the full scale's I_o comes from the same equation
  with a_k = 1 (the records of `model/records.py` keep the measured pins).
- The master's held waveform i_o(t) and the other loads' harmonics on P with harmonic n scaled by
  a_k^n (a weak, memoryless nonlinearity to its leading order); the mean is kept.
- A_CL, Z_L and Z_P from the node deck at the full scale's swing, except the output leg's
  conductance: the node deck measures it at the full scale's swing, where the leg's current runs
  from 10 to 50 uA and its output conductance is about twice its value at a small swing (design
  notes, item 60). The leg curves give its quasi-static conductance along the full scale's
  trajectory and along the reduced one, and the node deck's value is scaled by their ratio (at
  tt 14.6 and 27.5 MOhm, so 16.2 becomes 30.6 MOhm). Without that step the model read 0.17% low
  at tt (design notes, item 94).

The model prints no common mode at the reduced setting (item 96).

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
| R_string, a_k | the netlist's cell `atten` and the kit's res_high_po at the corner | the string's resistors and the switch tree; the pins' voltage in the master deck as a check |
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
125 kHz), read with the ratio bench's windows. The model's copy sets the deck's `ampto` to 3: after
the 100 kOhm window AMP jumps from 00 to 11 at `ton` + 48 us, and one period from `ton` + 49 us is
read at the reduced setting (the run is 9 us longer; the ratio row's own run is not). The bench
stops unless AMP reads 00 in the 1 kOhm window and just before the step, and 11 over the period
read. It prints these figures, and exits non-zero when a
simulation fails or a figure is missing:

| Figure | Meaning |
|---|---|
| `amplitude_error_pct` | abs(I_model - I_tran) / I_tran x 100, peak-to-peak into 100 kOhm (row model_agreement, at most 3) |
| `amplitude_error_amp_pct` | the same at AMP = 11 (row model_agreement_amp, a project's own row, at most 3) |
| `model_iload_amp_uapp`, `tran_iload_amp_uapp` | load current into 100 kOhm at AMP = 11, model and transistors |
| `model_thd_amp_pct`, `tran_thd_amp_pct`, `tran_cm_amp_mvpp` | THD at AMP = 11, and the transistors' common mode there |
| `tran_amp_step_ratio` | the transistors' load current at AMP = 11 over the full scale's, peak-to-peak |
| `string_units`, `string_kohm`, `amp_code`, `amp_tap_ratio`, `input_pins_error_pct` | the attenuator from the netlist and the kit, and the pins' voltage in the master deck against the equation's loading |
| `leg_r_amp_mohm`, `leg_static_r_100k_mohm`, `leg_static_r_amp_mohm`, `rp_amp_mohm` | the output leg's parallel resistance at AMP = 11 (scaled), the leg curves' quasi-static values at the two swings, and P's parallel resistance at AMP = 11 |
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

## Model against transistors at the amplitude setting

From `signoff sim signoff/destac.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 1` at
commit fd74aff (the same figures to the digits printed as at ec2e744), 100 kOhm, 40 mV pp input. "Model" figures are from the model; "transistors" are
the model's copy of the ratio bench's transient on the whole circuit with the extracted slave and
every other block on the schematic. The full scale's figures of the same run are beside them.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Load current at AMP = 11, model / transistors (uA pp) | 4.9656 / 4.9666 | 4.4844 / 4.4843 | 5.5927 / 5.5973 |
| amplitude_error_amp_pct (limit 3) | 0.021 | 0.002 | 0.083 |
| Transistors at AMP = 11 over the full scale | 0.12530 | 0.12519 | 0.12553 |
| Load current at full scale, model / transistors (uA pp) | 39.635 / 39.640 | 35.819 / 35.821 | 44.578 / 44.590 |
| amplitude_error_pct (limit 3) | 0.010 | 0.005 | 0.026 |
| THD at AMP = 11, model / transistors (%) | 0.065 / 0.052 | 0.057 / 0.088 | 0.076 / 0.033 |
| Common mode at AMP = 11, transistors (mV pp) | 1.02 | 1.58 | 0.83 |
| String from the kit (kOhm) | 1000.1 | 1097.1 | 895.2 |
| Pins against the equation's loading (%) | -0.0005 | -0.0005 | -0.0005 |
| Output leg's parallel R: full scale (node deck) / AMP = 11 (scaled) (MOhm) | 16.19 / 30.57 | 18.20 / 29.04 | 12.93 / 29.35 |
| P's parallel R: full scale / AMP = 11 (MOhm) | 16.12 / 30.33 | 18.04 / 28.63 | 12.92 / 29.31 |

The step on transistors is 0.15 to 0.42% above 1/8, because the full scale loses more of its
current on P (the leg's conductance at swing), and the model follows it through the scaled leg.
The model's THD at the reduced setting is within a factor of 2.3 of the transistors' and is an
estimate only: its harmonics are the full scale's scaled as a_k^n. The full scale's I_o now comes
from the attenuator's equation rather than from the pins' measured voltage, which moved
amplitude_error_pct at tt from 0.0107 (f401dcd) to 0.0102.

Run time: the model's ratio transient at tt takes 11129 time points against 9920 before (+12.2%),
about 10 s of CPU a corner; CPU seconds of whole runs on the shared machine spread by more than
that (design notes, item 97).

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

The model runs without mismatch samples. At the reduced setting it has no common mode, its THD
is an estimate, and it is compared at one setting (AMP = 11) only. The common mode on the worst sample (row cm_100k) comes
from the slave's tails and mirrors, which the node deck would show only with the kit's mismatch
on. The THD trajectory takes V(P) as real and in phase with the load current, and the leg curves
are quasi-static; the dynamic part of the leg's loss enters only the fundamental, through Z_P.
The noise is the `.noise` of the master and the slave at rest. The clocked comparator and the
controller are left out, because CAL low ties the comparator's inputs to VREF, away from P.
