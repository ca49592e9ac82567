// Mulvane control logic, clocked by the reference (clk = ref, 250 MHz).
// Sequencer (mulvane_seq) with its band search (mulvane_search), the fb counter and its
// crossing (mulvane_fbcnt), the late flags through two flip-flops (mulvane_sync), the lock
// detector (mulvane_lockdet) and the register block (mulvane_regs).
// rst_n is asynchronous, active low; it is released through mulvane_rstsync. Every output
// comes from a flip-flop and is defined while the reset is held.
module mulvane_ctrl (
    input  logic       clk,        // ref
    input  logic       rst_n,
    input  logic       fb,         // divider output
    input  logic       lup,        // late flag: up still high tw after ref (PFD)
    input  logic       ldn,        // late flag: dn still high tw after fb (PFD)
    // register port (ref domain)
    input  logic       wr,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    // to the analog blocks
    output logic [2:0] band,
    output logic [1:0] nsel,
    output logic       reg_en,
    output logic       ring_en,
    output logic       buf_en,
    output logic       cp_en,
    output logic       preset,
    output logic       div_run,
    output logic       pfd_rstb,
    // status
    output logic       locked,
    output logic       cal_fail,
    output logic       ring_dead,
    output logic       parked,
    output logic       lol
);
    logic       rst_i;
    logic       enable, standby, band_ovr, open_loop, lol_clr;
    logic [2:0] band_val, band_found;
    logic [7:0] fb_count, kvco_d;
    logic       kvco_we;
    logic [1:0] flags_s;
    logic       lk_clr, lk_clr_hist, lk_clean, lk_lost;
    logic [5:0] lup_n, ldn_n;

    mulvane_rstsync u_rst (.clk, .rst_n, .rst_sync_n(rst_i));

    mulvane_regs u_regs (
        .clk, .rst_n(rst_i), .wr, .addr, .wdata, .rdata,
        .enable, .standby, .band_ovr, .open_loop, .nsel, .band_val, .lol_clr,
        .status({band_found, lol, parked, ring_dead, cal_fail, locked}),
        .kvco_we, .kvco_d
    );

    mulvane_fbcnt u_fbcnt (.clk, .rst_n(rst_i), .fb, .count(fb_count));

    mulvane_sync #(.W(2)) u_flags (.clk, .rst_n(rst_i), .d({lup, ldn}), .q(flags_s));

    mulvane_lockdet u_lock (
        .clk, .rst_n(rst_i), .clr(lk_clr), .clr_hist(lk_clr_hist), .en(div_run & cp_en),
        .lup(flags_s[1]), .ldn(flags_s[0]),
        .clean(lk_clean), .lost(lk_lost), .lup_n, .ldn_n
    );

    mulvane_seq u_seq (
        .clk, .rst_n(rst_i),
        .enable, .standby, .band_ovr, .open_loop, .band_val, .lol_clr,
        .fb_count, .lk_clean, .lk_lost, .lup_n, .ldn_n, .lk_clr, .lk_clr_hist,
        .band, .reg_en, .ring_en, .buf_en, .cp_en, .preset, .div_run, .pfd_rstb,
        .locked, .cal_fail, .ring_dead, .parked, .lol, .band_found, .kvco_we, .kvco_d
    );
endmodule
