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

    // Decode the TDC
    // q and sign hold until the window closes, so both are taken on this edge without a synchroniser.
    logic [5:0] q;

    tdc_decoder decoder (
        .thermometer (tdc_q),
        .code        (q)
    );

    // Registers
    logic        enable;
    logic        hold;
    logic        start_request;
    logic        start_warm;
    logic        stop_request;
    logic        n_valid;
    logic        fine_write;
    logic        integrator_write;
    logic [7:0]  period;
    logic [7:0]  target;
    logic [15:0] gain;
    logic [3:0]  loop_select;
    logic        dither_enable;
    logic [7:0]  dither_step;
    logic [15:0] integrator_word;
    logic [3:0]  state;
    logic        lol_event;

    control_registers registers (
        .clk              (clk),
        .rst_n            (reset_n),
        .reg_addr         (reg_addr),
        .reg_wdata        (reg_wdata),
        .reg_write        (reg_write),
        .reg_rdata        (reg_rdata),
        .count            (count),
        .q                (q),
        .sign             (tdc_sign),
        .state            (state),
        .locked           (locked),
        .lol_event        (lol_event),
        .fine             (fine),
        .integrator_word  (integrator_word),
        .enable           (enable),
        .hold             (hold),
        .start_request    (start_request),
        .start_warm       (start_warm),
        .stop_request     (stop_request),
        .n_valid          (n_valid),
        .fine_write       (fine_write),
        .integrator_write (integrator_write),
        .band             (band),
        .trim             (trim),
        .period           (period),
        .target           (target),
        .gain             (gain),
        .loop_select      (loop_select),
        .dither_enable    (dither_enable),
        .dither_step      (dither_step)
    );

    // Form the phase errors
    // The dithered error adds back k times s for the k that this window used, which is the
    // dither code still on the output at this edge. It is in sixteenths of a code. The raw
    // error, in quarter codes, is what loss of lock judges.
    logic [10:0]        dither_offset;
    logic signed [11:0] dithered_error;
    logic signed [9:0]  raw_error;

    assign dither_offset  = 11'(dither) * 11'(dither_step);
    assign dithered_error = $signed({1'b0, q, 4'b0000} + {1'b0, dither_offset}) -
                            $signed({2'b00, target, 2'b00});
    assign raw_error      = $signed({2'b00, q, 2'b00}) - $signed({2'b00, target});

    // Sequencer
    logic scale_start;
    logic scale_done;
    logic loop_closed;
    logic acquiring;
    logic lock_found;
    logic lock_lost;
    logic timed_out;

    sequencer control_sequencer (
        .clk           (clk),
        .rst_n         (reset_n),
        .start_request (start_request),
        .stop_request  (stop_request),
        .warm          (start_warm),
        .n_valid       (n_valid),
        .scale_done    (scale_done),
        .lock_found    (lock_found),
        .lock_lost     (lock_lost),
        .timed_out     (timed_out),
        .state         (state),
        .scale_start   (scale_start),
        .loop_closed   (loop_closed),
        .acquiring     (acquiring),
        .locked        (locked),
        .lol_event     (lol_event)
    );

    // Filter
    loop_filter filter (
        .clk              (clk),
        .rst_n            (reset_n),
        .phase_error      (dithered_error),
        .period           (period),
        .gain             (gain),
        .loop_select      (loop_select),
        .scale_start      (scale_start),
        .scale_done       (scale_done),
        .run              (loop_closed && !hold),
        .fine_write       (fine_write),
        .integrator_write (integrator_write),
        .write_data       (reg_wdata),
        .fine             (fine),
        .integrator_word  (integrator_word)
    );

    // Lock detection
    lock_detector detector (
        .clk         (clk),
        .rst_n       (reset_n),
        .acquiring   (acquiring),
        .locked      (locked),
        .hold        (hold),
        .lock_error  (dithered_error),
        .phase_error (raw_error),
        .period      (period),
        .fine        (fine),
        .lock_found  (lock_found),
        .lock_lost   (lock_lost),
        .timed_out   (timed_out)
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
    assign dither_run      = dither_enable && state != 4'd0 && !hold;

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

    // Gate the divider and counter off
    // The count check that uses them is not built yet, so the ratio stays at code 1.
    assign div_en    = 1'b0;
    assign div_ratio = 2'd1;
    assign count_en  = 1'b0;
    assign count_clr = 1'b0;

endmodule
