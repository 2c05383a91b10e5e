* destac_core: Destac's analog core, the six leaf cells wired (architecture section 1).
* Not a listed cell: the benches .include it. The calibration controller (rtl/calctl.sv) drives
* t0..t5, th, cal and en through sky130_fd_sc_hd buffers on VDDD, outside this subcircuit.
*   master ddta: sources the load current into P; trim DAC on its folding nodes FA, FB
*   slave dda:   Q = 2 VREF - P, the active common-mode reduction
*   calsw:       Rcal = 100 kOhm across P and Q while CAL is high; CA, CB to the comparator
.include dda.sp
.subckt destac_core vdd vss vddd iref vref inp inn p q clk en cal t0 t1 t2 t3 t4 t5 th cmp
Xbias vdd vss iref ibm ibs ibd bias
Xddta vdd vss inp inn vref p fa fb ibm ddta
Xdda vdd vss p vref q ibs dda
Xtrim vdd vss vddd t0 t1 t2 t3 t4 t5 th ibd fa fb trimdac
Xcmp vdd vss vddd ca cb clk en cmp comparator
Xsw vdd vss vddd cal vref p q ca cb calsw
* wire estimates and the slave's output capacitor, shared with the loops bench's probed copies
Xw vss p q fa fb ca cb destac_wires
.ends destac_core

* destac_wires: what destac_core hangs on its nets besides the cells.
.subckt destac_wires vss p q fa fb ca cb
* wire estimates between the cells: P and Q run from the output legs to the pads (0.2 pF budget
* on P, architecture section 3); FA, FB and CA, CB are short local routes
* the slave's dominant pole is its output node Q; this capacitor sets it (design notes)
XCq q vss sky130_fd_pr__cap_mim_m3_1 W=21 L=21 $ 0.88 pF: slave_pm 45 deg at ss_cold, 1 kOhm with the larger summing mirrors
Cw_p p vss 150f $ wire estimate
Cw_q q vss 150f $ wire estimate
Cw_fa fa vss 10f $ wire estimate
Cw_fb fb vss 10f $ wire estimate
Cw_ca ca vss 15f $ wire estimate
Cw_cb cb vss 15f $ wire estimate
.ends destac_wires
