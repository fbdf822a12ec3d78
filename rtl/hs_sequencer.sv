module hs_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        resume,
    input  logic [1:0]  mode,
    input  logic [4:0]  popcount,
    input  logic        sign,
    input  logic        valid,
    input  logic        early,
    input  logic        late,
    input  logic        slip_fast,
    input  logic        slip_slow,
    input  logic        line_running,
    input  logic [7:0]  filter_fine,
    input  logic [5:0]  manual_coarse,
    input  logic [7:0]  manual_fine,
    input  logic [5:0]  preset_ki,
    input  logic [5:0]  preset_kp,
    output logic        search_start,
    input  logic        search_done,
    input  logic [5:0]  search_coarse,
    input  logic [7:0]  search_fine,
    input  logic [7:0]  step,
    input  logic [7:0]  search_code,
    output logic        cal_start,
    output logic        cal_cancel,
    input  logic        cal_centring,
    input  logic        cal_freeze,
    input  logic [7:0]  cal_fine,
    input  logic        cal_done,
    input  logic        cal_pass,
    input  logic [5:0]  cal_ki,
    input  logic [5:0]  cal_kp,
    output logic        lock_enable,
    output logic        lock_clear,
    input  logic        lock_lost,
    input  logic        lock_steady,
    input  logic [12:0] lock_sum,
    output logic [7:0]  step_used,
    output logic [5:0]  coarse,
    output logic [7:0]  fine,
    output logic        inj_en,
    output logic        fallback,
    output logic        filter_rst_n,
    output logic [7:0]  filter_preset,
    output logic [5:0]  ki,
    output logic [5:0]  kp,
    output logic        lost,
    output logic [3:0]  state_code,
    output logic        trimmed,
    output logic        measuring,
    output logic        bias_restart
);

    localparam logic [1:0] AUTOMATIC      = 2'd0;
    localparam logic [1:0] FORCE_FALLBACK = 2'd2;
    localparam logic [1:0] MANUAL_CODES   = 2'd3;

    localparam logic [3:0] RUNNING_CYCLES = 4'd8;
    localparam logic [8:0] BIAS_LIMIT     = 9'd200;
    localparam logic [8:0] PULLIN_LIMIT   = 9'd384;
    localparam logic [3:0] QUIET_CYCLES   = 4'd8;
    localparam logic [8:0] FLAG_RANGE     = 9'd24;
    localparam logic [5:0] SLIP_STEPS     = 6'd4;
    localparam logic [5:0] SLIP_QUIET     = 6'd32;
    localparam logic [3:0] SLIP_GAP       = 4'd8;
    localparam logic [7:0] WIDEN_STEP     = 8'd8;
    localparam logic [1:0] WIDEN_LIMIT    = 2'd3;
    localparam logic [8:0] REVERSAL_GAP   = 9'd3;
    localparam logic [8:0] REVERSAL_SPAN  = 9'd16;

    typedef enum logic [2:0] {STARTUP, SEARCH, PULLIN, CALIBRATE, TRACK, MANUAL} state_t;

    state_t     state;
    logic [8:0]  timer;
    logic [3:0]  quiet;
    logic [7:0]  code;
    logic [5:0]  band;
    logic        run;
    logic        calibrated;
    logic        sign_seen;
    logic        sign_before;
    logic        valid_before;
    logic        valid_earlier;
    logic        trim_started;
    logic [12:0] first_sum;
    logic [7:0]  step_trimmed;
    logic        step_known;
    logic [5:0]  step_band;
    logic [7:0]  start_code;
    logic [5:0]  start_band;
    logic [7:0]  anchor;
    logic [7:0]  origin;
    logic [5:0]  since_slip;
    logic        pending_fast;
    logic [5:0]  since_valid;
    logic        pending_slow;
    logic        slip_raise;
    logic [3:0]  slip_gap;
    logic        resuming;
    logic        stale;
    logic        stale_before;
    logic [3:0]  running_cycles;
    logic        step_pending;
    logic        measure_move;
    logic [5:0]  trim_band;
    logic [1:0]  measure_stage;
    logic [7:0]  since_move;
    logic [5:0]  since_window;
    logic [7:0]  window_offset;
    logic [12:0] window_first;
    logic [12:0] window_second;
    logic [3:0]  held;
    logic [1:0]  widened;
    logic        reversed;
    logic [7:0]  reversal_code;

    logic        saturated;
    logic        raise;
    logic        lower;
    logic        running;
    logic [7:0]  current;
    logic        top_rail;
    logic        bottom_rail;
    logic        move_up;
    logic        move_down;
    logic        beyond_end;
    logic [5:0]  move_band;
    logic signed [6:0]  band_offset;
    logic signed [13:0] step_change;
    logic signed [13:0] step_shifted;
    logic [7:0]  step_move;
    logic [7:0]  moved_down;
    logic [7:0]  moved_up;
    logic        pullin_step;
    logic        track_move;
    logic        reversal;
    logic        settled_reversal;
    logic [7:0]  reversal_mid;
    logic        reversals_near;
    logic        reversals_apart;
    logic [7:0]  reversal_landing;
    logic        restart_now;
    logic        pullin_expired;
    logic        may_raise;
    logic        may_lower;
    logic        anchor_reset;
    logic        blocked;
    logic        widen;
    logic        caught;
    logic        slip_search;
    logic        slip_expected;
    logic        slip_fast_kept;
    logic        slip_slow_kept;
    logic        slip_reversed;
    logic        step_up;
    logic        step_down;
    logic [7:0]  code_next;
    logic        trim_start;
    logic        trim_end;
    logic [7:0]  first_average;
    logic        trim_up;
    logic        trim_can_up;
    logic        trim_can_down;
    logic        trim_move;
    logic [7:0]  trim_code;
    logic [12:0] sum_difference;
    logic [8:0]  step_measured;
    logic        started;
    logic        bias_expired;
    logic        measure_start;
    logic        measure_first;
    logic        measure_second;
    logic signed [13:0] window_change;
    logic signed [21:0] drift_share;
    logic signed [21:0] landing;
    logic signed [21:0] landing_distance;
    logic [21:0] landing_step;
    logic [16:0] step_drifted;

    // pull-in direction: the flags outside the window, the rails or the sign arbiter inside it
    assign saturated = popcount == 5'd0 || popcount == 5'd31;
    always_comb begin
        if (!valid) begin
            // both flags put the window half a reference period away, where either way closes in
            raise = early;
            lower = late && !early;
        end else if (fallback) begin
            raise = sign;
            lower = !sign;
        end else begin
            raise = popcount == 5'd31;
            lower = popcount == 5'd0;
        end
    end

    // band move at a rail, the fine code shifted by the measured step
    assign running     = run && !cal_freeze;
    assign current     = running ? filter_fine : cal_freeze ? cal_fine : code;
    assign top_rail    = current == 8'd255;
    assign bottom_rail = current == 8'd0;
    assign step_used   = trimmed ? step_trimmed : step;

    // The bands are about equal in frequency, so a band is worth fewer fine codes the higher it lies, about
    // 1/32 less a band at 400 MHz. A measured step belongs to the pair of bands that it was measured on, and
    // a move between other bands takes 1/32 of it off for each band above that pair.
    assign move_band    = top_rail ? band : band - 6'd1;
    assign band_offset  = $signed({1'b0, move_band}) - $signed({1'b0, step_band});
    assign step_change  = 14'(band_offset) * $signed({9'd0, step_used[7:5]});
    assign step_shifted = $signed({6'd0, step_used}) - step_change;
    assign step_move    = !(trimmed && step_known) ? step_used
                        : step_shifted < 14'sd1 ? 8'd1 : step_shifted > 14'sd255 ? 8'd255 : step_shifted[7:0];
    assign moved_down  = current > step_move ? current - step_move : 8'd0;
    assign moved_up    = 9'(current) + 9'(step_move) > 9'd255 ? 8'd255 : current + step_move;
    assign pullin_step = state == PULLIN && !running;
    assign track_move  = (state == CALIBRATE && running) || state == TRACK;
    assign move_up     = ((pullin_step && step_up) || track_move) && top_rail;
    assign move_down   = ((pullin_step && step_down) || track_move) && bottom_rail;
    assign beyond_end  = (move_up && band == 6'd63) || (move_down && band == 6'd0);

    // the first valid cycle after a slip holds an edge that was not injected, so its sign is
    // not used and a reversal needs three valid cycles in a row
    assign reversal    = valid && valid_before && sign_seen && sign != sign_before;

    // With a positive injection share an edge that slipped into the window decays toward its settled skew
    // and can cross zero on its own, far from the lock code. Fallback pull-in therefore ends at the second
    // reversal within one run of valid cycles, when the code has walked back across the lock code. The
    // delay takes the walk at least 3 codes past the lock code each way, so two reversals closer than that
    // come from a negative share's alternating decay, and the later one counts as the first again. Two
    // reversals within 16 codes straddle the lock code, and the filter starts midway between them.
    assign reversals_near   = 9'(code) <= 9'(reversal_code) + REVERSAL_SPAN
                           && 9'(reversal_code) <= 9'(code) + REVERSAL_SPAN;
    assign reversals_apart  = 9'(code) >= 9'(reversal_code) + REVERSAL_GAP
                           || 9'(reversal_code) >= 9'(code) + REVERSAL_GAP;
    assign settled_reversal = state == PULLIN && fallback && reversal && reversed && reversals_apart;
    assign reversal_mid     = 8'((9'(code) + 9'(reversal_code) + 9'd1) >> 1);
    assign reversal_landing = reversals_near ? reversal_mid : code;
    assign lost        = beyond_end || (state == TRACK && lock_lost);
    assign restart_now = restart || lost;

    // outside the window the flags give the side of the phase, not of the frequency, and stepping on them
    // alone circles the lock code. Held within 24 codes of the counted code, the line walks the phase into
    // the window slowly enough to be caught there.
    assign may_raise    = 9'(code) < 9'(anchor) + FLAG_RANGE;
    assign may_lower    = 9'(code) + FLAG_RANGE > 9'(anchor);
    assign anchor_reset = state != PULLIN || pullin_expired || move_up || move_down || (!valid && slip_search);

    // An anchor that is off toward the flags' side leaves the phase walk only the rest of the 24 codes,
    // too slow to reach the window within the pull-in limit. Each 16 cycles held at the range limit move
    // the anchor 8 codes toward the code, twice at most, so that the offset stays inside the window.
    assign blocked = state == PULLIN && !valid && !slip_search
                  && ((raise && !may_raise) || (lower && !may_lower));
    assign widen   = blocked && held == 4'd15 && widened != WIDEN_LIMIT
                  && (raise ? anchor <= 8'd255 - WIDEN_STEP : anchor >= WIDEN_STEP);

    // The widening only speeds up the phase walk, so once the window holds the reference for two cycles
    // the code drops it at once instead of stepping it back one code a cycle.
    assign caught = state == PULLIN && !running && valid && valid_before && !valid_earlier
                 && ((anchor > origin && code >= anchor) || (anchor < origin && code <= anchor));

    // the line slips a whole cycle against the reference only with a frequency error, so a slip gives
    // the sign of the frequency, which the flags do not. Each slip steps the code for four cycles, and
    // the flags take over once 32 cycles pass without a slip. A slip that the flags' own offset from
    // the anchor explains is expected and left alone. The 24 codes of that offset slip the line once in 13
    // cycles or more, so slips closer than 8 cycles come from the line's own frequency and always count.
    // Each widening takes a cycle off that gap, because 40 codes slip the line about once in 8 cycles.
    // a capture edge close to the reference edge reads one line cycle over and then one under, so a slip
    // is held for a cycle and dropped when the opposite one follows. Slips count only after 32 cycles
    // without a valid one, when the flags alone have not brought the edge into the window.
    assign slip_fast_kept = pending_fast && !slip_slow && since_valid >= SLIP_QUIET;
    assign slip_slow_kept = pending_slow && !slip_fast && since_valid >= SLIP_QUIET;
    assign slip_search    = since_slip < SLIP_QUIET;
    // A slip against the last one after its steps means that the lock frequency lies within those steps,
    // with the line edge next to a capture boundary. Stepping again would carry the code back and forth
    // across it for good, so the search ends there and the flags walk the phase from that code.
    assign slip_reversed  = slip_search && since_slip >= SLIP_STEPS
                         && ((slip_fast_kept && slip_raise) || (slip_slow_kept && !slip_raise));
    assign slip_expected  = !slip_search && slip_gap >= SLIP_GAP - 4'(widened)
                         && ((slip_fast_kept && code > anchor) || (slip_slow_kept && code < anchor));
    always_comb begin
        if (valid) begin
            step_up   = raise;
            step_down = lower;
        end else if (slip_search) begin
            step_up   = since_slip < SLIP_STEPS && slip_raise;
            step_down = since_slip < SLIP_STEPS && !slip_raise;
        end else begin
            step_up   = raise && may_raise;
            step_down = lower && may_lower;
        end
    end

    // an expired pull-in starts again from the counted codes, because a stuck converter will have run
    // the code far from them
    assign pullin_expired = state == PULLIN && !fallback && timer == PULLIN_LIMIT - 9'd1
                         && !(valid && !saturated && quiet == QUIET_CYCLES - 4'd1);

    // the counted step is good to a count in 32 N, some 20% at N = 8, so the first steady window
    // moves the band once toward mid scale and the second one gives the step from the loop itself
    assign trim_start     = state == TRACK && lock_steady && !trim_started && !move_up && !move_down;
    assign trim_end       = state == TRACK && lock_steady && trim_started && !trimmed && !move_up && !move_down;
    // the band that takes the code toward mid scale, if its code stays 16 inside the fine range,
    // otherwise the counted step is kept
    assign first_average  = 8'((14'(lock_sum) + 14'd16) >> 5);
    assign trim_can_up    = band != 6'd63 && 9'(first_average) >= 9'(step) + 9'd16;
    assign trim_can_down  = band != 6'd0 && 9'(first_average) + 9'(step) <= 9'd239;
    assign trim_up        = trim_can_up && (first_average >= 8'd128 || !trim_can_down);
    assign trim_move      = trim_can_up || trim_can_down;
    assign trim_code      = trim_up ? first_average - step : first_average + step;
    assign sum_difference = first_sum > lock_sum ? first_sum - lock_sum : lock_sum - first_sum;
    assign step_measured  = 9'((14'(sum_difference) + 14'd16) >> 5);

    // A fixed wait would start the search on a line that is not running yet, and its first bit would read
    // too slow. The search waits for eight cycles in a row that each count four line cycles or more, and
    // the bias is restarted after 200 cycles without them.
    assign started      = line_running && running_cycles == RUNNING_CYCLES - 4'd1;
    assign bias_expired = timer == BIAS_LIMIT - 9'd1;

    // Where the trim cannot move the band, the counted step is kept until the first band move in lock,
    // which is then the measurement: the rail code before it and the steady windows after it give the
    // step. Lock is held low in between, as during the trim, because the move shifted the code by a step
    // that can be 15% off.
    assign measuring      = measure_move || (trim_started && !trimmed);
    assign measure_start  = state == TRACK && step_pending && !measure_move && (move_up || move_down);
    assign measure_first  = state == TRACK && measure_move && measure_stage != 2'd2 && lock_steady
                         && !move_up && !move_down && !(measure_stage == 2'd1 && since_window == 6'd31);
    assign measure_second = measure_first && measure_stage == 2'd1 && since_window == 6'd63;

    // The line drifts on while the loop settles after the move, which at 1e-5 a cycle moved the first
    // steady window 5 to 7% of a step in fallback. The drift between the first steady window and the one
    // 64 cycles after it is taken back to the cycle of the move: landing = first - (second - first) *
    // offset / 64, in sums of 32 codes, with the offset from the move to the first window's centre. The
    // window between them is passed over, and an unsteady second window starts the pair again.
    assign window_change    = $signed({1'b0, window_second}) - $signed({1'b0, window_first});
    assign drift_share      = (22'(window_change) * $signed({14'd0, window_offset})) >>> 6;
    assign landing          = $signed({9'd0, window_first}) - drift_share;
    assign landing_distance = $signed({9'd0, first_sum}) - landing;
    assign landing_step     = landing_distance < 0 ? 22'(-landing_distance) : 22'(landing_distance);
    assign step_drifted     = 17'((landing_step + 22'd16) >> 5);

    always_comb begin
        code_next = code;
        case (state)
            STARTUP: code_next = resuming && mode != MANUAL_CODES ? manual_fine : 8'd128;
            SEARCH:  code_next = search_done ? search_code : 8'd128;
            PULLIN:
                if (pullin_expired)
                    code_next = start_code;
                else if (move_up)
                    code_next = moved_down;
                else if (move_down)
                    code_next = moved_up;
                else if (caught)
                    code_next = code - anchor + origin;
                else if (settled_reversal)
                    code_next = reversal_landing;
                else if (step_up)
                    code_next = code + 8'd1;
                else if (step_down)
                    code_next = code - 8'd1;
            MANUAL:  code_next = manual_fine;
            default:
                if (trim_start && trim_move)
                    code_next = trim_code;
                else if (move_up)
                    code_next = moved_down;
                else if (move_down)
                    code_next = moved_up;
                else
                    code_next = current;
        endcase
        if (restart_now)
            code_next = 8'd128;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= STARTUP;
            timer        <= '0;
            quiet        <= '0;
            code         <= 8'd128;
            band         <= 6'd32;
            run          <= 1'b0;
            fallback     <= 1'b0;
            calibrated   <= 1'b0;
            sign_seen    <= 1'b0;
            sign_before  <= 1'b0;
            valid_before <= 1'b0;
            valid_earlier <= 1'b0;
            origin       <= 8'd128;
            trim_started <= 1'b0;
            trimmed      <= 1'b0;
            first_sum    <= '0;
            step_trimmed <= '0;
            step_known   <= 1'b0;
            step_band    <= '0;
            start_code   <= 8'd128;
            start_band   <= 6'd32;
            anchor       <= 8'd128;
            since_slip   <= SLIP_QUIET;
            pending_fast <= 1'b0;
            pending_slow <= 1'b0;
            since_valid  <= '0;
            slip_raise   <= 1'b0;
            slip_gap     <= '0;
            resuming     <= 1'b0;
            stale        <= 1'b1;
            stale_before <= 1'b1;
            running_cycles <= '0;
            step_pending <= 1'b0;
            trim_band    <= 6'd32;
            measure_stage <= '0;
            since_move   <= '0;
            since_window <= '0;
            window_offset <= '0;
            window_first <= '0;
            window_second <= '0;
            measure_move <= 1'b0;
            bias_restart <= 1'b0;
            held         <= '0;
            widened      <= '0;
            reversed     <= 1'b0;
            reversal_code <= 8'd128;
        end else if (restart_now) begin
            state        <= STARTUP;
            timer        <= '0;
            quiet        <= '0;
            code         <= 8'd128;
            band         <= 6'd32;
            run          <= 1'b0;
            fallback     <= 1'b0;
            calibrated   <= 1'b0;
            sign_seen    <= 1'b0;
            trim_started <= 1'b0;
            trimmed      <= 1'b0;
            step_pending <= 1'b0;
            step_known   <= 1'b0;
            measure_move <= 1'b0;
            running_cycles <= '0;
            bias_restart <= 1'b0;
            resuming     <= resume;
            reversed     <= 1'b0;
        end else begin
            code         <= code_next;
            resuming     <= 1'b0;
            bias_restart <= 1'b0;
            valid_before <= valid;
            valid_earlier <= valid_before;
            // the readings of the first two cycles after a jump of the codes still belong to the old ones
            stale <= state != PULLIN || pullin_expired || move_up || move_down || caught;
            stale_before <= stale;
            if (state != PULLIN || !fallback || !valid || move_up || move_down || caught)
                reversed <= 1'b0;
            else if (reversal) begin
                reversed      <= 1'b1;
                reversal_code <= code;
            end
            if (anchor_reset) begin
                anchor  <= code_next;
                origin  <= code_next;
                held    <= '0;
                widened <= '0;
            end else if (widen) begin
                anchor  <= raise ? anchor + WIDEN_STEP : anchor - WIDEN_STEP;
                held    <= '0;
                widened <= widened + 2'd1;
            end else if (blocked) begin
                held <= held + 4'd1;
            end
            if (state != PULLIN || (valid && valid_before))
                since_valid <= '0;
            else if (since_valid != 6'd63)
                since_valid <= since_valid + 6'd1;
            pending_fast <= state == PULLIN && !valid && slip_fast && !pending_slow;
            pending_slow <= state == PULLIN && !valid && slip_slow && !pending_fast;
            if (state != PULLIN || (valid && valid_before) || slip_reversed)
                since_slip <= SLIP_QUIET;
            else if ((slip_fast_kept || slip_slow_kept) && !slip_expected) begin
                since_slip <= '0;
                slip_raise <= slip_slow_kept;
            end else if (slip_search)
                since_slip <= since_slip + 6'd1;
            if (state != PULLIN || slip_fast_kept || slip_slow_kept)
                slip_gap <= '0;
            else if (slip_gap != 4'd15)
                slip_gap <= slip_gap + 4'd1;
            if (since_move != 8'd255)
                since_move <= since_move + 8'd1;
            if (since_window != 6'd63)
                since_window <= since_window + 6'd1;
            if (move_up)
                band <= band + 6'd1;
            else if (move_down)
                band <= band - 6'd1;

            case (state)
                STARTUP: begin
                    timer          <= timer + 9'd1;
                    running_cycles <= line_running ? running_cycles + 4'd1 : 4'd0;
                    if (mode == MANUAL_CODES)
                        state <= MANUAL;
                    else if (resuming) begin
                        // the mode and manual codes of the write are read here, a cycle after it
                        band       <= manual_coarse;
                        start_band <= manual_coarse;
                        start_code <= manual_fine;
                        fallback   <= mode == FORCE_FALLBACK;
                        timer      <= '0;
                        quiet      <= '0;
                        sign_seen  <= 1'b0;
                        state      <= PULLIN;
                    end else if (started) begin
                        timer          <= '0;
                        running_cycles <= '0;
                        state          <= SEARCH;
                    end else if (bias_expired) begin
                        timer          <= '0;
                        running_cycles <= '0;
                        bias_restart   <= 1'b1;
                    end
                end

                SEARCH:
                    if (search_done) begin
                        band       <= search_coarse;
                        start_band <= search_coarse;
                        start_code <= search_code;
                        fallback   <= mode == FORCE_FALLBACK;
                        quiet      <= '0;
                        timer      <= '0;
                        sign_seen  <= 1'b0;
                        state      <= PULLIN;
                    end

                PULLIN: begin
                    sign_seen   <= valid && valid_before && !stale && !stale_before;
                    sign_before <= sign;
                    if (fallback) begin
                        if (settled_reversal) begin
                            run   <= 1'b1;
                            state <= TRACK;
                        end
                    end else begin
                        timer <= timer + 9'd1;
                        quiet <= (valid && !saturated) ? quiet + 4'd1 : 4'd0;
                        if (valid && !saturated && quiet == QUIET_CYCLES - 4'd1) begin
                            run   <= 1'b1;
                            timer <= '0;
                            if (mode == AUTOMATIC && !trim_started)
                                state <= CALIBRATE;
                            else
                                state <= TRACK;
                        end else if (pullin_expired) begin
                            // only automatic mode falls back, a forced stochastic mode tries again
                            band      <= start_band;
                            timer     <= '0;
                            quiet     <= '0;
                            sign_seen <= 1'b0;
                            fallback  <= mode == AUTOMATIC;
                        end
                    end
                end

                CALIBRATE:
                    if (cal_done) begin
                        if (cal_pass) begin
                            calibrated <= 1'b1;
                            state      <= TRACK;
                        end else begin
                            run       <= 1'b0;
                            fallback  <= 1'b1;
                            sign_seen <= 1'b0;
                            state     <= PULLIN;
                        end
                    end

                TRACK:
                    if (measure_start) begin
                        measure_move  <= 1'b1;
                        measure_stage <= 2'd0;
                        since_move    <= '0;
                        first_sum     <= {current, 5'd0};
                        step_band     <= move_band;
                        // the bang-bang filter slews a counted step's error back at a quarter of a code a
                        // cycle, so fallback takes the new band through pull-in at a code a cycle
                        if (fallback) begin
                            run       <= 1'b0;
                            sign_seen <= 1'b0;
                            state     <= PULLIN;
                        end
                    end else if (measure_second) begin
                        window_second <= lock_sum;
                        measure_stage <= 2'd2;
                    end else if (measure_first) begin
                        window_first  <= lock_sum;
                        window_offset <= since_move - 8'd15;
                        since_window  <= '0;
                        measure_stage <= 2'd1;
                    end else if (measure_move && measure_stage == 2'd2) begin
                        measure_move <= 1'b0;
                        step_pending <= 1'b0;
                        if (step_drifted != 17'd0 && step_drifted <= 17'd255) begin
                            step_trimmed <= step_drifted[7:0];
                            step_known   <= 1'b1;
                        end
                    end else if (trim_start && !trim_move) begin
                        trim_started <= 1'b1;
                        trimmed      <= 1'b1;
                        step_trimmed <= step;
                        step_known   <= 1'b0;
                        step_pending <= 1'b1;
                    end else if (trim_start) begin
                        trim_started <= 1'b1;
                        first_sum    <= lock_sum;
                        band         <= trim_up ? band + 6'd1 : band - 6'd1;
                        trim_band    <= trim_up ? band + 6'd1 : band - 6'd1;
                        step_band    <= trim_up ? band : band - 6'd1;
                        run          <= 1'b0;
                        quiet        <= '0;
                        timer        <= '0;
                        sign_seen    <= 1'b0;
                        state        <= PULLIN;
                    end else if (trim_end) begin
                        // The 16 codes of margin rest on the counted step, which can be 20% off at N = 8, so
                        // the trim's band can miss the line and its rail move bring the code back. Both
                        // windows then lie in one band, and the first band move in lock measures instead.
                        trimmed <= 1'b1;
                        if (band != trim_band) begin
                            step_trimmed <= step;
                            step_known   <= 1'b0;
                            step_pending <= 1'b1;
                        end else if (step_measured != 9'd0 && step_measured <= 9'd255) begin
                            step_trimmed <= step_measured[7:0];
                            step_known   <= 1'b1;
                        end else begin
                            step_trimmed <= step;
                            step_known   <= 1'b0;
                        end
                    end

                default: ;
            endcase
        end
    end

    assign search_start = !restart_now && state == STARTUP && !resuming && started && mode != MANUAL_CODES;
    assign cal_start    = !restart_now && state == PULLIN && !fallback && mode == AUTOMATIC && !trim_started
                        && valid && !saturated && quiet == QUIET_CYCLES - 4'd1;
    assign cal_cancel   = restart_now;
    assign lock_enable  = state == TRACK;
    assign lock_clear   = move_up || move_down;

    // the filter follows the next code while it is not running, so it takes over without a step
    assign filter_rst_n = running && !restart_now && !move_up && !move_down && !(trim_start && trim_move);
    always_comb begin
        if (cal_freeze)
            filter_preset = cal_fine;
        else
            filter_preset = code_next;
    end

    assign ki = calibrated ? cal_ki : preset_ki;
    assign kp = calibrated ? cal_kp : preset_kp;

    always_comb begin
        case (state)
            SEARCH: begin
                coarse = search_coarse;
                fine   = search_fine;
            end
            MANUAL: begin
                coarse = manual_coarse;
                fine   = manual_fine;
            end
            default: begin
                coarse = band;
                fine   = current;
            end
        endcase
    end
    assign inj_en = state == PULLIN || state == CALIBRATE || state == TRACK || state == MANUAL;

    always_comb begin
        case (state)
            STARTUP:   state_code = 4'd0;
            SEARCH:    state_code = 4'd1;
            PULLIN:    state_code = 4'd2;
            CALIBRATE: state_code = cal_centring ? 4'd3 : 4'd4;
            TRACK:     state_code = 4'd5;
            MANUAL:    state_code = 4'd6;
            default:   state_code = 4'd15;
        endcase
    end

endmodule
