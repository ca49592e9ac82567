// Band search on the fb count: binary search on the sign of (count - 64), then the pick.
//
// Trials: band 4, then 4 +- 2, then +- 1 (three trials), and a fourth, band 0, only when the
// third was band 1 and counted 64 or more (4 and 2 then counted 64 or more too: every tried
// band runs at or above the target, and band 0 may as well, nearer the search's level). A
// count below 64 means the ring is slow, so the next trial goes up a band step; 64 or more
// goes down. The pick is the slowest tried band whose count is 64 or more (at or above the
// target at the search's level, so the loop locks at or below that level, below the flat top
// of the band's tuning curve); if every tried band counted below 64, the fastest tried band.
// With the band override, one trial is made at the override band (for its count and the
// stopped-ring check) and that band is the pick.
//
// The sequencer presents each trial's band and count with `step` on the edge that ends the
// trial; the outputs below are valid on that same edge (logic of the held registers and of
// the inputs). `init` clears the search before the first trial.
module mulvane_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       init,       // start a new search (trial 0 next)
    input  logic       step,       // a trial ends on this edge
    input  logic       ovr,        // band override: one trial, pick = its band
    input  logic [2:0] band,       // band of the trial that ends
    input  logic [7:0] count,      // fb edges in its window of 64 ref periods
    output logic [2:0] next_band,  // band of the next trial
    output logic       last,       // this trial is the last one
    output logic [2:0] pick        // the chosen band (valid when last)
);
    localparam logic [7:0] TARGET = 8'd64;   // fb = ref: 64 fb edges in 64 ref periods

    logic [1:0] idx;        // trials already made in this search (0, 1, 2, 3)
    logic [2:0] best;       // best band so far
    logic       best_fast;  // its count was 64 or more

    logic       slow;
    logic       better;
    logic       to_band0;   // the third trial was band 1 and fast: a fourth trial, band 0
    logic [2:0] stride;

    assign slow   = count < TARGET;
    // first trial always; then a fast band over a slow one, the slower of two fast ones, the
    // faster of two slow ones
    assign better = (idx == 2'd0) || (!slow && (best_fast ? band < best : 1'b1))
                    || (slow && !best_fast && band > best);
    // band 1 as the third trial is reached only through 4 and 2 both fast (4 - 2 - 1)
    assign to_band0 = (idx == 2'd2) && (band == 3'd1) && !slow;
    assign last   = ovr || (idx == 2'd3) || ((idx == 2'd2) && !to_band0);
    assign pick   = (ovr || better) ? band : best;
    assign stride = (idx == 2'd0) ? 3'd2 : 3'd1;
    // from band 4 the strides reach 1..7, and band 0 only from band 1 fast (to_band0); they
    // never leave 0..7, whatever the band
    assign next_band = slow ? band + stride : band - stride;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            idx      <= '0;
            best      <= 3'd4;
            best_fast <= 1'b0;
        end else if (init) begin
            idx      <= '0;
            best      <= 3'd4;
            best_fast <= 1'b0;
        end else if (step) begin
            idx <= (idx == 2'd3) ? idx : idx + 2'd1;
            if (better) begin
                best      <= band;
                best_fast <= !slow;
            end
        end
    end
endmodule
