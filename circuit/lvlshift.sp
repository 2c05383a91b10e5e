* lvlshift: 1.8 V to 3.3 V level shifter
.subckt lvlshift vdd vss vddd a y yb
* local complement of a, on VDDD (its nwell on VDDD)
XMip ab a vddd vddd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5        $ 2x the nfet: weak hv pfet at 1.62 V
XMin ab a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* cross-coupled core: x2 follows a, x1 is its complement
XMn1 x1 a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9          $ strong pull-down, 1.62 V gate drive
XMn2 x2 ab vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9
XMp1 x1 x2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2   $ weak load: loses the fight at ss/3.6 V
XMp2 x2 x1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
* output buffers on VDD
XMyp y x1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5          $ drives a few switch gates, < 50 fF
XMyn y x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMbp yb x2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XMbn yb x2 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
.ends lvlshift
