* destac_core: the analog core, leaf cells wired
.include dda.sp
.include ddta.sp
.subckt destac_core vdd vss vddd iref vref inp inn p q clk en cal t0 t1 t2 t3 t4 t5 th cmp amp0 amp1
Xbias vdd vss iref ibm ibs ibd bias
Xatt vdd vss vddd amp0 amp1 inp inn ina inb atten
Xddta vdd vss ina inb vref p fa fb ibm ddta
Xdda vdd vss p vref q ibs dda
Xtrim vdd vss vddd t0 t1 t2 t3 t4 t5 th ibd fa fb trimdac
Xcmp vdd vss vddd ca cb clk en cmp comparator
Xsw vdd vss vddd cal vref p q ca cb calsw
* wire estimates and the slave's output capacitor, shared with the loops bench's probed copies
Xw vss p q fa fb ca cb destac_wires
.ends destac_core

* wires and the slave's output capacitor
.subckt destac_wires vss p q fa fb ca cb
* wire estimates between the cells (0.2 pF on P and Q to the pads)
* the slave's dominant pole is its output node Q; this capacitor sets it (design notes)
XCq q vss sky130_fd_pr__cap_mim_m3_1 W=21 L=21 $ 0.88 pF: slave_pm 45 deg at ss_cold, 1 kOhm with the larger summing mirrors
Cw_p p vss 150f $ wire estimate
Cw_q q vss 150f $ wire estimate
Cw_fa fa vss 10f $ wire estimate
Cw_fb fb vss 10f $ wire estimate
Cw_ca ca vss 15f $ wire estimate
Cw_cb cb vss 15f $ wire estimate
.ends destac_wires
