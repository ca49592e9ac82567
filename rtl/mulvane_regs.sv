// Register block: four 8-bit registers on the ref clock, written with a strobe, read through
// a registered read port (rdata follows addr one ref period later).
//
//   addr 0  CTRL    [0] enable (1 after reset: the cold start runs from reset release)
//                   [1] standby  [2] band override  [3] open loop (preset held, no pump)
//                   [5:4] nsel (0, 1, 2 for N = 12, 14, 16; 2 after reset; a write of 3
//                   stores 2)  [7:6] read 0
//   addr 1  BAND    [2:0] override band (4 after reset)  [7:3] read 0
//   addr 2  STATUS  read only: [0] locked [1] cal_fail [2] ring_dead [3] parked
//                   [4] lol (loss of lock seen; a write to STATUS clears it) [7:5] band found
//   addr 3  KVCO    read only: fb count of the last search window (64 = on target)
module mulvane_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wr,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    // fields
    output logic       enable,
    output logic       standby,
    output logic       band_ovr,
    output logic       open_loop,
    output logic [1:0] nsel,
    output logic [2:0] band_val,
    output logic       lol_clr,     // one-cycle strobe: STATUS was written
    // status from the sequencer
    input  logic [7:0] status,
    input  logic       kvco_we,
    input  logic [7:0] kvco_d
);
    logic [7:0] kvco;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable    <= 1'b1;
            standby   <= 1'b0;
            band_ovr  <= 1'b0;
            open_loop <= 1'b0;
            nsel      <= 2'd2;
            band_val  <= 3'd4;
            lol_clr   <= 1'b0;
            kvco      <= '0;
            rdata     <= '0;
        end else begin
            lol_clr <= wr && addr == 2'd2;
            if (wr && addr == 2'd0) begin
                enable    <= wdata[0];
                standby   <= wdata[1];
                band_ovr  <= wdata[2];
                open_loop <= wdata[3];
                nsel      <= (wdata[5:4] == 2'd3) ? 2'd2 : wdata[5:4];
            end
            if (wr && addr == 2'd1) band_val <= wdata[2:0];
            if (kvco_we) kvco <= kvco_d;
            case (addr)
                2'd0:    rdata <= {2'b00, nsel, open_loop, band_ovr, standby, enable};
                2'd1:    rdata <= {5'd0, band_val};
                2'd2:    rdata <= status;
                default: rdata <= kvco;
            endcase
        end
    end
endmodule
