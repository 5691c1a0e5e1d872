// Line select test

`timescale 1ns/1ps

module line_test;

    localparam int      STDERR = 32'h8000_0002;
    localparam realtime HALF_PERIOD = 2.0;
    localparam int      TIME_LIMIT = 2000;

    localparam logic [3:0] STEP_GAIN = 4'd6;
    localparam logic [3:0] STEP_FREQUENCY = 4'd7;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        stop = 1'b0;
    logic [4:0]  n = 5'd16;
    logic [5:0]  q = 6'd20;
    logic [11:0] count = 12'd0;
    logic        count_start;
    logic [7:0]  count_cycles;
    logic        count_done;
    logic [11:0] count_value;
    logic [6:0]  band;
    logic [1:0]  line;
    logic [9:0]  fine;
    logic [5:0]  trim;
    logic [7:0]  period;
    logic [7:0]  target;
    logic [15:0] gain;
    logic        sweeping;
    logic        busy;
    logic        done;
    logic        fail;
    logic [3:0]  step;
    logic        div_en;
    logic        count_en;
    logic        count_clr;

    cold_start dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (start),
        .stop         (stop),
        .n            (n),
        .q            (q),
        .q_dithered   (11'd0),
        .sign         (1'b0),
        .count_done   (count_done),
        .count_value  (count_value),
        .count_start  (count_start),
        .count_cycles (count_cycles),
        .band         (band),
        .line         (line),
        .fine         (fine),
        .trim         (trim),
        .period       (period),
        .target       (target),
        .gain         (gain),
        .sweeping     (sweeping),
        .busy         (busy),
        .done         (done),
        .fail         (fail),
        .step         (step)
    );

    frequency_counter counter (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (count_start),
        .stop      (stop),
        .cycles    (count_cycles),
        .count     (count),
        .div_en    (div_en),
        .count_en  (count_en),
        .count_clr (count_clr),
        .done      (count_done),
        .value     (count_value)
    );

    always #HALF_PERIOD clk = !clk;

    int failures = 0;
    int cases = 0;

    // Expected select from N S and the cold start's own limits
    function automatic int expected_select(input int product);
        if (product > dut.LINE_LIMIT_3)
            return 3;
        if (product > dut.LINE_LIMIT_2)
            return 2;
        if (product > dut.LINE_LIMIT_1)
            return 1;
        return 0;
    endfunction

    // Run one cold start to its frequency step with q spanning span_low and span_high codes
    // The counts sit exactly on 16N at mid-scale, so the walk ends on its first count, and rise
    // with fine so that the gain is positive.
    task automatic run_case(input int n_value, input int span_low, input int span_high, input int base);
        int    expected;
        int    waited;
        int    index;
        logic  held;
        string notes;

        cases++;
        expected = expected_select(n_value * (span_low > span_high ? span_low : span_high));
        n = 5'(n_value);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        held = 1'b1;
        waited = 0;
        index = 0;
        while (step != STEP_FREQUENCY && busy && waited < TIME_LIMIT) begin
            count = fine == 10'd256 ? 12'(16 * n_value - 10) : fine == 10'd768 ? 12'(16 * n_value + 10) :
                    12'(16 * n_value);
            if (step == STEP_GAIN && fine == 10'd256)
                q = 6'(base + index % span_low);
            else if (step == STEP_GAIN && fine == 10'd768)
                q = 6'(base + index % span_high);
            else
                q = 6'(base);
            index++;
            if (line != 2'd3)
                held = 1'b0;
            @(negedge clk);
            waited++;
        end
        if (step != STEP_FREQUENCY || line != 2'(expected) || !held) begin
            notes = "";
            if (!held)
                notes = {notes, ", select 3 not held through the counts"};
            if (step != STEP_FREQUENCY)
                notes = {notes, ", the frequency step was not reached"};
            failures++;
            $fdisplay(STDERR, "line_test: FAIL N = %0d, spans %0d and %0d: select %0d, expected %0d%s", n_value,
                      span_low, span_high, line, expected, notes);
        end

        // Stop before the sweeps
        stop = 1'b1;
        @(negedge clk);
        stop = 1'b0;
    endtask

    int picked [0:3];

    initial begin
        $fdisplay(STDERR, "line_test: limits %0d, %0d and %0d", dut.LINE_LIMIT_3, dut.LINE_LIMIT_2, dut.LINE_LIMIT_1);
        #1 rst_n = 1'b0;
        #5 rst_n = 1'b1;
        @(negedge clk);
        if (line != 2'd3) begin
            failures++;
            $fdisplay(STDERR, "line_test: FAIL select %0d after reset", line);
        end

        // Sweep N and the span across every limit, with the larger span in either count
        for (int i = 0; i < 4; i++)
            picked[i] = 0;
        for (int n_value = 12; n_value <= 24; n_value++) begin
            $fdisplay(STDERR, "line_test: N = %0d", n_value);
            for (int span = 8; span <= 40; span++) begin
                run_case(n_value, span, span - 5, 3 + n_value % 4);
                run_case(n_value, span - 7, span, 10);
                picked[expected_select(n_value * span)]++;
            end
        end
        for (int i = 0; i < 4; i++) begin
            $fdisplay(STDERR, "line_test: select %0d expected in %0d sweeps", i, picked[i]);
            if (picked[i] == 0) begin
                failures++;
                $fdisplay(STDERR, "line_test: FAIL no case reaches select %0d", i);
            end
        end

        $fdisplay(STDERR, "line_test: %0d cases, %0d failures", cases, failures);
        $display("line_cases = %0d", cases);
        $display("line_failures = %0d", failures);
        $finish;
    end

endmodule
