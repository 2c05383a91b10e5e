* esw: bench electrode switches
.param esw=1 $ width scale (review F11 runs half width)
XSpn p on la 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={40*esw} nf=1 ad={20*esw} as={20*esw} pd={80*esw+1} ps={80*esw+1}
XSpp p onb la vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={120*esw} nf=1 ad={60*esw} as={60*esw} pd={240*esw+1} ps={240*esw+1}
XSqn q on lb 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={40*esw} nf=1 ad={20*esw} as={20*esw} pd={80*esw+1} ps={80*esw+1}
XSqp q onb lb vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={120*esw} nf=1 ad={60*esw} as={60*esw} pd={240*esw+1} ps={240*esw+1}
