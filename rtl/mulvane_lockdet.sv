// Lock and loss-of-lock detector, on the synchronised late flags.
//
// Counted only while `en` (div_run and cp_en both high): a cycle is flagged when lup or ldn
// is set. `clean` rises after 64 consecutive unflagged cycles (lock). `lost` rises when 4 or
// more of the last 16 counted cycles were flagged (loss of lock). `lup_n`/`ldn_n` count the
// cycles with lup, and with ldn, since the last `clr_hist` (the closed-loop trial clears them
// 32 cycles before its end to judge a persistent flag: 16 of the last 32).
// `clr` empties everything (the sequencer clears the detector whenever it opens the loop).
module mulvane_lockdet (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clr,
    input  logic       clr_hist,
    input  logic       en,
    input  logic       lup,
    input  logic       ldn,
    output logic       clean,
    output logic       lost,
    output logic [5:0] lup_n,
    output logic [5:0] ldn_n
);
    localparam int LOCK_CYCLES = 64;
    localparam int LOSS_FLAGS  = 4;

    logic        flag;
    logic [6:0]  run;      // consecutive unflagged counted cycles, saturating at 64
    logic [15:0] hist;     // flagged bits of the last 16 counted cycles
    logic [4:0]  nflags;

    assign flag = lup | ldn;

    function automatic logic [4:0] ones(input logic [15:0] v);
        logic [4:0] n;
        n = '0;
        for (int i = 0; i < 16; i++) n = n + {4'd0, v[i]};
        return n;
    endfunction

    assign nflags = ones(hist);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run   <= '0;
            hist  <= '0;
            clean <= 1'b0;
            lost  <= 1'b0;
            lup_n <= '0;
            ldn_n <= '0;
        end else if (clr) begin
            run   <= '0;
            hist  <= '0;
            clean <= 1'b0;
            lost  <= 1'b0;
            lup_n <= '0;
            ldn_n <= '0;
        end else begin
            if (en) begin
                hist <= {hist[14:0], flag};
                if (flag) run <= '0;
                else if (run != 7'(LOCK_CYCLES)) run <= run + 7'd1;
                if (clr_hist) begin
                    lup_n <= '0;
                    ldn_n <= '0;
                end else begin
                    if (lup && lup_n != 6'd63) lup_n <= lup_n + 6'd1;
                    if (ldn && ldn_n != 6'd63) ldn_n <= ldn_n + 6'd1;
                end
            end
            clean <= (run == 7'(LOCK_CYCLES));
            lost  <= (nflags >= 5'(LOSS_FLAGS));
        end
    end
endmodule
