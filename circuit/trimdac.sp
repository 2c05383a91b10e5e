* trimdac: Destac offset-trim current DAC

.subckt trimdac vdd vss vddd t0 t1 t2 t3 t4 t5 th ibd fa fb

*** reference chain: 1 uA from ibd -> 100 nA -> 400 nA into MPR (each mirror at equal finger density)
XMPD  ibd ibd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=40 nf=20 ad=10 as=11 pd=50 ps=55        $ diode for ibd: 20 fingers, 50 nA each
XMPC  ndn ibd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=4 nf=2 ad=1 as=2 pd=5 ps=10             $ 2 of 20 fingers: 100 nA
XMND  ndn ndn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=1 as=1 pd=5 ps=5              $ n diode, one finger at 100 nA, long for matching
XMNC  vbp ndn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=8 nf=4 ad=2 as=3 pd=10 ps=15             $ four fingers: 400 nA into MPR
XMPR  vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=168 nf=84 ad=42 as=43 pd=210 ps=215     $ DAC diode: 84 fingers = 42 units, Iu ~11 nA: range 1.5 times the worst offset before trim, at ss_cold

*** start-up: vbp held towards VSS during the supply ramp
* No start-up loop: a kick loop here left the core without a DC operating point in ngspice.
XMCV  vss vbp vss vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=20 nf=1 ad=10 as=10 pd=41 ps=41     $ 1.2 pF gate capacitor to VSS: vbp starts low, MPR pulls it up

*** binary-weighted sources: one device a bit, 2^k units of two fingers (finger W = 2, L = 10)
XMS0  s0 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=4 nf=2 ad=1 as=2 pd=5 ps=10               $ bit 0: Iu, weak inversion, gm/ID ~18.6
XMS1  s1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=8 nf=4 ad=2 as=3 pd=10 ps=15              $ bit 1: 2 Iu
XMS2  s2 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=16 nf=8 ad=4 as=5 pd=20 ps=25             $ bit 2: 4 Iu
XMS3  s3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=32 nf=16 ad=8 as=9 pd=40 ps=45            $ bit 3: 8 Iu
XMS4  s4 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=64 nf=32 ad=16 as=17 pd=80 ps=85          $ bit 4: 16 Iu
XMS5  s5 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=128 nf=64 ad=32 as=33 pd=160 ps=165       $ bit 5: 32 Iu
XMSH  sh vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=2 nf=1 ad=1 as=1 pd=5 ps=5                $ half unit: one finger, Iu / 2

*** steering pairs, scaled with their bit (equal density): bit = 1 -> fa (gate yb low), bit = 0 -> fb
XMA0  fa b0n s0 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3             $ to fa; weak inversion (gm/ID 23.6), ~0.1 V of Vsd needed
XMB0  fb b0  s0 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3             $ to fb
XMA1  fa b1n s1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=2 ad=0.5 as=1 pd=3 ps=6
XMB1  fb b1  s1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=2 ad=0.5 as=1 pd=3 ps=6
XMA2  fa b2n s2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=4 ad=1 as=1.5 pd=6 ps=9
XMB2  fb b2  s2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=4 ad=1 as=1.5 pd=6 ps=9
XMA3  fa b3n s3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=8 ad=2 as=2.5 pd=12 ps=15
XMB3  fb b3  s3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=8 ad=2 as=2.5 pd=12 ps=15
XMA4  fa b4n s4 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=16 nf=16 ad=4 as=4.5 pd=24 ps=27
XMB4  fb b4  s4 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=16 nf=16 ad=4 as=4.5 pd=24 ps=27
XMA5  fa b5n s5 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=32 nf=32 ad=8 as=8.5 pd=48 ps=51
XMB5  fb b5  s5 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=32 nf=32 ad=8 as=8.5 pd=48 ps=51
XMAH  fa bhn sh vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3             $ half unit: th = 1 -> fa
XMBH  fb bh  sh vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3             $ th = 0 -> fb

*** level shifters, VDDD bits to VDD switch gates (static-current free)
XL0 vdd vss vddd t0 b0 b0n lvlshift
XL1 vdd vss vddd t1 b1 b1n lvlshift
XL2 vdd vss vddd t2 b2 b2n lvlshift
XL3 vdd vss vddd t3 b3 b3n lvlshift
XL4 vdd vss vddd t4 b4 b4n lvlshift
XL5 vdd vss vddd t5 b5 b5n lvlshift
XLH vdd vss vddd th bh bhn lvlshift

*** wire loads
Cw_ibd ibd vss 10f $ wire estimate, the diode's own gate line
Cw_vbp vbp vss 30f $ wire estimate, gate line along the seven sources
Cw_fa  fa  vss 20f $ wire estimate, to the ddta
Cw_fb  fb  vss 20f $ wire estimate, to the ddta
.ends trimdac
