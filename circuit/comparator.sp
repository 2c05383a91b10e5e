* comparator -- StrongARM latch with SR output latch, for the SAR trim of Destac (finding F5)
*
* ca, cb : inputs near VREF = VDD/2 (differences 0.1 mV .. +-1.5 V), gate load only
* clk    : VDDD logic. CLK high = reset (precharge); the decision starts on CLK's fall.
* en     : VDDD logic. EN low holds the latch in reset: no decision, CMP keeps its value.
* cmp    : VDDD logic. 1 when V(ca) > V(cb); holds the last decision through the reset phase,
*          so the controller samples a settled CMP on CLK's rising edge.
*
* phi = en AND NOT clk (VDD levels) is the evaluate phase. While phi is low the tail is off and
* all four internal nodes sit at VDD: no static current (zero DC path in every logic state).
*
* Offset: the input pair dominates. Kit mismatch for nfet_g5v0d10v5 is 8.2 mV*um per device,
* so W/L = 16/1 gives sigma(dVth) = 8.2*sqrt(2)/sqrt(16) = 2.9 mV. The latch pairs add less than
* this divided by their gain from the input (measured with blk_comparator_offset.sp).
* Diffusions: W x 0.5 um beside each gate (ad = 0.5 W, pd = 2 W + 1), none shared.
*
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
* SR latch (NAND pair, active-low set/reset = xa/xb, both high during reset = hold)
* xa falls when ca > cb  ->  q = 1, qb = 0
XMq1 q xa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMq2 q qb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMq3 q xa nq vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMq4 nq qb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMr1 qb xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMr2 qb q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMr3 qb xb nr vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMr4 nr q vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
* output inverter on VDDD: cmp = not qb = q. Its pfet's gate rises to VDD > VDDD and stays off;
* the hv devices take the 3.6 V gate swing.
XMo1 cmp qb vddd vddd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9       $ hv pfet at 1.62 V is weak: 2x nfet
XMo2 cmp qb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
Cw_cmp cmp vss 5f  $ wire estimate to the controller
.ends comparator
