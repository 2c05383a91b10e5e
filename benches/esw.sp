* esw: the bench's electrode switches (not IP): P to la and Q to lb through kit transmission gates,
* closed while `on` is high (3.3 V levels from the bench's timing source). Sized for finding F11
* of the design review: the CM term i (Ron(V_P) - Ron(V_Q)) / 2 must stay under 3 mV at 20 uA,
* so Ron must be small and nearly flat over 0.3..3.0 V: W = 40 um n-channel and 120 um p-channel
* (p about three times n to balance the two halves' conductance), L = 0.5 um.
* The bench defines on, onb (complement) as sources.
XSpn p on la 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=40 nf=1 ad=20 as=20 pd=81 ps=81
XSpp p onb la vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=120 nf=1 ad=60 as=60 pd=241 ps=241
XSqn q on lb 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=40 nf=1 ad=20 as=20 pd=81 ps=81
XSqp q onb lb vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=120 nf=1 ad=60 as=60 pd=241 ps=241
