// fb edge counter and its crossing into the ref domain.
//
// In the fb domain an 8-bit counter advances on every fb rising edge and is held as a Gray
// code in flip-flops (gray_fb is a register, not logic after one, so it never glitches).
// Between two fb edges exactly one bit of gray_fb changes. The ref domain samples gray_fb
// through two flip-flops (s1, s2) and converts it back to binary.
//
// Why this is safe at fb ~ ref (250 MHz in lock, and up to 465 MHz: the ring's top, 5.58 GHz at
// fast by the divider bench's headroom run, at N = 12): a ref sample can only be caught in the
// one bit that is changing, so the first flip-flop resolves to the old or the new count, never
// to a mixture; the second gives it a full ref period to settle. How many fb edges fall between
// two samples does not matter (the count may move by 0, 1 or 2 a ref period): it only matters
// that the one-bit-at-a-time rule holds at the instant of each sample, which needs an fb
// period longer than the skew between the Gray bits plus the sampling window (tens of ps
// against 2.15 ns at the fastest fb).
// 8 bits wrap after 256 fb edges; a window of 64 ref periods sees at most about 119 (465 MHz),
// so the difference of two samples modulo 256 is the window's count.
//
// The fb domain's reset is rst_n itself: while it is asserted the logic holds div_run low, so
// the dividers are in reset and fb does not toggle when the reset leaves.
module mulvane_fbcnt (
    input  logic       clk,        // ref
    input  logic       rst_n,
    input  logic       fb,
    output logic [7:0] count       // fb edges seen, ref domain, 2 ref periods late (modulo 256)
);
    logic [7:0] bin_fb, gray_fb;
    logic [7:0] s1, s2;
    logic [7:0] bin_next;

    assign bin_next = bin_fb + 8'd1;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            bin_fb  <= '0;
            gray_fb <= '0;
        end else begin
            bin_fb  <= bin_next;
            gray_fb <= bin_next ^ (bin_next >> 1);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1 <= '0;
            s2 <= '0;
        end else begin
            s1 <= gray_fb;
            s2 <= s1;
        end
    end

    // Gray to binary: each binary bit is the XOR of the Gray bits at and above it.
    function automatic logic [7:0] gray2bin(input logic [7:0] g);
        logic [7:0] b;
        b[7] = g[7];
        for (int i = 6; i >= 0; i--) b[i] = b[i+1] ^ g[i];
        return b;
    endfunction

    assign count = gray2bin(s2);
endmodule
