# Destac

Destac is a self-calibrating differential excitation current driver for the impedance readout of
a tactile-sensor chip, built as SKY130 IP on the 3.3 V rail with g5v0d10v5 devices (3.0 to 3.6 V,
-20 to 85 C). A master DDTA sources up to 50 uA pp at 125 kHz through Rf = 1 kOhm (Gm = 1/Rf) into
a hydrogel electrode pair; a slave DDA unity-gain inverter returns the current and holds the load's
common mode at mid-supply (active common-mode reduction); after reset a 6-bit SAR trim (StrongARM
comparator reading a 100 kOhm calibration resistor, SystemVerilog controller) nulls the master's
DC current. This is the first cut: every analog block in transistors, the controller running
inside ngspice, the whole circuit calibrating and then driving its load; nothing is drawn yet.

## Block diagram

```
                 +----------------------- ddta (master) ------------------------+
 INP, INN ------>| n+p input pairs --+                    +-> M_rep -> X -[Rf]- Y |  Y held at VREF
                 | n+p sense pairs --+-> folded cascode --+         (local return)|
 trimdac -FA,FB->| (X, Y)            |   (dominant pole)  +-> M_out -----------------+--> P
   ^ T[5:0], TH  +-------------------+--------------------+----------------------+  |
   |                                                                                | load
 calctl (SAR, d_cosim) <- CMP <- comparator (StrongARM + SR latch) <- CA, CB        | 1k..100k
   ^ CLK, RST_N -> DONE, CAL, EN             calsw: CAL closes P -S1- CA -[Rcal 100k]- CB -S2- Q
                                                                                    |
 bias: IREF 5 uA -> IBM, IBS, IBD            dda (slave): Q = 2 VREF - P ------------+--> Q
```

Files: `circuit/` (one subcircuit a block: ddta, dda, bias, trimdac, comparator, calsw, and the
level shifter lvlshift that trimdac, comparator and calsw use; `destac_core.sp` wires them),
`rtl/` (calctl.sv and its d_cosim wrapper), `benches/` (whole-circuit and block decks),
`gmid/` (gm/ID sweeps), `tb/` (the controller's Icarus benches), `signoff/` (sign-off
configuration, locked limits, pending list), `docs/` (review table, design notes),
`doc/design_review.rst` (the second review of the plan), `tests/`.

## Results

RESULTS_TABLE

## Set-up and use

The project needs `signoff`, the sign-off tool installed on these machines (`signoff help`), and
ngspice 45 with Verilator (`ngspice vlnggen`), Icarus Verilog, Python 3 with NumPy and pytest, and
the sky130A kit under `$PDK_ROOT`. On a fresh machine two commands do all set-up:

    make          # builds the controller for d_cosim and the gm/ID tables into build/, then runs
                  # the drive bench at the typical corner and prints its figures
    make check    # the tests, then `signoff run` on every configuration in signoff/, then prints
                  # signoff/pending

`.ci/run` installs what these use (make from apt, pytest and numpy from pip), checks the tools,
and calls `make check`; it exits non-zero when a sign-off run ends in SIGNOFF FAIL or ERROR.
The last line of `signoff run` is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands on the pending list (`signoff/pending`), which `make
check` prints: this first cut is OPEN, not signed off.

Other targets: `make blocks` runs the block benches (sizing and the review's checks; they gate
nothing) in the kit's hsa mode and prints their figures; `make gmid`, `make cosim`.

WALL_TIMES
