# Destac

Destac is a self-calibrating differential excitation current driver for the impedance readout of
a tactile-sensor chip, built as SKY130 IP on the 3.3 V rail with g5v0d10v5 devices (3.0 to 3.6 V,
-20 to 85 C). A master DDTA sources up to 50 uA pp at 125 kHz through Rf = 1 kOhm (Gm = 1/Rf) into
a hydrogel electrode pair; a slave DDA unity-gain inverter returns the current and holds the load's
common mode at mid-supply (active common-mode reduction); after reset a 6-bit SAR trim (StrongARM
comparator reading a 100 kOhm calibration resistor, SystemVerilog controller) nulls the master's
DC current. AMP[1:0] divides the full scale by 1, 2, 4 or 8 through an input attenuator
(doc/datasheet.md, "Amplitude setting"). Every analog block is in transistors, the controller
runs inside ngspice, and the whole circuit calibrates and then drives its load. The slave's and
the master's cores are drawn (gdstk scripts placing Magic's kit devices); DRC and LVS pass and
every whole-circuit row runs on both extracted netlists. A Python model (`model/`, doc/model.md) predicts the load current, its distortion, the
common mode and the noise from block simulations at each corner and is checked against a
transistor transient. The controller goes through the stock OpenROAD flow on sky130hd (`flow/`).
doc/datasheet.md is the user guide.

## Block diagram

```
  AMP[1:0]       +----------------------- ddta (master) ------------------------+
 INP,INN -atten->| n+p input pairs --+                    +-> M_rep -> X -[Rf]- Y |  Y held at VREF
                 | n+p sense pairs --+-> folded cascode --+         (local return)|
 trimdac -FA,FB->| (X, Y)            |   (dominant pole)  +-> M_out -----------------+--> P
   ^ T[5:0], TH  +-------------------+--------------------+----------------------+  |
   |                                                                                | load
 calctl (SAR, d_cosim) <- CMP <- comparator (StrongARM + SR latch) <- CA, CB        | 1k..100k
   ^ CLK, RST_N -> DONE, CAL, EN             calsw: CAL closes P -S1- CA -[Rcal 100k]- CB -S2- Q
                                                                                    |
 bias: IREF 5 uA -> IBM, IBS, IBD            dda (slave): Q = 2 VREF - P ------------+--> Q
```

Files: `circuit/` (one subcircuit a block: ddta_core with its wrapper ddta, dda_core with its
wrapper dda, bias, trimdac, comparator, calsw, the amplitude setting's input attenuator atten
(AMP[1:0]), and the level shifter lvlshift; `destac_core.sp` wires them), `layout/` (the two
cores' layout scripts, their shared drawing helpers and the picture script), `rtl/` (calctl.sv and its d_cosim wrapper),
`benches/` (the row benches; `blk_*.sp` and `blocks/` hold the block benches for sizing and the
review's tests), `scripts/` (the slave's common-mode ranking, the datasheet's table and curves),
`gmid/` (gm/ID sweeps), `tb/` (the controller's Icarus benches and their gate-level run),
`flow/` (the controller's OpenROAD flow: configuration, SDC, run script), `signoff/` (sign-off
configurations, locked limits, pending list; `crossings/`, `review/` and `records/` hold once-only
runs), `doc/` (datasheet, design notes, review table, benches), `tests/` (script tests and planted faults),
`model/` (the model, its decks, command bench and tests).

## The drawn slave

![dda_core layout](doc/dda_core_layout.png)

`layout/dda.py` draws `dda_core` (311.3 x 569.9 um) from `circuit/dda_core.sp`: the two pairs'
signal and VREF devices in common-centroid arrays with dummies, RS interdigitated, tail,
steering and summing mirrors one array each, the tail units' degeneration resistors in one
common-centroid row with dummy ends beside the n tails and one beside the p tails, pair 1's phase-lead network (two 68 fF MIMs in a
row above RS, their 1 MOhm resistors common-centroid with dummy ends beside RS), guard rings,
ports labelled on metal 4, QD and Q apart. The summing nodes and mirror diodes are wired toward
the pairs they serve and the steering diodes' long spines are spaced (design notes, item 65).
`signoff run signoff/dda.toml` checks it with Magic's and KLayout's DRC, netgen's LVS and
Magic's extraction, and holds the slave alone to its row. The GDS is built into `build/layout/`.

## The drawn master

![ddta_core layout](doc/ddta_core_layout.png)

`layout/ddta.py` draws `ddta_core` (225.7 x 373.1 um) from `circuit/ddta_core.sp`, reading every
device's type, W, L and nf from the netlist (Rf from its subcircuit `ddta_rf`) and stopping on any
device it cannot place. The input pairs and the sense pairs share one common-centroid array each
(n with n; p with p, whose two common sources are two n-wells: the input pair's well in halves
either side of the sense pair's); the replica leg's units are interdigitated with the output leg's
and the two bias returns' units likewise, with dummies; the folded cascode's top and bottom
sources and the pairs' tails are common-centroid with dummies; the legs' two source resistors
(design notes, item 76) lie side by side in one row with dummy ends; Rf has dummy ends
and its terminals at its two ends; the own-well devices (p pairs, the follower MPF, the battery's
MPD) have tight n-tap rings on their wells' nets; guard rings; ports labelled on metal 4; XD apart
from X and YD apart from Y. The master's loop keeps to the right-hand column so that its nets cross
no channel (design notes, item 81). `signoff run signoff/ddta.toml` checks it with Magic's and
KLayout's DRC, netgen's LVS and Magic's extraction, and holds the master alone to its rows
(benches/master.sp). At commit f806820 it ends SIGNOFF PASS: DRC clean in both tools, LVS
matched with the legs' source resistors drawn, and the master alone gives 39.82 uA pp at tt and
35.97 to 44.84 uA pp over the three corners (extracted). Its figures in the whole circuit against its
schematic are in the design notes, item 82.

## Curves

`make curves` runs the record benches of `signoff/records/records.toml` and then
`scripts/curves.py`, which draws the datasheet's curves from the runs' outputs; each figure names
its command, commit and source at its foot.

| Figure | What | Run |
|---|---|---|
| [doc/curve_frequency.png](doc/curve_frequency.png) | load current into 1 kOhm and 100 kOhm, and the differential output impedance, 10 kHz to 1 MHz, at tt, ss_cold and ff_hot | `make curves` at commit 894f500, extracted slave |
| [doc/curve_cm_samples.png](doc/curve_cm_samples.png) | the load's common mode of each mismatch sample (row cm_100k) against its 50 mV pp limit | the clean-clone CI run at 3e0a398, both cores extracted |
| [doc/curve_calibration.png](doc/curve_calibration.png) | RST_N, the trim code, CMP, DONE, CAL, the current through Rcal and then the load current, at tt | `make curves` at commit 894f500, extracted slave |
| [doc/curve_thd_amplitude.png](doc/curve_thd_amplitude.png) | THD against load current, 5 to 50 uA pp into 100 kOhm, model at three corners and transistors at tt | `make model-thd` at commit f894fe3 |
| [doc/curve_setting.png](doc/curve_setting.png) | load current and THD into 100 kOhm at each amplitude setting's full scale, at tt, ss_cold and ff_hot | the clean-clone CI run at 3e0a398, both cores extracted |
| [doc/curve_trim_transfer.png](doc/curve_trim_transfer.png) | DC current against trim code at tt, ss_cold and ff_hot | `make model-trim` at commit f894fe3, schematic |

The two model records were not rerun for the slave's third revision: they show the circuits of
f894fe3 (the THD is the master's; the trim transfer does not involve the slave).

## Results

The rows of the specification and the project's own rows, from `.ci/run` on a clean clone at
commit 3e0a398 (16.2 min on 8 cores, 6247 s of CPU), whose `signoff run signoff/destac.toml`
wrote build/signoff/destac/spec/table.md: corners tt, ss_cold and ff_hot, 10 fixed-seed mismatch
samples a corner where the row asks. The slave and master cores run as their extracted layouts
(capacitance only), every other block (bias, trim DAC, comparator, switches, attenuator, level
shifters) as its schematic with estimated wire loads; signoff marks every figure "on the
schematic", because not every block is extracted. The rows stated at 40 uA pp (cm_100k, thd_100k,
supply) set the input from a replica of Rf for 40 uA pp at each corner; drive_tt and drive_all
apply 40 mV pp. The model's rows compare the model with the
ratio bench's transient at each corner; the logic's rows are the RTL in Icarus; the flow's rows
are the controller routed by the stock OpenROAD flow and timed at the kit's slow and fast
libraries with 5% derates (the flow's `make lvs` fails as installed and is not called; no figure
rests on it). The verdict is SIGNOFF OPEN: swing_50u and amp_thd (the project's own rows, 50 uA pp
into 100 kOhm) are missed at ss_cold (and amp_thd at ff_hot) and stand in `signoff/pending` with
their attempts; every row of the specification is met.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output impedance at 125 kHz, with the extracted slave | at least 1 | 4.7789 | MOhm | ss_cold | 4.7789 | 4.8371 | met |
| Common mode on 100 kOhm at 125 kHz, 40 uA pp, worst mismatch sample (pp) | at most 50 | 44.291 | mV | ss_cold sample 3 | 13.525 | 44.291 | met |
| Load-current THD at 40 uA pp into 100 kOhm at 125 kHz | at most 1 | 0.57249 | % | ff_hot | 0.48438 | 0.57249 | met |
| Load-current amplitude into 100 kOhm against 1 kOhm, at 125 kHz and 40 uA pp: \|I100k/I1k - 1\| | at most 10 | 0.27545 | % | ss_cold | 0.23908 | 0.27545 | met |
| DC current through the calibration resistor when calibration ends, every mismatch sample (magnitude) | at most 1 | 0.50336 | uA | ff_hot sample 10 | 0.003425 | 0.50336 | met |
| DC current through the calibration resistor before trim, printed beside the trimmed value (magnitude) | no limit | 2.6176 | uA | tt sample 1 | 0.66052 | 4.8997 | measured (stretch) |
| Calibration done after reset release, 1 MHz clock, whole circuit | at most 50 | 16.506 | us | ss_cold | 16.506 | 16.506 | met |
| Supply current from the 3.3 V rail with 40 uA pp running, reference current included | at most 150 | 146.95 | uA | tt | 146.95 | 146.95 | met |
| Stretch: differential output impedance at 300 kHz, with the extracted slave | at least 500 | 1964 | kOhm | ff_hot | 1964 | 1980.2 | met (stretch) |
| Stretch: THD into 100 kOhm at typical | at most 0.4 | 0.50931 | % | tt | 0.50931 | 0.50931 | missed (stretch) |
| Load current into 100 kOhm for a 40 mV pp differential input at 125 kHz, typical (pp) | at least 38, at most 42 | 39.655 | uA | tt | 39.655 | 39.655 | met |
| Load current into 100 kOhm for a 40 mV pp differential input at 125 kHz, every corner (pp) | at least 30, at most 50 | 44.639 | uA | ff_hot | 35.819 | 44.639 | met |
| Phase margin of the master's loop through Rf, with the slave in place, at each load | at least 45 | 55.917 | deg | ss_cold rload=1k | 55.917 | 74.838 | met |
| Phase margin of the slave inverter's loop, at each load | at least 45 | 55.074 | deg | ff_hot rload=1k | 55.074 | 72.281 | met |
| From the end of a supply ramp to the bias, P and Q settled (bias, cascodes, class-AB loop start) | at most 20 | 2.695 | us | ss_cold | 0.065 | 2.695 | met |
| Model against transistors: load-current amplitude into 100 kOhm at 125 kHz, 40 uA pp | at most 3 | 0.025282 | % | ff_hot | 0.00013645 | 0.025282 | met |
| Output current noise density at 125 kHz, an estimate from .noise | no limit | 58.321 | pA/rtHz | tt | 46.94 | 74.816 | measured (stretch) |
| Self-checking bench of the calibration controller against the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Stock OpenROAD flow on sky130hd: routing and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5 percent derate | at least 0 | 9.7678 | ns | tt | 9.7678 | 9.7678 | met |
| Worst hold slack at the slow and fast corners, 5 percent derate | at least 0 | 0.1503 | ns | tt | 0.1503 | 0.1503 | met |
| Phase margin of the master's local return amplifier that holds Y at VREF (its own probe), at each load | at least 45 | 91.002 | deg | ff_hot rload=100k | 91.002 | 94.465 | met |
| 50 uA pp into each load at 125 kHz without clipping: load-current THD, trim at mid-code | at most 1 | 1.5423 | % | ss_cold rload=100k | 0.61186 | 1.5423 | missed |
| Amplitude setting: load current's fundamental into 100 kOhm at AMP = 01, 10, 11 against 1/2, 1/4, 1/8 of the full scale's, 50 mV pp input (worst setting) | at most 3 | 0.95711 | % | ss_cold | 0.22916 | 0.95711 | met |
| Amplitude setting: load-current THD into 100 kOhm at each setting's full scale, 50 mV pp input, after calibration (worst setting) | at most 1 | 1.4518 | % | ss_cold | 0.90845 | 1.4518 | missed |
| Amplitude setting: DC load current after the one calibration, at each setting with the input running, mean over a period (worst setting, magnitude) | at most 1 | 0.3371 | uA | ff_hot | 0.30343 | 0.3371 | met |
| Amplitude setting changed after DONE with the electrodes on and the input running: largest change of the DC load current between settings (review T4) | at most 0.25 | 0.087043 | uA | ss_cold | 0.0032024 | 0.087043 | met |
| Amplitude setting: supply current from the VDD rail at each setting's full scale, reference current included (greatest setting) | no limit | 150.05 | uA | tt | 146.03 | 153.86 | measured (stretch) |
| Amplitude setting: differential output impedance at 125 kHz, worst of the four settings | at least 1 | 4.7789 | MOhm | ss_cold | 4.7789 | 4.8371 | met |
| Amplitude setting: phase margin of the master's loop at AMP = 01, 10, 11, at each load (worst setting; AMP = 00 is row master_pm) | at least 45 | 58.163 | deg | ss_cold rload=1k | 58.163 | 75.68 | met |
| Amplitude setting: phase margin of the slave's loop at AMP = 01, 10, 11, at each load (worst setting; AMP = 00 is row slave_pm) | at least 45 | 54.923 | deg | ff_hot rload=1k | 54.923 | 72.197 | met |
| Load-current THD at 40 uA pp into 100 kOhm at 125 kHz, every mismatch sample (the drive runs of cm_100k) | at most 1 | 0.89738 | % | ff_hot sample 10 | 0.45038 | 0.89738 | met (stretch) |
| Model against transistors at AMP = 11 (1/8): load-current amplitude into 100 kOhm at 125 kHz, 40 mV pp input, after the 100 kOhm window of the model's ratio transient | at most 3 | 0.086114 | % | ff_hot | 0.0081872 | 0.086114 | met |

The slave's common mode (row cm_100k) in parts, from the drive bench's post script in the same
run (mV pp; in phase and quadrature are the fundamental's parts against V(P) - VREF, signed),
with the sample's THD:

| Corner | Sample | cm_mvpp | In phase | Quadrature | 2nd harmonic | Even harmonics | THD (%) |
|---|---|---|---|---|---|---|---|
| tt | worst, 3 | 40.2 | -38.7 | +4.3 | 7.4 | 9.6 | 0.662 |
| ss_cold | worst, 3 | 44.3 | -43.6 | +1.1 | 7.9 | 10.9 | 0.705 |
| ff_hot | worst, 3 | 36.6 | -33.7 | +7.7 | 7.0 | 8.7 | 0.692 |
| tt | nominal | 12.5 | -2.9 | +1.9 | 2.0 | 5.4 | 0.509 |
| ss_cold | nominal | 13.3 | -4.0 | -1.5 | 3.2 | 5.7 | 0.484 |
| ff_hot | nominal | 15.2 | -1.7 | +5.3 | 0.6 | 7.4 | 0.572 |

The kit draws each sample from the devices of the netlist as extracted, so every change of the
layout draws other circuits: compare the spread and the worst, not sample n with sample n. The
circuits of 3e0a398 on two other draws (`make cm-draw`, seeds 2 and 3, 10 samples at ss_cold and
tt, both cores extracted) read a worst of 29.1 and 28.9 mV pp; the circuits of 3ba8eff, the slave
before its tail resistors, read 63.0 mV pp on seed 2 (ss_cold, sample 20005) with the same bench
and both cores extracted. The slave of 3e0a398 alone, on its schematic, over 100 samples a corner
(`make cm-samples`) reads a mean of 19.7 to 21.1, a sigma of 4.8 to 6.3 and a worst of 37.5 to
40.4 mV pp (the slave of 3ba8eff the same way: 22.3 to 25.4, 6.3 to 8.4, 40.6 to 46.7; design
notes, items 104 to 107).

`signoff run signoff/dda.toml` (the drawn slave alone) and `signoff run signoff/ddta.toml` (the
drawn master alone) in the same run: SIGNOFF PASS each, with DRC (Magic and KLayout) clean, LVS
matched, slave_cm at 11.7, 12.4 and 14.6 mV pp (tt, ss_cold, ff_hot) and master_iout at
39.8 uA pp (tt) and 36.0 to 44.9 uA pp over the corners.

Planted faults, each a patch applied by signoff to a copy (tests/faults/), all caught in that run:

| Fault | Slip | Caught by |
|---|---|---|
| logic_half_lsb_off | the controller never raises the half-LSB unit | logic_bench |
| circuit_rf_width | Rf's width with its digits transposed (1.14 for 1.41 um), moving the model's Gm_M = 1/Rf; the master's layout is rebuilt from the patched netlist | drive_tt |
| circuit_q_cap_dropped | the slave's output capacitor on Q left out of the top level | slave_pm |
| layout_resistor_end (dda.toml) | the layout script ends the last segment of each split resistor on its body net (VSS) | LVS |
| circuit_lead_on_pair2 (dda.toml) | pair 1's phase-lead networks wired across pair 2's RS instead (the layout rebuilt from the patched netlist) | slave_cm |

The model against the transistors, the amplitude setting's figures at each setting and the
schematic-against-extracted figures of the master are in doc/datasheet.md ("The model",
"Amplitude setting") and the design notes (items 82 and 99). `make gatesim` (commit a3d4a5a)
runs the logic's two benches on the routed netlist: 0 failures, 0 unknown outputs.

## Set-up and use

You need `signoff`, the project's sign-off tool installed on these machines (`signoff help`). Its
last line is the verdict, and only SIGNOFF PASS is signed off. You also need ngspice 45 with
Verilator (`ngspice vlnggen`), Icarus Verilog, Magic, netgen and KLayout, OpenROAD-flow-scripts
in `$FLOW_HOME` with its OpenROAD and Yosys, Python 3 with NumPy, gdstk, matplotlib and pytest,
and the sky130A kit under `$PDK_ROOT`. On a fresh machine two commands do all set-up:

    make          # builds the controller for d_cosim, the gm/ID tables and both cores' layouts
                  # into build/, then runs the drive bench at the typical corner
    make check    # the tests, then `signoff run` on every configuration in signoff/, then prints
                  # signoff/pending

`.ci/run` installs what these use (make from apt; pytest, numpy, gdstk and matplotlib from pip),
checks the tools, and calls `make check`. It exits non-zero when a sign-off run ends in SIGNOFF
FAIL or ERROR. SIGNOFF OPEN means that everything that failed stands on the pending list
(`signoff/pending`), which `make check` prints: the design is OPEN, not signed off.

Other targets, none of them in CI:

| Target | What it runs |
|---|---|
| `make blocks` | the block benches `benches/blk_*.sp` at typical in the kit's hsa mode (sizing and the review's checks) |
| `make cm-rank` | the slave's common mode with one matched group moved by one Pelgrom sigma, at ff_hot and ss_cold |
| `make cm-samples` | the slave alone with 100 fixed-seed mismatch samples (`CM_SAMPLES`) at tt, ss_cold and ff_hot, 40 uA pp into 100 kOhm: the common mode of each sample, then its mean, sigma and worst a corner |
| `make cm-draw` | row cm_100k on another draw than the CI's: the drive bench, both cores extracted, `DRAW_SAMPLES` (10) samples of seed `DRAW_SEED` (2) at `DRAW_CORNERS` (ss_cold, tt), each run's common mode and its parts; exits 1 where cm_100k is missed |
| `make ddta-hd2` | the master's second harmonic against one sigma of each matched group (`benches/blocks/ddta_hd2.sp`) at tt, ss_cold and ff_hot (design notes, items 73 to 76) |
| `make steer-loop` | the slave's loop with each steering gate cut to a DC copy, and each steering path's own return ratio (`benches/blocks/steer_loop.sp`), at both loads, tt, ss_cold and ff_hot, on the extracted slave (`STEER_SOURCE=circuit/dda_core.sp` for the schematic) |
| `make supply-split` | each block's current from the 3.3 V rail at tt with 40 uA pp running (`benches/blocks/supply.sp`, 0 V sources in the deck's own copy of the top level's wiring) |
| `make review` | the review's once-only tests: reset at the ramp's end and mid-SAR (F4), bench switches at half width (F11) |
| `make crossings` | drive and cal with 10 samples at the crossings of review F10 |
| `make curves` | the record benches of `signoff/records/records.toml`, then `scripts/curves.py`: the datasheet's curves `doc/curve_*.png` |
| `make flow` | the controller through the stock OpenROAD flow into build/flow, and its figures (the flow bench's script) |
| `make gatesim` | the logic's two benches on the routed netlist, with the kit's cell models at unit delay (runs the flow first if build/flow has no netlist) |
| `make picture` | `doc/dda_core_layout.png` and `doc/ddta_core_layout.png` from the built GDS |
| `make model-thd`, `make model-trim`, `make model-cal` | the model's long records into build/model/: THD against amplitude, the trim transfer over 64 codes, calibration yield over 1000 offsets (doc/model.md) |
| `make gmid`, `make cosim`, `make layout` | the parts of the build |

## Run times

Judge the sign-off's cost by CPU time summed over its runs: wall time differs almost threefold
between machines, and a later machine may have 2 cores, where CI must finish within 120 minutes.
CPU times are from /usr/bin/time (every process a command started). On 8 cores:

| Run | Wall time | CPU time |
|---|---|---|
| `.ci/run` on a clean clone at 4359eeb (3e0a398's circuits and benches; tests and documents), empty HOME, CI=true, nothing else running | 920 s (15.3 min), the same table and verdicts, exit 0 | 5880 s (98 core-min): about 132 min on 2 cores of a machine 2.7 times slower, over CI's 120; the same work read 6432 s at f69955e, so one run's CPU time varies by about a tenth here |
| `.ci/run` on a clean clone at f69955e (3e0a398's circuits and benches; documents), empty HOME, CI=true, nothing else running | 949 s (15.8 min), the same table and verdicts, exit 0 | 6432 s (107 core-min): about 145 min on 2 cores of a machine 2.7 times slower, over CI's 120, as at 407e653 |
| `.ci/run` on a clean clone at 3e0a398 (the slave's tail resistors, the drive at 40 uA pp and then 40 mV pp), empty HOME, CI=true, other simulation jobs beside it (up to eight single-thread runs at times) | 973 s (16.2 min), SIGNOFF PASS (dda, ddta) and SIGNOFF OPEN (destac), exit 0 | 6247 s (104 core-min), 3% over 407e653's: the drive's runs are 12 us of transient longer (design notes, item 107) |
| `.ci/run` on a clean clone at 1844a3a (407e653's circuits and benches; documents), empty HOME, CI=true, nothing else running | 716 s (11.9 min), the same verdicts, exit 0 | 4581 s (76 core-min); the same work took 6082 s at 407e653, so one run's CPU time on this machine is good to about a quarter: compare runs made side by side |
| `.ci/run` on a clean clone at 407e653 (the same, XCMB out, return_pm on the loops runs of the two loads), empty HOME, CI=true, nothing else running | 914 s (15.2 min), SIGNOFF PASS (dda, ddta) and SIGNOFF OPEN (destac), exit 0 | 6082 s (101 core-min): about 137 min on 2 cores of a machine 2.7 times slower, over CI's 120 (design notes, item 101) |
| `.ci/run` on a clean clone at 951fe7f (both cores drawn, the amplitude setting), empty HOME, CI=true, nothing else running | 866 s (14.4 min), SIGNOFF PASS (dda, ddta) and SIGNOFF OPEN (destac), exit 0 | 5695 s (95 core-min): about 128 min on 2 cores of a machine 2.7 times slower, over CI's 120 (design notes, item 101) |
| the destac spec check, `signoff run signoff/destac.toml --only spec -j 4`, at 951fe7f in that clone, nothing else running but a few single runs | 1187 s | 5050 s: 43% over the row below (item 101) |
| the same check at aec0adc (the circuits and benches of 8efafdd), -j 2, beside other simulation jobs | 1677 s | 3521 s |
| `.ci/run` on a clean clone at 2fa753c, empty HOME, CI=true, nothing else running (tests, both sign-off runs with the model and flow benches, pending list) | 680 s (11.3 min), ending SIGNOFF PASS (dda) and SIGNOFF OPEN (destac), exit 0 | 4628 s (77 core-min): about 39 min on 2 such cores, and about 104 min on 2 cores of a machine 2.7 times slower |
| the same at 695a1cf (documents and the post script's one-spectrum split; the same circuits, benches and table) | 586 s (9.8 min), the same verdicts, exit 0 | 3871 s (65 core-min) |
| the same at 4ad296c (the same circuits, benches and table) | 539 s (9.0 min), the same verdicts, exit 0 | 3540 s (59 core-min) |
| the destac spec check, `signoff run signoff/destac.toml --only spec -j 4`, at 331f539 (this revision's circuits and benches), beside the next row | 900 s | 3664 s |
| the same check at 5bf6233 (0d96467's circuits and benches), beside the row above | 1668 s | 6794 s: the spec check's CPU time fell by 46% (design notes, item 69) |
| the same check at 5bf6233, -j 3, beside three other simulation jobs | 2283 s | 6609 s |

Earlier runs, on 8 cores, at commit 1b286e2 unless the row names another:

| Run | Wall time |
|---|---|
| `.ci/run` on a clean clone, empty HOME (tests, both sign-off runs with the model and flow benches, pending list), at commit dbad12d with nothing else running | 1012 s (16.9 min), ending SIGNOFF OPEN, exit 0, the same table as at f894fe3 |
| its `signoff run signoff/destac.toml` spec check (every bench, 10 samples a corner) | 867 s; faults 94 s |
| `.ci/run` on a clean clone at 9877116 | 977 s (16.3 min); spec 830 s |
| `.ci/run` on a clean clone at f894fe3, with the model's records running beside it | 1322 s (22.0 min); spec 1154 s |
| `.ci/run` on a clean clone at a9e7cc7 (before the model and flow benches) with nothing else running | 821 s (13.7 min) |
| `.ci/run` on a clean clone at 1b286e2, with the block benches running beside it | 1229 s (20.5 min) |
| its `signoff run signoff/dda.toml` (DRC, LVS, extraction, the slave's row, the layout fault) | about 30 s |
| `signoff sim signoff/destac.toml flow logic` at commit a3d4a5a, the flow on 2 threads | 73 s (the flow itself 70 to 76 s) |
| `signoff sim signoff/destac.toml drive --corner tt --samples 0 --schematic --at esw=0.5,1` (two nominal runs side by side, at commit 7a3d68f) | 71 s (the plan's aim of 45 s a run is missed) |
