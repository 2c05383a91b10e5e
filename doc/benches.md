# Destac: benches and the controller

This page tells you what each bench does, what it prints and how the calibration controller
runs. The benches are plain ngspice decks in `benches/`; `signoff` supplies the models, the corner
and the cells, and judges the figures. Block benches for sizing (`benches/blk_*.sp`,
`make blocks`) gate nothing.

## Whole-circuit harness

`benches/harness.sp` is what cal, drive and ratio put around `destac_core`:

| Part | What the bench gives |
|---|---|
| Supplies | VDD and VDDD from the corner |
| IREF | 5 uA sourced from VDD (counted in the supply current), 20 MOhm shunt |
| VREF | VDD/2 through 1 kOhm |
| CLK, RST_N | on VDDD through 50 Ohm with 5 ns edges; 1 MHz; RST_N released at `trel` = 2 us, after start-up (the supplies are flat from an operating point; design notes, item 69) |
| Controller | `rtl/calctl.sv` built by Verilator into `build/cosim/`, run in d_cosim; its outputs restored by kit sky130_fd_sc_hd cells on VDDD, as the routed logic would drive them |
| AMP1, AMP0 | on VDDD through 50 Ohm with 5 ns edges, at the setting `amp` (0 to 3, default 0: full scale); from `tamp` a bench may count the setting up by one every `tstep` (the amp bench); AMP1's count starts at `tamp1`, one `tstep` after AMP0's unless the bench sets it (the model's ratio run sets both to one time to jump from 00 to 11) |

The deck that includes the harness defines `trel` and the input sources on INP and INN. Control
sections read VDDD and the release time from the nodes `vddd` and `ptrel`, because braces are not
evaluated there.
The whole-circuit decks (cal, drive, ratio, the sequence record) integrate with the trapezoidal
rule and the KLU solver; the figures agree with gear and the default solver (design notes, item 69).

The bench's electrode switches (`benches/esw.sp`, not part of the IP) connect P and Q to the load
through kit transmission gates of 40 um n-channel and 120 um p-channel devices at L = 0.5 um. The
load's common mode includes i (Ron(V_P) - Ron(V_Q)) / 2, so Ron is kept small and flat over 0.3 to
3.0 V (review F11).

## Row benches

| Bench | Circuit and sequence | Prints |
|---|---|---|
| cal | Input at mid-scale, only Rcal across P and Q. RST_N released at 2 us; the run stops 1 us after DONE, before CAL falls. | `done_us`, `idc_before_ua` (mid-code, before the first trial), `idc_after_ua` (final code, CAL high) |
| drive | Calibration, then the electrode switches close at DONE (through the project's level shifter) and a differential sine at 125 kHz starts at `ton` = 18.5 us; the deck checks DONE against `ton`. For three periods the input is set from a replica of Rf at the corner for 40 uA pp (`input_set_mvpp`); one period settles and two are measured, and `idd_ua` is their mean supply current. On the next zero crossing the input steps to the fixed 40 mV pp; half a period settles and one is measured. | `idd_ua`, `input_set_mvpp`; `benches/waveform.py --split --input-start` adds `iload_uapp` (the fixed 40 mV pp input's load current, rows drive_tt and drive_all), `iload_set_uapp` (the set 40 uA pp), and from the 40 uA pp window `thd_pct`, `cm_mvpp` and the CM's parts: `cm_h1_inphase_mvpp` and `cm_h1_quad_mvpp` (the fundamental in phase with V(P) - VREF and in quadrature, signed, + where the CM rises with P or leads it), `cm_h2_mvpp` (second harmonic), `cm_even_mvpp` (pp of harmonics 2, 4, ... 10 together) |
| ratio | One calibration, then 1 kOhm (1 + 2 periods) and 100 kOhm (1 + 2 periods) in one transient: a 1.0101 kOhm load beside the 100 kOhm one is switched out at `ton` + 24 us. The parameter `ampto` (default 0, off) is set by the model's copy alone: AMP then jumps from 00 to `ampto` at `ton` + 48 us and the run lasts 9 us longer (1 us to settle, one period). | `code_at_done` (the code at the DAC's pins); `deviation_pct` = abs(I100k / I1k - 1) x 100 |
| zout | `.ac` on the core, CAL low, mid-code. A 1 A test current enters P and leaves Q; the DC path (100 kOhm) carries a 0 V sense source, and Z = V(P,Q) / (I_test - I_path), so the path's value does not enter the figure (review F7). Then the same over 10 kHz to 1 MHz (20 points a decade) into `zout_curve.txt` for the datasheet's curve; last, 125 kHz at AMP = 01, 10 and 11. | `zdiff_125k_mohm`, `zdiff_300k_kohm` (AMP = 00); `zdiff_125k_half_mohm`, `zdiff_125k_quarter_mohm`, `zdiff_125k_eighth_mohm`, `zdiff_125k_amp_mohm` (the least of the four) |
| loops | Three copies of the core, each with one Tian probe: the replica leg's drain into X (master), the return's output into Y (return), the class-AB drains into Q (slave, both paths of review F8). Load between P and Q. | `master_pm_deg`, `return_pm_deg`, `slave_pm_deg`, DC gains, crossovers, `core_idle_ua` |
| startup | The core from 0 V with a 10 us ramp of VDD and VDDD, CAL held high, mid-code. Settled is the last time V(P) - V(Q), V(Q) - VREF or the master's bias pin leaves a 10 mV band around its final value, over 40 us. | `settle_us` |
| noise | `.noise` at the drive's operating point, a noiseless 1 kOhm load; the load's voltage noise over 1 kOhm is the output current noise. ngspice has no periodic noise analysis, so this is an estimate. | `density_125k_pa_rthz` |
| amp | The amplitude setting (doc/datasheet.md). Calibration at AMP = 00, then the electrode switches close at DONE into 100 kOhm and the input starts at `ton` = 18.5 us, each side 12.5 uA times a replica of Rf at the corner (50 uA pp at full scale, 50 mV pp at 1 kOhm). AMP counts 00, 01, 10, 11 at `ton` + 12, 21 and 30 us; each setting is read over the one period before the next step (4 us after DONE and 1 us after each step settle it). | `input_mvpp`; `benches/waveform.py --step` adds for each setting (full, half, quarter, eighth) `iload_*_uapp`, `thd_*_pct`, `idc_*_ua` (mean over the period), `idd_*_ua`, and `step_*_pct` (the fundamental times 2, 4 or 8 over the full scale's, less 1); then `step_error_pct`, `thd_worst_pct`, `idc_worst_ua`, `idc_change_ua` (largest DC less smallest), `idd_worst_ua`. The script checks that AMP is at the named setting in each window. |
| loops_amp | The loops bench's master and slave probes (`benches/lcore.sp`, the core that loops uses) at AMP = 01, 10, 11: AMP and the injections are altered in the control block without a reset, 100 kHz to 1 GHz, 20 points a decade. AMP = 00 is the loops bench. | `master_pm_*_deg`, `slave_pm_*_deg` for half, quarter, eighth; `master_pm_amp_deg`, `slave_pm_amp_deg` (the worst) |
| swing | Trim at mid-code and CAL low (a row about headroom, not offset), into each load. From 0 to 24 us each input side is 12.5 uA times a replica of Rf at the corner (subcircuit ddta_rf carrying 1 uA; destac.toml lists ddta_rf, taken from circuit/ddta_core.sp, because the extracted master holds Rf flat), so the load current is 50 uA pp at every corner; from 24 to 48 us the fixed 50 mV pp. A leg that runs out of bias current, or an output near a rail, clips a half-wave, which shows as THD. | `rf_ohm`, `input_mvpp`; `thd_pct`, `iload_uapp`, `cm_mvpp` (the 50 uA pp window), `thd_fixed_pct`, `iload_fixed_uapp` (the fixed input) |
| model | A command bench (`model/bench.py`): the model's block decks, the model, and the ratio bench's transient at one corner, which in the model's copy steps AMP to 11 after the 100 kOhm window (doc/model.md). | `amplitude_error_pct`, `amplitude_error_amp_pct` (the same at AMP = 11), the model's and the transient's load current, load_ratio, THD and common mode, the noise estimate, the parameters |
| slave | The drawn slave alone (`signoff/dda.toml`): P driven by a bench current through 100 kOhm to Q. | `cm_mvpp` |
| master | The drawn master alone (`signoff/ddta.toml`): IBM sinks 5 uA, X joined to XD and Y to YD, FA and FB with no trim current, 40 mV pp at 125 kHz in antiphase about VREF on INP and INN, P held at VREF by a source. One period settles, two are measured. | `iout_uapp` (pp of the current into P) |

The Tian probe of the loops bench gives T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) + V1 + I2)) from
two AC runs, voltage then current injection; the phase margin is 180 + phase(T) at abs(T) = 1.

The cal bench reads the current through Rcal as V(CA,CB) over the resistance of a replica of the
same kit resistor carrying a known 1 uA, so the sheet, head and temperature terms cancel; the
replica's own mismatch is a 1% term on the reading.

## Record benches

`signoff/records/records.toml` holds the runs behind the datasheet's curves that no row bench
makes. It includes the locked limits and lists the same cells and drawn slave as
`signoff/destac.toml`, adds no row, and is run only by `signoff sim` (`make curves`), never by
`make signoff`. Each bench writes its record with wrdata into its run folder.

| Bench | Deck | Circuit and sequence | Writes | Prints |
|---|---|---|---|---|
| response | `benches/blocks/response.sp` | `.ac` on the core, trim at mid-code, CAL low; 1 V differential about VREF through 1 kOhm each side; the load between P and Q with a 0 V sense source, 100 kOhm then 1 kOhm; 10 kHz to 1 MHz, 20 points a decade | `response_100k.txt`, `response_1k.txt`: frequency, `iload_ms` (load current over the differential input), `phase_deg` | `gm_125k_ms_100k`, `gm_125k_ms_1k` |
| zout | `benches/zout.sp` | the row bench itself | `zout_curve.txt`: frequency, `zdiff_ohm`, `zphase_deg` | as the row bench |
| sequence | `benches/blocks/sequence.sp` | drive's sequence (harness, bench switches, 100 kOhm at DONE, the sine from `ton`) with the Rcal replica of cal | `sequence_wave.txt`: RST_N, T5..T0, TH, CMP, DONE, CAL, `idc_ua` = V(CA,CB) over the replica's resistance, `iload_ua`, VDDD | `done_us` |
| supply | `benches/blocks/supply.sp` | destac_core's wiring copied into the deck with each block's VDD through its own 0 V source (IREF's source too), trim at mid-code, CAL and EN low, electrodes on, 40 mV pp at 125 kHz into 100 kOhm; 8 to 24 us averaged | nothing | `total_ua`, `iref_ua`, `bias_ua`, `ddta_ua`, `dda_ua`, `trimdac_ua`, `comparator_ua`, `calsw_ua`, `atten_ua`, `blocks_sum_ua` |
| steer_loop | `benches/blocks/steer_loop.sp` (`make steer-loop`) | the loops bench's core with a generated copy of dda_core whose steering gates (XS1A on P, XS2A on Q) are ports: the slave's loop with each gate on its own signal, with pair 2's gate and with both on DC copies, and each steering path broken alone by a Tian probe at its gate (design notes, item 64) | nothing | slave_pm with and without each path, each path's share of the loop gain at the crossover and at 125 kHz, its own return ratio |

## The calibration controller

`rtl/calctl.sv` runs the 6-bit SAR. Reset is asserted asynchronously and released through two
synchronising flops; the reset state is T = 32, TH = 0, CAL = 1, EN = 0, DONE = 0. After the
release it waits with the trim at mid-code, then decides one bit every two cycles, MSB first. The
trial bit rises on a rising edge, the comparator decides on the next falling edge, and its
latched decision CMP is read on the rising edge after that. CMP = 1 means V(CA) > V(CB), i.e. the
DC current out of P is above the comparator's decision point, so the trial bit is dropped.

A SAR of sign decisions truncates, so the search ends on the largest code whose current is still
below the comparator's decision point. The half-LSB unit TH is held off during the trials and
raised with the final code. In place the decision point is a small positive current, not zero,
because the comparator's kickback moves CA (on P, a current-source node) more than CB (on Q, a
driven node), so the residual after trim is not centred: it reaches 0.50 uA over the samples
run (dc_after_trim, clean-clone CI at 3e0a398). DONE rises with CAL still high, so the
electrodes can connect first, and CAL falls one cycle later.

In ngspice the controller runs as `rtl/calctl_cosim.sv` through Verilator (`ngspice vlnggen`),
which reorders ports, so the wrapper has one input vector {cmp, rst_n, clk} and one output vector
{done, en, cal_n, th, t5_n, t4, t3, t2, t1, t0}. d_cosim starts every output at 0, so CAL and T5
travel inverted and all zeros is the reset state.

## The logic's benches

`tb/run.sh` runs both in Icarus and prints `failures` and `unknown_outputs`.

- `tb/calctl_tb.sv` checks the controller around a model of the loop it trims,
  I(T, TH) = I0 + (T - 32) LSB + TH LSB / 2, with CMP = (I > 0) on CLK's falling edge. For every
  offset on a grid of quarter LSBs over the range and beyond it, one calibration from reset must
  end on the SAR's code (clamped to 0..63), leave the residual within +-LSB/2 inside the range,
  raise DONE within 20 cycles with CAL high, drop CAL one cycle later, keep TH low during the
  trials and EN high only for decisions, and hold everything after the hand-over.
- `tb/calctl_reset_tb.sv` starts every register unknown, asserts RST_N with the clock and CMP
  running, and checks that no output is unknown after the assertion and after the release. A
  second assertion in the middle of the SAR (review F4) must return the outputs to the reset state
  at once, without a clock edge. CMP is driven unknown while EN is low.

## The controller's flow

`flow/run.sh` is the command bench `flow` (no corners; `make flow` runs it into `build/flow`,
signoff into its own run folder). It takes `rtl/calctl.sv` through the stock
OpenROAD-flow-scripts in `$FLOW_HOME` on sky130hd (`flow/config.mk`, slang front end, 40% core
utilisation), from nothing each time, on 2 threads. The flow repairs the slow and the fast
Liberty corner together (CORNERS = slow fast: `sky130_fd_sc_hd__ss_100C_1v60` and
`sky130_fd_sc_hd__ff_n40C_1v95`) with a 0.1 ns hold margin. Its own timing repair after the
clock tree is replaced by `flow/post_cts.tcl`, which reads the SDC again with the tree built
(propagated clocks) before `repair_timing`. The flow has unset SDC_FILE by then, so the SDC's
path comes in as CALCTL_CONSTRAINTS. The script then opens the routed `6_final.odb` twice, one
Liberty corner a session, reads `flow/constraint.sdc` (5% derates, early 0.95 and late 1.05, on
cells and nets) and the routed parasitics `6_final.spef` (OpenRCX), and reads back the worst
slacks and the antenna check (`flow/corner.tcl`). `flow/figures.py` turns the reports into
figures (tests in `tests/test_flow_figures.py`); a missing or garbled report, or a slack of INF
(nothing timed), fails the bench.

| Figure | What is counted |
|---|---|
| `drc_violations` | the detailed router's violations after its last iteration: the entries of `5_route_drc.rpt`, which must agree with the last count in its log (a clean router leaves an empty report) |
| `antenna_violations` | nets that break the antenna rule in `check_antennas` on the routed design (worst of the two sessions) |
| `violations` | the sum of the two: row flow_violations, at most 0 |
| `setup_slack_slow_ns`, `setup_slack_fast_ns` | worst max-delay slack at each corner: setup, recovery and the reset's max delay |
| `hold_slack_slow_ns`, `hold_slack_fast_ns` | worst min-delay slack at each corner: hold and removal |
| `setup_slack_ns`, `hold_slack_ns` | the worse of the two corners: rows flow_setup and flow_hold, at least 0 |

The SDC's numbers and where each comes from:

| Port | Constraint | Source |
|---|---|---|
| clk | 1000 ns period, 1.0 ns edge | 1 MHz from the chip; an edge inside the library's 1.5 ns max_transition (the benches' 5 ns edges are off its tables) |
| rst_n | asynchronous: no removal check, at most 10 ns to the synchronising flops, 1.0 ns edge | the two flops take the release at any time |
| cmp | 1.5 to 10 ns after CLK falls, 0.5 ns edge | blk_comparator: decision 3.4 to 4.6 ns at ss_cold, 1.9 to 2.8 ns at ff_hot; CMP's edge 0.26 ns rising, 0.08 ns falling (10 to 90%, ss_cold) |
| t[5:0], th, cal | settled 50 ns after CLK rises, 15 fF | the DAC and the loop settle for the rest of the trial; blk_lvlshift: a level shifter's input is 8.3 to 10.3 fF, plus 5 fF of wire |
| done | settled 50 ns after CLK rises, 50 fF | leaves the IP for the chip's logic (an allowance) |
| en | at least 1 ns after CLK rises, settled 2 ns before CLK falls, 15 fF | blk_lvlshift: in the comparator, phi = EN and not CLK, and CLK's level shifter is the slower one, so EN must trail CLK's rise by 0.66 ns (ss_cold) to 0.52 ns (ff_hot), and EN's fall must lead CLK's fall by 0.73 ns (ss_cold) |

`make gatesim` runs `tb/run.sh` with the routed netlist as its argument: `tb/calctl_tb.sv` and `tb/calctl_reset_tb.sv` on the
routed netlist (`6_final.v` of the last run in build/flow; `make` runs the flow first if it is
missing) with the kit's cell models from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog`
(FUNCTIONAL, UNIT_DELAY = 1 ns a cell), in Icarus. The benches read the outputs `READ_DELAY`
after an edge or a reset change: 1 ns on the RTL and 10 ns here, since at 1 ns a cell the outputs move a few nanoseconds after
the edge. It prints `failures` and `unknown_outputs` as the RTL run does, and exits non-zero on
any.

Neither run calls the flow's `make lvs`: it fails as installed, and no figure rests on it (the
drawn analog cells get their LVS from Magic and netgen in signoff's drawn checks). The flow takes
about 70 s on 2 threads; the two corner sessions and the figures add about 2 s, and `make
gatesim` under a second.

## Scripts

- `benches/waveform.py` is the `post` script of drive, ratio and swing. It reads the table that
  the deck wrote with wrdata, takes whole periods of the 125 kHz drive, and prints `iload_uapp`
  (peak-to-peak load current), `thd_pct` (harmonics 2 to 10 of the load current), `cm_mvpp`
  (peak-to-peak of (V(la) + V(lb)) / 2 at the load's terminals) and, for ratio, `deviation_pct`.
  With `--split` (drive) it also splits the CM against V(P) - VREF: the fundamental's phasor
  rotated by the reference's phase gives the in-phase and quadrature parts, then the second
  harmonic and the even harmonics 2 to 10 rebuilt as one waveform (its pp). With
  `--fixed-start` (swing) it takes a second window and prints its load current and THD. With
  `--input-start` (drive) it takes a second window of `--input-periods` (one) at the fixed
  40 mV pp input and prints its load current as `iload_uapp`; the first window's is then
  `iload_set_uapp`.
  A missing file, column or short record raises, so the figure is missing and its row fails.
- `scripts/curves.py` (`make curves`) draws the datasheet's curves into `doc/curve_*.png`
  (700 x 450 px) from run outputs only: the record benches' tables, a full sign-off run's
  `values.csv` (row cm_100k, each mismatch sample) and the model's CSV records in `build/model/`
  (`thd_amplitude.csv`: corner,source,iload_uapp,thd_pct with source model or transistor;
  `trim_transfer.csv`: corner,code,idc_ua). Each figure's foot names the command, the commit as
  the caller states it (`--run`, `--values-run`, `--model-run`) and the source: whether the slave
  core was extracted, read from the run's `netlists/` folder. A figure whose input is missing or
  garbled is not drawn; the script names the file and exits 1.
- `scripts/datasheet.py` writes the two generated tables of `doc/datasheet.md`: the electrical
  characteristics (limit, min, typical, max, unit, status and source of each row, from the
  `values.csv` of a full sign-off run of destac.toml and dda.toml, with the limits read from the
  configurations) and the limitations (signoff/pending as a table). Typical is the tt value, or
  the median of the tt samples. The caller names the run (`--run`). A missing file, an unreadable
  value, a pending line without a reason or a datasheet without its markers raises.
  `python3 scripts/datasheet.py --values build/signoff/destac/spec/values.csv
  build/signoff/dda/spec/values.csv --run "..."` after `make check`.
- `gmid/sweep.py` (`make gmid`) sweeps VGS from 0 to 3.3 V at abs(VDS) = 1.65 V for each
  g5v0d10v5 device and gate length at the typical corner and 27 C, and writes
  `build/gmid/<device>_L<L>.csv` with vgs, id, gm, gds, gm_id, id_w and vdsat. The circuits'
  sizing comments quote these tables.

## Block benches

The block benches gate nothing; `make blocks` runs `benches/blk_*.sp` at typical in the kit's hsa
mode. What each one does and prints:

**benches/blk_atten.sp**: amplitude setting: the attenuator's 125 kHz steps on the master's input gates
The attenuator and the master with its bias (trim at mid-code, P held at VDD/2) between 1 kOhm sources; `.ac` at 125 kHz at each AMP, set by altering the AMP sources. Prints full_gain (V(INA,INB) over the source's differential at AMP = 00), step2_pct, step4_pct, step8_pct (each setting's gain times 2, 4 or 8 over the full scale's, less 1, in %), phase2_deg ... phase8_deg (against the full scale's), gm_full_ms (I(P) over the source's differential at AMP = 00) and ip_step2_pct ... ip_step8_pct (the same steps in I(P)). For ss_cold and ff_hot, swap the kit's sections as blk_trim's text says.

**benches/blk_calsw.sp**: calibration switch cell: S1 on-resistance, Rcal, S1 off capacitance and leakage at P
Prints: ron_kohm_<v> at P = 0.3, 1.0, 1.65, 2.3, 3.0 V and ron_max_kohm over 0.3..3.0 V (CAL = 1), rcal_kohm (CAL = 1, P - Q = 0.2 V), c_p_off_ff (CAL = 0, 1 MHz, P at 0.3 / 1.65 / 3.0 V, worst), ileak_p_pa (CAL = 0, P at 0.3 and 3.0 V, worst magnitude), ca_off_mv (CA - VREF with CAL = 0).

**benches/blk_comparator.sp**: StrongARM comparator: decisions on a 1 MHz clock and decision delay
Sequence of V(CA) - V(CB) (one value a cycle, changed on CLK's rise, during reset): +0.001, -0.001, +0.01, -0.01, +1, -1, +0.0001, -0.0001, +1.5, -1.5, +1, +1, +0.001 EN is low in cycles 10 and 11 (CMP must keep cycle 9's decision), high again in cycle 12; then CLK stays high and EN low for three periods: idle supply current from the last of them. Inputs: VREF +- d/2 through 2 kOhm (about S1's on-resistance); CLK and EN through 50 Ohm, 5 ns edges. Prints: dec_k (CMP sampled 10 ns before CLK's next rise), ok_k, delay_ns_k (CLK fall to CMP at VDDD/2), delay_max_ns, decisions_ok (1/0), mid_level_flags (CMP between 0.3 and 0.7 VDDD at a sample, F5), idle_ua (VDD + VDDD), cmp_rise_ns and cmp_fall_ns (CMP's 10 to 90% edges, the input transition the controller's SDC allows for).

**benches/blk_dda_dc.sp**: slave DDA: odd symmetry of the DC transfer (review F2) and common mode at 125 kHz
Part 1, DC (instance X1): P is forced from 0.3 to 2.7 V by a source; Q carries only 1 pF, so the class-AB output is Q's only DC path. The slave should give Q = 2 VREF - P, so the load's common mode (P + Q)/2 - VREF is the DDA's offset plus the even part of its pairs' transfer. Prints cm_dev_mv_max_3v3 and cm_dev_mv_max_3v0 (max |(P+Q)/2 - VREF| in mV over the sweep, at VDD 3.3 V and 3.0 V), cm_dev_mv_max (the larger), cm_dc_mv_3v3 (the value at P = VREF, i.e. the offset), and vibs_3v0_v (the ibs pin at VDD 3.0 V; the bias cell's cascoded sink needs >= 1.5 V). Then, at 3.0 V, a 96 kOhm load between P and Q, so the class-AB output sinks and sources +-25 uA with Q at 0.3 and 2.7 V: cm_dev_mv_max_25ua shows whether the output keeps up there. Part 2, transient (instance X2, VDD 3.3 V): 40 uA pp at 125 kHz into 100 kOhm between P and Q, P driven by a current source of 20 uA peak (in this block bench only, a stand-in for the master's output leg: 10 MOhm to mid-supply and 1 pF on P), Q with 1 pF. One period settles, two are measured. Prints cm_mvpp (peak-to-peak of (P + Q)/2 at the load terminals), vq_pp_v (the swing of Q) and idd_ua_40uapp (mean supply current of X2 with the drive running). Headroom (review R3): during the 3.0 V sweep, margin_mv_t1na ... margin_mv_t2pb is the least |Vds| - |Vdsat| of one unit of each tail side, and margin_mv_min the least of all eight. Linear range (review R2): range_v_n and range_v_p are each active half's (I_half/2) RS, with the tail current of one side taken at P = VREF + 1.2 V (n half) and VREF - 1.2 V (p half) and RS from a copy of the n half's resistor. Run it at ss_cold with `python3 scripts/cm_rank.py --block`.

**benches/blk_dda_loop.sp**: slave DDA loop gain (Tian/Middlebrook double injection between class-AB drains and Q)
The probe sits between the class-AB drains (dda_core port qd) and node Q, so it breaks both the local path (Q -> pair 2) and the path through the load (Q -> load -> P -> pair 1) (review F8). P hangs on the master's output model: a current source with 10 MOhm to mid-supply and 1 pF (output-leg drains, slave gates, switch and wiring); Q carries 1 pF (calsw S2 off, wiring, electrode lead). Each case is one operating point with two AC runs (voltage, then current injection); T = (Tv Ti - 1)/(Tv + Ti + 2). Cases: 100 kOhm and 1 kOhm at rest (the figures the review asks for), then the corners of the swing: 100 kOhm with +-24 uA from the master model (P = VREF +- 1.2 V, Q = VREF -+ 1.2 V) and 1 kOhm with +-25 uA (the class-AB output at its peak current). Prints slave_pm_deg_100k, slave_pm_deg_1k, their gain margins and crossovers, the same at the swing corners (_hi: P above VREF, _lo: P below), aol_dc and aol_125k (the DDA's own gain -v(qd)/(v(p)+v(q)) with 100 kOhm at rest, and aol_125k_hi/_lo at VREF +- 1.2 V, review F2), aol_125k_loaded (the same gain taken from the closed loop with the load current flowing, which is what sets the load's common mode), idd_ua (quiescent supply current of the block, ibs current included), and the per-case vectors res_ugf (MHz), res_pm, res_gm (deg, dB).

**benches/blk_ddta_leg.sp**: ddta output leg: I(P) against a forced V(P) (F1) and the leg's impedance at 125 kHz (F6)
DC input +20 mV differential (INP, INN through 1 kOhm at VREF +- 10 mV), i.e. 20 uA out of P. Copy a at 3.3 V, copy b at 3.0 V; V(P) forced by a source from 0.3 to 2.7 V. leg_flat_pct = max |I(P)/I(P at VREF) - 1| x 100 over 0.3..2.7 V (worst of the two supplies). zleg_125k_mohm: |V/I| at P (ac, V(P) = VREF); c_p_ff: the ddta's capacitance on P, Im(Y)/w.

**benches/blk_ddta_loop.sp**: master replica loop and local return loop of the ddta (Tian probes)
Four copies of ddta_core share the supply: the master probe (replica drain xd -> x) with P loaded by 1 kOhm and by 100 kOhm to VREF, and the return probe (follower output yd -> y) with the same two loads. Tian: run 1 drives the probe's voltage source, run 2 its current source. T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)), positive real at DC for negative feedback. Prints master_t0, master_pm_deg, master_ugf_hz (worst of the two loads), return_pm_deg (worst), and each load's figures.

**benches/blk_ddta_tran.sp**: ddta at 125 kHz: output current and THD into 1 kOhm, 100 kOhm (and 50 kOhm) to VREF
Differential sine on INP/INN (each through 1 kOhm, common mode VREF), 50 and 40 mV pp. P drives the load to a VREF source through a 0 V ammeter. Two periods settle, two are measured. Note: 40 uA pp into 100 kOhm to VREF is 4 V pp at P, beyond the rails; in the system P faces 100 kOhm to Q = 2 VREF - P, i.e. 50 kOhm to VREF, so the 50 kOhm cases are the system's swing. Prints iout_uapp_<amp>_<load>, thd_pct_<amp>_<load> (Fourier sums of the load current, harmonics 2..9) and idd_ua (mean supply current of the 40 mV pp, 1 kOhm copy; idd_ua_100k likewise).

**benches/blk_lvlshift.sp**: level shifter: its input capacitance and the comparator's CLK and EN paths
A level shifter alone, input low and input high (AC at 1 MHz): c_in_low_ff, c_in_high_ff, the load that each controller output drives. The comparator with CLK and EN driven through 50 Ohm with 0.3 ns edges (the controller's output cells), CLK rising at 100 ns and falling at 600 ns, EN rising at 200 ns and falling at 1200 ns: clk_rise_ns and clk_fall_ns (CLK at VDDD/2 to the inverted shifted clock clkbh at VDD/2), en_rise_ns and en_fall_ns (EN to enh). phi = EN and not CLK inside the comparator, so en_lag_ns (clk_rise_ns - en_rise_ns) is how long EN must trail CLK's rise at the pins, and en_lead_ns (en_fall_ns - clk_fall_ns) how long EN's fall must lead CLK's fall; the controller's SDC holds EN to both (see "The controller's flow").

**benches/blk_trim.sp**: trim transfer: DC current out of P against the trim code, through the real ddta (F3)
bias (IREF 5 uA from VDD, 20 MOhm shunt) -> ibm to the ddta, ibd to the trimdac; the trimdac steers into the ddta's fa, fb. INP, INN and VREF at VDD/2 through 1 kOhm each; P held at VDD/2 by a 0 V source Vp, whose current is the DC current out of P. Bits t0..t5, th from DC sources on VDDD through 50 Ohm (the sky130_fd_sc_hd buffers). The trimdac has its own VDD source (Vdda) so that its supply current (ibd's 1 uA included) is read alone. Sweep: codes 0..63 in order with th = 0, one op each; then code 32 with th = 1. Prints: lsb_ua = (I(63) - I(0)) / 63; dnl_max_lsb = max |step / lsb_ua - 1|; inl_max_lsb (end-point); range_lo_ua, range_hi_ua = I(P) at codes 0 and 63 (signed); range_half_ua = (hi - lo) / 2; i_mid_ua = I(P) at code 32; th_step_lsb = (I(32, th = 1) - I(32, th = 0)) / lsb_ua (0.5); idd_dac_ua = the trimdac's VDD plus VDDD current at code 32; v_ibd (>= 1.5 V), v_fa, v_fb; and ip, I(P) in uA at codes 0..63. Gates nothing (review check F3). Run from benches/: ngspice -b blk_trim.sp (about 25 s, one thread). Corners: tt, 3.3 V, VDDD 1.8 V as written, at ngspice's default 27 C; `make model-trim` runs it at tt, ss_cold and ff_hot through signoff (signoff/records/model.toml). ss_cold: section ss with res and cap high, -20 C, vdd=3.0, vddd=1.62; ff_hot: section ff with res and cap low, 85 C, vdd=3.6, vddd=1.98 (the kit pairs passive corners with tt only; swap parameters_res/cap_nom and rescap as signoff does). The kit's binned models must be chosen by finger width (W/nf), as the kit's ngspice mode ngbehavior=hsa does; plain ngspice does it with wnflag (the trimdac's bits are fingered devices).

**benches/blocks/blk_ddta_gain.sp**: master gain against one matched group moved by one sigma
The ddta alone at the deck's corner, inputs through 1 kOhm, P into 1 kOhm at VREF. The gain is the slope of I(P) over a +-10 mV differential step, in mS. Each group's devices get their threshold raised by one Pelgrom sigma of the group (the kit's sw_mm_vth0 over the square root of the group's gate area, read from the instances), one group at a time, and the gain's move is printed in percent (gain_<group>_pct), with their root sum of squares (gain_sigma_pct).

**benches/blocks/ddta_hd2.sp** (`make ddta-hd2`): master's second harmonic against one matched group moved by one sigma
The ddta alone, 40 mV pp at 125 kHz on INP/INN (each through 1 kOhm about VREF), P into 50 kOhm to VREF (the system's 100 kOhm to Q = 2 VREF - P) with 0.5 pF on P (the slave's gates and the wiring). A DC current from FA to FB stands in for the trim DAC: before each transient a secant step on it nulls the DC load current, as calibration does. Each case raises one matched group's threshold by its Pelgrom sigma (all its units together; the kit's sw_mm_vth0 over the square root of the group's gate area): output leg, replica leg, one device of each input and sense pair (n and p), the X and P returns, the folding mirror's output side and one top source. Two periods settle, two are measured. Prints one line a case: sigma_mv, gain_pct (the load current's fundamental against the nominal case), h2_static_pct (the second harmonic's part in phase with a memoryless nonlinearity of the load current, sign kept), h2_quadrature_pct (the rest), h3_pct, idc_ua (DC load current left) and trim_ua. `make ddta-hd2` runs it at the process section, temperature and supply of tt, ss_cold and ff_hot (resistors typical) and fails unless all 11 cases print at each.

**benches/blocks/dda_cm.sp**: slave alone: common mode at 125 kHz, 40 uA pp into 100 kOhm
P is driven by a 20 uA-peak current source through the load (10 MOhm to mid-supply, 1 pF), Q carries the core's 0.88 pF MIM and 0.15 pF of wiring. One period settles, two are measured. Prints cm_mvpp (peak-to-peak of (P + Q)/2) and cm_mean_mv (its mean against VREF). The models, corner, temperature and VDD come from the header that scripts/cm_rank.py writes. `make cm-rank` runs it with one matched group moved at a time; `make cm-samples` runs it nominal and with 100 fixed-seed samples a corner and prints each corner's mean, sigma and worst.

**benches/master.sp**: load current of the drawn master core for 40 mV pp at 125 kHz
IBM sinks 5 uA (20 MOhm beside it), VREF is VDD/2 through 1 kOhm, X is joined to XD and Y to YD as in the ddta wrapper, and FA and FB carry no trim current. INP and INN each carry 10 mV peak at 125 kHz in antiphase about VDD/2; P is held at VDD/2 by a source through a 0 V ammeter. One period settles, two are measured. Prints iout_uapp: peak-to-peak of the current into P over the two measured periods.

**benches/slave.sp**: common mode of the drawn slave core on 100 kOhm at 125 kHz
P is driven by a 20 uA-peak bench current and returns through the 100 kOhm load to Q; QD is joined to Q here as in the dda wrapper. Q carries the core's 0.88 pF MIM and 0.15 pF of wiring. One period settles, two are measured. Prints cm_mvpp: peak-to-peak of (P + Q)/2 over the two measured periods.

Note that `benches/blocks/dda_cm.sp` and `benches/slave.sp` drive the same circuit (the slave
alone, 40 uA pp into 100 kOhm): the first takes the models and the corner from the header that
`scripts/cm_rank.py` writes, the second from signoff. They differ in P's termination (10 MOhm to
mid-supply in dda_cm). Folding them into one deck is still open.
