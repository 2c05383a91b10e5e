* dda_core: slave unity-gain inverter of Destac
.subckt dda_core vdd vss p vref qd q ibs

* bias from ibs (5 uA sunk), 1.25 uA a unit
XB0a ibs ibs vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=10 nf=1 ad=5 as=5 pd=21 ps=21
XB0b ibs ibs vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=10 nf=1 ad=5 as=5 pd=21 ps=21
XB0c ibs ibs vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=10 nf=1 ad=5 as=5 pd=21 ps=21
XB0d ibs ibs vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=10 nf=1 ad=5 as=5 pd=21 ps=21

* NMOS reference
XB1  bn ibs vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=5 nf=1 ad=2.5 as=2.5 pd=11 ps=11
XB2  bn bn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=5 nf=1 ad=2.5 as=2.5 pd=11 ps=11

* top cascode gate
XB3  pcas bn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=5 nf=1 ad=2.5 as=2.5 pd=11 ps=11
XB4  pcas pcas vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* bottom cascode gate
XB5  ncas ibs vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=5 nf=1 ad=2.5 as=2.5 pd=11 ps=11
XB6  ncas ncas vss vss sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* floating-source gate: replica of XSF on a replica of the bottom diode and its resistor
XB7  fbn ibs vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=5 nf=1 ad=2.5 as=2.5 pd=11 ps=11
XB8  fbn fbn fbm vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XB9  fbm fbm fbr vss sky130_fd_pr__nfet_g5v0d10v5 L=3 W=1.5 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ XMB1 at its current density
XB9R fbr vss vss sky130_fd_pr__res_high_po W=0.69 L=330 $ 156 kOhm: XRB1's drop at a tenth of its current

* floor reference
XB16 flr bn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1.85 nf=1 ad=0.93 as=0.93 pd=4.7 ps=4.7
XB17 flr flr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4.25 nf=1 ad=2.1 as=2.1 pd=9.5 ps=9.5 $ gm/ID 8 at 0.23 uA

* class-AB references
XB10 abn ibs vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=5 nf=1 ad=2.5 as=2.5 pd=11 ps=11
XB11 abn abn abm vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=1 as=1 pd=5 ps=5
XB12 abm abm vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2.5 nf=1 ad=1.25 as=1.25 pd=6 ps=6
XB13 abp bn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=5 nf=1 ad=2.5 as=2.5 pd=11 ps=11
XB14 abp abp abq vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 ad=2 as=2 pd=9 ps=9
XB15 abq abq vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=7.5 nf=1 ad=3.75 as=3.75 pd=16 ps=16

* pair 1 steering: (P, VREF)
XS1T s1t ibs vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=18 nf=1 ad=9 as=9 pd=37 ps=37 $ 2.2 uA: (I_half/2) RS 1.58 V or more, 1.5 times 40 uA pp at ff_hot
XS1A d1p p s1t vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 ad=5 as=5 pd=21 ps=21
XS1B d1n vref s1t vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 ad=5 as=5 pd=21 ps=21

* pair 1 floors
XF1N d1n flr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4.25 nf=1 ad=2.1 as=2.1 pd=9.5 ps=9.5 $ 0.23 uA; n against p sets the clipped halves
XF1P d1p flr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4.25 nf=1 ad=2.1 as=2.1 pd=9.5 ps=9.5

* pair 1 n tails: diode and 2 degenerated units a side
XT1ND  d1n d1n vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=6.4 nf=1 ad=3.2 as=3.2 pd=13.8 ps=13.8 $ gm/ID 8 at 2 uA; larger area slows the handover
XT1NA1 s1na d1n h1na1 vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=6.4 nf=1 ad=3.2 as=3.2 pd=13.8 ps=13.8
XH1NA1 h1na1 vss vss sky130_fd_pr__res_high_po W=0.69 L=45 $ 21 kOhm, 35 mV: units at 0.66 of the diode, sides matched 1.3x better
XT1NA2 s1na d1n h1na2 vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=6.4 nf=1 ad=3.2 as=3.2 pd=13.8 ps=13.8
XH1NA2 h1na2 vss vss sky130_fd_pr__res_high_po W=0.69 L=45
XT1NB1 s1nb d1n h1nb1 vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=6.4 nf=1 ad=3.2 as=3.2 pd=13.8 ps=13.8
XH1NB1 h1nb1 vss vss sky130_fd_pr__res_high_po W=0.69 L=45
XT1NB2 s1nb d1n h1nb2 vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=6.4 nf=1 ad=3.2 as=3.2 pd=13.8 ps=13.8
XH1NB2 h1nb2 vss vss sky130_fd_pr__res_high_po W=0.69 L=45

* pair 1 p tails: folded once, diode and 2 degenerated units a side
XT1PF  d1p d1p vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=6.4 nf=1 ad=3.2 as=3.2 pd=13.8 ps=13.8
XT1PX  e1p d1p vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=6.4 nf=1 ad=3.2 as=3.2 pd=13.8 ps=13.8
XT1PD  e1p e1p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=6.8 W=14.5 nf=1 ad=7.25 as=7.25 pd=30 ps=30
XT1PA1 s1pa e1p h1pa1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=6.8 W=14.5 nf=1 ad=7.25 as=7.25 pd=30 ps=30 $ 99 um2 at gm/ID 9.5: the p path keeps pace with the n path, 1.4x the area of W 12 L 5.6 for match
XH1PA1 vdd h1pa1 vdd sky130_fd_pr__res_high_po W=0.69 L=45 $ as the n units'; n and p alike, or the halves' ranges part
XT1PA2 s1pa e1p h1pa2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=6.8 W=14.5 nf=1 ad=7.25 as=7.25 pd=30 ps=30
XH1PA2 vdd h1pa2 vdd sky130_fd_pr__res_high_po W=0.69 L=45
XT1PB1 s1pb e1p h1pb1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=6.8 W=14.5 nf=1 ad=7.25 as=7.25 pd=30 ps=30
XH1PB1 vdd h1pb1 vdd sky130_fd_pr__res_high_po W=0.69 L=45
XT1PB2 s1pb e1p h1pb2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=6.8 W=14.5 nf=1 ad=7.25 as=7.25 pd=30 ps=30
XH1PB2 vdd h1pb2 vdd sky130_fd_pr__res_high_po W=0.69 L=45

* pair 1 n half; lead network on the signal side, never on pair 2
XN1S ta p s1na vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=16 nf=1 ad=8 as=8 pd=33 ps=33
XN1R tb vref s1nb vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=16 nf=1 ad=8 as=8 pd=33 ps=33
XR1N s1na s1nb vss sky130_fd_pr__res_high_po W=0.69 L=1040 $ 490 kOhm
XC1N s1na c1n sky130_fd_pr__cap_mim_m3_1 W=5.65 L=5.65 $ 68 fF: lead that cancels the slave's lag at 125 kHz
XQ1N c1n s1nb vss sky130_fd_pr__res_high_po W=0.35 L=1030 $ 1 MOhm bounds the phase lead's gain near the crossover

* pair 1 p half
XP1S ba p s1pa vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=48 nf=1 ad=24 as=24 pd=97 ps=97 $ L 0.5: Vsg 0.12 V less at ss_cold, for the tails
XP1R bb vref s1pb vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=48 nf=1 ad=24 as=24 pd=97 ps=97
XR1P s1pa s1pb vss sky130_fd_pr__res_high_po W=0.69 L=1090 $ 5% longer: n/p slope factors at L 0.5
XC1P s1pa c1p sky130_fd_pr__cap_mim_m3_1 W=5.65 L=5.65
XQ1P c1p s1pb vss sky130_fd_pr__res_high_po W=0.35 L=1030

* pair 2 steering: (Q, VREF), as pair 1
XS2T s2t ibs vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=18 nf=1 ad=9 as=9 pd=37 ps=37
XS2A d2p q s2t vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 ad=5 as=5 pd=21 ps=21
XS2B d2n vref s2t vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 ad=5 as=5 pd=21 ps=21

* pair 2 floors
XF2N d2n flr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4.25 nf=1 ad=2.1 as=2.1 pd=9.5 ps=9.5
XF2P d2p flr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4.25 nf=1 ad=2.1 as=2.1 pd=9.5 ps=9.5

* pair 2 n tails
XT2ND  d2n d2n vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=6.4 nf=1 ad=3.2 as=3.2 pd=13.8 ps=13.8
XT2NA1 s2na d2n h2na1 vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=6.4 nf=1 ad=3.2 as=3.2 pd=13.8 ps=13.8
XH2NA1 h2na1 vss vss sky130_fd_pr__res_high_po W=0.69 L=45
XT2NA2 s2na d2n h2na2 vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=6.4 nf=1 ad=3.2 as=3.2 pd=13.8 ps=13.8
XH2NA2 h2na2 vss vss sky130_fd_pr__res_high_po W=0.69 L=45
XT2NB1 s2nb d2n h2nb1 vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=6.4 nf=1 ad=3.2 as=3.2 pd=13.8 ps=13.8
XH2NB1 h2nb1 vss vss sky130_fd_pr__res_high_po W=0.69 L=45
XT2NB2 s2nb d2n h2nb2 vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=6.4 nf=1 ad=3.2 as=3.2 pd=13.8 ps=13.8
XH2NB2 h2nb2 vss vss sky130_fd_pr__res_high_po W=0.69 L=45

* pair 2 p tails
XT2PF  d2p d2p vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=6.4 nf=1 ad=3.2 as=3.2 pd=13.8 ps=13.8
XT2PX  e2p d2p vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=6.4 nf=1 ad=3.2 as=3.2 pd=13.8 ps=13.8
XT2PD  e2p e2p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=6.8 W=14.5 nf=1 ad=7.25 as=7.25 pd=30 ps=30
XT2PA1 s2pa e2p h2pa1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=6.8 W=14.5 nf=1 ad=7.25 as=7.25 pd=30 ps=30
XH2PA1 vdd h2pa1 vdd sky130_fd_pr__res_high_po W=0.69 L=45
XT2PA2 s2pa e2p h2pa2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=6.8 W=14.5 nf=1 ad=7.25 as=7.25 pd=30 ps=30
XH2PA2 vdd h2pa2 vdd sky130_fd_pr__res_high_po W=0.69 L=45
XT2PB1 s2pb e2p h2pb1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=6.8 W=14.5 nf=1 ad=7.25 as=7.25 pd=30 ps=30
XH2PB1 vdd h2pb1 vdd sky130_fd_pr__res_high_po W=0.69 L=45
XT2PB2 s2pb e2p h2pb2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=6.8 W=14.5 nf=1 ad=7.25 as=7.25 pd=30 ps=30
XH2PB2 vdd h2pb2 vdd sky130_fd_pr__res_high_po W=0.69 L=45

* pair 2 n half
XN2S ta q s2na vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=16 nf=1 ad=8 as=8 pd=33 ps=33
XN2R tb vref s2nb vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=16 nf=1 ad=8 as=8 pd=33 ps=33
XR2N s2na s2nb vss sky130_fd_pr__res_high_po W=0.69 L=1040

* pair 2 p half
XP2S ba q s2pa vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=48 nf=1 ad=24 as=24 pd=97 ps=97
XP2R bb vref s2pb vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=48 nf=1 ad=24 as=24 pd=97 ps=97
XR2P s2pa s2pb vss sky130_fd_pr__res_high_po W=0.69 L=1090

* top summing mirror, degenerated
XRT1 vdd ut1 vdd sky130_fd_pr__res_high_po W=1 L=75 $ 25 kOhm: 0.16 V at rest (0.18 V at ss_cold), for the ratio's match; wider costs slave_pm
XRT2 vdd ut2 vdd sky130_fd_pr__res_high_po W=1 L=75
XMT1 ta tg ut1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=24 nf=1 ad=12 as=12 pd=49 ps=49 $ ratio error 0.9% a sigma
XMT2 tb tg ut2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=24 nf=1 ad=12 as=12 pd=49 ps=49
XCT1 tg pcas ta vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=5 as=5 pd=21 ps=21
XCT2 gp pcas tb vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=5 as=5 pd=21 ps=21

* bottom summing mirror, degenerated
XRB1 ub1 vss vss sky130_fd_pr__res_high_po W=1 L=45
XRB2 ub2 vss vss sky130_fd_pr__res_high_po W=1 L=45
XMB1 ba bg ub1 vss sky130_fd_pr__nfet_g5v0d10v5 L=3 W=16 nf=1 ad=8 as=8 pd=33 ps=33 $ ratio error 0.6% a sigma
XMB2 bb bg ub2 vss sky130_fd_pr__nfet_g5v0d10v5 L=3 W=16 nf=1 ad=8 as=8 pd=33 ps=33
XCB1 bg ncas ba vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9
XCB2 gn ncas bb vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=2 as=2 pd=9 ps=9

* diode-branch floating source
XSF tg fbn bg vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4.8 nf=1 ad=2.4 as=2.4 pd=11 ps=11 $ 1.5 uA: 2.4x XB8

* class-AB control
XAN gp abn gn vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=2 as=2 pd=9 ps=9
XAP gn abp gp vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=1 ad=4 as=4 pd=17 ps=17

* class-AB output, 9.6 uA quiescent
XON qd gn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=22 nf=1 ad=11 as=11 pd=45 ps=45
XOP qd gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=64 nf=1 ad=32 as=32 pd=129 ps=129

* compensation on the output gates
XCLP gp lp sky130_fd_pr__cap_mim_m3_1 W=18 L=18 $ 0.66 pF with 73 kOhm: margin the phase lead spends at 1 kOhm
XRLP lp vdd vdd sky130_fd_pr__res_high_po W=0.69 L=158 $ zero near 3.3 MHz
XCLN gn ln sky130_fd_pr__cap_mim_m3_1 W=18 L=18
XRLN ln vss vss sky130_fd_pr__res_high_po W=0.69 L=158
XCAB gp gn sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ ties the gates at +-25 uA
.ends dda_core
