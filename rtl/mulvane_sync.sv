// Two-flip-flop synchroniser into the ref domain, one per bit.
// Used for the late flags lup and ldn: lup is set tw after ref, ldn tw after fb (so ldn moves
// at any phase of ref); either may be caught changing, and the second flip-flop gives the first
// a whole 4 ns ref period to resolve. The bits are independent flags, so no coherence between
// them is needed.
module mulvane_sync #(
    parameter int W = 1
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [W-1:0] d,
    output logic [W-1:0] q
);
    logic [W-1:0] s1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1 <= '0;
            q  <= '0;
        end else begin
            s1 <= d;
            q  <= s1;
        end
    end
endmodule
