* lvlshift -- 1.8 V to 3.3 V logic level shifter, shared by trimdac, comparator and calsw
*
* a   : input at VDDD levels (1.62..1.98 V), gate load only
* y   : a at VDD levels (3.0..3.6 V);  yb : not a at VDD levels
*
* Cross-coupled p-channel loads with n-channel pull-downs driven by a and by a's local
* complement (inverter on VDDD). CMOS throughout: no static current in either state.
* The pull-downs (gate at VDDD only) must overpower the loads (gate at 0 V, source at VDD):
* worst case ss, -20 C, VDDD 1.62 V, VDD 3.6 V. Pull-downs W/L = 4/0.5 (16x the strength
* ratio of the loads at equal overdrive) against loads W/L = 0.5/1: the nfet with 0.7 V of
* overdrive still sinks several times what the long, narrow load sources with 2.5 V.
* Output inverters restore fast, symmetric edges and isolate x1/x2 from the load.
* Diffusions: W x 0.5 um beside each gate (ad = 0.5 W, pd = 2 W + 1), none shared.
*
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
