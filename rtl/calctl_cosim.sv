// calctl_cosim: calctl for d_cosim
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
