* comparator: StrongARM latch with SR output latch
.subckt comparator vdd vss vddd ca cb clk en cmp
* logic inputs to VDD levels
Xlsc vdd vss vddd clk clkh clkbh lvlshift
Xlse vdd vss vddd en enh enbh lvlshift
* phi = en & !clk : NAND2 then inverter (the inverter drives tail + four reset gates, ~60 fF)
XMa1 phib clkbh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMa2 phib enh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMa3 phib clkbh na vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMa4 na enh vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMi1 phi phib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=3 as=3 pd=13 ps=13     $ fast phi edges: decision starts promptly
XMi2 phi phib vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=1.5 as=1.5 pd=7 ps=7
Cw_phi phi vss 5f  $ wire estimate
* StrongARM core
XM0 tail phi vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=4 as=4 pd=17 ps=17      $ tail switch: fast discharge, ~100 uA peak
XM1 s1 ca tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=16 nf=1 ad=8 as=8 pd=33 ps=33         $ input pair: 2.9 mV sigma, 16 fF on CA
XM2 s2 cb tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=16 nf=1 ad=8 as=8 pd=33 ps=33
XM3 xa xb s1 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=2 as=2 pd=9 ps=9               $ nmos latch; its offset is divided by the pair's gain
XM4 xb xa s2 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=2 as=2 pd=9 ps=9
XM5 xa xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 ad=2 as=2 pd=9 ps=9              $ pmos latch; acts late, when xa/xb already split
XM6 xb xa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 ad=2 as=2 pd=9 ps=9
XM7 xa phi vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5           $ precharge outputs
XM8 xb phi vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XM9 s1 phi vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5           $ precharge pair drains: no memory of the last decision
XM10 s2 phi vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
* latch outputs buffered: the SR latch's gate load on xa, xb changes with its state, which gave
* about 1 mV of hysteresis (a +1 mV decision after a 1 read 0); the inverters load both sides alike
XMia1 sa xa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMia2 sa xa vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMib1 sb xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMib2 sb xb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* SR latch, NOR pair: sa sets (q = 1 when ca > cb), sb resets, both low during reset = hold
XMq1 nq sb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9
XMq2 q qb nq vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9
XMq3 q sb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMq4 q qb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMr1 nr sa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9
XMr2 qb q nr vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9
XMr3 qb sa vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMr4 qb q vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* output inverter on VDDD: cmp = not qb = q. Its pfet's gate rises to VDD > VDDD and stays off;
* the hv devices take the 3.6 V gate swing.
XMo1 cmp qb vddd vddd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9       $ hv pfet at 1.62 V is weak: 2x nfet
XMo2 cmp qb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
Cw_cmp cmp vss 5f  $ wire estimate to the controller
.ends comparator
