* harness: supplies, clock, reset and controller around destac_core
.param vstart=1 tramp=1n tpulse=1 tpw=1u $ supplies flat unless a bench ramps them from vstart (a fraction) over tramp
Vvdd vdd 0 pwl(0 {vdd*vstart} {tramp} {vdd})
Vvddd vddd 0 pwl(0 {vddd*vstart} {tramp} {vddd})
Iiref vdd iref 5u
Riref vdd iref 20meg
Vvref vref0 0 pwl(0 {vdd*vstart/2} {tramp} {vdd/2})
Rvref vref0 vref 1k
Vclk clk0 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
Rclk clk0 clk 50
* reset released at trel; a bench may assert it again at tpulse for tpw
Vrst rst0 0 pwl(0 0 {trel} 0 {trel+5n} {vddd} {tpulse} {vddd} {tpulse+5n} 0 {tpulse+tpw} 0 {tpulse+tpw+5n} {vddd})
Rrst rst0 rst_n 50
Vptrel ptrel 0 {trel}

* amplitude setting AMP[1:0] held at amp; from tamp a bench may count it up by one every tstep
* AMP1's count starts at tamp1, one step after AMP0's unless a bench sets it: tamp1 = tamp with
* a long tstep jumps from 00 to 11
.param amp=0 tamp=1 tstep=1
.param bit0='amp - 2 * floor(amp / 2)' bit1='floor(amp / 2)' tamp1='tamp + tstep * (1 - bit0)'
Vamp0 amp0_drive 0 pulse({vddd*bit0} {vddd*(1-bit0)} {tamp} 5n 5n {tstep-5n} {2*tstep})
Vamp1 amp1_drive 0 pulse({vddd*bit1} {vddd*(1-bit1)} {tamp1} 5n 5n {2*tstep-5n} {4*tstep})
Ramp0 amp0_drive amp0 50
Ramp1 amp1_drive amp1 50

Xcore vdd 0 vddd iref vref inp inn p q clk en cal t0 t1 t2 t3 t4 t5 th cmp amp0 amp1 destac_core

* --- calibration controller (logic) -----------------------------------------------------
actl_in [cmp rst_n clk] [d_cmp d_rst d_clk] ctl_adc
.model ctl_adc adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}
actl [d_cmp d_rst d_clk] [o_done o_en o_caln o_th o_t5n o_t4 o_t3 o_t2 o_t1 o_t0] null ctl_cosim
.model ctl_cosim d_cosim simulation="$ROOT/build/cosim/calctl_cosim.so"
actl_out [o_done o_en o_caln o_th o_t5n o_t4 o_t3 o_t2 o_t1 o_t0]
+ [a_done a_en a_caln a_th a_t5n a_t4 a_t3 a_t2 a_t1 a_t0] ctl_dac
.model ctl_dac dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
Xb_t0 a_t0 0 0 vddd vddd t0 sky130_fd_sc_hd__buf_2
Xb_t1 a_t1 0 0 vddd vddd t1 sky130_fd_sc_hd__buf_2
Xb_t2 a_t2 0 0 vddd vddd t2 sky130_fd_sc_hd__buf_2
Xb_t3 a_t3 0 0 vddd vddd t3 sky130_fd_sc_hd__buf_2
Xb_t4 a_t4 0 0 vddd vddd t4 sky130_fd_sc_hd__buf_2
Xb_t5 a_t5n 0 0 vddd vddd t5 sky130_fd_sc_hd__inv_2
Xb_th a_th 0 0 vddd vddd th sky130_fd_sc_hd__buf_2
Xb_cal a_caln 0 0 vddd vddd cal sky130_fd_sc_hd__inv_2
Xb_en a_en 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Xb_done a_done 0 0 vddd vddd done sky130_fd_sc_hd__buf_2
