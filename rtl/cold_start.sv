// Cold-start band search and calibration

module cold_start (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        stop,
    input  logic [4:0]  n,
    input  logic [5:0]  q,
    input  logic [10:0] q_dithered,
    input  logic        sign,
    input  logic        count_done,
    input  logic [11:0] count_value,
    output logic        count_start,
    output logic [7:0]  count_cycles,
    output logic [6:0]  band,
    output logic [1:0]  line,
    output logic [9:0]  fine,
    output logic [5:0]  trim,
    output logic [7:0]  period,
    output logic [7:0]  target,
    output logic [15:0] gain,
    output logic        sweeping,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic        idle,
    output logic [3:0]  step
);

    localparam logic [3:0] STEP_BAND_SEARCH = 4'd4;
    localparam logic [3:0] STEP_BAND_WALK   = 4'd5;
    localparam logic [3:0] STEP_GAIN        = 4'd6;
    localparam logic [3:0] STEP_FREQUENCY   = 4'd7;
    localparam logic [3:0] STEP_SWEEP       = 4'd8;
    localparam logic [3:0] STEP_BANG_BANG   = 4'd9;
    localparam logic [3:0] STEP_TARGET      = 4'd10;

    localparam int SWEEP_SAMPLES = 64;
    localparam int AVERAGE_SAMPLES = 32;
    localparam int SIGN_LIMIT = 63;
    localparam int WALK_MOVES = 4;
    localparam int TRIM_TRIAL = 8;
    localparam int CROSSING_MARGIN = 6;
    localparam int SIGN_RUN_LIMIT = 8;
    localparam int RAIL_MARGIN = 16;
    localparam logic [31:0] SLIP_TARGET = 32'd13107;

    // Line select limits on N S
    localparam int LINE_LIMIT_3 = 339;
    localparam int LINE_LIMIT_2 = 307;
    localparam int LINE_LIMIT_1 = 264;

    typedef enum logic [5:0] {
        IDLE, SEARCH_COUNT, WALK_COUNT,
        GAIN_LOW, GAIN_HIGH, GAIN_DECIDE, STEP_DIVIDE, DELTA_DIVIDE,
        PLUS_SETTLE, PLUS_SWEEP, MINUS_SETTLE, MINUS_SWEEP, MINUS_REPLAY,
        RATE_PLUS, RATE_MINUS, RATE_PRODUCT, PERIOD_DIVIDE, PERIOD_PRODUCT, GAIN_DIVIDE, CORRECT_DIVIDE,
        BANG_WAIT, MEASURE_SETTLE, MEASURE, MEASURE_DECIDE, CROSSING_CHECK, SHIFT_DIVIDE,
        TRIM_DIVIDE, TRIM_APPLY, FINISH
    } phase_t;

    phase_t phase;

    // Shared sequential divider
    logic        divide_start;
    logic [31:0] dividend;
    logic [23:0] divisor;
    logic [19:0] quotient;
    logic        divide_done;

    gain_divider divider (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend (dividend),
        .divisor  (divisor),
        .quotient (quotient),
        .done     (divide_done)
    );

    // Shared sequential multiplier
    logic        multiply_start;
    logic        multiply_accumulate;
    logic [19:0] multiplicand;
    logic [9:0]  multiplier;
    logic [31:0] product;
    logic        multiply_done;

    shift_multiplier #(
        .MULTIPLICAND_WIDTH (20),
        .MULTIPLIER_WIDTH   (10),
        .PRODUCT_WIDTH      (32)
    ) multiplier_unit (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (multiply_start),
        .accumulate   (multiply_accumulate),
        .multiplicand (multiplicand),
        .multiplier   (multiplier),
        .product      (product),
        .done         (multiply_done)
    );

    // Count targets
    logic [11:0] target_32;
    logic [11:0] target_64;
    assign target_32 = 12'(n) << 3;
    assign target_64 = 12'(n) << 4;

    // Band search and walk state
    logic [2:0]  bit_index;
    logic [11:0] best_count;
    logic [11:0] best_error;
    logic [6:0]  best_band;
    logic [2:0]  moves;
    logic [11:0] count_low;
    logic [11:0] count_high;
    logic [11:0] count_error;

    assign count_error = count_value > target_64 ? count_value - target_64 : target_64 - count_value;

    // Keep the search bit when the count is fast, because a higher band adds load
    logic [6:0] band_kept;
    assign band_kept = count_value > target_32 ? band : band & ~(7'd1 << bit_index);

    // End the walk after four moves, on an exact count, or at the end of the bands
    logic walk_done;
    assign walk_done = moves == 3'(WALK_MOVES) || count_error == 12'd0 ||
                       (count_value < target_64 && band == 7'd0) ||
                       (count_value > target_64 && band == 7'd127);

    // Choose the line select from N times the larger span of q in the gain counts
    // The span S is P in codes at select 3, where tau is about 4000 / (N S) ps. A large N S
    // means a short tau, which needs a heavier load.
    logic [6:0]  line_span;
    logic [11:0] line_product;
    logic [1:0]  line_select;

    assign line_product = 12'(n) * 12'(line_span);
    assign line_select  = line_product > 12'(LINE_LIMIT_3) ? 2'd3 :
                          line_product > 12'(LINE_LIMIT_2) ? 2'd2 :
                          line_product > 12'(LINE_LIMIT_1) ? 2'd1 : 2'd0;

    // Frequency and sweep codes
    logic [9:0]  fine_start;
    logic [9:0]  delta;
    logic [9:0]  fine_plus;
    logic [9:0]  fine_minus;
    logic [9:0]  fine_corrected;
    logic [9:0]  bang_base;
    logic [15:0] gain_estimate;

    // Bang-bang step of delta / 8, at least one code, with a drift term of at most an eighth of it
    // A code acts 1.5 cycles after its window, which widens the bang-bang swing, and delta / 4
    // carried the edge past the arming point at ff, 19.8 ps ahead of the reference. The drift
    // term integrates the sign a code a cycle, so it tracks the drift that noise leaves after the
    // correction. Its bound keeps the step within 9 delta / 64, and a bound of a quarter of the
    // step lost 2 of 128 starts at ff with 1.2 ps a cycle of drift to the arming point.
    logic signed [6:0] bang_drift;
    logic signed [6:0] drift_now;
    logic signed [6:0] drift_limit;

    assign bang_base   = delta >> 3 == 10'd0 ? 10'd1 : delta >> 3;
    assign drift_limit = $signed({1'b0, 6'(bang_base >> 3)});

    // Clamp a signed code to the fine range
    function automatic logic [9:0] clamp_fine(input logic signed [12:0] code);
        if (code < 0)
            clamp_fine = 10'd0;
        else if (code > 13'sd1023)
            clamp_fine = 10'd1023;
        else
            clamp_fine = code[9:0];
    endfunction

    // Limit the quotients to the codes they become
    logic [9:0]  step_size;
    logic [9:0]  delta_next;
    logic [19:0] correction_rounded;
    logic [10:0] correction;

    assign step_size          = quotient > 20'd1023 ? 10'd1023 : quotient[9:0];
    assign delta_next         = quotient > 20'd511 ? 10'd511 : (quotient == 20'd0 ? 10'd1 : quotient[9:0]);
    assign correction_rounded = (quotient + 20'd1) >> 1;
    assign correction         = correction_rounded > 20'd2047 ? 11'd2047 : correction_rounded[10:0];

    // Take the frequency step towards 16N from the mid-scale count
    logic [9:0] fine_stepped;
    logic       end_band;

    assign fine_stepped = best_count > target_64 ? clamp_fine(13'sd512 - $signed({3'b000, step_size}))
                                                 : clamp_fine(13'sd512 + $signed({3'b000, step_size}));
    assign end_band     = band == 7'd0 || band == 7'd127;

    // Move each sweep's second half delta / 16 further from fine_start
    // A sweep that slips a whole fraction of a period a cycle (1/5 of it at ff, N = 15) puts
    // the DCO edge on the same few phases all sweep long, and these can all miss the sign's
    // early window between the arming point and the reference edge, which is only 19 ps wide
    // at ff. The second half slips 0.0125 period a cycle faster, which carries the edge across
    // the gaps. fine_plus and fine_minus hold each sweep's mean code, and the split shrinks
    // near a rail so that the second half is never clamped.
    logic [9:0] split;
    logic [9:0] plus_code;
    logic [9:0] minus_code;
    logic [9:0] plus_split;
    logic [9:0] minus_split;

    assign plus_code   = clamp_fine($signed({3'b000, fine_start}) + $signed({3'b000, delta_next}));
    assign minus_code  = clamp_fine($signed({3'b000, fine_start}) - $signed({3'b000, delta}));
    assign plus_split  = delta_next >> 5 <= (10'd1023 - plus_code) >> 1 ? delta_next >> 5 : (10'd1023 - plus_code) >> 1;
    assign minus_split = delta >> 5 <= minus_code >> 1 ? delta >> 5 : minus_code >> 1;

    // Sweep sample store, shifted one sample a cycle
    logic [5:0] samples [0:SWEEP_SAMPLES-1];
    logic [6:0] sample_count;
    logic [5:0] q_min;
    logic [5:0] q_max;
    logic [6:0] span_plus;

    // Slip accumulators, one set a sweep
    logic signed [12:0] slip_sum_plus;
    logic signed [12:0] slip_sum_minus;
    logic [6:0]         steps_plus;
    logic [6:0]         steps_minus;
    logic [11:0]        wrap_sum_plus;
    logic [11:0]        wrap_sum_minus;
    logic [6:0]         wraps_plus;
    logic [6:0]         wraps_minus;
    logic [5:0]         previous_plus;
    logic [5:0]         previous_minus;
    logic [19:0]        rate_plus;
    logic [19:0]        rate_minus;
    logic [20:0]        rate_difference;

    // Classify a step as a wrap when it exceeds half the span of q
    // The -delta steps are judged on a replay against the span of both sweeps, because a +delta
    // sweep that hardly slips spans only a few codes.
    logic signed [6:0] step_plus;
    logic signed [6:0] step_minus;
    logic [6:0]        step_plus_size;
    logic [6:0]        step_minus_size;
    logic              wrap_plus;
    logic              wrap_minus;
    logic [6:0]        span_both;

    assign step_plus       = $signed({1'b0, samples[0]}) - $signed({1'b0, previous_plus});
    assign step_minus      = $signed({1'b0, samples[0]}) - $signed({1'b0, previous_minus});
    assign step_plus_size  = step_plus < 0 ? 7'(-step_plus) : 7'(step_plus);
    assign step_minus_size = step_minus < 0 ? 7'(-step_minus) : 7'(step_minus);
    assign wrap_plus       = {step_plus_size, 1'b0} > {1'b0, span_plus};
    assign span_both       = 7'(q_max - q_min) + 7'd1;
    assign wrap_minus      = {step_minus_size, 1'b0} > {1'b0, span_both};

    // Take the size of each slip sum for the rate division
    logic [12:0] slip_size_plus;
    logic [12:0] slip_size_minus;

    assign slip_size_plus  = slip_sum_plus < 0 ? 13'(-slip_sum_plus) : 13'(slip_sum_plus);
    assign slip_size_minus = slip_sum_minus < 0 ? 13'(-slip_sum_minus) : 13'(slip_sum_minus);

    // Signed slip rates in codes a cycle with eight fractional bits
    logic signed [21:0] signed_rate_plus;
    logic signed [21:0] signed_rate_minus;
    logic signed [21:0] signed_difference;

    assign signed_rate_plus  = slip_sum_plus < 0 ? -$signed({2'b00, rate_plus}) : $signed({2'b00, rate_plus});
    assign signed_rate_minus = slip_sum_minus < 0 ? -$signed({2'b00, rate_minus}) : $signed({2'b00, rate_minus});
    assign signed_difference = signed_rate_minus - signed_rate_plus;

    // Feed the multiplier as each quotient arrives
    // The wrap products run beside the rate divisions and add up in place. The period product
    // forms the gain's divisor, and the correction's product runs beside the gain division.
    logic [9:0] fine_difference;
    assign fine_difference = fine_plus - fine_minus;

    always_comb begin
        multiply_start = 1'b0;
        multiply_accumulate = 1'b0;
        multiplicand = quotient;
        multiplier = 10'(wraps_plus);
        case (phase)
            RATE_PLUS:
                multiply_start = divide_done;
            RATE_MINUS: begin
                multiply_start = divide_done;
                multiply_accumulate = 1'b1;
                multiplier = 10'(wraps_minus);
            end
            PERIOD_DIVIDE: begin
                multiply_start = divide_done;
                multiplicand = 20'(fine_difference);
                multiplier = 10'(quotient[7:0]);
            end
            PERIOD_PRODUCT: begin
                multiply_start = multiply_done;
                multiplicand = rate_plus;
                multiplier = fine_difference;
            end
            default: ;
        endcase
    end

    // Target measurement
    logic [5:0]  sign_cycles;
    logic        sign_previous;
    logic [2:0]  sign_run;
    logic        rewaited;
    logic [15:0] average_sum;
    logic [10:0] raw_sum;
    logic [5:0]  measure_min;
    logic [5:0]  measure_max;
    logic [9:0]  measured;
    logic [9:0]  measured_raw;
    logic [9:0]  measured_previous;
    logic        previous_valid;
    logic [9:0]  trim_shift;
    logic        trim_final;

    // Start the drift term afresh with each pull, though not when a lost edge resumes it
    assign drift_now = phase == BANG_WAIT && sign_cycles == 6'd0 && !rewaited ? 7'sd0 : bang_drift;

    // Judge the mean of q without k s against the middle half of the observed span
    // q* carries k s, so it lies 1.5 s above the middle of the codes that the four windows
    // read. With a half-code step that is 0.75 code, and a q* at the low edge of the middle
    // half put the k = 3 window on the wrap of q at ss, N = 24.
    logic [9:0] middle_low;
    logic [9:0] middle_high;
    logic [9:0] centre;
    logic       measure_wrapped;
    logic       centred;

    assign middle_low      = {2'b00, q_min, 2'b00} + 10'(q_max - q_min);
    assign middle_high     = {2'b00, q_max, 2'b00} - 10'(q_max - q_min);
    assign centre          = 10'(q_min) + 10'(q_max) << 1;
    assign measure_wrapped = {1'b0, measure_max - measure_min} > 7'(span_both >> 1);
    assign centred         = !measure_wrapped && measured_raw >= middle_low && measured_raw <= middle_high;

    // Distance to move the earlier mean of q down onto the centre, modulo P, in quarter codes
    logic [10:0] centre_distance;
    assign centre_distance = measured_previous >= centre ? 11'(measured_previous - centre)
                                                         : 11'(measured_previous) + 11'(period) - 11'(centre);

    // Sign changes seen in the sweeps, with the q of the first sample after each
    logic       sweep_sign;
    logic [5:0] plus_early_q;
    logic [5:0] plus_late_q;
    logic [5:0] minus_early_q;
    logic [5:0] minus_late_q;
    logic       plus_early_seen;
    logic       plus_late_seen;
    logic       minus_early_seen;
    logic       minus_late_seen;
    logic       crossing_checked;

    // Unwrapped sum of q for a measurement that straddles the wrap
    // Each sample is unwrapped against the measurement's first one: a sample more than half
    // the span below it is raised by P, one half the span or more above it is lowered by P,
    // and every sample carries one P more so that none goes below zero. A fixed cut at half
    // the span split a q* that sat near it (a cold start at ss, N = 24, whose q lay at 3 to
    // 5 with its wrapped samples at 11, against a cut at 5).
    logic [16:0] unwrapped_sum;
    logic [11:0] unwrapped;
    logic [11:0] unwrapped_sample;
    logic [7:0]  unwrapped_code;
    logic [7:0]  unwrapped_min;
    logic [7:0]  unwrapped_max;
    logic [5:0]  measure_first;
    logic [5:0]  unwrap_reference;
    logic signed [7:0] unwrap_offset;
    logic [1:0]  unwrap_periods;

    assign unwrap_reference = sample_count == 7'd0 ? q : measure_first;
    assign unwrap_offset    = $signed({2'b00, q}) - $signed({2'b00, unwrap_reference});
    assign unwrap_periods   = unwrap_offset < -$signed({1'b0, span_both >> 1}) ? 2'd2 :
                              unwrap_offset >= $signed({1'b0, span_both >> 1}) ? 2'd0 : 2'd1;
    assign unwrapped_sample = 12'(q_dithered) + 12'(unwrap_periods) * 12'({period, 2'b00});
    assign unwrapped_code   = 8'(q) + 8'(unwrap_periods) * 8'(period >> 2);

    // Refuse a q* that is spread over half the span either way
    // A sign that lags q widens the bang-bang swing until no average of it means anything.
    logic target_valid;
    assign target_valid = !measure_wrapped || unwrapped_max - unwrapped_min <= 8'(span_both >> 1);

    // Take q* at trim 0 in quarter codes, modulo P
    logic [11:0] unwrapped_reduced;
    logic [10:0] crossing_target;
    assign unwrapped_reduced = unwrapped >= 12'({period, 1'b0}) ? unwrapped - 12'({period, 1'b0}) :
                               unwrapped >= 12'(period) ? unwrapped - 12'(period) : unwrapped;
    assign crossing_target   = !measure_wrapped ? 11'(measured) : 11'(unwrapped_reduced);

    // Find where each sweep crossed the reference edge
    // The sign turns early where the DCO edge passes the reference edge going earlier, which is
    // where q falls. Its other change, at the arming point, turns it late and is not used.
    logic       plus_falling;
    logic       minus_falling;
    logic       plus_crossed;
    logic       minus_crossed;
    logic [5:0] plus_crossing;
    logic [5:0] minus_crossing;

    assign plus_falling   = slip_sum_plus < 0;
    assign minus_falling  = slip_sum_minus < 0;
    assign plus_crossed   = plus_falling ? plus_early_seen : plus_late_seen;
    assign minus_crossed  = minus_falling ? minus_early_seen : minus_late_seen;
    assign plus_crossing  = plus_falling ? plus_early_q : plus_late_q;
    assign minus_crossing = minus_falling ? minus_early_q : minus_late_q;

    // Distance of each crossing past q* in the sweep's direction, from -P/4 to 3P/4
    function automatic logic signed [12:0] past_target(input logic [5:0] crossing, input logic falling,
                                                       input logic [10:0] q_star, input logic [7:0] p);
        logic signed [12:0] distance;
        distance = falling ? $signed({2'b00, q_star}) - $signed({5'b00000, crossing, 2'b00})
                           : $signed({5'b00000, crossing, 2'b00}) - $signed({2'b00, q_star});
        if (distance < -$signed({7'd0, p[7:2]}))
            distance = distance + $signed({5'b00000, p});
        if (distance >= $signed({5'b00000, p}) - $signed({7'd0, p[7:2]}))
            distance = distance - $signed({5'b00000, p});
        past_target = distance;
    endfunction

    // Judge one crossing a cycle on one shared unit, the +delta sweep's first
    logic               crossing_second;
    logic               side_crossed;
    logic               side_falling;
    logic [5:0]         side_crossing;
    logic [19:0]        side_rate;
    logic signed [12:0] side_distance;
    logic signed [12:0] plus_distance;
    logic               plus_alone;

    assign side_crossed  = crossing_second ? minus_crossed : plus_crossed;
    assign side_falling  = crossing_second ? minus_falling : plus_falling;
    assign side_crossing = crossing_second ? minus_crossing : plus_crossing;
    assign side_rate     = crossing_second ? rate_minus : rate_plus;
    assign side_distance = side_crossed ? past_target(side_crossing, side_falling, crossing_target, period) : '0;

    // Pass the two crossings when together they lie within the two sweeps' slips past q*
    // Their sum cancels the offset of the bang-bang q* from the sign's own crossing, which
    // grows with P. The limit allows a quarter of the slips more for the uneven TDC codes. A
    // sign that lags q by L cycles adds L times both slips. A sweep that slips too little to
    // cross is left out, and the one left is allowed P/16 more for the offset.
    logic signed [13:0] crossing_sum;
    logic [11:0]        slips;
    logic [7:0]         allowance;
    logic signed [13:0] crossing_limit;
    logic               sum_fits;
    logic               crossings_fit;

    assign crossing_sum   = 14'(plus_distance) + 14'(side_distance);
    assign slips          = (plus_crossed ? 12'(rate_plus >> 6) : 12'd0) + (minus_crossed ? 12'(rate_minus >> 6) : 12'd0);
    assign allowance      = plus_crossed && minus_crossed ? 8'(CROSSING_MARGIN) : 8'(CROSSING_MARGIN) + (period >> 4);
    assign crossing_limit = $signed({2'b00, slips}) + $signed({4'b0000, slips[11:2]}) + $signed({6'd0, allowance});
    assign sum_fits       = crossing_sum >= -$signed({6'd0, allowance}) && crossing_sum <= crossing_limit;

    // Hold each crossing to the window that a lone crossing gets as well
    // A lag of two cycles moves each crossing by twice its slip, and when the two together come
    // near a whole period, one of them wraps below zero and the sum falls back inside its
    // limit. Each crossing on its own stays outside its window.
    function automatic logic alone_fits(input logic crossed, input logic signed [12:0] distance,
                                        input logic [19:0] rate, input logic [7:0] p);
        logic signed [13:0] margin;
        logic signed [13:0] limit;
        margin = $signed({6'd0, 8'(CROSSING_MARGIN) + (p >> 4)});
        limit = $signed({2'b00, 12'(rate >> 6)}) + $signed({4'b0000, 10'(rate >> 8)}) + margin;
        alone_fits = !crossed || (14'(distance) >= -margin && 14'(distance) <= limit);
    endfunction

    logic side_alone;
    assign side_alone    = alone_fits(side_crossed, side_distance, side_rate, period);
    assign crossings_fit = (plus_crossed || minus_crossed) && sum_fits && plus_alone && side_alone;

    // Let the clock stop only while nothing is in flight
    assign idle = phase == IDLE && !busy && !done && !fail && !count_start && !divide_start && !sweeping;

    // Step the sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            step <= 4'd0;
            busy <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            band <= 7'd64;
            line <= 2'd3;
            fine <= 10'd512;
            trim <= 6'd0;
            period <= 8'd0;
            target <= 8'd0;
            gain <= 16'd0;
            sweeping <= 1'b0;
            count_start <= 1'b0;
            count_cycles <= 8'd32;
            divide_start <= 1'b0;
            dividend <= '0;
            divisor <= '0;
            bit_index <= '0;
            best_count <= '0;
            best_error <= '0;
            best_band <= '0;
            moves <= '0;
            count_low <= '0;
            count_high <= '0;
            line_span <= '0;
            fine_start <= '0;
            delta <= '0;
            fine_plus <= '0;
            fine_minus <= '0;
            fine_corrected <= '0;
            bang_drift <= '0;
            split <= '0;
            gain_estimate <= '0;
            for (int i = 0; i < SWEEP_SAMPLES; i++)
                samples[i] <= '0;
            sample_count <= '0;
            q_min <= '0;
            q_max <= '0;
            span_plus <= '0;
            slip_sum_plus <= '0;
            slip_sum_minus <= '0;
            steps_plus <= '0;
            steps_minus <= '0;
            wrap_sum_plus <= '0;
            wrap_sum_minus <= '0;
            wraps_plus <= '0;
            wraps_minus <= '0;
            previous_plus <= '0;
            previous_minus <= '0;
            rate_plus <= '0;
            rate_minus <= '0;
            rate_difference <= '0;
            sign_cycles <= '0;
            sign_previous <= 1'b0;
            sign_run <= '0;
            rewaited <= 1'b0;
            average_sum <= '0;
            measure_min <= '0;
            measure_max <= '0;
            measured <= '0;
            measured_raw <= '0;
            raw_sum <= '0;
            measured_previous <= '0;
            previous_valid <= 1'b0;
            trim_shift <= '0;
            trim_final <= 1'b0;
            sweep_sign <= 1'b0;
            plus_early_q <= '0;
            plus_late_q <= '0;
            minus_early_q <= '0;
            minus_late_q <= '0;
            plus_early_seen <= 1'b0;
            plus_late_seen <= 1'b0;
            minus_early_seen <= 1'b0;
            minus_late_seen <= 1'b0;
            crossing_checked <= 1'b0;
            crossing_second <= 1'b0;
            plus_distance <= '0;
            plus_alone <= 1'b0;
            unwrapped_sum <= '0;
            unwrapped <= '0;
            unwrapped_min <= '0;
            unwrapped_max <= '0;
            measure_first <= '0;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;
            count_start <= 1'b0;
            divide_start <= 1'b0;

            if (stop) begin
                phase <= IDLE;
                busy <= 1'b0;
                sweeping <= 1'b0;
            end else if (start) begin
                // Start on band 64, fine mid-scale, trim 0, the heaviest line load
                phase <= SEARCH_COUNT;
                step <= STEP_BAND_SEARCH;
                busy <= 1'b1;
                sweeping <= 1'b0;
                band <= 7'd64;
                line <= 2'd3;
                fine <= 10'd512;
                trim <= 6'd0;
                bit_index <= 3'd6;
                trim_final <= 1'b0;
                previous_valid <= 1'b0;
                crossing_checked <= 1'b0;
                crossing_second <= 1'b0;
                rewaited <= 1'b0;
                count_start <= 1'b1;
                count_cycles <= 8'd32;
            end else begin
                case (phase)
                    // Binary search on 32-cycle counts against 8N
                    SEARCH_COUNT:
                        if (count_done) begin
                            count_start <= 1'b1;
                            if (bit_index == 3'd0) begin
                                band <= band_kept;
                                phase <= WALK_COUNT;
                                step <= STEP_BAND_WALK;
                                count_cycles <= 8'd64;
                                moves <= '0;
                                best_error <= 12'hFFF;
                            end else begin
                                band <= band_kept | (7'd1 << (bit_index - 3'd1));
                                bit_index <= bit_index - 3'd1;
                            end
                        end

                    // Walk one band at a time towards 16N while the error shrinks
                    // The first count is on the band that the search found, so it always improves.
                    WALK_COUNT:
                        if (count_done) begin
                            count_start <= 1'b1;

                            // Clear the span of q for the first gain count
                            q_min <= 6'd63;
                            q_max <= 6'd0;

                            if (count_error < best_error) begin
                                best_count <= count_value;
                                best_error <= count_error;
                                best_band <= band;
                                if (walk_done) begin
                                    fine <= 10'd256;
                                    phase <= GAIN_LOW;
                                    step <= STEP_GAIN;
                                end else begin
                                    band <= count_value < target_64 ? band - 7'd1 : band + 7'd1;
                                    moves <= moves + 3'd1;
                                end
                            end else begin
                                band <= best_band;
                                fine <= 10'd256;
                                phase <= GAIN_LOW;
                                step <= STEP_GAIN;
                            end
                        end

                    // Estimate K from counts at fine 1/4 and 3/4 scale
                    // K in GAIN units is eight times the count difference over 512 codes. The span
                    // of q is taken over each count on its own, and the larger one is kept.
                    GAIN_LOW: begin
                        if (q < q_min)
                            q_min <= q;
                        if (q > q_max)
                            q_max <= q;
                        if (count_done) begin
                            count_low <= count_value;
                            line_span <= span_both;
                            q_min <= 6'd63;
                            q_max <= 6'd0;
                            fine <= 10'd768;
                            phase <= GAIN_HIGH;
                            count_start <= 1'b1;
                        end
                    end
                    GAIN_HIGH: begin
                        if (q < q_min)
                            q_min <= q;
                        if (q > q_max)
                            q_max <= q;
                        if (count_done) begin
                            count_high <= count_value;
                            if (span_both > line_span)
                                line_span <= span_both;
                            phase <= GAIN_DECIDE;
                        end
                    end

                    // Set the line select ahead of the sweeps, which measure P at it
                    GAIN_DECIDE: begin
                        line <= line_select;
                        if (count_high <= count_low) begin
                            fail <= 1'b1;
                            busy <= 1'b0;
                            phase <= IDLE;
                        end else begin
                            gain_estimate <= 16'(count_high - count_low) << 3;
                            step <= STEP_FREQUENCY;
                            dividend <= 32'(best_error) << 9;
                            divisor <= 24'(count_high - count_low);
                            divide_start <= 1'b1;
                            phase <= STEP_DIVIDE;
                        end
                    end

                    // Take one proportional step from the mid-scale count
                    // An end band whose step reaches a rail can't reach the target, and its sweeps
                    // would alias and pass, so the calibration stops here.
                    STEP_DIVIDE:
                        if (divide_done && end_band && (fine_stepped == 10'd0 || fine_stepped == 10'd1023)) begin
                            fail <= 1'b1;
                            busy <= 1'b0;
                            phase <= IDLE;
                        end else if (divide_done) begin
                            fine_start <= fine_stepped;
                            dividend <= SLIP_TARGET;
                            divisor <= 24'(gain_estimate);
                            divide_start <= 1'b1;
                            sweeping <= 1'b1;
                            phase <= DELTA_DIVIDE;
                        end

                    // Choose delta so that K times delta is about 0.2 period a cycle
                    // The dither is already off here, so the first sweep window has k = 0.
                    DELTA_DIVIDE:
                        if (divide_done) begin
                            delta <= delta_next;
                            fine <= plus_code;
                            fine_plus <= plus_code + plus_split;
                            split <= plus_split;
                            step <= STEP_SWEEP;
                            phase <= PLUS_SETTLE;
                        end

                    // Record the +delta sweep and its span of q
                    PLUS_SETTLE: begin
                        sample_count <= '0;
                        q_min <= 6'd63;
                        q_max <= 6'd0;
                        plus_early_seen <= 1'b0;
                        plus_late_seen <= 1'b0;
                        phase <= PLUS_SWEEP;
                    end
                    PLUS_SWEEP: begin
                        for (int i = 0; i < SWEEP_SAMPLES - 1; i++)
                            samples[i] <= samples[i + 1];
                        samples[SWEEP_SAMPLES - 1] <= q;
                        if (q < q_min)
                            q_min <= q;
                        if (q > q_max)
                            q_max <= q;
                        sample_count <= sample_count + 7'd1;
                        sweep_sign <= sign;
                        if (sample_count != 7'd0 && sign && !sweep_sign && !plus_early_seen) begin
                            plus_early_q <= q;
                            plus_early_seen <= 1'b1;
                        end
                        if (sample_count != 7'd0 && !sign && sweep_sign && !plus_late_seen) begin
                            plus_late_q <= q;
                            plus_late_seen <= 1'b1;
                        end

                        // Take the second half on the edge that leaves 31 slip steps in each
                        // A sample reaches this logic a cycle after its window, so the code
                        // changes on the edge of sample 30 and first acts on sample 32.
                        if (sample_count == 7'(SWEEP_SAMPLES / 2 - 2))
                            fine <= fine_plus + split;
                        if (sample_count == 7'(SWEEP_SAMPLES - 1)) begin
                            fine <= minus_code;
                            fine_minus <= minus_code - minus_split;
                            split <= minus_split;
                            phase <= MINUS_SETTLE;
                        end
                    end

                    // Record the -delta sweep while the stored +delta sweep is classified
                    MINUS_SETTLE: begin
                        span_plus <= 7'(q_max - q_min) + 7'd1;
                        sample_count <= '0;
                        slip_sum_plus <= '0;
                        slip_sum_minus <= '0;
                        steps_plus <= '0;
                        steps_minus <= '0;
                        wrap_sum_plus <= '0;
                        wrap_sum_minus <= '0;
                        wraps_plus <= '0;
                        wraps_minus <= '0;
                        minus_early_seen <= 1'b0;
                        minus_late_seen <= 1'b0;
                        phase <= MINUS_SWEEP;
                    end
                    MINUS_SWEEP: begin
                        for (int i = 0; i < SWEEP_SAMPLES - 1; i++)
                            samples[i] <= samples[i + 1];
                        samples[SWEEP_SAMPLES - 1] <= q;
                        previous_plus <= samples[0];
                        sweep_sign <= sign;
                        if (sample_count != 7'd0 && sign && !sweep_sign && !minus_early_seen) begin
                            minus_early_q <= q;
                            minus_early_seen <= 1'b1;
                        end
                        if (sample_count != 7'd0 && !sign && sweep_sign && !minus_late_seen) begin
                            minus_late_q <= q;
                            minus_late_seen <= 1'b1;
                        end
                        if (q < q_min)
                            q_min <= q;
                        if (q > q_max)
                            q_max <= q;
                        sample_count <= sample_count + 7'd1;
                        if (sample_count != 7'd0) begin
                            if (wrap_plus) begin
                                wrap_sum_plus <= wrap_sum_plus + 12'(step_plus_size);
                                wraps_plus <= wraps_plus + 7'd1;
                            end else begin
                                slip_sum_plus <= slip_sum_plus + 13'(step_plus);
                                steps_plus <= steps_plus + 7'd1;
                            end
                        end
                        if (sample_count == 7'(SWEEP_SAMPLES / 2 - 2))
                            fine <= fine_minus - split;
                        if (sample_count == 7'(SWEEP_SAMPLES - 1)) begin
                            sweeping <= 1'b0;
                            fine <= fine_start;
                            sample_count <= '0;
                            phase <= MINUS_REPLAY;
                        end
                    end

                    // Classify the stored -delta sweep
                    MINUS_REPLAY: begin
                        for (int i = 0; i < SWEEP_SAMPLES - 1; i++)
                            samples[i] <= samples[i + 1];
                        samples[SWEEP_SAMPLES - 1] <= samples[0];
                        previous_minus <= samples[0];
                        sample_count <= sample_count + 7'd1;
                        if (sample_count != 7'd0) begin
                            if (wrap_minus) begin
                                wrap_sum_minus <= wrap_sum_minus + 12'(step_minus_size);
                                wraps_minus <= wraps_minus + 7'd1;
                            end else begin
                                slip_sum_minus <= slip_sum_minus + 13'(step_minus);
                                steps_minus <= steps_minus + 7'd1;
                            end
                        end
                        if (sample_count == 7'(SWEEP_SAMPLES - 1)) begin
                            phase <= RATE_PLUS;
                            dividend <= 32'(slip_size_plus) << 8;
                            divisor <= 24'(steps_plus);
                            divide_start <= 1'b1;
                        end
                    end

                    // Slip rates in codes a cycle, eight fractional bits
                    RATE_PLUS:
                        if (divide_done) begin
                            rate_plus <= quotient;
                            dividend <= 32'(slip_size_minus) << 8;
                            divisor <= 24'(steps_minus);
                            divide_start <= 1'b1;
                            phase <= RATE_MINUS;
                        end
                    RATE_MINUS:
                        if (divide_done) begin
                            rate_minus <= quotient;
                            phase <= RATE_PRODUCT;
                        end

                    // Add the wrap steps to the wrap counts times the slip rates
                    RATE_PRODUCT:
                        if (multiply_done) begin
                            dividend <= (32'(wrap_sum_plus) + 32'(wrap_sum_minus)) * 32'd256 + product;
                            divisor <= 24'(wraps_plus + wraps_minus) << 6;
                            divide_start <= 1'b1;
                            phase <= PERIOD_DIVIDE;
                        end

                    // P is a wrap step plus one slip step, with two fractional bits
                    PERIOD_DIVIDE:
                        if (divide_done) begin
                            if (wraps_plus + wraps_minus == 7'd0 || steps_plus == 7'd0 || steps_minus == 7'd0 ||
                                quotient < 20'd32 || quotient > 20'd200 || signed_difference <= 0 ||
                                fine_plus == fine_minus) begin
                                fail <= 1'b1;
                                busy <= 1'b0;
                                phase <= IDLE;
                            end else begin
                                period <= quotient[7:0];
                                rate_difference <= signed_difference[20:0];
                                dividend <= 32'(signed_difference) << 10;
                                phase <= PERIOD_PRODUCT;
                            end
                        end
                    PERIOD_PRODUCT:
                        if (multiply_done) begin
                            divisor <= product[23:0];
                            divide_start <= 1'b1;
                            phase <= GAIN_DIVIDE;
                        end

                    // K from the two slip rates over the fine codes actually applied
                    GAIN_DIVIDE:
                        if (divide_done) begin
                            if (quotient == 20'd0) begin
                                fail <= 1'b1;
                                busy <= 1'b0;
                                phase <= IDLE;
                            end else begin
                                gain <= quotient > 20'hFFFF ? 16'hFFFF : quotient[15:0];
                                dividend <= product << 1;
                                divisor <= 24'(rate_difference);
                                divide_start <= 1'b1;
                                phase <= CORRECT_DIVIDE;
                            end
                        end

                    // Remove the +delta sweep's residual slip from its own code
                    // The correction is taken from the +delta sweep alone, so a clamp on the
                    // -delta side cannot bias it.
                    CORRECT_DIVIDE:
                        if (divide_done) begin
                            if (slip_sum_plus < 0)
                                fine_corrected <= clamp_fine($signed({3'b000, fine_plus}) - $signed({2'b00, correction}));
                            else
                                fine_corrected <= clamp_fine($signed({3'b000, fine_plus}) + $signed({2'b00, correction}));
                            sign_cycles <= '0;
                            sign_previous <= sign;
                            previous_valid <= 1'b0;
                            step <= STEP_BANG_BANG;
                            phase <= BANG_WAIT;
                        end

                    // Pull the DCO edge onto the reference edge and wait for the sign to change
                    // The sign reads late for every edge more than the arming time early, so
                    // the edge may have to slip most of a period, about 40 cycles at the step's
                    // 0.025 period a cycle. The step never grows while it waits: a code acts 1.5
                    // cycles after its window, so a doubled step carried the edge past the arming
                    // point before the sign could turn it (N = 12 to 15 at ff).
                    BANG_WAIT: begin
                        sign_cycles <= sign_cycles + 6'd1;
                        sign_previous <= sign;

                        // Stop on a corrected code inside the rail margin of an end band
                        // Lock can't rise there, so each restart would find the same band and code.
                        if (sign_cycles == 6'd0 && end_band &&
                            (fine_corrected < 10'(RAIL_MARGIN) || fine_corrected > 10'(1023 - RAIL_MARGIN))) begin
                            fail <= 1'b1;
                            busy <= 1'b0;
                            phase <= IDLE;
                        end else if (sign_cycles != 6'd0 && sign != sign_previous) begin
                            sign_run <= '0;
                            step <= STEP_TARGET;
                            phase <= MEASURE_SETTLE;
                        end else if (sign_cycles == 6'(SIGN_LIMIT)) begin
                            fail <= 1'b1;
                            busy <= 1'b0;
                            phase <= IDLE;
                        end
                    end

                    // Average the dithered q over 32 cycles while the bang-bang loop runs
                    MEASURE_SETTLE: begin
                        sign_previous <= sign;
                        sign_run <= sign == sign_previous ? sign_run + 3'd1 : 3'd0;
                        sample_count <= '0;
                        average_sum <= '0;
                        raw_sum <= '0;
                        unwrapped_sum <= '0;
                        measure_min <= 6'd63;
                        unwrapped_min <= 8'd255;
                        unwrapped_max <= 8'd0;
                        measure_max <= 6'd0;
                        phase <= MEASURE;
                    end
                    MEASURE: begin
                        sign_previous <= sign;
                        sign_run <= sign == sign_previous ? sign_run + 3'd1 : 3'd0;
                        if (sample_count == 7'd0)
                            measure_first <= q;
                        average_sum <= average_sum + 16'(q_dithered);
                        raw_sum <= raw_sum + 11'(q);
                        unwrapped_sum <= unwrapped_sum + 17'(unwrapped_sample);
                        if (unwrapped_code < unwrapped_min)
                            unwrapped_min <= unwrapped_code;
                        if (unwrapped_code > unwrapped_max)
                            unwrapped_max <= unwrapped_code;
                        if (q < measure_min)
                            measure_min <= q;
                        if (q > measure_max)
                            measure_max <= q;
                        sample_count <= sample_count + 7'd1;

                        // Resume the wait once if the first average has lost the edge
                        // The arming point also turns the sign, but the bang-bang step drives
                        // the edge away from it, so a sign that holds for eight cycles means
                        // that the wait ended there and the edge is slipping a period.
                        if (!crossing_checked && !rewaited && sign == sign_previous &&
                            sign_run == 3'(SIGN_RUN_LIMIT - 2)) begin
                            rewaited <= 1'b1;
                            sign_cycles <= '0;
                            step <= STEP_BANG_BANG;
                            phase <= BANG_WAIT;
                        end else if (sample_count == 7'(AVERAGE_SAMPLES - 1)) begin
                            phase <= MEASURE_DECIDE;
                        end
                    end
                    MEASURE_DECIDE: begin
                        measured <= 10'((average_sum + 16'd64) >> 7);
                        measured_raw <= 10'((raw_sum + 11'd4) >> 3);
                        unwrapped <= 12'((unwrapped_sum + 17'd64) >> 7);
                        if (crossing_checked)
                            phase <= TRIM_APPLY;
                        else
                            phase <= CROSSING_CHECK;
                    end

                    // Check once, at trim 0, that the sign and q come from the same cycle
                    // A sign that lags q moves each sweep's crossing a slip a cycle further past q*.
                    CROSSING_CHECK:
                        if (!crossing_second) begin
                            plus_distance <= side_distance;
                            plus_alone <= side_alone;
                            crossing_second <= 1'b1;
                        end else if (!target_valid || !crossings_fit) begin
                            fail <= 1'b1;
                            busy <= 1'b0;
                            phase <= IDLE;
                        end else begin
                            crossing_checked <= 1'b1;
                            phase <= TRIM_APPLY;
                        end

                    // Centre q* with the smallest trim, modulo P
                    // The first trial moves trim by eight codes to learn the shift of q a trim code.
                    TRIM_APPLY:
                        if (centred && !measure_wrapped) begin
                            target <= measured[7:0];
                            phase <= FINISH;
                        end else if (trim_final) begin
                            fail <= 1'b1;
                            busy <= 1'b0;
                            phase <= IDLE;
                        end else if (!previous_valid || measure_wrapped) begin
                            previous_valid <= !measure_wrapped;
                            measured_previous <= measured_raw;
                            if (7'(trim) + 7'(TRIM_TRIAL) > 7'd63) begin
                                fail <= 1'b1;
                                busy <= 1'b0;
                                phase <= IDLE;
                            end else begin
                                trim <= trim + 6'(TRIM_TRIAL);
                                phase <= MEASURE_SETTLE;
                            end
                        end else begin
                            trim_shift <= measured_previous >= measured_raw ? measured_previous - measured_raw
                                                                             : measured_previous + 10'(period) - measured_raw;
                            phase <= SHIFT_DIVIDE;
                        end
                    SHIFT_DIVIDE:
                        if (trim_shift == 10'd0) begin
                            fail <= 1'b1;
                            busy <= 1'b0;
                            phase <= IDLE;
                        end else begin
                            dividend <= 32'(centre_distance) * 32'(2 * TRIM_TRIAL) + 32'(trim_shift);
                            divisor <= 24'(trim_shift) << 1;
                            divide_start <= 1'b1;
                            phase <= TRIM_DIVIDE;
                        end
                    TRIM_DIVIDE:
                        if (divide_done) begin
                            if (quotient + 20'(trim) - 20'(TRIM_TRIAL) > 20'd63) begin
                                fail <= 1'b1;
                                busy <= 1'b0;
                                phase <= IDLE;
                            end else begin
                                trim <= 6'(quotient + 20'(trim) - 20'(TRIM_TRIAL));
                                trim_final <= 1'b1;
                                phase <= MEASURE_SETTLE;
                            end
                        end

                    FINISH: begin
                        done <= 1'b1;
                        busy <= 1'b0;
                        fine <= fine_corrected;
                        phase <= IDLE;
                    end

                    default: ;
                endcase

                // Drive the bang-bang code from the sign while the target is found
                // A set sign means the DCO edge came before the reference edge, so fine steps down.
                if (phase == BANG_WAIT || phase == MEASURE_SETTLE || phase == MEASURE ||
                    phase == MEASURE_DECIDE || phase == CROSSING_CHECK || phase == TRIM_APPLY || phase == SHIFT_DIVIDE ||
                    phase == TRIM_DIVIDE) begin
                    fine <= sign ? clamp_fine($signed({3'b000, fine_corrected}) + 13'(drift_now) - $signed({3'b000, bang_base}))
                                 : clamp_fine($signed({3'b000, fine_corrected}) + 13'(drift_now) + $signed({3'b000, bang_base}));

                    // Integrate the sign into the drift term, within its bound
                    // While the pull waits, a late sign leaves the term alone, because a faster
                    // approach from the late side would carry the edge past the reference and on
                    // to the arming point before the sign could turn it.
                    if (sign)
                        bang_drift <= drift_now > -drift_limit ? drift_now - 7'sd1 : -drift_limit;
                    else if (phase != BANG_WAIT)
                        bang_drift <= drift_now < drift_limit ? drift_now + 7'sd1 : drift_limit;
                    else
                        bang_drift <= drift_now;
                end
            end
        end
    end

endmodule
