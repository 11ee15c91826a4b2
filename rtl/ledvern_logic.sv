// Ledvern loop logic

module ledvern_logic (
    input  logic       clk4,
    input  logic       rst_n,
    input  logic       stby,
    input  logic [3:0] dsm,
    input  logic       s2,
    input  logic       s4,
    input  logic       s6,
    input  logic       pclk,
    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [3:0] band,
    output logic [7:0] dac,
    output logic [1:0] pia_es,
    output logic [1:0] pia_os,
    output logic [3:0] pia_w,
    output logic [1:0] pib_es,
    output logic [1:0] pib_os,
    output logic [3:0] pib_w,
    output logic       ph_en,
    output logic       pia_en,
    output logic       pib_en,
    output logic       det_rst,
    output logic       lock,
    output logic       calfail,
    output logic       tail_en,
    output logic [7:0] reg_rdata
);

    // Sequencer states (also the status code)
    localparam logic [2:0] ST_IDLE    = 3'd0;
    localparam logic [2:0] ST_SETTLE  = 3'd1;
    localparam logic [2:0] ST_SEARCH  = 3'd2;
    localparam logic [2:0] ST_CHANGE  = 3'd3;
    localparam logic [2:0] ST_ACQUIRE = 3'd4;
    localparam logic [2:0] ST_TRACK   = 3'd5;
    localparam logic [2:0] ST_STANDBY = 3'd6;
    localparam logic [2:0] ST_FAIL    = 3'd7;

    // Band search trial phases
    localparam logic [1:0] TRIAL_RESET = 2'd0;
    localparam logic [1:0] TRIAL_WAIT  = 2'd1;
    localparam logic [1:0] TRIAL_READ  = 2'd2;
    localparam logic [1:0] TRIAL_ENTER = 2'd3;

    // Durations in clk4 cycles
    localparam int SETTLE_CYCLES      = 16;
    localparam int ENTER_CYCLES       = 2;
    localparam int TRIAL_RESET_CYCLES = 2;
    localparam int TRIAL_WAIT_CYCLES  = 10;
    localparam int TRIAL_READ_CYCLES  = 4;
    localparam int CHANGE_APPLY       = 2;
    localparam int CHANGE_CYCLES      = 6;
    localparam int WAKE_CYCLES        = 4;
    localparam int FILL_CYCLES        = 8;

    localparam logic [7:0] DAC_MID = 8'd128;

    // Standby moves a DAC code this close to an end to the neighbouring band
    localparam logic [7:0] END_SPAN = 8'd16;

    // A tracking update at a DAC end leaves it on an error beyond 60 counts (15/16 of
    // the lock window) while fewer than 4 updates in a row have come inside the window
    localparam logic [8:0] EDGE_COUNTS  = 9'd60;
    localparam logic [7:0] EDGE_UPDATES = 8'd4;

    // ------------------------------------------------------------------
    // Resets, synchronizers and registers

    logic       rst4_n;
    logic       prst_n;
    logic       s2_sync;
    logic       s4_sync;
    logic       s6_sync;
    logic       stby_sync;
    logic       stby_flag;
    logic       stby_flag_sync;
    logic       stby_flag_clear;

    logic [3:0] band_preset;
    logic [7:0] dac_preset;
    logic [4:0] pia_code;
    logic [4:0] pib_code;
    logic [7:0] lock_count;
    logic [2:0] track_gain;
    logic [1:0] acq_step_log2;
    logic [2:0] reversals;
    logic       go;
    logic       preset;
    logic       start_tracking;
    logic [7:0] band_step;
    logic       restart;
    logic [7:0] status;

    ledvern_reset_sync clk4_reset (.clk(clk4), .rst_n(rst_n), .rst_sync_n(rst4_n));
    ledvern_reset_sync pclk_reset (.clk(pclk), .rst_n(rst_n), .rst_sync_n(prst_n));

    ledvern_sync s2_synchronizer (.clk(clk4), .rst_n(rst4_n), .d(s2), .q(s2_sync));
    ledvern_sync s4_synchronizer (.clk(clk4), .rst_n(rst4_n), .d(s4), .q(s4_sync));
    ledvern_sync s6_synchronizer (.clk(clk4), .rst_n(rst4_n), .d(s6), .q(s6_sync));
    ledvern_sync stby_synchronizer (.clk(clk4), .rst_n(rst4_n), .d(stby), .q(stby_sync));
    ledvern_sync stby_flag_synchronizer (
        .clk(clk4), .rst_n(rst4_n), .d(stby_flag), .q(stby_flag_sync)
    );

    // Catch standby even while clk4 is stopped. The flag gates the outputs
    // and the lock flag at once and is cleared only once the sequencer wakes.
    // Reset clears it on a clk4 edge because one flop cannot take two
    // asynchronous loads; the outputs it gates are low in reset anyway.
    always_ff @(posedge clk4 or posedge stby) begin
        if (stby)                             stby_flag <= 1'b1;
        else if (!rst4_n || stby_flag_clear) stby_flag <= 1'b0;
    end

    ledvern_regs registers (
        .pclk(pclk), .prst_n(prst_n),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .clk4(clk4), .rst4_n(rst4_n), .status(status),
        .band_preset(band_preset), .dac_preset(dac_preset),
        .pia_code(pia_code), .pib_code(pib_code),
        .lock_count(lock_count), .track_gain(track_gain),
        .acq_step_log2(acq_step_log2), .reversals(reversals),
        .go(go), .preset(preset), .start_tracking(start_tracking),
        .band_step(band_step), .restart(restart)
    );

    // ------------------------------------------------------------------
    // Detector and sampler decoding

    logic        pattern_fast;
    logic        pattern_slow;
    logic        pattern_lock;
    logic [2:0]  ones;
    logic [31:0] history;
    logic [31:0] history_now;
    logic [8:0]  sinc_out;
    logic        recent_saturated;
    logic        saturated_run;
    logic        newest_one;
    logic [8:0]  error_size;
    logic        error_negative;
    logic        in_window;
    logic signed [9:0]  error;
    logic signed [11:0] correction_sum;
    logic [9:0]  correction_residue;

    // (s2, s4, s6) = 000 line too short, 01x or 1xx too long, 001 detector decides
    assign pattern_fast = !s2_sync && !s4_sync && !s6_sync;
    assign pattern_slow = s2_sync || s4_sync;
    assign pattern_lock = !s2_sync && !s4_sync && s6_sync;

    assign ones = 3'(dsm[0]) + 3'(dsm[1]) + 3'(dsm[2]) + 3'(dsm[3]);

    // Newest bit at the bottom, d3 is the newest of a word
    assign history_now = {history[27:0], dsm[0], dsm[1], dsm[2], dsm[3]};

    // Weight the last 32 bits 1, 2 .. 16 .. 1, 0 for a sinc2 decimation by 16
    function automatic logic [8:0] sinc2(input logic [31:0] bits);
        logic [8:0] sum;
        sum = '0;
        for (int i = 0; i < 32; i++) begin
            if (bits[i]) sum = sum + ((i < 16) ? 9'(i + 1) : 9'(31 - i));
        end
        return sum;
    endfunction

    assign sinc_out  = sinc2(history_now);
    assign newest_one       = history_now[0];
    assign recent_saturated = (history_now[15:0] == 16'h0000) || (history_now[15:0] == 16'hffff);

    // Scale the tracking correction. The sinc2 sum spans 2 tau_v in 256 counts,
    // and the DAC moves by error * track_gain / 1024 codes with the remainder
    // carried to the next update. A count of a 16-bit word is 16 sinc2 counts,
    // so g = track_gain / 64 codes a count and K = N g k_dac / (2 tau_v)
    // = track_gain k_dac / (8 tau_v). Gain 6 gives K = 0.25 at the worst case of
    // 1.0 ps a code and tau_v = 3 ps, and 0.07 at 0.46 ps and 5 ps. A step is
    // never more than one code, because 128 * 7 < 1024.
    assign error          = $signed({1'b0, sinc_out}) - 10'sd128;
    assign error_negative = error < 0;
    assign error_size     = error_negative ? 9'(-error) : 9'(error);
    assign in_window      = error_size < 9'd64;

    // ------------------------------------------------------------------
    // Sequencer and loop filter

    logic [2:0] state,            state_d;
    logic [4:0] count,            count_d;
    logic [3:0] band_q,           band_d;
    logic [7:0] dac_q,            dac_d;
    logic       gate_q,           gate_d;
    logic       det_rst_q,        det_rst_d;
    logic       tail_en_q,        tail_en_d;
    logic       lock_q,           lock_d;
    logic       calfail_q,        calfail_d;
    logic       codes_valid,      codes_valid_d;
    logic       restart_pending,  restart_pending_d;
    logic [3:0] change_band,      change_band_d;
    logic [7:0] change_dac,       change_dac_d;
    logic [2:0] change_next,      change_next_d;
    logic [2:0] search_next,      search_next_d;
    logic [1:0] trial_bit,        trial_bit_d;
    logic       trial_nearest,    trial_nearest_d;
    logic [1:0] trial_phase,      trial_phase_d;
    logic [4:0] trial_ones,       trial_ones_d;
    logic [1:0] last_direction,   last_direction_d;
    logic [2:0] reversal_count,   reversal_count_d;
    logic [1:0] quarters_up,      quarters_up_d;
    logic [1:0] quarters_down,    quarters_down_d;
    logic [1:0] track_phase,      track_phase_d;
    logic [7:0] lock_progress,    lock_progress_d;
    logic       saturated_before, saturated_before_d;
    logic [9:0] residue,          residue_d;
    logic       trial_end,        trial_end_d;
    logic       slewing,          slewing_d;
    logic       clear_slew,       clear_slew_d;
    logic       recentred,        recentred_d;
    logic [3:0] fill;

    logic       do_start;
    logic       do_search;
    logic       do_change;
    logic       do_acquire;
    logic       do_track;
    logic       do_fail;
    logic       do_standby;
    logic       flush;
    logic       move_up;
    logic       move_down;
    logic       word_up;
    logic       word_down;
    logic       fine_word;
    logic       past_end;
    logic       skipped;
    logic       coast;
    logic       fresh_word;
    logic       saturated_move;
    logic       outward_end;
    logic       leave_end;
    logic [2:0] word_quarters;
    logic [2:0] up_total;
    logic [2:0] down_total;
    logic [7:0] move_size;
    logic       more_delay;
    logic       less_delay;
    logic       outward;
    logic [7:0] acq_step;
    logic [3:0] final_band;

    assign acq_step = 8'd1 << acq_step_log2;

    // Last 16 bits on one side, all decided after the detector reset. The two
    // extra cycles cover the deserializer, whose first words after a reset
    // still hold bits decided during it. While det_rst is high fill has not
    // emptied yet, so no run counts.
    assign saturated_run = recent_saturated && !det_rst_q && fill >= 4'(FILL_CYCLES / 2 + 2);

    assign word_quarters = 3'd1;
    assign correction_sum = 12'(error) * $signed({1'b0, track_gain})
                            + $signed({2'b00, residue});
    assign correction_residue = correction_sum[9:0];

    always_comb begin
        // Hold by default
        state_d            = state;
        count_d            = count;
        band_d             = band_q;
        dac_d              = dac_q;
        lock_d             = lock_q;
        calfail_d          = calfail_q;
        codes_valid_d      = codes_valid;
        restart_pending_d  = restart_pending || restart;
        change_band_d      = change_band;
        change_dac_d       = change_dac;
        change_next_d      = change_next;
        search_next_d      = search_next;
        trial_bit_d        = trial_bit;
        trial_nearest_d    = trial_nearest;
        trial_phase_d      = trial_phase;
        trial_ones_d       = trial_ones;
        last_direction_d   = last_direction;
        reversal_count_d   = reversal_count;
        quarters_up_d      = quarters_up;
        quarters_down_d    = quarters_down;
        track_phase_d      = track_phase;
        lock_progress_d    = lock_progress;
        saturated_before_d = saturated_before;
        residue_d          = residue;
        trial_end_d        = trial_end;
        slewing_d          = 1'b0;
        clear_slew_d       = clear_slew;
        recentred_d        = recentred;
        stby_flag_clear    = 1'b0;

        do_start   = 1'b0;
        do_search  = 1'b0;
        do_change  = 1'b0;
        do_acquire = 1'b0;
        do_track   = 1'b0;
        do_fail    = 1'b0;
        do_standby = 1'b0;
        flush      = 1'b0;
        move_up    = 1'b0;
        move_down  = 1'b0;
        word_up    = 1'b0;
        word_down  = 1'b0;
        fine_word  = 1'b0;
        past_end   = 1'b0;
        skipped    = 1'b0;
        coast      = 1'b0;
        fresh_word = 1'b0;
        saturated_move = 1'b0;
        outward_end    = 1'b0;
        leave_end      = 1'b0;
        up_total   = 3'd0;
        down_total = 3'd0;
        move_size  = 8'd0;
        more_delay = 1'b0;
        less_delay = 1'b0;
        outward    = 1'b0;
        final_band = band_q;

        // Pick the action of this cycle
        if (state == ST_SETTLE) begin
            count_d = count + 5'd1;
            if (count == 5'(SETTLE_CYCLES - 1)) begin
                if (stby_flag_sync) do_standby = 1'b1;
                else                do_start   = 1'b1;
            end
        end else if (state == ST_FAIL) begin
            if (restart_pending_d) do_start = 1'b1;
        end else if (state == ST_STANDBY) begin
            if (stby_sync) begin
                count_d = '0;

                // Move a code within END_SPAN of a DAC end to the neighbouring band at
                // the code of equal delay, once, after the tails are off. A supply or
                // temperature drift then finds room either way at the wake, rather than
                // a band step with the outputs gated and a slew from a code far off.
                if (!tail_en_q && !recentred && codes_valid) begin
                    recentred_d = 1'b1;
                    if (dac_q >= 8'd255 - END_SPAN && band_q != 4'd0) begin
                        band_d = band_q - 4'd1;
                        dac_d  = dac_q - band_step;
                    end else if (dac_q <= END_SPAN && band_q != 4'd15) begin
                        band_d = band_q + 4'd1;
                        dac_d  = dac_q + band_step;
                    end
                end
            end else begin
                stby_flag_clear = 1'b1;
                count_d         = count + 5'd1;
                if (count == 5'(WAKE_CYCLES - 1)) begin
                    if (!go)                                   state_d    = ST_IDLE;
                    else if (codes_valid && !restart_pending_d) begin
                        do_acquire   = 1'b1;
                        clear_slew_d = 1'b1;
                    end
                    else                                       do_start   = 1'b1;
                end
            end
        end else if (stby_flag_sync) begin
            do_standby = 1'b1;
        end else if (restart_pending_d) begin
            do_start = 1'b1;
        end else begin
            case (state)
                ST_SEARCH: begin
                    count_d = count + 5'd1;
                    case (trial_phase)
                        // Gate the outputs before the first trial band
                        TRIAL_ENTER: begin
                            if (count == 5'(ENTER_CYCLES - 1)) begin
                                band_d        = 4'b1000;
                                dac_d         = DAC_MID;
                                trial_phase_d = TRIAL_RESET;
                                count_d       = '0;
                            end
                        end
                        TRIAL_RESET: begin
                            if (count == 5'(TRIAL_RESET_CYCLES - 1)) begin
                                trial_phase_d = TRIAL_WAIT;
                                count_d       = '0;
                            end
                        end
                        TRIAL_WAIT: begin
                            if (count == 5'(TRIAL_WAIT_CYCLES - 1)) begin
                                trial_phase_d = TRIAL_READ;
                                count_d       = '0;
                                trial_ones_d  = '0;
                            end
                        end
                        TRIAL_READ: begin
                            trial_ones_d = trial_ones + 5'(ones);
                            if (count == 5'(TRIAL_READ_CYCLES - 1)) begin
                                more_delay = pattern_fast ||
                                    (pattern_lock && trial_ones_d < 5'(TRIAL_READ_CYCLES * 2));
                                less_delay = pattern_slow ||
                                    (pattern_lock && trial_ones_d > 5'(TRIAL_READ_CYCLES * 2));
                                trial_phase_d = TRIAL_RESET;
                                count_d       = '0;
                                if (!trial_nearest) begin
                                    // Keep or clear the trial bit, then try the next
                                    if (!more_delay) band_d = band_q & ~(4'd1 << trial_bit);
                                    if (trial_bit != 2'd0) begin
                                        band_d      = band_d | (4'd1 << (trial_bit - 2'd1));
                                        trial_bit_d = trial_bit - 2'd1;
                                    end else begin
                                        // Try half a band step of extra delay on the DAC
                                        trial_nearest_d = 1'b1;
                                        dac_d           = DAC_MID - (band_step >> 1);
                                    end
                                end else if (!trial_end && ((band_q == 4'd15 && more_delay)
                                                            || (band_q == 4'd0 && less_delay))) begin
                                    // Try the end band at its DAC end before giving up
                                    trial_end_d = 1'b1;
                                    dac_d       = (band_q == 4'd0) ? 8'd255 : 8'd0;
                                end else begin
                                    outward = trial_end && (band_q == 4'd0 ? less_delay : more_delay);

                                    // Still too fast there, so the band above is nearer
                                    if (more_delay && band_q != 4'd15) final_band = band_q + 4'd1;
                                    if (outward) begin
                                        do_fail = 1'b1;
                                    end else begin
                                        do_change     = 1'b1;
                                        change_band_d = final_band;
                                        change_dac_d  = DAC_MID;
                                        change_next_d = search_next;
                                    end
                                end
                            end
                        end
                    endcase
                end

                ST_CHANGE: begin
                    count_d = count + 5'd1;
                    if (count == 5'(CHANGE_APPLY)) begin
                        band_d = change_band;
                        dac_d  = change_dac;
                    end
                    if (count == 5'(CHANGE_CYCLES - 1)) begin
                        case (change_next)
                            ST_TRACK:   do_track   = 1'b1;
                            ST_ACQUIRE: do_acquire = 1'b1;
                            default:    state_d    = ST_IDLE;
                        endcase
                    end
                end

                ST_ACQUIRE: begin
                    // A long line at band 0 cannot be searched away, so the
                    // DAC takes it and fails at its end if the input is too fast
                    if (pattern_slow && band_q != 4'd0) begin
                        do_search     = 1'b1;
                        search_next_d = ST_ACQUIRE;
                    end else begin
                        // Bang-bang on one word of four bits. A short-line pattern
                        // defers to the detector, which has the right sign for any
                        // 0 < D < 2T. At 40% duty tap 6 has fallen before tap 1
                        // samples it, so the pattern reads short up to 7 ps late.
                        fine_word = !pattern_slow && (ones == 3'd1 || ones == 3'd3);
                        word_up   = pattern_slow || ones > 3'd2;
                        word_down = !pattern_slow && ones < 3'd2;

                        // Skip the word taken while det_rst is high. ldv_des4 hands
                        // over the decisions of the 2nd to 5th comparator clocks before
                        // each edge, so that word holds two decisions from before the
                        // clear and two from the reset, and the newer of the first two
                        // comes from a tap 8 edge within 20 ps of the clk4 edge that
                        // raised det_rst, which the reset may or may not catch. A slew
                        // repeats its saturated move on it and on the word after, which
                        // holds decisions from the reset (coast); any other run holds.
                        skipped = !pattern_slow && det_rst_q;
                        coast   = !pattern_slow && slewing && (det_rst_q || fill == 4'd0)
                                  && (last_direction == 2'b01 || last_direction == 2'b10);
                        if (skipped || coast) begin
                            fine_word = 1'b0;
                            word_up   = coast && last_direction == 2'b01;
                            word_down = coast && last_direction == 2'b10;
                        end

                        // Read a word that points past a DAC end as balanced unless the
                        // last 16 fresh bits agree. Such a run needs an error near the
                        // edge of the linear range, while the integrators' start-up
                        // after a wake gives words of no ones inside the lock window.
                        past_end = (word_up && dac_q == 8'd255) || (word_down && dac_q == 8'd0);
                        if (!pattern_slow && past_end && (fine_word || !saturated_run)) begin
                            word_up   = 1'b0;
                            word_down = 1'b0;
                        end

                        // A word of one or three ones is worth a quarter code,
                        // counted in quarters for each direction. Half a code put
                        // the gear's bandwidth at 0.23 of the clk4 rate at 1.25 ps
                        // a code (bands 8 to 15 at ff) and at 0.12 at 1.1 ps a code
                        // (bands 0 to 7 at ff).
                        up_total   = 3'(quarters_up) + word_quarters;
                        down_total = 3'(quarters_down) + word_quarters;
                        move_size  = fine_word ? 8'd1 : acq_step;
                        move_up    = word_up && (!fine_word || up_total[2]);
                        move_down  = word_down && (!fine_word || down_total[2]);
                        if (fine_word && word_up)   quarters_up_d   = up_total[1:0];
                        if (fine_word && word_down) quarters_down_d = down_total[1:0];

                        // Clear the integrators on a move that reaches a DAC end. They
                        // wind up on the way in and keep the old sign for several
                        // cycles, which would read as a run that confirms the end.
                        if ((move_up && 9'(dac_q) + 9'(move_size) >= 9'd255)
                                || (move_down && dac_q <= move_size))
                            flush = 1'b1;

                        // After a wake or a band step from a DAC end, clear them after a
                        // move on a fresh saturated word too, every third cycle of a slew.
                        // Left to run through a slew they keep the old sign for about four
                        // cycles after the error has crossed zero, 5 to 7 ps of overshoot.
                        saturated_move = !pattern_slow && !fine_word && (move_up || move_down);
                        if (clear_slew && saturated_move && !coast && !det_rst_q && fill >= 4'd1)
                            flush = 1'b1;
                        slewing_d = saturated_move;

                        // Clear the remainders on a reversal or a fresh balanced word
                        fresh_word = fill >= 4'd2 && !det_rst_q;
                        if (!word_up && (word_down || fresh_word))   quarters_up_d   = 2'd0;
                        if (!word_down && (word_up || fresh_word))   quarters_down_d = 2'd0;

                        // Count sign reversals. A balanced word counts as one, so a
                        // loop that starts at zero error still leaves, but not while
                        // the detector is held in reset or in the first two words after.
                        if (word_up || word_down) begin
                            last_direction_d = {word_down, word_up};
                            if (last_direction != 2'b00 && last_direction != {word_down, word_up}
                                    && reversal_count != 3'd7)
                                reversal_count_d = reversal_count + 3'd1;
                        end else if (fresh_word && reversal_count != 3'd7) begin
                            reversal_count_d = reversal_count + 3'd1;
                        end
                        // A reversal count of zero holds the acquisition gear
                        if (reversals != 3'd0 && reversal_count_d >= reversals) do_track = 1'b1;
                    end
                end

                ST_TRACK: begin
                    if (pattern_slow && band_q != 4'd0) begin
                        do_search     = 1'b1;
                        search_next_d = ST_ACQUIRE;
                    end else if (pattern_slow || (pattern_fast && history_now[15:0] == 16'h0000)) begin
                        // A short-line pattern counts only with the detector's
                        // last 16 bits all early
                        move_size  = acq_step;
                        move_up    = pattern_slow;
                        move_down  = !pattern_slow;
                        do_acquire = 1'b1;
                    end else begin
                        track_phase_d = track_phase + 2'd1;
                        // A saturated decimation word is taken as soon as 16
                        // fresh bits are in, so that a large error is stepped off
                        // without waiting for the full sinc2 window
                        if (track_phase == 2'd3 && saturated_run) begin
                            // Clear the integrators after a saturated update. They
                            // wind up against their rails, and the unwinding would
                            // keep the old sign long after the error has crossed zero.
                            flush              = 1'b1;
                            lock_progress_d    = '0;
                            saturated_before_d = 1'b1;
                            residue_d          = 10'd512;

                            // Hand a second one in a row back to the acquisition
                            // gear, which steps every cycle
                            if (saturated_before) begin
                                lock_d     = 1'b0;
                                do_acquire = 1'b1;
                            end

                            // Take the acquisition step, 2 ps at 1.0 ps a code, so
                            // the DAC never jumps the linear range of tau_v >= 3 ps
                            move_size = acq_step;
                            move_up   = newest_one;
                            move_down = !newest_one;
                        end else if (track_phase == 2'd3 && fill == 4'(FILL_CYCLES)) begin
                            // Lock needs N unsaturated updates in the window in a row
                            saturated_before_d = 1'b0;
                            if (in_window) begin
                                if (lock_progress != 8'd255)
                                    lock_progress_d = lock_progress + 8'd1;
                                if (lock_progress_d >= lock_count) lock_d = 1'b1;
                            end else begin
                                lock_progress_d = '0;
                            end

                            // Correct in proportion to the decimated error
                            residue_d = correction_residue;
                            move_size = 8'd1;
                            move_up   = correction_sum > 12'sd1023;
                            move_down = correction_sum < 12'sd0;

                            // Leave a DAC end only while lock is low. An error at the
                            // window's edge, where lock would come and go, leaves it in
                            // the first updates of a lock count rather than after lock
                            // has failed. Lock stays high for any unsaturated error, so
                            // only a saturated update steps the band of a locked loop.
                            outward_end = (!error_negative && error != 10'sd0 && dac_q == 8'd255)
                                          || (error_negative && dac_q == 8'd0);
                            if (outward_end) begin
                                leave_end = !lock_q && (!in_window || (error_size > EDGE_COUNTS
                                                        && lock_progress < EDGE_UPDATES));
                                move_up   = leave_end && !error_negative;
                                move_down = leave_end && error_negative;
                            end
                        end
                    end
                end

                default: ;
            endcase
        end

        // Move the DAC, or step the band once the DAC sits at an end
        if (move_up) begin
            if (dac_q == 8'd255) begin
                if (band_q == 4'd0) begin
                    do_fail = 1'b1;
                end else begin
                    do_change     = 1'b1;
                    change_band_d = band_q - 4'd1;
                    change_dac_d  = 8'd255 - band_step;
                    change_next_d = ST_ACQUIRE;
                    clear_slew_d  = 1'b1;
                end
            end else begin
                dac_d = (8'd255 - dac_q < move_size) ? 8'd255 : dac_q + move_size;
            end
        end
        if (move_down) begin
            if (dac_q == 8'd0) begin
                if (band_q == 4'd15) begin
                    do_fail = 1'b1;
                end else begin
                    do_change     = 1'b1;
                    change_band_d = band_q + 4'd1;
                    change_dac_d  = band_step;
                    change_next_d = ST_ACQUIRE;
                    clear_slew_d  = 1'b1;
                end
            end else begin
                dac_d = (dac_q < move_size) ? 8'd0 : dac_q - move_size;
            end
        end

        // Start from the control fields
        if (do_start) begin
            restart_pending_d = 1'b0;
            calfail_d         = 1'b0;
            codes_valid_d     = 1'b0;
            clear_slew_d      = 1'b0;
            if (preset) begin
                do_change     = 1'b1;
                change_band_d = band_preset;
                change_dac_d  = dac_preset;
                change_next_d = !go ? ST_IDLE : (start_tracking ? ST_TRACK : ST_ACQUIRE);
            end else if (go) begin
                do_search     = 1'b1;
                search_next_d = start_tracking ? ST_TRACK : ST_ACQUIRE;
            end else begin
                state_d = ST_IDLE;
            end
        end

        // Apply the transition, later ones take priority
        if (do_track) begin
            state_d            = ST_TRACK;
            track_phase_d      = '0;
            lock_progress_d    = '0;
            saturated_before_d = 1'b0;
            residue_d          = 10'd512;
            codes_valid_d      = 1'b1;
            clear_slew_d       = 1'b0;
        end
        if (do_acquire) begin
            state_d          = ST_ACQUIRE;
            last_direction_d = '0;
            reversal_count_d = '0;
            // Start at three quarters of a code, so the first word of one or
            // three ones after a wake or a band change moves the DAC
            quarters_up_d    = 2'd3;
            quarters_down_d  = 2'd3;
            codes_valid_d    = 1'b1;
        end
        if (do_change) begin
            state_d = ST_CHANGE;
            count_d = '0;
        end
        if (do_search) begin
            state_d         = ST_SEARCH;
            count_d         = '0;
            band_d          = band_q;
            dac_d           = dac_q;
            trial_bit_d     = 2'd3;
            trial_nearest_d = 1'b0;
            trial_end_d     = 1'b0;
            trial_phase_d   = TRIAL_ENTER;
            codes_valid_d   = 1'b0;
            clear_slew_d    = 1'b0;
        end
        if (do_fail) begin
            state_d   = ST_FAIL;
            calfail_d = 1'b1;
        end
        if (do_standby) begin
            state_d     = ST_STANDBY;
            count_d     = '0;
            recentred_d = 1'b0;
        end

        // Lock lives only inside one tracking run
        if (state_d != ST_TRACK || state != ST_TRACK) lock_d = 1'b0;

        // Register the gates from the next state
        gate_d = (state_d == ST_ACQUIRE) || (state_d == ST_TRACK) || (state_d == ST_IDLE);
        if (state_d == ST_SEARCH)
            det_rst_d = (trial_phase_d == TRIAL_RESET) || (trial_phase_d == TRIAL_ENTER);
        else
            det_rst_d = ((state_d != ST_ACQUIRE) && (state_d != ST_TRACK)) || flush;

        // Switch the tails off while standby is held. They come back on for the
        // wake count, so the line and the detector settle before acquisition.
        // The bias settle and a calibration failure wait with them off too.
        tail_en_d = !(stby_sync && (state_d == ST_STANDBY || state_d == ST_SETTLE
                                    || state_d == ST_FAIL));
    end

    always_ff @(posedge clk4 or negedge rst4_n) begin
        if (!rst4_n) begin
            state            <= ST_SETTLE;
            count            <= '0;
            band_q           <= 4'd8;
            dac_q            <= DAC_MID;
            gate_q           <= 1'b0;
            det_rst_q        <= 1'b1;
            tail_en_q        <= 1'b0;
            lock_q           <= 1'b0;
            calfail_q        <= 1'b0;
            codes_valid      <= 1'b0;
            restart_pending  <= 1'b0;
            change_band      <= 4'd8;
            change_dac       <= DAC_MID;
            change_next      <= ST_ACQUIRE;
            search_next      <= ST_ACQUIRE;
            trial_bit        <= 2'd3;
            trial_nearest    <= 1'b0;
            trial_phase      <= TRIAL_RESET;
            trial_ones       <= '0;
            last_direction   <= '0;
            reversal_count   <= '0;
            quarters_up      <= 2'd0;
            quarters_down    <= 2'd0;
            track_phase      <= '0;
            lock_progress    <= '0;
            saturated_before <= 1'b0;
            residue          <= 10'd512;
            trial_end        <= 1'b0;
            slewing          <= 1'b0;
            clear_slew       <= 1'b0;
            recentred        <= 1'b0;
        end else begin
            state            <= state_d;
            count            <= count_d;
            band_q           <= band_d;
            dac_q            <= dac_d;
            gate_q           <= gate_d;
            det_rst_q        <= det_rst_d;
            tail_en_q        <= tail_en_d;
            lock_q           <= lock_d;
            calfail_q        <= calfail_d;
            codes_valid      <= codes_valid_d;
            restart_pending  <= restart_pending_d;
            change_band      <= change_band_d;
            change_dac       <= change_dac_d;
            change_next      <= change_next_d;
            search_next      <= search_next_d;
            trial_bit        <= trial_bit_d;
            trial_nearest    <= trial_nearest_d;
            trial_phase      <= trial_phase_d;
            trial_ones       <= trial_ones_d;
            last_direction   <= last_direction_d;
            reversal_count   <= reversal_count_d;
            quarters_up      <= quarters_up_d;
            quarters_down    <= quarters_down_d;
            track_phase      <= track_phase_d;
            lock_progress    <= lock_progress_d;
            saturated_before <= saturated_before_d;
            residue          <= residue_d;
            trial_end        <= trial_end_d;
            slewing          <= slewing_d;
            clear_slew       <= clear_slew_d;
            recentred        <= recentred_d;
        end
    end

    // Keep the detector history and count the cycles since det_rst fell
    always_ff @(posedge clk4 or negedge rst4_n) begin
        if (!rst4_n) begin
            history <= '0;
            fill    <= '0;
        end else begin
            history <= history_now;
            if (det_rst_q)                    fill <= '0;
            else if (fill != 4'(FILL_CYCLES)) fill <= fill + 4'd1;
        end
    end

    // ------------------------------------------------------------------
    // Interpolators and outputs

    ledvern_interp interp_a (
        .clk(clk4), .rst_n(rst4_n), .target(pia_code),
        .even_select(pia_es), .odd_select(pia_os), .weight(pia_w)
    );

    ledvern_interp interp_b (
        .clk(clk4), .rst_n(rst4_n), .target(pib_code),
        .even_select(pib_es), .odd_select(pib_os), .weight(pib_w)
    );

    assign status  = {1'b0, state, 1'b0, state == ST_TRACK, calfail_q, lock_q};
    assign band    = band_q;
    assign dac     = dac_q;
    assign ph_en   = gate_q && !stby_flag;
    assign pia_en  = ph_en;
    assign pib_en  = ph_en;
    assign det_rst = det_rst_q;
    assign tail_en = tail_en_q;
    assign lock    = lock_q && !stby_flag;
    assign calfail = calfail_q;

endmodule
