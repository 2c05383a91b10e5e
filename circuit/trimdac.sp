* trimdac -- 6-bit offset-trim current DAC of Destac, steered into the master's folding nodes
*             (sky130A, g5v0d10v5, VDD 3.0-3.6 V, VDDD 1.62-1.98 V)
*
* ibd : 1 uA sunk out of this pin by the bias cell (cascoded n sink); it flows in the p diode MPD.
* fa, fb : the ddta's n-side folding nodes (~0.4 V, low impedance). Current into fa raises the DC
*          current out of P, current into fb lowers it.
* t0..t5 : trim code on VDDD levels, t5 the MSB. th : the half-LSB unit's bit.
*
* Topology. The 1 uA of ibd is scaled to 400 nA (MPD 20 : MPC 2 fingers, then MND 1 : MNC 4) into
* the DAC's own p diode MPR, which sets the gate line vbp. Bit k is ONE p device of 2^k units on vbp
* (no m=, so its mismatch draw scales with its area, F3), steered by a p differential switch pair:
* bit = 1 -> fa, bit = 0 -> fb. All current always flows: a code change only moves current from one
* folding node to the other, never to or from the supply. One code step moves 2 Iu of differential
* current; the half unit (Iu / 2, steered by th) moves Iu, half a step.
*   I(fa) - I(fb) = (2 code - 63) Iu + (2 th - 1) Iu / 2
*   output LSB   = 2 Iu / (gm_sense Rf), gm_sense = n + p sense transconductance of the ddta.
* Each bit's switch pair is its cascode: the on switch has its gate at 0 V and stays saturated with
* its source ~0.75 V above fa or fb whatever they do, so the sources (L = 10 um) see a fixed Vsd.
*
* Sizing. Unit = 2 fingers of W = 2 um, L = 10 um (one finger is the half unit); all simulated in
* benches/blk_trim.sp with the real bias and ddta.
*  - Iu: with the ddta's pairs at 1.5 uA a tail the sense gm came out ~29.5 uS (LSB / Iu = 68 at
*    tt): Iu ~7.4 nA from 200 nA into MPR gave an LSB of 0.500 uA at tt, 0.42 uA at ss_cold (range
*    +-13.2 uA) and 0.58 uA at ff_hot. The ddta's tails were then doubled to 3 uA (loop gain at
*    125 kHz, THD) and its sense gm rose 1.77 times, so MPR now takes 400 nA (Iu ~14.8 nA):
*    LSB 0.565 uA and range -18.1..+17.5 uA at tt (blk_trim, tt, schematic); scaled by the
*    earlier corner runs, ~0.65 uA at ff_hot (<= 0.7) and ~+-15 uA at ss_cold (>= +-11) (F3).
*  - Every mirror has equal finger density on both sides (MPD:MPC 50 nA a finger, MND:MNC 100 nA,
*    MPR and the bits 7.4 nA), so the ratios track over corners; their mismatch (sigma ~3%,
*    estimate) moves only the LSB scale, not the DNL. A diode at the bits' density carrying all of
*    ibd would need ~135 fingers; the 400 nA branch costs 0.5 uA of supply instead.
*  - Mismatch (figures from the 7.4 nA unit): in weak inversion, gm/ID = 18.6 (simulated; the build/gmid
*    pfet L = 8 table gives ~19 at this density scaled by L). The kit's Avt (sw_mm_vth0, 12 mV um,
*    marked estimated) gives sigma(Vt) = 1.9 mV a unit, sigma(Iu)/Iu = 3.5%, sigma(DNL) at the MSB
*    step (63 units against each other) ~0.28 LSB, less at every other step. Four tt_mm samples
*    (seeds 1-4) gave DNL 0.13 to 0.60 LSB, each at a carry of bit 2 to 5, and an LSB of 0.45
*    to 0.56 uA (the ddta's own mismatch included).
*  - Fingers, not total width, must set the model bin: one 32 um finger carries 0.41x (per um, L = 20)
*    of a 1 um one here. The kit's ngspice mode (ngbehavior=hsa, set by its spinit and by signoff)
*    bins by W/nf; plain ngspice needs `.option wnflag=1`, or it stops on a bin with negative pclm.
*  - Finger W = 2, not 1: the kit's corner shift of Vt scales with the instance's total W, so at ss
*    and ff a 64-finger device drifts from a 1-finger one: with 1 um fingers 4.2 to 4.5% a unit
*    (MSB step 0.79 LSB at ss, -20 C, 3.0 V); with 2 um fingers and 2-finger units, 1.2%.
*  - L = 10 keeps the unit at 40 um2 with two fingers, so the half unit is one of the same fingers
*    (th step 0.498 LSB at tt) rather than a stack or a narrower finger (0.47 and 0.66 simulated).
*  - Switches scale with their bit (2^k fingers, W = 1, L = 0.5): equal density, so every source
*    sees the same Vsd. With one size for all, bit 5's switch needed more Vsg than bit 0's, its
*    source lost Vsd, and through the sources' DIBL the MSB step came out 0.90 LSB at tt.
*    Bit 5's pair puts ~47 fF on its level shifter's outputs; 64 switch drains load fa and fb.
*  - Start-up: vbp couples to VDD through the sources' gates (~3 pF from the simulated slew), so it
*    rose with the supply ramp and the first cut's 200 nA took ~30 us to pull it down to its value. A first cut had
*    a kick loop (sense device, 12 nA reference, inverter, pull-down) that settled in ~11 us but
*    left the whole core without a DC operating point in ngspice (gmin and source stepping failed
*    in every .ac bench). Instead MCV, an n-channel gate capacitor of 400 um2 (~1.2 pF) from vbp to
*    VSS, holds vbp down during the ramp, and the diode MPR, strong at that Vsg, pulls it up:
*    I(P) within 0.02 uA 11.3 us after a 10 us ramp (code 0, tt), no loop and no static current.
*  - Level shifters (circuit/lvlshift.sp, static-current free) turn each VDDD bit into y, yb on VDD:
*    the fa switch takes yb (low when the bit is 1), the fb switch takes y.
* Static supply current: 1 uA (ibd) + 0.1 + 0.4 uA (chain) + 63.5 Iu = 2.5 uA simulated at
* tt; VDDD only leakage. Gate area ~4800 um2 (bits 2540, MPR 1280).
* Junction areas: each finger's diffusion strips 0.5 um long beside the gate; with nf fingers
* (nf even) the drain has nf/2 strips and the source nf/2 + 1: ad = nd 0.5 Wf, pd = nd (2 Wf + 1).
*
.subckt trimdac vdd vss vddd t0 t1 t2 t3 t4 t5 th ibd fa fb

*** reference chain: 1 uA from ibd -> 100 nA -> 400 nA into MPR (each mirror at equal finger density)
XMPD  ibd ibd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=40 nf=20 ad=10 as=11 pd=50 ps=55        $ diode for ibd: 20 fingers, 50 nA each
XMPC  ndn ibd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=4 nf=2 ad=1 as=2 pd=5 ps=10             $ 2 of 20 fingers: 100 nA
XMND  ndn ndn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=1 as=1 pd=5 ps=5              $ n diode, one finger at 100 nA, long for matching
XMNC  vbp ndn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=8 nf=4 ad=2 as=3 pd=10 ps=15             $ four fingers: 400 nA into MPR
XMPR  vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=128 nf=64 ad=32 as=33 pd=160 ps=165     $ DAC diode: 64 fingers = 32 units, Iu 14.8 nA

*** start-up: vbp held towards VSS during the supply ramp (see the header)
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
