* esw: the bench's electrode switches (not IP): P to la and Q to lb through kit transmission gates,
* closed while `on` is high (3.3 V levels, from DONE through the project's level shifter). Sized for
* finding F11 of the design review: the CM term i (Ron(V_P) - Ron(V_Q)) / 2 must stay under 3 mV at
* 20 uA, so Ron must be small and nearly flat over 0.3..3.0 V: p about three times n, L = 0.5 um.
* W = 80 um n-channel and 240 um p-channel: at ss_cold (3.0 V, -20 C) both halves of a 40/120 um
* gate were near threshold at mid-rail, and the load current's THD read 1.36% against 0.31% with
* ideal switches (drive, schematic); at 80/240 um it read 0.82%.
* The bench defines on, onb (complement).
XSpn p on la 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=80 nf=1 ad=40 as=40 pd=161 ps=161
XSpp p onb la vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=240 nf=1 ad=120 as=120 pd=481 ps=481
XSqn q on lb 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=80 nf=1 ad=40 as=40 pd=161 ps=161
XSqp q onb lb vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=240 nf=1 ad=120 as=120 pd=481 ps=481
