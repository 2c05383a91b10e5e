* bias: bias mirrors from IREF
.subckt bias vdd vss iref ibm ibs ibd
* --- reference diode stack: cascode diode on top of the mirror diode, five units
XMrc1 iref iref nr1 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMrc2 iref iref nr1 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMrc3 iref iref nr1 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMrc4 iref iref nr1 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMrc5 iref iref nr1 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMr1 nr1 nr1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMr2 nr1 nr1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMr3 nr1 nr1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMr4 nr1 nr1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMr5 nr1 nr1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=1 as=1 pd=5 ps=5
* --- ibm: 5 units
XMmc1 ibm iref nm1 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMmc2 ibm iref nm2 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMmc3 ibm iref nm3 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMmc4 ibm iref nm4 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMmc5 ibm iref nm5 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMm1 nm1 nr1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMm2 nm2 nr1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMm3 nm3 nr1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMm4 nm4 nr1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMm5 nm5 nr1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=1 as=1 pd=5 ps=5
* --- ibs: 5 units
XMsc1 ibs iref ns1 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMsc2 ibs iref ns2 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMsc3 ibs iref ns3 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMsc4 ibs iref ns4 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMsc5 ibs iref ns5 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMs1 ns1 nr1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMs2 ns2 nr1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMs3 ns3 nr1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMs4 ns4 nr1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMs5 ns5 nr1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=1 as=1 pd=5 ps=5
* --- ibd: 1 unit
XMdc1 ibd iref nd1 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMd1 nd1 nr1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=1 as=1 pd=5 ps=5
* wire estimates: the mirror gate line runs to every unit, the outputs to their blocks
Cw_nr1 nr1 vss 20f $ wire estimate
Cw_iref iref vss 20f $ wire estimate
Cw_ibm ibm vss 30f $ wire estimate, to the ddta
Cw_ibs ibs vss 30f $ wire estimate, to the dda
Cw_ibd ibd vss 30f $ wire estimate, to the trimdac
.ends bias
