* calsw: calibration switches and Rcal
.subckt calsw vdd vss vddd cal vref p q ca cb
Xls vdd vss vddd cal calh calbh lvlshift
* S1: P - CA
XS1n p calh ca vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=3 as=3 pd=13 ps=13          $ carries the low half of the 0.3..3.0 V range
XS1p p calbh ca vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=6 as=6 pd=25 ps=25       $ 2x: hv pmos mobility ~1/2.5 of nmos
* S2: Q - CB (same as S1; Q swings as P mirrored about VREF)
XS2n q calh cb vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=3 as=3 pd=13 ps=13
XS2p q calbh cb vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=6 as=6 pd=25 ps=25
* Rcal = 100 kOhm between CA and CB (calsw_rcal below; the cal bench reads a replica of it)
XRcal ca cb vss calsw_rcal
* ties to VREF while cal = 0 (on CA/CB only, so they add nothing at P); VREF sits mid-supply,
* where a transmission gate is weakest, but these only hold a gate-only node: small devices.
XT1n ca calbh vref vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XT1p ca calh vref vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XT2n cb calbh vref vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XT2p cb calh vref vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
Cw_ca ca vss 10f  $ wire estimate to the comparator
Cw_cb cb vss 10f  $ wire estimate to the comparator
.ends calsw

* calsw_rcal: Rcal, four equal res_high_po segments in series between a and b
.subckt calsw_rcal a b vss
XR1 a r1 vss sky130_fd_pr__res_high_po W=1.41 L=112.4    $ 25 kOhm incl. its head
XR2 r1 r2 vss sky130_fd_pr__res_high_po W=1.41 L=112.4
XR3 r2 r3 vss sky130_fd_pr__res_high_po W=1.41 L=112.4
XR4 r3 b vss sky130_fd_pr__res_high_po W=1.41 L=112.4
.ends calsw_rcal
