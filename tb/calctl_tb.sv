// calctl_tb: self-checking bench around the trim model
`timescale 1ns/1ps
// outputs are read this long after an edge or a reset change: 1 ns on the RTL; the
// routed netlist with unit cell delays needs longer (make gatesim)
`ifndef READ_DELAY
`define READ_DELAY 1
`endif
module calctl_tb;
    logic clk = 1'b0, rst_n = 1'b0, cmp = 1'b0;
    logic [5:0] t;
    logic th, cal, en, done;
    integer failures = 0, checks = 0;
    real lsb = 1.0, i0, ires;

    calctl dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .t(t), .th(th), .cal(cal), .en(en), .done(done));

    always #500 clk = ~clk;   // 1 MHz

    function real current(input logic [5:0] code, input logic half);
        current = i0 + (real'(code) - 32.0) * lsb + (half ? lsb / 2.0 : 0.0);
    endfunction

    // comparator and SR latch: decide on the falling edge while EN
    always @(negedge clk) if (en) cmp <= (current(t, th) > 0.0);

    task automatic check(input logic ok, input string what);
        checks += 1;
        if (!ok) begin
            failures += 1;
            if (failures < 20) $display("FAIL i0=%0.2f LSB: %s (t=%0d th=%b cal=%b done=%b)",
                                       i0, what, t, th, cal, done);
        end
    endtask

    function integer expected_code(input real offset);
        integer c;
        expected_code = 0;
        for (c = 0; c < 64; c++) if (offset + (real'(c) - 32.0) * lsb <= 0.0) expected_code = c;
    endfunction

    task automatic one_run(input real offset);
        integer cycles, k, exp_code;
        logic done_seen;
        i0 = offset;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #100;
        check(t == 6'd32 && !th && cal && !en && !done, "reset state");
        @(negedge clk) rst_n = 1'b1;
        cycles = 0;
        done_seen = 1'b0;
        while (!done_seen && cycles < 30) begin
            @(posedge clk); #(`READ_DELAY);
            cycles += 1;
            if (!done) begin
                check(!th, "TH low during the trials");
                check(cal, "CAL high during the trials");
            end
            done_seen = done;
        end
        check(done_seen && cycles <= 20, "DONE within 20 cycles");
        check(cal, "CAL still high when DONE rises");
        exp_code = expected_code(offset);
        check(t == exp_code[5:0], $sformatf("final code %0d, expected %0d", t, exp_code));
        check(th, "TH raised with the final code");
        ires = current(t, th);
        if (exp_code > 0 && exp_code < 63)
            check(ires <= lsb / 2.0 + 1e-9 && ires >= -lsb / 2.0 - 1e-9,
                  $sformatf("residual %0.3f LSB outside +-1/2", ires));
        @(posedge clk); #(`READ_DELAY);
        check(!cal && done, "CAL falls one cycle after DONE");
        for (k = 0; k < 5; k++) begin
            @(posedge clk); #(`READ_DELAY);
            check(!cal && done && th && !en && t == exp_code[5:0], "hold after the hand-over");
        end
    endtask

    real off;
    initial begin
        for (off = -40.0; off <= 40.0; off += 0.25) one_run(off);
        // a few offsets exactly on code boundaries, where CMP = 0 keeps the bit
        one_run(0.0); one_run(5.0); one_run(-7.0);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
