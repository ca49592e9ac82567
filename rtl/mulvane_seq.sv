// Sequencer: cold start, band search, closed-loop trial, lock, loss of lock, standby, wake.
//
// Every output is a flip-flop that changes on a ref rising edge ("edge k" below). Edge 0 is
// the first edge after the reset leaves (or after enable is written 1).
//
// Cold start (design review R6, R17):
//   edge 0      reg_en = 1, preset = 1 (vctrl to vmid), band = 4; ring, buffers, dividers,
//               detector and pump held.
//   edge 256    ring_en = buf_en = 1 (PRESET_WAIT = 256 periods: vmid into C1 + C2 through
//               <= 1 kOhm settles in about 0.75 us at slow).
//   edge 260    div_run = 1 (the ring and buffers get 4 periods first); the first trial starts.
// Search trial starting at edge b (band set at b; pfd_rstb = cp_en = 0, preset = 1):
//   SETTLE = 4 periods, then a window of W = 64 periods; the fb count reaches the ref domain
//   2 periods late (mulvane_fbcnt), so the window's samples are taken at b + 6 and b + 70,
//   which counts the fb edges between b + 4 and b + 68. The decision is made at b + 70 and the
//   next trial starts on that same edge. Three trials: 4, 4 +- 2, +- 1, and a fourth, band 0,
//   only when the third was band 1 and counted 64 or more (mulvane_search's `last`): the
//   last decision is at edge 260 + 3 x 70 = 470, or 260 + 4 x 70 = 540 on that path (without
//   a stopped-ring retry).
//   A window with no fb edge is a stopped ring (R17): ring_en = buf_en = div_run = 0 at d,
//   ring_en = buf_en = 1 at d + 4, div_run = 1 at d + 8, and the same trial again; a second
//   empty window sets ring_dead and parks the ring (terminal state, never a hang).
// Closed-loop trial (R9), from the search's last decision at edge k:
//   edge k      band = pick, preset = 0, pfd_rstb = 1 (div_run already high)
//   edge k + 2  cp_en = 1 (after the first comparison at ref k + 1)
//   up to 256 periods: 64 consecutive periods with neither flag is lock. At the end, a flag
//   present in 16 of the last 32 periods is persistent: lup (fb late, ring slow) steps the
//   band up, ldn down; then preset for PRESET_WAIT / 4 = 64 periods (loop open) and the trial
//   again, at most 2 retries. A persistent flag at band 7 (lup) or band 0 (ldn) sets cal_fail
//   (the target is out of range) and parks the loop at vmid. No persistent flag, or retries
//   used up in a middle band: the loop stays closed (TRACK) and lock is declared whenever the
//   detector sees 64 clean periods. With the band override the band is never stepped and
//   cal_fail is never set: a trial that ends without lock goes to TRACK.
// Locked: loss of lock (4 flagged periods in 16) sets lol, opens the loop, presets for 64
//   periods and runs the closed-loop trial again (R8: preset to vmid before relocking).
// Standby (CTRL.standby set, taken in any closed-loop state), from edge s:
//   s: cp_en = 0;  s + 1: div_run = pfd_rstb = 0;  s + 2: ring_en = buf_en = 0;
//   s + 3: reg_en = 0, parked. band and preset (0: vctrl held on C1 + C2) unchanged.
// Wake (CTRL.standby cleared), from edge w:
//   w: reg_en = 1;  w + 8 (VRING_WAIT): ring_en = buf_en = 1 (k - 4);
//   w + 12 (k): div_run = pfd_rstb = 1;  w + 14 (k + 2): cp_en = 1.
//   Then flags are ignored until lock is first declared; after 1024 periods without lock
//   (counted from cp_en) loss of lock is reported and the relock of "Locked" follows.
// enable = 0 turns everything off at once (reset state of the outputs) from any state.
module mulvane_seq (
    input  logic       clk,
    input  logic       rst_n,
    // control fields
    input  logic       enable,
    input  logic       standby,
    input  logic       band_ovr,
    input  logic       open_loop,
    input  logic [2:0] band_val,
    input  logic       lol_clr,
    // fb count (ref domain) and the lock detector
    input  logic [7:0] fb_count,
    input  logic       lk_clean,
    input  logic       lk_lost,
    input  logic [5:0] lup_n,
    input  logic [5:0] ldn_n,
    output logic       lk_clr,
    output logic       lk_clr_hist,
    // outputs to the analog blocks
    output logic [2:0] band,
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
    output logic       lol,
    output logic [2:0] band_found,
    output logic       kvco_we,
    output logic [7:0] kvco_d
);
    localparam int PRESET_WAIT = 256;            // cold-start preset, ref periods
    localparam int RELOCK_WAIT = PRESET_WAIT / 4; // preset before a retry or a relock
    localparam int RING_LEAD   = 4;              // ring and buffers before the dividers
    localparam int SETTLE      = 4;              // band change to window start
    localparam int SYNC_LAT    = 2;              // fb count crossing (two flip-flops)
    localparam int WINDOW      = 64;             // count window
    localparam int TRIAL       = 256;            // closed-loop trial length
    localparam int PERSIST     = 16;             // of the last 32 periods: a persistent flag
    localparam int MAX_RETRY   = 2;
    localparam int VRING_WAIT  = 8;              // wake: reg_en to ring_en
    localparam int WAKE_TMO    = 1024;           // wake: periods to first lock

    localparam logic [4:0]
        S_OFF      = 5'd0,
        S_PRESET   = 5'd1,
        S_RING     = 5'd2,
        S_COUNT    = 5'd3,
        S_RHOLD    = 5'd4,
        S_CL_ARM   = 5'd5,
        S_CL       = 5'd6,
        S_CL_PRE   = 5'd7,
        S_LOCKED   = 5'd8,
        S_TRACK    = 5'd9,
        S_STBY     = 5'd10,
        S_PARKED   = 5'd11,
        S_WAKE     = 5'd12,
        S_WTRACK   = 5'd13,
        S_FAIL     = 5'd14,
        S_DEAD     = 5'd15,
        S_OPEN     = 5'd16;

    logic [4:0]  state;
    logic [10:0] tmr;          // periods since the state's first edge, less one
    logic [7:0]  start;        // fb count sampled at the window's start
    logic        ring_retry;   // the ring has been held and released once
    logic [1:0]  retries;      // closed-loop retries made

    // search datapath
    logic [7:0] cnt;
    logic       decide, s_init, s_step, s_last;
    logic [2:0] s_next, s_pick;

    assign cnt    = fb_count - start;
    assign decide = (state == S_COUNT) && (tmr == 11'(SETTLE + SYNC_LAT + WINDOW - 1));
    assign s_step = decide && (cnt != 8'd0);
    assign s_init = (state == S_OFF);
    assign kvco_we = decide;
    assign kvco_d  = cnt;

    mulvane_search u_search (
        .clk, .rst_n, .init(s_init), .step(s_step), .ovr(band_ovr), .band, .count(cnt),
        .next_band(s_next), .last(s_last), .pick(s_pick)
    );

    // lock detector: cleared whenever the loop is not closed
    logic closed;
    assign closed      = (state == S_CL) || (state == S_LOCKED) || (state == S_TRACK) ||
                         (state == S_WTRACK);
    assign lk_clr      = !closed;
    assign lk_clr_hist = (state == S_CL) && (tmr == 11'(TRIAL - 32 - 2));

    // persistent flags at the end of a closed-loop trial
    logic up_p, dn_p, go_up, go_dn;
    assign up_p  = lup_n >= 6'(PERSIST);
    assign dn_p  = ldn_n >= 6'(PERSIST);
    assign go_up = up_p && (!dn_p || lup_n >= ldn_n);
    assign go_dn = dn_p && !go_up;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= S_OFF;
            tmr        <= '0;
            start      <= '0;
            ring_retry <= 1'b0;
            retries    <= '0;
            band       <= 3'd4;
            reg_en     <= 1'b0;
            ring_en    <= 1'b0;
            buf_en     <= 1'b0;
            cp_en      <= 1'b0;
            preset     <= 1'b0;
            div_run    <= 1'b0;
            pfd_rstb   <= 1'b0;
            locked     <= 1'b0;
            cal_fail   <= 1'b0;
            ring_dead  <= 1'b0;
            parked     <= 1'b0;
            lol        <= 1'b0;
            band_found <= '0;
        end else if (!enable) begin
            state    <= S_OFF;
            tmr      <= '0;
            reg_en   <= 1'b0;
            ring_en  <= 1'b0;
            buf_en   <= 1'b0;
            cp_en    <= 1'b0;
            preset   <= 1'b0;
            div_run  <= 1'b0;
            pfd_rstb <= 1'b0;
            locked   <= 1'b0;
            parked   <= 1'b0;
        end else begin
            tmr <= tmr + 11'd1;
            if (lol_clr) lol <= 1'b0;
            case (state)
                S_OFF: begin                     // edge 0 of the cold start
                    state      <= S_PRESET;
                    tmr        <= '0;
                    reg_en     <= 1'b1;
                    preset     <= 1'b1;
                    band       <= band_ovr ? band_val : 3'd4;
                    ring_retry <= 1'b0;
                    locked     <= 1'b0;
                    cal_fail   <= 1'b0;
                    ring_dead  <= 1'b0;
                    parked     <= 1'b0;
                    lol        <= 1'b0;
                end
                S_PRESET: if (tmr == 11'(PRESET_WAIT - 1)) begin
                    state   <= S_RING;
                    tmr     <= '0;
                    ring_en <= 1'b1;
                    buf_en  <= 1'b1;
                end
                S_RHOLD: if (tmr == 11'(RING_LEAD - 1)) begin   // stopped ring: release again
                    state   <= S_RING;
                    tmr     <= '0;
                    ring_en <= 1'b1;
                    buf_en  <= 1'b1;
                end
                S_RING: if (tmr == 11'(RING_LEAD - 1)) begin
                    state   <= S_COUNT;
                    tmr     <= '0;
                    div_run <= 1'b1;
                end
                S_COUNT: begin
                    if (tmr == 11'(SETTLE + SYNC_LAT - 1)) start <= fb_count;
                    if (decide) begin
                        tmr <= '0;
                        if (cnt == 8'd0) begin
                            ring_en <= 1'b0;
                            buf_en  <= 1'b0;
                            div_run <= 1'b0;
                            if (!ring_retry) begin
                                ring_retry <= 1'b1;
                                state      <= S_RHOLD;
                            end else begin
                                ring_dead <= 1'b1;
                                state     <= S_DEAD;
                            end
                        end else if (!s_last) begin
                            band <= s_next;      // next trial starts on this edge
                        end else begin
                            band       <= s_pick;
                            band_found <= s_pick;
                            retries    <= '0;
                            if (open_loop) begin
                                state <= S_OPEN;
                            end else begin
                                state    <= S_CL_ARM;   // edge k of the closed-loop trial
                                preset   <= 1'b0;
                                pfd_rstb <= 1'b1;
                            end
                        end
                    end
                end
                S_CL_ARM: if (tmr == 11'd1) begin           // edge k + 2
                    state <= S_CL;
                    tmr   <= '0;
                    cp_en <= 1'b1;
                end
                S_CL: begin
                    if (standby) begin
                        state  <= S_STBY;
                        tmr    <= '0;
                        cp_en  <= 1'b0;
                    end else if (lk_clean) begin
                        state  <= S_LOCKED;
                        locked <= 1'b1;
                    end else if (tmr == 11'(TRIAL - 1)) begin
                        if (!band_ovr && (go_up && band == 3'd7 || go_dn && band == 3'd0)) begin
                            state    <= S_FAIL;  // an end band still rails
                            cal_fail <= 1'b1;
                            cp_en    <= 1'b0;
                            pfd_rstb <= 1'b0;
                            preset   <= 1'b1;
                        end else if ((go_up || go_dn) && retries != 2'(MAX_RETRY) && !band_ovr) begin
                            state      <= S_CL_PRE;
                            tmr        <= '0;
                            retries    <= retries + 2'd1;
                            band       <= go_up ? band + 3'd1 : band - 3'd1;
                            band_found <= go_up ? band + 3'd1 : band - 3'd1;
                            cp_en      <= 1'b0;
                            pfd_rstb   <= 1'b0;
                            preset     <= 1'b1;
                        end else begin
                            state <= S_TRACK;   // stays closed; lock when it comes
                        end
                    end
                end
                S_CL_PRE: if (tmr == 11'(RELOCK_WAIT - 1)) begin
                    state    <= S_CL_ARM;
                    tmr      <= '0;
                    preset   <= 1'b0;
                    pfd_rstb <= 1'b1;
                end
                S_LOCKED: begin
                    if (standby) begin
                        state  <= S_STBY;
                        tmr    <= '0;
                        cp_en  <= 1'b0;
                        locked <= 1'b0;
                    end else if (lk_lost) begin
                        state    <= S_CL_PRE;
                        tmr      <= '0;
                        retries  <= '0;
                        locked   <= 1'b0;
                        lol      <= 1'b1;
                        cp_en    <= 1'b0;
                        pfd_rstb <= 1'b0;
                        preset   <= 1'b1;
                    end
                end
                S_TRACK: begin
                    if (standby) begin
                        state <= S_STBY;
                        tmr   <= '0;
                        cp_en <= 1'b0;
                    end else if (lk_clean) begin
                        state  <= S_LOCKED;
                        locked <= 1'b1;
                    end
                end
                S_STBY: begin
                    if (tmr == 11'd0) begin              // s + 1
                        div_run  <= 1'b0;
                        pfd_rstb <= 1'b0;
                    end
                    if (tmr == 11'd1) begin              // s + 2
                        ring_en <= 1'b0;
                        buf_en  <= 1'b0;
                    end
                    if (tmr == 11'd2) begin              // s + 3
                        state  <= S_PARKED;
                        reg_en <= 1'b0;
                        parked <= 1'b1;
                    end
                end
                S_PARKED: if (!standby) begin            // edge w
                    state  <= S_WAKE;
                    tmr    <= '0;
                    reg_en <= 1'b1;
                    parked <= 1'b0;
                end
                S_WAKE: begin
                    if (tmr == 11'(VRING_WAIT - 1)) begin          // w + 8 = k - 4
                        ring_en <= 1'b1;
                        buf_en  <= 1'b1;
                    end
                    if (tmr == 11'(VRING_WAIT + RING_LEAD - 1)) begin  // w + 12 = k
                        div_run  <= 1'b1;
                        pfd_rstb <= 1'b1;
                    end
                    if (tmr == 11'(VRING_WAIT + RING_LEAD + 1)) begin  // w + 14 = k + 2
                        state <= S_WTRACK;
                        tmr   <= '0;
                        cp_en <= 1'b1;
                    end
                end
                S_WTRACK: begin
                    if (standby) begin
                        state <= S_STBY;
                        tmr   <= '0;
                        cp_en <= 1'b0;
                    end else if (lk_clean) begin
                        state  <= S_LOCKED;
                        locked <= 1'b1;
                    end else if (tmr == 11'(WAKE_TMO - 1)) begin
                        state    <= S_CL_PRE;       // no lock after the wake: relock
                        tmr      <= '0;
                        retries  <= '0;
                        lol      <= 1'b1;
                        cp_en    <= 1'b0;
                        pfd_rstb <= 1'b0;
                        preset   <= 1'b1;
                    end
                end
                default: ;                               // S_FAIL, S_DEAD, S_OPEN: held
            endcase
        end
    end
endmodule
