* esw: bench electrode switches
XSpn p on la 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=40 nf=1 ad=20 as=20 pd=81 ps=81
XSpp p onb la vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=120 nf=1 ad=60 as=60 pd=241 ps=241
XSqn q on lb 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=40 nf=1 ad=20 as=20 pd=81 ps=81
XSqp q onb lb vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=120 nf=1 ad=60 as=60 pd=241 ps=241
