// Reset test of the control logic (Icarus). From power-up (every flip-flop unknown) rst_n is
// asserted with no clock, then the clock runs: every output bit is checked for X or Z
// 1 ns after the reset asserts (no clock edge yet), after the first ref edge in reset, and
// after the first and the fourth ref edges after the reset leaves. Inputs are held at 0 (fb,
// flags, register port). Prints `reset_unknown_bits = N` (the sum over the four checks) and
// the names of any unknown bits. Built with +timescale+1ns/1ps (tb/run.py).
module reset_tb;
    logic       clk = 1'b0, rst_n = 1'b1, fb = 1'b0, lup = 1'b0, ldn = 1'b0, wr = 1'b0;
    logic [1:0] addr = 2'd0;
    logic [7:0] wdata = 8'd0;
    logic [7:0] rdata;
    logic [2:0] band;
    logic [1:0] nsel;
    logic       reg_en, ring_en, buf_en, cp_en, preset, div_run, pfd_rstb;
    logic       locked, cal_fail, ring_dead, parked, lol;
    int         unknown = 0;
    bit         clk_on = 0;

    mulvane_ctrl dut (.*);

    always #2 if (clk_on) clk = ~clk;   // ref, 4 ns

    task automatic check(input string when);
        logic [31:0] v;
        string names[$];
        v = {rdata, band, nsel, reg_en, ring_en, buf_en, cp_en, preset, div_run, pfd_rstb,
             locked, cal_fail, ring_dead, parked, lol};
        names = '{"rdata", "band", "nsel", "reg_en", "ring_en", "buf_en", "cp_en", "preset",
                  "div_run", "pfd_rstb", "locked", "cal_fail", "ring_dead", "parked", "lol"};
        for (int i = 0; i < 32; i++) begin
            if (v[i] === 1'bx || v[i] === 1'bz) unknown++;
        end
        if ($isunknown(v)) $display("unknown output bits %s: %b", when, v);
        else $display("outputs %s: %b", when, v);
    endtask

    initial begin
        #2 rst_n = 1'b0;
        #1 check("1 ns into the reset, no clock edge");
        clk_on = 1;
        @(posedge clk); #0.1 check("after the first ref edge in reset");
        #1 rst_n = 1'b1;
        @(posedge clk); #0.1 check("after the first ref edge after the release");
        repeat (3) @(posedge clk);
        #0.1 check("after the fourth ref edge after the release");
        $display("reset_unknown_bits = %0d", unknown);
        $finish;
    end
endmodule
