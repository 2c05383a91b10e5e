* atten: amplitude setting, input attenuator
.subckt atten vdd vss vddd amp0 amp1 inp inn ina inb

* select bits to VDD
Xls0 vdd vss vddd amp0 a0 a0b lvlshift
Xls1 vdd vss vddd amp1 a1 a1b lvlshift

* string: 16 equal units, taps at 1/2, 1/4 and 1/8 of the differential input
* The gates draw no current, so the steps are ratios of equal units. 1 MOhm across the 2 kOhm
* of the two sources costs 0.2% of the full scale.
XR1  inp r1  vss atten_unit
XR2  r1  r2  vss atten_unit
XR3  r2  r3  vss atten_unit
XR4  r3  p2  vss atten_unit
XR5  p2  r5  vss atten_unit
XR6  r5  p4  vss atten_unit
XR7  p4  p8  vss atten_unit
XR8  p8  mid vss atten_unit
XR9  mid n8  vss atten_unit
XR10 n8  n4  vss atten_unit
XR11 n4  r11 vss atten_unit
XR12 r11 n2  vss atten_unit
XR13 n2  r13 vss atten_unit
XR14 r13 r14 vss atten_unit
XR15 r14 r15 vss atten_unit
XR16 r15 inn vss atten_unit

* tap selection: a two-level tree a side, AMP0 then AMP1
* No decoder: the shifters' two polarities drive the tree. That is 32 devices against 60 for a
* one-hot decode with transmission gates, and each device costs run time in every transient.
* The switches charge only the input gates, at VREF +- 12.5 mV, where one n-channel device with
* its gate at VDD has about 2.5 kOhm at ss, -20 C, 3.0 V: no p-channel half is needed. At W = 4
* the four switches that are on add 9 pA/rtHz to the output's 59 at full scale (tt). At most
* 4 units (125 kOhm) of Thevenin resistance with about 0.33 pF of gate keep each 125 kHz step
* within 0.1% of its ratio (benches/blk_atten.sp).
XMa1  inp a0b ga1 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9  $ full scale
XMa2  p2  a0  ga1 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9  $ half
XMa4  p4  a0b ga2 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9  $ quarter
XMa8  p8  a0  ga2 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9  $ eighth
XMa12 ga1 a1b ina vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9
XMa48 ga2 a1  ina vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9
XMb1  inn a0b gb1 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9
XMb2  n2  a0  gb1 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9
XMb4  n4  a0b gb2 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9
XMb8  n8  a0  gb2 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9
XMb12 gb1 a1b inb vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9
XMb48 gb2 a1  inb vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9
Cw_ina ina vss 20f $ wire estimate to the input pairs
Cw_inb inb vss 20f $ wire estimate to the input pairs
.ends atten

* atten_unit: one string unit, 62.5 kOhm
.subckt atten_unit a b vss
XR a b vss sky130_fd_pr__res_high_po W=0.69 L=131.6 $ 62.5 kOhm with its head; sigma 0.4% a unit
.ends atten_unit
