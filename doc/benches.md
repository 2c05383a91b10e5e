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
| CLK, RST_N | on VDDD through 50 Ohm with 5 ns edges; 1 MHz; RST_N released at `trel` = 20 us, after start-up |
| Controller | `rtl/calctl.sv` built by Verilator into `build/cosim/`, run in d_cosim; its outputs restored by kit sky130_fd_sc_hd cells on VDDD, as the routed logic would drive them |

The deck that includes the harness defines `trel` and the input sources on INP and INN. Control
sections read VDDD and the release time from the nodes `vddd` and `ptrel`, because braces are not
evaluated there.

The bench's electrode switches (`benches/esw.sp`, not part of the IP) connect P and Q to the load
through kit transmission gates of 40 um n-channel and 120 um p-channel devices at L = 0.5 um. The
load's common mode includes i (Ron(V_P) - Ron(V_Q)) / 2, so Ron is kept small and flat over 0.3 to
3.0 V (review F11).

## Row benches

| Bench | Circuit and sequence | Prints |
|---|---|---|
| cal | Input at mid-scale, only Rcal across P and Q. RST_N released at 20 us; the run stops 1 us after DONE, before CAL falls. | `done_us`, `idc_before_ua` (mid-code, before the first trial), `idc_after_ua` (final code, CAL high) |
| drive | Calibration, then the electrode switches close at DONE (through the project's level shifter) and a 40 mV pp differential sine at 125 kHz starts at `ton` = 36.5 us; the deck checks DONE against `ton`. One period settles, two are measured. | `idd_ua`; `benches/waveform.py` adds `iload_uapp`, `thd_pct`, `cm_mvpp` |
| ratio | One calibration, then 1 kOhm (1 + 2 periods) and 100 kOhm (1 + 2 periods) in one transient: a 1.0101 kOhm load beside the 100 kOhm one is switched out at `ton` + 24 us. | `code_at_done` (the code at the DAC's pins); `deviation_pct` = abs(I100k / I1k - 1) x 100 |
| zout | `.ac` on the core, CAL low, mid-code. A 1 A test current enters P and leaves Q; the DC path (100 kOhm) carries a 0 V sense source, and Z = V(P,Q) / (I_test - I_path), so the path's value does not enter the figure (review F7). | `zdiff_125k_mohm`, `zdiff_300k_kohm` |
| loops | Three copies of the core, each with one Tian probe: the replica leg's drain into X (master), the return's output into Y (return), the class-AB drains into Q (slave, both paths of review F8). Load between P and Q. | `master_pm_deg`, `return_pm_deg`, `slave_pm_deg`, DC gains, crossovers, `core_idle_ua` |
| startup | The core from 0 V with a 10 us ramp of VDD and VDDD, CAL held high, mid-code. Settled is the last time V(P) - V(Q), V(Q) - VREF or the master's bias pin leaves a 10 mV band around its final value, over 40 us. | `settle_us` |
| noise | `.noise` at the drive's operating point, a noiseless 1 kOhm load; the load's voltage noise over 1 kOhm is the output current noise. ngspice has no periodic noise analysis, so this is an estimate. | `density_125k_pa_rthz` |
| swing | Trim at mid-code and CAL low (a row about headroom, not offset), 50 mV pp at 125 kHz into each load. A leg that runs out of bias current clips a half-wave, which shows as THD. | `thd_pct`, `iload_uapp`, `cm_mvpp` |
| slave | The drawn slave alone (`signoff/dda.toml`): P driven by a bench current through 100 kOhm to Q. | `cm_mvpp` |

The Tian probe of the loops bench gives T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) + V1 + I2)) from
two AC runs, voltage then current injection; the phase margin is 180 + phase(T) at abs(T) = 1.

The cal bench reads the current through Rcal as V(CA,CB) over the resistance of a replica of the
same kit resistor carrying a known 1 uA, so the sheet, head and temperature terms cancel; the
replica's own mismatch is a 1% term on the reading.

## The calibration controller

`rtl/calctl.sv` runs the 6-bit SAR. Reset is asserted asynchronously and released through two
synchronising flops; the reset state is T = 32, TH = 0, CAL = 1, EN = 0, DONE = 0. After the
release it waits with the trim at mid-code, then decides one bit every two cycles, MSB first. The
trial bit rises on a rising edge, the comparator decides on the next falling edge, and its
latched decision CMP is read on the rising edge after that. CMP = 1 means V(CA) > V(CB), i.e. the
DC current out of P is positive, so the trial bit is dropped.

A SAR of sign decisions truncates, so the search ends on the largest code whose current is still
negative. The half-LSB unit TH is held off during the trials and raised with the final code,
which centres the residual to +-LSB/2. DONE rises with CAL still high, so the electrodes can
connect first, and CAL falls one cycle later.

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

## Scripts

- `benches/waveform.py` is the `post` script of drive, ratio and swing. It reads the table that
  the deck wrote with wrdata, takes whole periods of the 125 kHz drive, and prints `iload_uapp`
  (peak-to-peak load current), `thd_pct` (harmonics 2 to 10 of the load current), `cm_mvpp`
  (peak-to-peak of (V(la) + V(lb)) / 2 at the load's terminals) and, for ratio, `deviation_pct`.
  A missing file, column or short record raises, so the figure is missing and its row fails.
- `gmid/sweep.py` (`make gmid`) sweeps VGS from 0 to 3.3 V at abs(VDS) = 1.65 V for each
  g5v0d10v5 device and gate length at the typical corner and 27 C, and writes
  `build/gmid/<device>_L<L>.csv` with vgs, id, gm, gds, gm_id, id_w and vdsat. The circuits'
  sizing comments quote these tables.
