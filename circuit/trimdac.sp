* trimdac: Destac offset-trim current DAC

.subckt trimdac vdd vss vddd t0 t1 t2 t3 t4 t5 th ibd fa fb

*** reference chain: 1 uA from ibd -> 100 nA -> 400 nA into MPR (each mirror at equal finger density)
XMPD  ibd ibd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=40 nf=20 ad=10 as=11 pd=50 ps=55        $ diode for ibd: 20 fingers, 50 nA each
XMPC  ndn ibd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=4 nf=2 ad=1 as=2 pd=5 ps=10             $ 2 of 20 fingers: 100 nA
XMND  ndn ndn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=1 as=1 pd=5 ps=5              $ n diode, one finger at 100 nA, long for matching
XMNC  vbp ndn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=8 nf=4 ad=2 as=3 pd=10 ps=15             $ four fingers: 400 nA into MPR
XMPR  vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=168 nf=84 ad=42 as=43 pd=210 ps=215     $ DAC diode: 84 fingers = 42 units, Iu ~10 nA: range 1.5 times the worst offset before trim, at ss_cold

*** start-up
* No start-up loop: a kick loop here left the core without a DC operating point in ngspice.
XMCV  vss vbp vss vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=20 nf=1 ad=10 as=10 pd=41 ps=41     $ 1.2 pF gate capacitor to VSS
* The sources' gate capacitance to VDD outweighs MCV, so vbp rides up with the supply ramp and
* MNC slews it down; at 400 nA it arrives by the ramp's end. More gate area here slows start-up.

*** sources: unit Iu = two fingers of W = 2, L = 10 (sigma about 3.5 %); one device a bit or segment
* t0..t2 binary; t3..t5 decoded to seven equal segments of 8 Iu, so that every carry into the
* top bits moves one segment against at most 7 Iu of binary bits.
XMS0  s0    vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=4 nf=2 ad=1 as=2 pd=5 ps=10   $ bit 0: Iu, weak inversion
XMS1  s1    vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=8 nf=4 ad=2 as=3 pd=10 ps=15   $ bit 1: 2 Iu
XMS2  s2    vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=16 nf=8 ad=4 as=5 pd=20 ps=25   $ bit 2: 4 Iu
XMU1  unit1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=32 nf=16 ad=8 as=9 pd=40 ps=45   $ segment: 8 Iu
XMU2  unit2 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=32 nf=16 ad=8 as=9 pd=40 ps=45
XMU3  unit3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=32 nf=16 ad=8 as=9 pd=40 ps=45
XMU4  unit4 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=32 nf=16 ad=8 as=9 pd=40 ps=45
XMU5  unit5 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=32 nf=16 ad=8 as=9 pd=40 ps=45
XMU6  unit6 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=32 nf=16 ad=8 as=9 pd=40 ps=45
XMU7  unit7 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=32 nf=16 ad=8 as=9 pd=40 ps=45
XMSH  sh    vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=2 nf=1 ad=1 as=1 pd=5 ps=5    $ half unit: one finger, Iu / 2

*** steering pairs, 1 um a unit's worth (equal density): on -> fa (A gate low), off -> fb
XMA0   fa b0n     s0    vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3   $ to fa; weak inversion, ~0.1 V of Vsd needed
XMB0   fb b0      s0    vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3   $ to fb
XMA1   fa b1n     s1    vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=2 ad=0.5 as=1 pd=3 ps=6
XMB1   fb b1      s1    vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=2 ad=0.5 as=1 pd=3 ps=6
XMA2   fa b2n     s2    vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=4 ad=1 as=1.5 pd=6 ps=9
XMB2   fb b2      s2    vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=4 ad=1 as=1.5 pd=6 ps=9
XMAU1  fa therm1n unit1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=8 ad=2 as=2.5 pd=12 ps=15   $ segment k on when t5 t4 t3 >= k
XMBU1  fb therm1  unit1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=8 ad=2 as=2.5 pd=12 ps=15
XMAU2  fa therm2n unit2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=8 ad=2 as=2.5 pd=12 ps=15
XMBU2  fb therm2  unit2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=8 ad=2 as=2.5 pd=12 ps=15
XMAU3  fa therm3n unit3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=8 ad=2 as=2.5 pd=12 ps=15
XMBU3  fb therm3  unit3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=8 ad=2 as=2.5 pd=12 ps=15
XMAU4  fa b5n     unit4 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=8 ad=2 as=2.5 pd=12 ps=15
XMBU4  fb b5      unit4 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=8 ad=2 as=2.5 pd=12 ps=15
XMAU5  fa therm5n unit5 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=8 ad=2 as=2.5 pd=12 ps=15
XMBU5  fb therm5  unit5 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=8 ad=2 as=2.5 pd=12 ps=15
XMAU6  fa therm6n unit6 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=8 ad=2 as=2.5 pd=12 ps=15
XMBU6  fb therm6  unit6 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=8 ad=2 as=2.5 pd=12 ps=15
XMAU7  fa therm7n unit7 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=8 ad=2 as=2.5 pd=12 ps=15
XMBU7  fb therm7  unit7 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=8 ad=2 as=2.5 pd=12 ps=15
XMAH   fa bhn     sh    vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3   $ half unit: th = 1 -> fa
XMBH   fb bh      sh    vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3   $ th = 0 -> fb

*** level shifters, VDDD bits to VDD gates (static-current free)
XL0 vdd vss vddd t0 b0 b0n lvlshift
XL1 vdd vss vddd t1 b1 b1n lvlshift
XL2 vdd vss vddd t2 b2 b2n lvlshift
XL3 vdd vss vddd t3 b3 b3n lvlshift
XL4 vdd vss vddd t4 b4 b4n lvlshift
XL5 vdd vss vddd t5 b5 b5n lvlshift
XLH vdd vss vddd th bh bhn lvlshift

*** segment decoder on VDD: therm k = (t5 t4 t3 >= k), therm k n its complement
* therm1n = nor(b5, b4, b3)
XMD1P5  nor3a     b5   vdd       vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMD1P4  nor3b     b4   nor3a     vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMD1P3  therm1n   b3   nor3b     vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMD1N5  therm1n   b5   vss       vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMD1N4  therm1n   b4   vss       vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMD1N3  therm1n   b3   vss       vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* therm2n = nor(b5, b4)
XMD2P5  nor2a     b5   vdd       vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMD2P4  therm2n   b4   nor2a     vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMD2N5  therm2n   b5   vss       vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMD2N4  therm2n   b4   vss       vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* therm3n = not(b5 or (b4 and b3))
XMD3P5  aoia      b5   vdd       vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMD3P4  therm3n   b4   aoia      vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMD3P3  therm3n   b3   aoia      vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMD3N5  therm3n   b5   vss       vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMD3N4  therm3n   b4   aoib      vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMD3N3  aoib      b3   vss       vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* therm5n = not(b5 and (b4 or b3))
XMD5P5  therm5n   b5   vdd       vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMD5P4  oaia      b4   vdd       vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMD5P3  therm5n   b3   oaia      vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMD5N5  therm5n   b5   oaib      vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMD5N4  oaib      b4   vss       vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMD5N3  oaib      b3   vss       vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* therm6n = nand(b5, b4)
XMD6P5  therm6n   b5   vdd       vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMD6P4  therm6n   b4   vdd       vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMD6N5  therm6n   b5   nand2a    vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMD6N4  nand2a    b4   vss       vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* therm7n = nand(b5, b4, b3)
XMD7P5  therm7n   b5   vdd       vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMD7P4  therm7n   b4   vdd       vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMD7P3  therm7n   b3   vdd       vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMD7N5  therm7n   b5   nand3a    vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMD7N4  nand3a    b4   nand3b    vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMD7N3  nand3b    b3   vss       vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* inverters: therm k
XMI1P   therm1    therm1n vdd       vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMI1N   therm1    therm1n vss       vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMI2P   therm2    therm2n vdd       vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMI2N   therm2    therm2n vss       vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMI3P   therm3    therm3n vdd       vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMI3N   therm3    therm3n vss       vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMI5P   therm5    therm5n vdd       vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMI5N   therm5    therm5n vss       vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMI6P   therm6    therm6n vdd       vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMI6N   therm6    therm6n vss       vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMI7P   therm7    therm7n vdd       vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMI7N   therm7    therm7n vss       vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3

*** wire loads
Cw_ibd ibd vss 10f $ wire estimate, the diode's own gate line
Cw_vbp vbp vss 50f $ wire estimate, gate line along the eleven sources
Cw_fa  fa  vss 20f $ wire estimate, to the ddta
Cw_fb  fb  vss 20f $ wire estimate, to the ddta
.ends trimdac
