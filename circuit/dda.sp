* dda: the slave with its class-AB drains joined to Q
.subckt dda vdd vss p vref q ibs
Xcore vdd vss p vref q q ibs dda_core
.ends dda
