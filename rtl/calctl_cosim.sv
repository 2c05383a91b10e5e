// calctl_cosim: calctl for ngspice's d_cosim through Verilator (ngspice vlnggen).
// vlnggen reorders ports, so the wrapper has one input vector and one output vector.
// d_cosim starts every output at 0, so the output vector carries CAL and T5 inverted:
// all zeros is the reset state (T = 32, TH = 0, CAL = 1, EN = 0, DONE = 0).
//   din  = {cmp, rst_n, clk}
//   dout = {done, en, cal_n, th, t5_n, t4, t3, t2, t1, t0}
`timescale 1ns/1ps
module calctl_cosim (
    input  logic [2:0] din,
    output logic [9:0] dout
);
    logic [5:0] t;
    logic       th, cal, en, done;

    calctl u_calctl (
        .clk  (din[0]),
        .rst_n(din[1]),
        .cmp  (din[2]),
        .t    (t),
        .th   (th),
        .cal  (cal),
        .en   (en),
        .done (done)
    );

    assign dout = {done, en, ~cal, th, ~t[5], t[4:0]};
endmodule
