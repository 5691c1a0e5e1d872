// Decoder and loop filter test against a phase model

`timescale 1ns/1ps

module filter_test;

    localparam int      STDERR = 32'h8000_0002;
    localparam realtime HALF_PERIOD = 2.0;

    localparam logic [3:0] CTRL = 4'd0;
    localparam logic [3:0] STATUS = 4'd1;
    localparam logic [3:0] BAND = 4'd2;
    localparam logic [3:0] FINE = 4'd3;
    localparam logic [3:0] INTEGRATOR = 4'd4;
    localparam logic [3:0] TRIM = 4'd5;
    localparam logic [3:0] PERIOD = 4'd6;
    localparam logic [3:0] TARGET = 4'd7;
    localparam logic [3:0] GAIN = 4'd8;
    localparam logic [3:0] LOOP = 4'd9;

    localparam int IDLE = 0;
    localparam int SCALE = 1;
    localparam int ACQUIRE = 2;
    localparam int LOCK = 3;
    localparam int BAND_SEARCH = 4;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [51:0] tdc_q = '0;
    logic        tdc_sign = 1'b0;
    logic [11:0] count = 12'd0;
    logic [3:0]  reg_addr = STATUS;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_rdata;
    logic [6:0]  band;
    logic [9:0]  fine;
    logic [5:0]  trim;
    logic        dco_en;
    logic        div_en;
    logic [1:0]  div_ratio;
    logic [1:0]  dither;
    logic [1:0]  line;
    logic        count_en;
    logic        count_clr;
    logic        locked;

    rinwin_control dut (.*);

    always #HALF_PERIOD clk = !clk;

    int failures = 0;
    logic [15:0] status_word;
    int state_now;
    int cases = 0;
    string case_name;

    // Record a failed check
    task automatic check(input logic ok, input string what);
        if (ok !== 1'b1) begin
            failures++;
            $fdisplay(STDERR, "filter_test: FAIL %s: %s (fine %0d, locked %b, status %h)",
                      case_name, what, fine, locked, status_word);
        end
    endtask

    // Phase model of the DCO edge against the reference, in DCO periods
    real    phase;
    real    true_gain;
    real    centre_code;
    real    target_codes;
    real    period_codes;
    int     q_driven;
    int     q_sampled = 0;
    logic   runs_sampled = 1'b0;
    int     bubble_phase = 0;
    logic   dco_running = 1'b0;
    logic   q_checked = 1'b0;

    // Reference filter
    real    alpha;
    real    alpha_acquiring;
    real    rho;
    real    model_integrator;
    real    model_fine;
    real    model_sum;
    real    model_residue;
    real    register_gain;
    logic   hold_set = 1'b0;
    int     model_errors;

    function automatic real clamp(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // Drive a thermometer code with a bubble on alternate cycles
    task automatic drive_code();
        real  level;
        logic [51:0] thermometer;
        level = $floor(target_codes + phase * period_codes + 0.5);
        q_driven = level < 0.0 ? 0 : (level > 52.0 ? 52 : int'(level));
        thermometer = '0;
        for (int i = 0; i < q_driven; i++)
            thermometer[i] = 1'b1;
        bubble_phase = !bubble_phase;
        if (bubble_phase && q_driven > 2 && q_driven < 51) begin
            thermometer[q_driven - 2] = 1'b0;
            thermometer[q_driven] = 1'b1;
        end
        tdc_q = thermometer;
    endtask

    // Run one clock with an optional register write, then check the filter
    //   The control takes q into flops on each edge and decodes and filters it on the next, so
    //   STATUS shows the code just driven, while this edge's filter step comes from the code
    //   driven a cycle before, and the filter steps only when the loop ran on both edges.
    task automatic cycle(input logic write, input logic [3:0] address, input logic [15:0] data);
        logic runs;
        logic runs_before;
        int   q_sent;
        real  error;
        @(negedge clk);
        drive_code();
        q_sent = q_sampled;
        runs_before = runs_sampled;
        q_sampled = q_driven;
        runs = (state_now == ACQUIRE || state_now == LOCK) && !hold_set;
        runs_sampled = runs;
        reg_write = write;
        reg_addr = write ? address : STATUS;
        reg_wdata = data;
        @(posedge clk);
        #0.1;
        reg_write = 1'b0;
        reg_addr = STATUS;
        #0.1;
        status_word = reg_rdata;
        state_now = int'(reg_rdata[7:4]);

        // Compare the decoder and filter with the model
        if (q_checked && reg_rdata[14:9] != 6'(q_driven)) begin
            model_errors++;
            check(1'b0, $sformatf("decoded q %0d, driven %0d", reg_rdata[14:9], q_driven));
        end
        if (runs && runs_before) begin
            error = (4.0 * q_sent - target_codes * 4.0) / (period_codes * 4.0);
            // The proportional gain is raised by half while the loop acquires
            model_sum = model_integrator + (state_now == ACQUIRE ? alpha_acquiring : alpha) / register_gain * error +
                        model_residue;
            model_fine = clamp($floor(model_sum + 0.5), 0.0, 1023.0);
            model_residue = model_sum < -0.5 || model_sum >= 1023.5 ? 0.0 : model_sum - model_fine;
            model_integrator = clamp(model_integrator + rho / register_gain * error, 0.0, 1024.0 - 1.0 / 65536.0);
            if ((fine > model_fine + 1.0 || fine < model_fine - 1.0) && model_errors < 1000 &&
                (state_now == ACQUIRE || state_now == LOCK)) begin
                model_errors++;
                if (model_errors <= 3)
                    check(1'b0, $sformatf("fine %0d, model %0.2f", fine, model_fine));
            end
        end

        // Advance the DCO phase with the new code once the warm start is issued
        if (dco_running)
            phase = phase - true_gain * (real'(fine) - centre_code);
    endtask

    task automatic idle_cycles(input int count_cycles);
        repeat (count_cycles)
            cycle(1'b0, STATUS, 16'd0);
    endtask

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        cycle(1'b1, address, data);
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        @(negedge clk);
        reg_addr = address;
        #0.1;
        data = reg_rdata;
        reg_addr = STATUS;
    endtask

    // Reset the control and load a warm start
    task automatic start_case(input string name, input logic [7:0] period_word, input logic [9:0] target_word,
                              input logic [15:0] gain_word, input logic [3:0] loop_word, input real gain_error,
                              input real start_phase, input int fine_code, input real centre,
                              input logic [4:0] n, input logic launch);
        longint alpha_words [4];
        longint rho_words [16];
        longint proportional_quotient;
        longint integral_quotient;
        alpha_words = '{5898, 3932, 7864, 4915};
        rho_words = '{28078, 12479, 49916, 19498, 53084, 23593, 94372, 36864,
                      17334, 7704, 30815, 12037, 33974, 15099, 60398, 23593};
        case_name = name;
        cases++;
        $fdisplay(STDERR, "filter_test: case %s", name);

        rst_n = 1'b0;
        hold_set = 1'b0;
        dco_running = 1'b0;
        q_checked = 1'b0;
        runs_sampled = 1'b0;
        state_now = IDLE;
        model_errors = 0;
        #1 rst_n = 1'b1;

        period_codes = real'(period_word) / 4.0;
        target_codes = real'(target_word) / 16.0;
        register_gain = real'(gain_word) / 65536.0;
        true_gain = register_gain * gain_error;

        // Take alpha and rho through the control's own gain division, truncation included
        proportional_quotient = alpha_words[loop_word[1:0]] * 65536 / (longint'(period_word) * longint'(gain_word));
        integral_quotient = rho_words[loop_word] * 256 / (longint'(period_word) * longint'(gain_word));
        alpha = real'(proportional_quotient) * real'(period_word) * register_gain / 65536.0;
        alpha_acquiring = real'(proportional_quotient + proportional_quotient / 2) * real'(period_word) *
                          register_gain / 65536.0;
        rho = real'(integral_quotient) * real'(period_word) * register_gain / 65536.0;
        phase = start_phase;
        centre_code = centre;
        model_integrator = real'(fine_code);
        model_residue = 0.0;
        model_fine = real'(fine_code);

        // Let the reset synchroniser release before checking the decoder
        idle_cycles(3);
        q_checked = 1'b1;
        write_register(BAND, 16'd70);
        write_register(FINE, 16'(fine_code));
        write_register(INTEGRATOR, 16'(fine_code * 64));
        write_register(TRIM, 16'd9);
        write_register(PERIOD, {8'd0, period_word});
        write_register(TARGET, {6'd0, target_word});
        write_register(GAIN, gain_word);
        write_register(LOOP, {12'd0, loop_word});
        write_register(CTRL, {7'd0, n, 4'b0000});
        if (launch) begin
            write_register(CTRL, {7'd0, n, 4'b0101});
            dco_running = 1'b1;
        end
    endtask

    // Run a closed-loop case and judge lock, settling and agreement with the model
    task automatic closed_loop(input string name, input logic [7:0] period_word, input logic [9:0] target_word,
                               input logic [15:0] gain_word, input logic [3:0] loop_word, input real gain_error,
                               input real start_phase, input int fine_code, input real centre);
        int  lock_cycle;
        int  first_fine;
        int  closed_edges;
        int  lock_drops;
        real phase_sum;
        start_case(name, period_word, target_word, gain_word, loop_word, gain_error, start_phase,
                   fine_code, centre, 5'd16, 1'b1);
        lock_cycle = -1;
        first_fine = -1;
        lock_drops = 0;
        closed_edges = 0;
        phase_sum = 0.0;
        for (int k = 0; k < 400; k++) begin
            logic was_locked;
            logic was_closed;
            was_locked = locked;
            was_closed = state_now == ACQUIRE || state_now == LOCK;
            idle_cycles(1);
            // The first closed edge only samples q; the second one filters it
            if (was_closed)
                closed_edges++;
            if (closed_edges == 2 && first_fine < 0)
                first_fine = fine;
            if (locked && lock_cycle < 0)
                lock_cycle = k;
            if (was_locked && !locked)
                lock_drops++;
            if (k >= 336)
                phase_sum += phase;
        end
        if (start_phase > 0.0)
            check(first_fine > fine_code, "first update raises fine for a late edge");
        else
            check(first_fine < fine_code, "first update lowers fine for an early edge");
        check(lock_cycle >= 0 && lock_cycle < 200, $sformatf("locked by cycle 200 (at %0d)", lock_cycle));
        check(lock_drops == 0, "lock held to the end");
        check(phase_sum / 64.0 * period_codes < 1.0 && phase_sum / 64.0 * period_codes > -1.0,
              $sformatf("mean phase within one code (%0.3f codes)", phase_sum / 64.0 * period_codes));
        check(model_errors == 0, $sformatf("%0d disagreements with the model", model_errors));
        $fdisplay(STDERR, "filter_test:   locked at cycle %0d, mean phase %0.3f codes", lock_cycle,
                  phase_sum / 64.0 * period_codes);
    endtask

    logic [15:0] word;
    int          fine_before;
    logic        rail_locked;
    int          handover;
    int          restart_cycles;
    int          fine_live;

    initial begin
        // Closed loops over period, gain, gain error and loop select
        closed_loop("late edge, nominal", 8'd91, 10'd180, 16'd524, 4'h0, 1.0, 0.08, 500, 500.3);
        closed_loop("early edge, nominal", 8'd91, 10'd180, 16'd524, 4'h0, 1.0, -0.08, 500, 499.6);
        closed_loop("gain 0.6 times", 8'd48, 10'd96, 16'd524, 4'h0, 0.6, 0.08, 400, 400.7);
        closed_loop("gain 1.5 times", 8'd48, 10'd96, 16'd524, 4'h0, 1.5, -0.08, 400, 399.2);
        closed_loop("long period, alpha 0.06", 8'd168, 10'd344, 16'd262, 4'h1, 1.0, 0.08, 700, 700.6);
        closed_loop("high gain, alpha 0.12, damping 0.8", 8'd64, 10'd120, 16'd1049, 4'h6, 1.0, 0.08, 300, 300.4);
        closed_loop("alpha 0.12, damping 1.4", 8'd120, 10'd244, 16'd700, 4'hA, 1.0, -0.08, 600, 600.2);
        closed_loop("q* of 11 5/16 codes", 8'd91, 10'd181, 16'd524, 4'h0, 1.0, 0.08, 500, 500.3);

        // Measure the handover and check the register block
        start_case("handover and registers", 8'd91, 10'd180, 16'd524, 4'h0, 1.0, 0.0, 500, 500.0, 5'd16, 1'b0);
        read_register(BAND, word);
        check(word == 16'd70, "BAND reads back");
        read_register(INTEGRATOR, word);
        check(word == 16'd32000, "INTEGRATOR reads back");
        read_register(GAIN, word);
        check(word == 16'd524, "GAIN reads back");
        read_register(LOOP, word);
        check(word == 16'd0, "LOOP reads back");
        write_register(CTRL, {7'd0, 5'd16, 4'b0101});
        dco_running = 1'b1;
        handover = 0;
        while (state_now != ACQUIRE && handover < 64) begin
            idle_cycles(1);
            handover++;
        end
        check(handover <= 24, $sformatf("gains ready within 24 cycles (%0d)", handover));
        write_register(BAND, 16'd3);
        check(band == 7'd70, "BAND write ignored while running");
        read_register(CTRL, word);
        check(word == {7'd0, 5'd16, 4'b0101}, "CTRL reads back with restart clear");
        check(dco_en && !div_en && !count_en && !count_clr && div_ratio == 2'd1, "block enables");

        // Out-of-range N leaves everything idle
        start_case("N out of range", 8'd91, 10'd180, 16'd524, 4'h0, 1.0, 0.0, 500, 500.0, 5'd16, 1'b0);
        write_register(CTRL, {7'd0, 5'd30, 4'b0101});
        idle_cycles(20);
        check(status_word[3] == 1'b1, "n_error set for N = 30");
        check(state_now == IDLE, "sequencer idle for N = 30");
        check(band == 7'd70 && fine == 10'd500 && trim == 6'd9, "codes unchanged for N = 30");
        write_register(CTRL, {7'd0, 5'd11, 4'b0101});
        idle_cycles(2);
        check(status_word[3] == 1'b1 && state_now == IDLE, "n_error set for N = 11");
        write_register(CTRL, {7'd0, 5'd12, 4'b0000});
        write_register(CTRL, {7'd0, 5'd12, 4'b0101});
        check(status_word[3] == 1'b0 && state_now == SCALE, "N = 12 accepted");

        // Cold start request begins the band search
        start_case("cold start request", 8'd91, 10'd180, 16'd524, 4'h0, 1.0, 0.0, 500, 500.0, 5'd16, 1'b0);
        write_register(CTRL, {7'd0, 5'd16, 4'b0001});
        idle_cycles(2);
        check(state_now == BAND_SEARCH, "band search without warm");
        check(dco_en == 1'b1, "dco_en follows enable");
        check(band == 7'd64 && fine == 10'd512 && trim == 6'd0, "start codes band 64, fine 512, trim 0");
        check(div_en && count_en && !count_clr && div_ratio == 2'd1, "divider and counter running");
        check(status_word[1] == 1'b0, "cal_fail clear");

        // A new N while locked drops lock and restarts
        start_case("N written while locked", 8'd91, 10'd180, 16'd524, 4'h0, 1.0, 0.05, 500, 500.3, 5'd16, 1'b1);
        idle_cycles(80);
        check(locked == 1'b1, "locked before the write");
        write_register(CTRL, {7'd0, 5'd17, 4'b0101});
        check(locked == 1'b0 && state_now == BAND_SEARCH, "lock cleared and cold start begun by the new N");
        // The write's edge still runs the filter once, so the live code is the filter's after it
        fine_live = int'(dut.filter_fine);
        read_register(CTRL, word);
        check(word == {7'd0, 5'd17, 4'b0001}, "warm cleared by the new N");
        write_register(CTRL, {7'd0, 5'd17, 4'b0111});
        check(state_now == SCALE, "warm restart at the new N");
        // The filter's first step comes two edges after the loop closes and follows the phase
        // that drifted during the band search, so the live code is judged as the loop closes
        restart_cycles = 0;
        while (state_now != ACQUIRE && restart_cycles < 24) begin
            idle_cycles(1);
            restart_cycles++;
        end
        check(state_now == ACQUIRE, "loop closed again");
        check(fine == fine_live,
              $sformatf("filter resumes from the live code (fine %0d, %0d live)", fine, fine_live));
        idle_cycles(60);
        check(locked == 1'b1, "locked again at the new N");
        check(status_word[2] == 1'b0, "no loss of lock reported");
        check(model_errors == 0, "filter agrees with the model");

        // A phase step beyond a quarter period drops lock on the fourth sample, judged a cycle later
        start_case("phase step while locked", 8'd91, 10'd180, 16'd524, 4'h0, 1.0, 0.0, 500, 500.0, 5'd16, 1'b1);
        while (state_now != ACQUIRE)
            idle_cycles(1);
        idle_cycles(15);
        check(locked == 1'b0, "not locked after 15 good samples");
        idle_cycles(1);
        check(locked == 1'b1, "locked on the 16th good sample");
        idle_cycles(20);
        check(locked == 1'b1, "locked before the step");
        phase = phase + 0.45;
        idle_cycles(4);
        check(locked == 1'b1, "lock kept for four cycles");
        idle_cycles(1);
        check(locked == 1'b0 && status_word[2] == 1'b1 && state_now == BAND_SEARCH,
              "lock lost, lol set, band search");
        idle_cycles(10);
        check(band[5:0] == 6'd0 && fine == 10'd512 && trim == 6'd0, "band search from fine 512 and trim 0");
        write_register(STATUS, 16'h0004);
        check(status_word[2] == 1'b0, "lol cleared by writing one");

        // Fine inside the rail margin never raises LOCKED, and the acquisition times out
        start_case("fine near the top rail", 8'd91, 10'd180, 16'd524, 4'h0, 1.0, 0.0, 1012, 1012.0, 5'd16, 1'b1);
        rail_locked = 1'b0;
        for (int i = 0; i < 600 && state_now != BAND_SEARCH; i++) begin
            idle_cycles(1);
            rail_locked = rail_locked || locked;
        end
        check(!rail_locked && status_word[2] == 1'b1 && state_now == BAND_SEARCH,
              $sformatf("no LOCKED inside the rail margin, then a time-out (fine %0d)", fine));

        // No lock within 512 cycles of handover times out
        start_case("acquisition time-out", 8'd91, 10'd180, 16'd524, 4'h0, 1.0, 0.0, 900, 1500.0, 5'd16, 1'b1);
        while (state_now != ACQUIRE)
            idle_cycles(1);
        idle_cycles(511);
        check(state_now == ACQUIRE && status_word[2] == 1'b0, "still acquiring after 511 cycles");
        idle_cycles(1);
        check(state_now == BAND_SEARCH && status_word[2] == 1'b1 && locked == 1'b0,
              "timed out after 512 cycles");

        // Hold freezes the filter and the time-out
        start_case("hold", 8'd91, 10'd180, 16'd524, 4'h0, 1.0, 0.2, 500, 500.0, 5'd16, 1'b1);
        while (state_now != ACQUIRE)
            idle_cycles(1);
        write_register(CTRL, {7'd0, 5'd16, 4'b1101});
        hold_set = 1'b1;
        fine_before = fine;
        idle_cycles(600);
        check(fine == fine_before && state_now == ACQUIRE, "fine and state frozen by hold");
        write_register(CTRL, {7'd0, 5'd16, 4'b0101});
        hold_set = 1'b0;
        idle_cycles(5);
        check(fine != fine_before, "filter resumes after hold");
        check(model_errors == 0, "filter agrees with the model");

        $fdisplay(STDERR, "filter_test: %0d cases, %0d failures", cases, failures);
        $display("filter_cases = %0d", cases);
        $display("filter_failures = %0d", failures);
        $display("handover_cycles = %0d", handover);
        if (failures != 0)
            $fatal(1, "filter_test: %0d failures", failures);
        $finish;
    end

endmodule
