* lcore: destac_core with the master's and the slave's loops brought out
.subckt lcore vdd vddd vref inp inn t5 lo xd x yd y qd q p amp0 amp1
Iiref vdd iref 5u
Riref vdd iref 20meg
Xbias vdd 0 iref ibm ibs ibd bias
Xatt vdd 0 vddd amp0 amp1 inp inn ina inb atten
Xddta vdd 0 ina inb vref p fa fb ibm xd x yd y ddta_core
Xdda vdd 0 p vref qd q ibs dda_core
Xtrim vdd 0 vddd lo lo lo lo lo t5 lo ibd fa fb trimdac
Xcmp vdd 0 vddd ca cb lo lo cmp comparator
Xsw vdd 0 vddd lo vref p q ca cb calsw
Xw 0 p q fa fb ca cb destac_wires
Rl p q {rload}
.ends lcore
