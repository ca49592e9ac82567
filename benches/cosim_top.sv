// Cosim bench's wrapper (benches/cosim.py): rtl/mulvane_ctrl.sv inside ngspice's d_cosim
// (Icarus, simulation="ivlng"), between the transistor deck's adc_bridges and dac_bridges.
//
// One input vector and one output vector, declared ascending: d_cosim's node k is bit [k]
// (the shim counts a vector's bits from its most significant end, which is [0] here).
//
//   din  [0] ref  [1] fb  [2] lup  [3] ldn          (the deck's pins, through adc_bridges)
//   dout [0..2] band2..0  [3..4] nsel1..0  [5] reg_en  [6] ring_en  [7] buf_en  [8] cp_en
//        [9] preset  [10] div_run  [11] pfd_rstb   (the controls, to the deck's drivers)
//        [12] locked  [13] parked  [14] lol  [15] cal_fail  [16] ring_dead (status)
//        [17] ready: the pre-roll parked the logic with the held outputs below
//        [18] lup, [19] ldn as the logic sees them (mulvane_sync's outputs, read by name)
//
// Pre-roll (before the deck's first reference edge): the logic's own cold start, with the
// band override at BAND, on a clock of this wrapper (PRE_HALF fs a half period) and a
// stand-in fb (one edge a period, so the override's window counts 64), with standby requested
// from the start; the logic closes the loop, takes the standby and parks. Through the
// pre-roll the controls show the parked values (every enable 0, band BAND, nsel NSEL), which
// are the values the logic itself holds when parked: `ready` says they matched. Then the
// clock is the deck's reference, fb and the flags the deck's, and standby is cleared by a
// register write taken on the deck's reference edge 0: the wake starts on edge 1 (w).
// Every later control edge is the logic's own.
`timescale 1fs/1fs
module mulvane_cosim #(
    parameter int BAND     = 4,        // band override: the band held over standby
    parameter int NSEL     = 2,        // 0, 1, 2 for N = 12, 14, 16
    parameter int PRE_HALF = 400,      // pre-roll clock's half period, fs
    parameter int PRE_MAX  = 1000      // pre-roll: periods allowed to reach parked
) (
    input  logic [0:3]  din,
    output logic [0:19] dout
);
    logic       pre = 1'b1;            // pre-roll running
    logic       clk_pre = 1'b0;
    logic       rst_n = 1'b0;
    logic       wr = 1'b0;
    logic [1:0] addr = 2'd0;
    logic [7:0] wdata = 8'd0;
    logic       ready = 1'b0;

    logic clk, fb, lup, ldn;
    assign clk = pre ? clk_pre : din[0];
    assign fb  = pre ? ~clk_pre : din[1];
    assign lup = pre ? 1'b0 : din[2];
    assign ldn = pre ? 1'b0 : din[3];

    logic [7:0] rdata;
    logic [2:0] band;
    logic [1:0] nsel;
    logic reg_en, ring_en, buf_en, cp_en, preset, div_run, pfd_rstb;
    logic locked, cal_fail, ring_dead, parked, lol;

    mulvane_ctrl u (
        .clk, .rst_n, .fb, .lup, .ldn, .wr, .addr, .wdata, .rdata,
        .band, .nsel, .reg_en, .ring_en, .buf_en, .cp_en, .preset, .div_run, .pfd_rstb,
        .locked, .cal_fail, .ring_dead, .parked, .lol
    );

    localparam logic [2:0] HB = 3'(BAND);
    localparam logic [1:0] HN = 2'(NSEL);
    logic [11:0] ctl, held;
    assign ctl  = {band, nsel, reg_en, ring_en, buf_en, cp_en, preset, div_run, pfd_rstb};
    assign held = {HB, HN, 7'b0};

    assign dout = {pre ? held : ctl, locked, parked, lol, cal_fail, ring_dead, ready,
                   u.flags_s[1], u.flags_s[0]};

    always #(PRE_HALF) if (pre) clk_pre = ~clk_pre;

    task automatic write_reg(input logic [1:0] a, input logic [7:0] d);
        @(negedge clk_pre);
        wr = 1'b1; addr = a; wdata = d;
        @(negedge clk_pre);
        wr = 1'b0;
    endtask

    initial begin
        int n;
        #(2 * PRE_HALF) rst_n = 1'b1;
        repeat (4) @(negedge clk_pre);                 // past e0 (reset synchroniser)
        write_reg(2'd1, {5'd0, HB});                   // BAND
        write_reg(2'd0, {2'b00, HN, 4'b0100});         // band override, enable 0: to OFF
        write_reg(2'd0, {2'b00, HN, 4'b0111});         // enable, standby, band override
        for (n = 0; n < PRE_MAX && !parked; n++) @(negedge clk_pre);
        repeat (2) @(negedge clk_pre);
        // parked, with the held values, and the deck's reference still low
        ready = parked && ctl == held && !locked && !cal_fail && !ring_dead && din[0] == 1'b0;
        // the deck's reference from here; standby cleared on its first rising edge
        wr = 1'b1; addr = 2'd0; wdata = {2'b00, HN, 4'b0101};
        pre = 1'b0;
        @(negedge din[0]);
        wr = 1'b0;
    end
endmodule
