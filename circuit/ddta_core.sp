* ddta_core: Destac master core

.subckt ddta_core vdd vss inp inn vref p fa fb ibm xd x yd y

*** bias: 5 uA from ibm; p units at 0.5 uA/um (W/L=10 at 5 uA, gm/Id ~11, Vsd,sat ~0.2 V)
XMPB   ibm  ibm  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=20 nf=1 ad=10 as=10 pd=41 ps=41        $ master p diode, 5 uA
XMPN   vbn  ibm  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=2 as=2 pd=9 ps=9            $ 1 uA into the n diode
XMNBD  vbn  vbn  vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=2 as=2 pd=9 ps=9            $ n reference diode, 1 uA
XMNVT  vbpt vbn  vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad=2.5 as=2.5 pd=11 ps=11      $ 1.25 uA into the long p diode
XMPVT  vbpt vbpt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=4 nf=1 ad=2 as=2 pd=9 ps=9           $ long p diode: low gm/Id for the FC top sources
* cascode gate references
XMPGO  vcno ibm  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3        $ 0.5 uA
XMNGO  vcno vcno vcn1 vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.42 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84   $ vcno ~1.3 V: two L = 4 devices in series, so that the legs' units stay saturated at 50 uA above their source resistors
XMNGO2 vcn1 vcno vss  vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.42 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMPGF  vcnf ibm  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3        $ 0.5 uA
XMNGF  vcnf vcnf vss vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3       $ vcnf ~1.4 V: fa, fb at ~0.5 V
XMNGP  vcpo vbn  vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3            $ 0.25 uA
* vcpo: six L = 1 devices in series act as one L = 6 diode in the return cascodes' L = 1 bin, so vcpo follows their Vsg over the corners
XMPG1  vcp1 vcpo vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84   $ vcpo ~vdd-1.41 V at 0.25 uA: return sources at Vsd ~0.25 V
XMPG2  vcp2 vcpo vcp1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMPG3  vcp3 vcpo vcp2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMPG4  vcp4 vcpo vcp3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMPG5  vcp5 vcpo vcp4 vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMPG6  vcpo vcpo vcp5 vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCDN   vcno vss  sky130_fd_pr__cap_mim_m3_1 W=12 L=12                                            $ holds the leg cascode gates against P's swing
XMCDP  vdd  vcpo vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=10 nf=1 ad=5 as=5 pd=21 ps=21     $ MOS decoupling of vcpo (inverted, ~0.3 pF)
XMNGQ  vcpf vbn  vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3            $ 0.5 uA
XMPGQ  vcpf vcpf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3        $ vcpf ~vdd-1.45 V: top sources at Vsd ~0.4 V

*** n pairs (deep weak inversion, 1.5 uA a device; W L for 3 sigma offset): drains to the top folding nodes
XMN1A  ta   inn  sni vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=30 nf=1 ad=7.5 as=15 pd=31 ps=62     $ input n, inn side -> a
XMN1B  tb   inp  sni vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=30 nf=1 ad=7.5 as=15 pd=31 ps=62     $ input n, inp side -> b
XMNT1  sni  vbn  vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=48 nf=1 ad=24 as=24 pd=97 ps=97          $ tail 3 uA; W48 L8 so that the tails match: gain spread
XMN2A  ta   x    sns vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=30 nf=1 ad=7.5 as=15 pd=31 ps=62     $ sense n, x side -> a
XMN2B  tb   y    sns vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=30 nf=1 ad=7.5 as=15 pd=31 ps=62     $ sense n, y side -> b
XMNT2  sns  vbn  vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=48 nf=1 ad=24 as=24 pd=97 ps=97          $ tail 3 uA; W48 L8 so that the tails match: gain spread
*** p pairs (own n-well at the common source): drains to the bottom folding nodes fa, fb
XMP1A  fa   inn  spi spi sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=1 ad=10 as=20 pd=41 ps=82     $ input p, inn side -> a
XMP1B  fb   inp  spi spi sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=1 ad=10 as=20 pd=41 ps=82     $ input p, inp side -> b
XMPT1  spi  ibm  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=48 nf=1 ad=24 as=24 pd=97 ps=97        $ tail 3 uA; W48 L8 as the n tails
XMP2A  fa   x    sps sps sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=1 ad=10 as=20 pd=41 ps=82     $ sense p, x side -> a
XMP2B  fb   y    sps sps sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=1 ad=10 as=20 pd=41 ps=82     $ sense p, y side -> b
XMPT2  sps  ibm  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=48 nf=1 ad=24 as=24 pd=97 ps=97        $ tail 3 uA; W48 L8 as the n tails

*** folded cascode, 2 uA a branch (5 uA top and bottom: 3 uA of pair current + 2 uA)
XMPTA  ta   vbpt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=16 nf=1 ad=8 as=8 pd=33 ps=33          $ top source 5 uA (3 of pair + 2 of branch), long: low gm/Id for offset
XMPTB  tb   vbpt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=16 nf=1 ad=8 as=8 pd=33 ps=33
XMPCA  ma   vcpf ta  vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 ad=2 as=2 pd=9 ps=9           $ p cascode 1 uA
XMPCB  mb   vcpf tb  vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 ad=2 as=2 pd=9 ps=9
XMNCA  ma   vcnf fa  vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=2 as=2 pd=9 ps=9           $ n cascode 1 uA; its source is fa
XMNCB  mb   vcnf fb  vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=2 as=2 pd=9 ps=9           $ its source is fb
XMNBA  fa   ma   vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=1 as=1 pd=5 ps=5          $ low-voltage cascode mirror, 5 uA, input side (a); small gate: its pole (ma) was at 10 MHz with W4 L8
XMNBB  fb   ma   vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=1 as=1 pd=5 ps=5          $ output side (b)

*** replica leg: M_rep (4 units, same gate and size as M_out), n cascode, p return 30 uA, Rf to y
* No capacitor at mb: the eight leg units' gate (64 um2) is the loop's dominant pole. The legs'
* source resistors lower the loop's gain enough to pay for the drawn wells and folding nodes.
XMR1   dnr  mb   snr vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=1 ad=2 as=4 pd=9 ps=18   $ unit of M_rep; 4 units = W32 L1: the legs' gate is the dominant pole at mb and their match is the gain's
XMR2   dnr  mb   snr vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=1 ad=2 as=4 pd=9 ps=18
XMR3   dnr  mb   snr vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=1 ad=2 as=4 pd=9 ps=18
XMR4   dnr  mb   snr vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=1 ad=2 as=4 pd=9 ps=18
XRSR   snr  vss  vss sky130_fd_pr__res_high_po W=2.82 L=15                                      $ source resistor of M_rep, 1.87 kOhm with its head: gm Rs ~0.7 flattens the legs' copy against current
XMRC   xd   vcno dnr vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=80 nf=2 ad=20 as=40 pd=81 ps=162  $ n cascode, low Vdsat at 50 uA; L2 for gm ro ~1000 (I(P) flat against V(P))
XMQX1  rx   ibm  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=20 nf=1 ad=5 as=10 pd=21 ps=42      $ x return: 6 units of 5 uA (copies of MPB)
XMQX2  rx   ibm  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=20 nf=1 ad=5 as=10 pd=21 ps=42
XMQX3  rx   ibm  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=20 nf=1 ad=5 as=10 pd=21 ps=42
XMQX4  rx   ibm  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=20 nf=1 ad=5 as=10 pd=21 ps=42
XMQX5  rx   ibm  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=20 nf=1 ad=5 as=10 pd=21 ps=42
XMQX6  rx   ibm  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=20 nf=1 ad=5 as=10 pd=21 ps=42
XMQXC  xd   vcpo rx  vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=160 nf=2 ad=40 as=80 pd=161 ps=322  $ p cascode of the x return, same as P's
XRF    x    y    vss ddta_rf                                                                    $ Rf (ddta_rf below; the swing bench reads a replica)

*** output leg: copy of the replica into P (only the two cascode drains touch P)
XMO1   dno  mb   sno vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=1 ad=2 as=4 pd=9 ps=18   $ unit of M_out
XMO2   dno  mb   sno vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=1 ad=2 as=4 pd=9 ps=18
XMO3   dno  mb   sno vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=1 ad=2 as=4 pd=9 ps=18
XMO4   dno  mb   sno vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=1 ad=2 as=4 pd=9 ps=18
XRSO   sno  vss  vss sky130_fd_pr__res_high_po W=2.82 L=15                                      $ source resistor of M_out, as XRSR
XMOC   p    vcno dno vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=80 nf=2 ad=20 as=40 pd=81 ps=162  $ n cascode on P
XMQP1  rp   ibm  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=20 nf=1 ad=5 as=10 pd=21 ps=42      $ P return: 6 units of 5 uA
XMQP2  rp   ibm  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=20 nf=1 ad=5 as=10 pd=21 ps=42
XMQP3  rp   ibm  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=20 nf=1 ad=5 as=10 pd=21 ps=42
XMQP4  rp   ibm  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=20 nf=1 ad=5 as=10 pd=21 ps=42
XMQP5  rp   ibm  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=20 nf=1 ad=5 as=10 pd=21 ps=42
XMQP6  rp   ibm  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=20 nf=1 ad=5 as=10 pd=21 ps=42
XMQPC  p    vcpo rp  vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=160 nf=2 ad=40 as=80 pd=161 ps=322   $ p cascode on P; W160 for a low Vdsat at P = 2.7 V, 3.0 V (W240 put 150 fF on P); L = 1, not 2: the L = 2 bin's impact ionisation at ss, -20 C

*** local class-AB return: holds y at VREF, carries the +-25 uA of Rf to the rails
* error amp: n pair (vref, y), p mirror; output into ra (ra and rb move together through the battery)
XMEA   rl   vref ret vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 nf=1 ad=4 as=4 pd=17 ps=17         $ 0.5 uA, weak inversion
XMEB   ra   y    ret vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 nf=1 ad=4 as=4 pd=17 ps=17         $ y up -> ra, rb down -> y down
XMET   ret  vbn  vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=2 as=2 pd=9 ps=9            $ tail 1 uA
XMLA   rl   rl   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=2 as=2 pd=9 ps=9            $ mirror diode
XMLB   ra   rl   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=2 as=2 pd=9 ps=9
* battery ra -> rm -> rb: half-size replicas of the followers at 0.5 uA set 1 uA in the followers
XMSA   ra   ibm  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=2 as=2 pd=9 ps=9        $ 0.5 uA into the battery
XMND   ra   ra   rm  vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 ad=5 as=10 pd=21 ps=42     $ replica of MNF (W/2)
XMPD   rb   rb   rm  rm  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=1 ad=5 as=10 pd=21 ps=42     $ replica of MPF (W/2), own n-well at rm
XMSB   rb   vbn  vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=2 as=2 pd=9 ps=9            $ 0.5 uA out of the battery
* followers into y: class AB, 1 uA quiescent, exponential in weak inversion up to 25 uA
XMNF   vdd  ra   yd  vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=40 nf=1 ad=10 as=20 pd=41 ps=82    $ sources current into y
XMPF   vss  rb   yd  yd  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=1 ad=10 as=20 pd=41 ps=82    $ sinks current from y, own n-well at y
XCR    rb   vss  sky130_fd_pr__cap_mim_m3_1 W=12 L=12                                            $ dominant pole of the return loop
.ends ddta_core

* ddta_rf: Rf between a and b
.subckt ddta_rf a b vss
XR a b vss sky130_fd_pr__res_high_po W=1.41 L=3.14 $ Rf = 1.00 kOhm with its head resistance (simulated)
.ends ddta_rf
