* ddta: Destac master transconductor

.subckt ddta vdd vss inp inn vref p fa fb ibm
X1 vdd vss inp inn vref p fa fb ibm x x y y ddta_core
.ends ddta
