// Rinwin control

module rinwin_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [51:0] tdc_q,
    input  logic        tdc_sign,
    input  logic [11:0] count,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    output logic [6:0]  band,
    output logic [9:0]  fine,
    output logic [5:0]  trim,
    output logic [1:0]  dither,
    output logic [1:0]  line,
    output logic        dco_en,
    output logic        div_en,
    output logic [1:0]  div_ratio,
    output logic        count_en,
    output logic        count_clr,
    output logic        locked
);

    // Synchronise the reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Take the TDC into flops
    // q and sign hold until the window closes, so they need no synchroniser, but q settles only
    // about 330 ps before this edge at the latest window, far too late for the decode and filter
    // (about 2.6 ns at the slow corner). They are taken into flops with no logic ahead of them,
    // and the decode, the filter, the calibration and the lock detector work on them in the next
    // cycle, so a code reaches the DCO 1.5 reference cycles after its window rather than 0.5.
    // The dither code and the loop's run go with them, so that each sample is judged with the k
    // of its own window and the filter starts on the first sample taken with the loop closed.
    logic [51:0] tdc_q_sampled;
    logic        sign_sampled;
    logic [1:0]  dither_sampled;
    logic        loop_running;
    logic        loop_sampled;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            tdc_q_sampled <= '0;
            sign_sampled <= 1'b0;
            dither_sampled <= 2'd0;
            loop_sampled <= 1'b0;
        end else begin
            tdc_q_sampled <= tdc_q;
            sign_sampled <= tdc_sign;
            dither_sampled <= dither;
            loop_sampled <= loop_running;
        end
    end

    // Decode the TDC
    logic [5:0] q;

    tdc_decoder decoder (
        .thermometer (tdc_q_sampled),
        .code        (q)
    );

    // Registers
    logic        enable;
    logic        hold;
    logic        start_request;
    logic        start_warm;
    logic        stop_request;
    logic        n_valid;
    logic [4:0]  n;
    logic        fine_write;
    logic        integrator_write;
    logic [6:0]  register_band;
    logic [1:0]  register_line;
    logic [5:0]  register_trim;
    logic [7:0]  period;
    logic [9:0]  target;
    logic [15:0] gain;
    logic [3:0]  loop_select;
    logic        dither_enable;
    logic [7:0]  dither_step;
    logic [9:0]  filter_fine;
    logic [15:0] integrator_word;
    logic [3:0]  state;
    logic        lol_event;
    logic        cal_fail;
    logic        target_up;
    logic        target_down;

    // Calibration results
    logic        cold_busy;
    logic        cold_done;
    logic        cold_fail;
    logic        cold_idle;
    logic [3:0]  cold_step;
    logic [6:0]  cold_band;
    logic [1:0]  cold_line;
    logic [9:0]  cold_fine;
    logic [5:0]  cold_trim;
    logic [7:0]  cold_period;
    logic [7:0]  cold_target;
    logic [15:0] cold_gain;
    logic        sweeping;

    control_registers registers (
        .clk              (clk),
        .rst_n            (reset_n),
        .reg_addr         (reg_addr),
        .reg_wdata        (reg_wdata),
        .reg_write        (reg_write),
        .reg_rdata        (reg_rdata),
        .count            (count),
        .q                (q),
        .sign             (sign_sampled),
        .state            (state),
        .locked           (locked),
        .lol_event        (lol_event),
        .cal_fail         (cal_fail),
        .cal_load         (cold_done),
        .cal_band         (cold_band),
        .cal_line         (cold_line),
        .cal_trim         (cold_trim),
        .cal_period       (cold_period),
        .cal_target       (cold_target),
        .cal_gain         (cold_gain),
        .target_up        (target_up),
        .target_down      (target_down),
        .fine             (fine),
        .integrator_word  (integrator_word),
        .enable           (enable),
        .hold             (hold),
        .start_request    (start_request),
        .start_warm       (start_warm),
        .stop_request     (stop_request),
        .n_valid          (n_valid),
        .n                (n),
        .fine_write       (fine_write),
        .integrator_write (integrator_write),
        .band             (register_band),
        .line             (register_line),
        .trim             (register_trim),
        .period           (period),
        .target           (target),
        .gain             (gain),
        .loop_select      (loop_select),
        .dither_enable    (dither_enable),
        .dither_step      (dither_step)
    );

    // Form the phase error in sixteenths of a code
    // The error adds back k times s for the k that this window used, which is the dither code
    // that was on the output when the sample was taken.
    logic [10:0]        dither_offset;
    logic [10:0]        q_dithered;
    logic signed [11:0] dithered_error;

    assign dither_offset  = 11'(dither_sampled) * 11'(dither_step);
    assign q_dithered     = {1'b0, q, 4'b0000} + dither_offset;
    assign dithered_error = $signed({1'b0, q_dithered}) - $signed({2'b00, target});

    // Frequency counts for the band search, the calibration and the count check
    logic        cold_count_start;
    logic [7:0]  cold_count_cycles;
    logic        check_start;
    logic        check_stop;
    logic        count_done;
    logic [11:0] count_value;

    frequency_counter counter (
        .clk       (clk),
        .rst_n     (reset_n),
        .start     (cold_count_start || check_start),
        .stop      (check_stop),
        .cycles    (check_start ? 8'd128 : cold_count_cycles),
        .count     (count),
        .div_en    (div_en),
        .count_en  (count_en),
        .count_clr (count_clr),
        .done      (count_done),
        .value     (count_value)
    );

    assign div_ratio = 2'd1;

    // Sequencer
    logic scale_start;
    logic scale_done;
    logic loop_closed;
    logic acquiring;
    logic lock_allowed;
    logic lock_found;
    logic lock_lost;
    logic timed_out;
    logic start_cold;
    logic stop_cold;

    sequencer control_sequencer (
        .clk           (clk),
        .rst_n         (reset_n),
        .start_request (start_request),
        .stop_request  (stop_request),
        .warm          (start_warm),
        .n_valid       (n_valid),
        .hold          (hold),
        .n             (n),
        .scale_done    (scale_done),
        .lock_found    (lock_found),
        .lock_lost     (lock_lost),
        .timed_out     (timed_out),
        .cold_done     (cold_done),
        .cold_fail     (cold_fail),
        .cold_step     (cold_step),
        .count_done    (count_done),
        .count_value   (count_value),
        .state         (state),
        .cold_start    (start_cold),
        .cold_stop     (stop_cold),
        .scale_start   (scale_start),
        .loop_closed   (loop_closed),
        .acquiring     (acquiring),
        .lock_allowed  (lock_allowed),
        .locked        (locked),
        .lol_event     (lol_event),
        .cal_fail      (cal_fail),
        .check_start   (check_start),
        .check_stop    (check_stop)
    );

    // Stop the calibration's clock while it idles in lock
    // Every start and stop passes the gate, and the gate closes only once the cold start has
    // no pulse or count in flight, so the frozen state is its plain idle state.
    logic cold_clock;
    logic cold_clock_enable;

    assign cold_clock_enable = !locked || !cold_idle || start_cold || stop_cold;

    clock_gate calibration_gate (
        .clk       (clk),
        .enable    (cold_clock_enable),
        .gated_clk (cold_clock)
    );

    // Band search and calibration
    cold_start calibration (
        .clk          (cold_clock),
        .rst_n        (reset_n),
        .start        (start_cold),
        .stop         (stop_cold),
        .n            (n),
        .q            (q),
        .q_dithered   (q_dithered),
        .sign         (sign_sampled),
        .count_done   (count_done),
        .count_value  (count_value),
        .count_start  (cold_count_start),
        .count_cycles (cold_count_cycles),
        .band         (cold_band),
        .line         (cold_line),
        .fine         (cold_fine),
        .trim         (cold_trim),
        .period       (cold_period),
        .target       (cold_target),
        .gain         (cold_gain),
        .sweeping     (sweeping),
        .busy         (cold_busy),
        .done         (cold_done),
        .fail         (cold_fail),
        .idle         (cold_idle),
        .step         (cold_step)
    );

    // Filter
    // The gain division starts on the edge that loads the calibration, so the
    // divider reads P and K straight from the calibration on a cold handover.
    loop_filter filter (
        .clk              (clk),
        .rst_n            (reset_n),
        .phase_error      (dithered_error),
        .period           (cold_done ? cold_period : period),
        .gain             (cold_done ? cold_gain : gain),
        .loop_select      (loop_select),
        .scale_start      (scale_start),
        .scale_done       (scale_done),
        .run              (loop_running && loop_sampled),
        .acquiring        (acquiring),
        .fine_write       (fine_write),
        .integrator_write (integrator_write),
        .preset           (cold_done),
        .preset_fine      (cold_fine),
        .write_data       (reg_wdata),
        .fine             (filter_fine),
        .integrator_word  (integrator_word)
    );

    // Run the filter on samples taken with the loop closed and not held
    assign loop_running = loop_closed && !hold;

    // Drive the codes from the calibration until its handover
    assign band = cold_busy || cold_done ? cold_band : register_band;
    assign line = cold_busy || cold_done ? cold_line : register_line;
    assign trim = cold_busy || cold_done ? cold_trim : register_trim;
    assign fine = cold_busy || cold_done ? cold_fine : filter_fine;

    // Lock detection
    lock_detector detector (
        .clk          (clk),
        .rst_n        (reset_n),
        .acquiring    (acquiring),
        .locked       (locked),
        .hold         (hold),
        .lock_allowed (lock_allowed),
        .phase_error  (dithered_error),
        .period       (period),
        .fine         (fine),
        .lock_found   (lock_found),
        .lock_lost    (lock_lost),
        .timed_out    (timed_out)
    );

    // Align q* while locked
    alignment background (
        .clk         (clk),
        .rst_n       (reset_n),
        .run         (locked && !hold),
        .sign        (sign_sampled),
        .target_up   (target_up),
        .target_down (target_down)
    );

    // Draw the dither code for the next window
    // The LFSR steps twice an edge so that both bits of k are fresh. It restarts from its seed
    // whenever the sequencer is idle, so every start runs the same sequence.
    localparam logic [14:0] DITHER_SEED = 15'h1D2B;

    logic [14:0] lfsr;
    logic        feedback_first;
    logic        feedback_second;
    logic        dither_run;

    assign feedback_first  = lfsr[14] ^ lfsr[13];
    assign feedback_second = lfsr[13] ^ lfsr[12];
    assign dither_run      = dither_enable && !sweeping;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            lfsr <= DITHER_SEED;
            dither <= 2'd0;
        end else if (state == 4'd0) begin
            lfsr <= DITHER_SEED;
            dither <= 2'd0;
        end else if (!hold) begin
            lfsr <= {lfsr[12:0], feedback_first, feedback_second};
            dither <= dither_run ? {feedback_first, feedback_second} : 2'd0;
        end else begin
            dither <= 2'd0;
        end
    end

    // Enable the DCO with the enable bit
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            dco_en <= 1'b0;
        else
            dco_en <= enable;
    end

endmodule
