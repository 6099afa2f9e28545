`timescale 1ps/1fs

// The sequencer takes the line from reset to a tracked lock. With the filter preset, it picks a band by majority
// votes of eight early/late samples, first in a binary search at vmid and then at the high and low check levels.
// It then restarts the line and enables the PFD with force-up held until fl_active has been quiet for eight
// samples. In tracking it declares and drops lock, and standby or bypass stop the PFD one cycle before the line.
module capvane_sequencer #(
    parameter int HOLD_CYCLES = 64,
    parameter int SETTLE_CYCLES = 16
) (
    input  logic       clk,
    input  logic       rst_n,

    // synchronised flags
    input  logic       early,
    input  logic       too_slow_flag,
    input  logic       below_window,
    input  logic       above_window,

    // register block
    input  logic [1:0] mode,
    input  logic       band_override,
    input  logic [1:0] band_value,
    input  logic       band_written,
    input  logic       status_written,

    output logic [1:0] band,
    output logic       line_en,
    output logic       pfd_en,
    output logic       fu_en,
    output logic       preset_en,
    output logic [1:0] preset_sel,
    output logic       lock,
    output logic       lock_lost,
    output logic       search_fail,
    output logic [2:0] state_code
);

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        SEARCH  = 3'd1,
        CHECK   = 3'd2,
        RESTART = 3'd3,
        FORCE   = 3'd4,
        TRACK   = 3'd5,
        HOLD    = 3'd6,
        FAIL    = 3'd7
    } state_t;

    localparam logic [1:0] LEVEL_LOW = 2'd0;
    localparam logic [1:0] LEVEL_MID = 2'd1;
    localparam logic [1:0] LEVEL_HIGH = 2'd2;

    localparam int VOTE_CYCLES = SETTLE_CYCLES + 8;
    localparam int VOTE_WIDTH = $clog2(VOTE_CYCLES);
    localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES + 1);
    localparam int HOLD_WIDTH = $clog2(HOLD_CYCLES + 2);

    state_t state;
    state_t next_state;
    logic [1:0] band_code;

    logic hold_requested;
    logic interrupted;
    logic search_start;

    assign hold_requested = mode != 2'd0;
    assign interrupted = state != IDLE && state != HOLD && (hold_requested || band_written);
    assign search_start = next_state == SEARCH && (state != SEARCH || band_written);

    // Majority vote

    logic [VOTE_WIDTH-1:0] vote_timer;
    logic [3:0] fast_votes;
    logic sample_fast;
    logic vote_last;
    logic [3:0] votes_total;
    logic judged_fast;

    assign sample_fast = early & ~too_slow_flag;
    assign vote_last = vote_timer == VOTE_WIDTH'(VOTE_CYCLES - 1);
    assign votes_total = fast_votes + {3'd0, sample_fast};
    // A 4 to 4 tie reads as too slow. At worst that moves the high check one band faster, which the overlap covers.
    assign judged_fast = votes_total >= 4'd5;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vote_timer <= '0;
            fast_votes <= '0;
        end else if ((state != SEARCH && state != CHECK) || next_state != state || search_start || vote_last) begin
            vote_timer <= '0;
            fast_votes <= '0;
        end else begin
            vote_timer <= vote_timer + 1'b1;
            if (vote_timer >= VOTE_WIDTH'(SETTLE_CYCLES))
                fast_votes <= votes_total;
        end
    end

    // Band checks

    logic search_step;
    logic check_low;
    logic moved_faster;
    logic moved_slower;
    logic check_failed;
    logic at_end;
    logic move_used;
    logic check_fatal;
    logic check_moves;
    logic check_advances;

    assign check_failed = check_low ? judged_fast : ~judged_fast;
    assign at_end = check_low ? (band_code == 2'd3) : (band_code == 2'd0);
    assign move_used = check_low ? moved_slower : moved_faster;
    assign check_fatal = check_failed && !band_override && at_end;
    assign check_moves = check_failed && !band_override && !at_end && !move_used;
    assign check_advances = !check_fatal && !check_moves;

    // Line restart and force-up

    logic [1:0] shut_run;
    logic restart_preset;
    logic [SETTLE_WIDTH-1:0] restart_timer;
    logic restart_ready;
    logic restart_open;
    logic [6:0] force_samples;
    logic [3:0] quiet_run;
    logic [3:0] quiet_next;
    logic force_released;
    logic force_timeout;

    assign restart_ready = restart_open || (shut_run == 2'd3
        && (!restart_preset || restart_timer == SETTLE_WIDTH'(SETTLE_CYCLES)));
    assign quiet_next = too_slow_flag ? 4'd0 : quiet_run + 1'b1;
    assign force_released = quiet_next == 4'd8;
    assign force_timeout = !force_released && force_samples == 7'd63;

    // Lock detector

    logic [6:0] track_samples;
    logic early_last;
    logic sign_changed;
    logic [4:0] low_run;
    logic [4:0] high_run;
    logic qualified;
    logic lost_now;

    assign qualified = sign_changed || track_samples == 7'd64;
    assign lost_now = lock && (too_slow_flag || low_run == 5'd16 || high_run == 5'd16);

    // Standby and bypass

    logic [HOLD_WIDTH-1:0] hold_count;
    logic search_done;

    // Next state

    always_comb begin
        next_state = state;
        case (state)
            IDLE:
                if (shut_run == 2'd3) next_state = state_t'(hold_requested ? HOLD : SEARCH);
            SEARCH:
                if (band_override || (vote_last && search_step)) next_state = CHECK;
            CHECK:
                if (vote_last) begin
                    if (check_fatal) next_state = FAIL;
                    else if (check_advances && check_low) next_state = RESTART;
                end
            RESTART:
                if (line_en && pfd_en) next_state = FORCE;
            FORCE:
                if (force_released) next_state = TRACK;
                else if (force_timeout) next_state = state_t'((band_override || band_code == 2'd0) ? FAIL : CHECK);
            TRACK:
                if (lost_now) next_state = SEARCH;
            HOLD:
                if (!hold_requested) next_state = state_t'(search_done ? RESTART : SEARCH);
            FAIL:
                ;
            default:
                next_state = IDLE;
        endcase

        // A mode or band write wins over every step of the sequence.
        if (interrupted) next_state = state_t'(hold_requested ? HOLD : SEARCH);
    end

    // Sequence registers

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            band_code <= 2'd0;
            search_step <= 1'b0;
            check_low <= 1'b0;
            moved_faster <= 1'b0;
            moved_slower <= 1'b0;
            search_fail <= 1'b0;
            search_done <= 1'b0;
            restart_preset <= 1'b0;
            restart_timer <= '0;
            restart_open <= 1'b0;
            force_samples <= '0;
            quiet_run <= '0;
            hold_count <= '0;
        end else begin
            state <= next_state;

            // search entry
            if (search_start) begin
                band_code <= band_override ? band_value : 2'd2;
                search_step <= 1'b0;
                check_low <= 1'b0;
                moved_faster <= 1'b0;
                moved_slower <= 1'b0;
                search_fail <= 1'b0;
                search_done <= 1'b0;
            end

            // binary search at vmid, band 2 first
            if (state == SEARCH && !interrupted && !search_step && vote_last) begin
                band_code <= {judged_fast, 1'b1};
                search_step <= 1'b1;
            end
            if (state == SEARCH && !interrupted && search_step && vote_last && !band_override)
                band_code[0] <= judged_fast;

            // high check, then low check
            if (state == CHECK && !interrupted && vote_last) begin
                if (check_failed && (band_override || at_end))
                    search_fail <= 1'b1;
                if (check_moves) begin
                    if (check_low) begin
                        band_code <= band_code + 1'b1;
                        moved_slower <= 1'b1;
                    end else begin
                        band_code <= band_code - 1'b1;
                        moved_faster <= 1'b1;
                    end
                    check_low <= 1'b0;
                end else if (check_advances) begin
                    check_low <= 1'b1;
                end
            end

            // restart entry
            if (next_state == RESTART && state != RESTART) begin
                restart_preset <= state == CHECK;
                restart_timer <= '0;
                restart_open <= 1'b0;
                if (state == CHECK) search_done <= 1'b1;
            end else begin
                // The gate stays open once opened, since the shut count restarts with the line.
                if (state == RESTART && restart_ready) restart_open <= 1'b1;
                if (restart_timer != SETTLE_WIDTH'(SETTLE_CYCLES)) restart_timer <= restart_timer + 1'b1;
            end

            // force-up release and its timeout
            if (state == FORCE) begin
                force_samples <= force_samples + 1'b1;
                quiet_run <= quiet_next;
            end else begin
                force_samples <= '0;
                quiet_run <= '0;
            end
            if (state == FORCE && !interrupted && force_timeout) begin
                if (next_state == FAIL) begin
                    search_fail <= 1'b1;
                end else if (next_state == CHECK) begin
                    band_code <= band_code - 1'b1;
                    moved_faster <= 1'b1;
                    moved_slower <= 1'b1;
                    check_low <= 1'b0;
                end
            end

            // time in standby or bypass
            if (state != HOLD)
                hold_count <= '0;
            else if (hold_count <= HOLD_WIDTH'(HOLD_CYCLES))
                hold_count <= hold_count + 1'b1;
            if (state == HOLD && band_written)
                search_done <= 1'b0;
        end
    end

    // Lock and loss of lock

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            track_samples <= '0;
            early_last <= 1'b0;
            sign_changed <= 1'b0;
            low_run <= '0;
            high_run <= '0;
            lock <= 1'b0;
            lock_lost <= 1'b0;
        end else begin
            if (state != TRACK) begin
                track_samples <= '0;
                early_last <= early;
                sign_changed <= 1'b0;
                low_run <= '0;
                high_run <= '0;
            end else begin
                if (track_samples != 7'd64) track_samples <= track_samples + 1'b1;
                early_last <= early;
                if (early != early_last) sign_changed <= 1'b1;
                low_run <= !below_window ? 5'd0 : (low_run == 5'd16 ? low_run : low_run + 1'b1);
                high_run <= !above_window ? 5'd0 : (high_run == 5'd16 ? high_run : high_run + 1'b1);
            end

            if (next_state != TRACK || state != TRACK)
                lock <= 1'b0;
            else if (qualified && !below_window && !above_window && !search_fail)
                lock <= 1'b1;

            if (lost_now)
                lock_lost <= 1'b1;
            else if (status_written)
                lock_lost <= 1'b0;
        end
    end

    // Analog controls

    logic want_line;
    logic want_pfd;
    logic want_fu;
    logic want_preset;
    logic [1:0] want_level;

    always_comb begin
        want_line = 1'b0;
        want_pfd = 1'b0;
        want_fu = 1'b0;
        want_preset = 1'b0;
        want_level = LEVEL_MID;
        case (state)
            IDLE, FAIL:
                want_preset = 1'b1;
            SEARCH: begin
                want_line = 1'b1;
                want_preset = 1'b1;
            end
            CHECK: begin
                want_line = 1'b1;
                want_preset = 1'b1;
                want_level = check_low ? LEVEL_LOW : LEVEL_HIGH;
            end
            RESTART: begin
                want_line = restart_ready;
                want_pfd = restart_ready;
                want_fu = 1'b1;
                want_preset = restart_preset;
            end
            FORCE: begin
                want_line = 1'b1;
                want_pfd = 1'b1;
                want_fu = 1'b1;
            end
            TRACK: begin
                want_line = 1'b1;
                want_pfd = 1'b1;
            end
            // Past the time the filter holds at 125 C it is preset to vmid while still in standby, so the
            // restart that follows needs no preset time of its own.
            HOLD:
                want_preset = hold_count > HOLD_WIDTH'(HOLD_CYCLES);
            default:
                ;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            line_en <= 1'b0;
            pfd_en <= 1'b0;
            fu_en <= 1'b0;
            preset_en <= 1'b1;
            preset_sel <= LEVEL_MID;
            shut_run <= '0;
            band <= 2'd0;
        end else begin
            // The PFD is enabled only once the line runs, and the line shuts only after the PFD has been off for
            // a cycle. Its disable acts at once, and a line stopped under an enabled PFD latches DN.
            pfd_en <= want_pfd & line_en;
            line_en <= want_line | pfd_en;
            fu_en <= want_fu;
            preset_en <= want_preset & ~(want_pfd & line_en);
            preset_sel <= want_level;
            shut_run <= line_en ? 2'd0 : (shut_run == 2'd3 ? shut_run : shut_run + 1'b1);

            // The band moves only after the PFD has been off for a cycle.
            if (!pfd_en) band <= band_code;
        end
    end

    assign state_code = state;

endmodule
