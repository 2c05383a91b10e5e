* atten: amplitude setting, input attenuator
.subckt atten vdd vss vddd amp0 amp1 inp inn ina inb

* select bits to VDD
* Two shifters and a decode on VDD take 48 devices; a decode on VDDD and four shifters would take
* 48 and six cells. Each shifter gives both polarities, so the NOR2s need no input inverters.
Xls0 vdd vss vddd amp0 a0 a0b lvlshift
Xls1 vdd vss vddd amp1 a1 a1b lvlshift

* one-hot decode
Xd1 vdd vss a1 a0 s1 s1b atten_nor
Xd2 vdd vss a1 a0b s2 s2b atten_nor
Xd4 vdd vss a1b a0 s4 s4b atten_nor
Xd8 vdd vss a1b a0b s8 s8b atten_nor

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

* tap switches to the master's input gates
* At most 4 units (125 kOhm) of Thevenin resistance with about 0.35 pF of gate: a pole near
* 3.5 MHz, so each 125 kHz step is within 0.07% of its ratio at ss_cold (benches/blk_atten.sp).
Xg1a inp ina vdd vss s1 s1b atten_gate
Xg1b inn inb vdd vss s1 s1b atten_gate
Xg2a p2  ina vdd vss s2 s2b atten_gate
Xg2b n2  inb vdd vss s2 s2b atten_gate
Xg4a p4  ina vdd vss s4 s4b atten_gate
Xg4b n4  inb vdd vss s4 s4b atten_gate
Xg8a p8  ina vdd vss s8 s8b atten_gate
Xg8b n8  inb vdd vss s8 s8b atten_gate
Cw_ina ina vss 20f $ wire estimate to the input pairs
Cw_inb inb vss 20f $ wire estimate to the input pairs
.ends atten

* atten_unit: one string unit, 62.5 kOhm
.subckt atten_unit a b vss
XR a b vss sky130_fd_pr__res_high_po W=0.69 L=131.6 $ 62.5 kOhm with its head; sigma 0.4% a unit
.ends atten_unit

* atten_nor: y = not (a or b), yb its complement
.subckt atten_nor vdd vss a b y yb
* static selects driving two small gates: near-minimum devices, series pfets wider
XMpa m  a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMpb y  b m   vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMna y  a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
XMnb y  b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
XMip yb y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMin yb y vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
.ends atten_nor

* atten_gate: transmission gate from a tap to an input gate
.subckt atten_gate a b vdd vss s sb
XMn a s  b vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5   $ passes VDD/2 with its body effect at ss, -20 C, 3.0 V
XMp a sb b vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9   $ 2x: hv pmos mobility; small, so the off gates add little to the input node
.ends atten_gate
