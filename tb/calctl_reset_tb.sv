// calctl_reset_tb: reset test in Icarus
`timescale 1ns/1ps
// outputs are read this long after an edge or a reset change: 1 ns on the RTL; the
// routed netlist with unit cell delays needs longer (make gatesim)
`ifndef READ_DELAY
`define READ_DELAY 1
`endif
module calctl_reset_tb;
    logic clk = 1'b0, rst_n = 1'bx, cmp = 1'bx;
    logic [5:0] t;
    logic th, cal, en, done;
    integer unknown = 0, failures = 0;

    calctl dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .t(t), .th(th), .cal(cal), .en(en), .done(done));

    always #500 clk = ~clk;
    always @(negedge clk) cmp <= en ? 1'b0 : 1'bx;

    task automatic look(input string when_);
        logic [9:0] outs;
        integer k;
        outs = {t, th, cal, en, done};
        for (k = 0; k < 10; k++) if (outs[k] !== 1'b0 && outs[k] !== 1'b1) unknown += 1;
        if ($isunknown(outs)) $display("unknown output %s: %b", when_, outs);
    endtask

    task automatic reset_state(input string when_);
        if (!(t === 6'd32 && th === 1'b0 && cal === 1'b1 && en === 1'b0 && done === 1'b0)) begin
            failures += 1;
            $display("FAIL %s: not the reset state (t=%b th=%b cal=%b en=%b done=%b)",
                     when_, t, th, cal, en, done);
        end
    endtask

    initial begin
        #1234 rst_n = 1'b0;
        #(`READ_DELAY); look("just after reset assertion");
        reset_state("just after reset assertion");
        repeat (3) @(posedge clk);
        #(`READ_DELAY); look("during reset");
        reset_state("during reset");
        @(negedge clk) rst_n = 1'b1;
        repeat (25) begin
            @(posedge clk); #(`READ_DELAY); look("after release");
        end
        if (done !== 1'b1) begin failures += 1; $display("FAIL: DONE not reached"); end
        // second calibration, reset pulsed during bit 3's decision
        @(negedge clk) rst_n = 1'b0;
        #(`READ_DELAY); reset_state("reset re-asserted");
        @(negedge clk) rst_n = 1'b1;
        repeat (9) @(posedge clk);
        #200 rst_n = 1'b0;
        #(`READ_DELAY); look("reset pulsed mid-SAR");
        reset_state("reset pulsed mid-SAR");
        #300 rst_n = 1'b1;
        repeat (25) begin
            @(posedge clk); #(`READ_DELAY); look("after the mid-SAR pulse");
        end
        if (done !== 1'b1) begin failures += 1; $display("FAIL: DONE not reached after the pulse"); end
        $display("unknown_outputs = %0d", unknown);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
