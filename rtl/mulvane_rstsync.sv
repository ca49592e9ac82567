// Reset synchroniser: rst_n asserts every flip-flop at once (asynchronously) and is released
// on a ref edge through two flip-flops, so no flip-flop of the logic sees its reset leave
// inside its setup or hold window. Edge 0 of the sequencer is the first ref edge after
// rst_sync_n rises (the third ref edge after rst_n rises).
module mulvane_rstsync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);
    logic s1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1         <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            s1         <= 1'b1;
            rst_sync_n <= s1;
        end
    end
endmodule
