// Cold start against a behavioural plant

`timescale 1ps/1fs

module cold_start_test;

    localparam int      STDERR = 32'h8000_0002;
    localparam real     REFERENCE_PERIOD = 4000.0;
    localparam realtime HALF_PERIOD = 2000.0;
    localparam int      LOCK_LIMIT = 1250;

    localparam logic [3:0] CTRL = 4'd0;
    localparam logic [3:0] STATUS = 4'd1;
    localparam logic [3:0] BAND = 4'd2;
    localparam logic [3:0] TRIM = 4'd5;
    localparam logic [3:0] PERIOD = 4'd6;
    localparam logic [3:0] TARGET = 4'd7;
    localparam logic [3:0] GAIN = 4'd8;
    localparam logic [3:0] DITHER = 4'd11;

    localparam logic [3:0] LINE = 4'd12;

    localparam int LOCK = 3;
    localparam int BAND_SEARCH = 4;
    localparam int GAIN_STATE = 6;
    localparam int FREQUENCY_STATE = 7;
    localparam int SWEEP_STATE = 8;

    // State changes of the first case, and the lengths of the states that choose the line select
    localparam int FIRST_STATES [0:8] = '{5, 6, 7, 8, 9, 10, 1, 2, 3};
    localparam int FIRST_CYCLES [0:8] = '{245, 446, 581, 605, 865, 886, 925, 940, 997};
    localparam int GAIN_CYCLES = 135;
    localparam int FREQUENCY_CYCLES = 24;

    // tau at each line select over tau at select 3
    localparam real LINE_SCALE [0:3] = '{0.65, 0.8, 0.9, 1.0};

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
    logic [1:0]  dither;
    logic [1:0]  line;
    logic        dco_en;
    logic        div_en;
    logic [1:0]  div_ratio;
    logic        count_en;
    logic        count_clr;
    logic        locked;

    rinwin_control dut (.*);

    int    failures = 0;
    int    case_number = 0;
    string case_name;

    // Record a failed check
    task automatic check(input logic ok, input string what);
        if (ok !== 1'b1) begin
            failures++;
            $fdisplay(STDERR, "cold_start_test: FAIL %s: %s (band %0d, fine %0d, trim %0d, status %h)",
                      case_name, what, band, fine, trim, dut.registers.reg_rdata);
        end
    endtask

    // Plant: DCO, aperture, TDC, sign decision and counter
    real tau;
    logic line_loaded = 1'b0;
    real trim_step;
    real dither_codes;
    real aperture_offset;
    real stop_offset;
    real arm_lead;
    real jitter;
    real walk;
    real fine_range;
    real base_frequency;
    real band_step;
    logic sign_stuck;
    int  sign_delay;
    logic [3:0] sign_history;
    int  sweep_dither;
    int  other_dither;
    int  fine_minus_low;
    real phase_now;
    real frequency;
    real count_phase;
    int  count_bias;
    real edge_offset;
    int  q_now;

    // Count crossing checks passed on a wrapped first measurement
    int   wrapped_passes = 0;
    logic checked_before = 1'b0;

    always @(negedge clk) begin
        if (dut.calibration.crossing_checked && !checked_before && dut.calibration.measure_wrapped)
            wrapped_passes++;
        checked_before = dut.calibration.crossing_checked;
    end

    // Draw a unit Gaussian from four uniform samples
    function automatic real gaussian();
        real sum;
        sum = 0.0;
        for (int i = 0; i < 4; i++)
            sum = sum + $urandom_range(0, 100000) / 100000.0 - 0.5;
        return sum * 1.732;
    endfunction

    // DCO frequency in cycles a picosecond; a higher band adds load
    function automatic real dco_frequency(input int band_code, input int fine_code);
        return base_frequency / (1.0 + band_step * band_code) * (1.0 + fine_range * fine_code / 1023.0);
    endfunction

    // Line delay a code at the select in use
    function automatic real tau_now();
        return line_loaded ? tau * LINE_SCALE[line] : tau;
    endfunction

    // Time of the first DCO rising edge after t, counted from the last clock edge
    function automatic real next_edge(input real t);
        real cycles;
        cycles = phase_now + frequency * t;
        return ($ceil(cycles) - phase_now) / frequency;
    endfunction

    // Run one reference cycle, from one ctl_clk rising edge to the next
    // Times are from the last ctl_clk edge, so the reference edge is half a cycle later.
    task automatic cycle(input logic write, input logic [3:0] address, input logic [15:0] data);
        real reference;
        real window;
        real edge_time;
        real arm_edge;
        real codes;
        logic [51:0] thermometer;

        reference = REFERENCE_PERIOD / 2.0;
        window = reference + aperture_offset + trim * trim_step + dither * dither_codes * tau_now() + jitter * gaussian();
        edge_time = next_edge(window);
        codes = $floor((edge_time - window + stop_offset) / tau_now());
        q_now = codes < 0.0 ? 0 : (codes > 52.0 ? 52 : int'(codes));
        thermometer = '0;
        for (int i = 0; i < q_now; i++)
            thermometer[i] = 1'b1;
        arm_edge = next_edge(reference - arm_lead);
        edge_offset = arm_edge - reference;
        if (edge_offset > 0.5 / frequency)
            edge_offset = edge_offset - 1.0 / frequency;
        tdc_q = thermometer;
        sign_history = {sign_history[2:0], sign_stuck ? 1'b0 : arm_edge < reference};
        tdc_sign = sign_history[sign_delay];

        // Count DCO/4 while the divider and counter run
        if (count_clr)
            count_phase = 0.0;
        else if (div_en && count_en)
            count_phase = count_phase + frequency * REFERENCE_PERIOD;
        count = 12'(int'($floor(count_phase / 4.0)) + count_bias);

        reg_write = write;
        reg_addr = write ? address : STATUS;
        reg_wdata = data;
        if (int'(dut.state) == 8 && dut.sweeping)
            sweep_dither += dither != 2'd0;
        else if (int'(dut.state) != 0)
            other_dither += dither != 2'd0;
        #(HALF_PERIOD) clk = 1'b1;
        #1;
        reg_write = 1'b0;
        reg_addr = STATUS;
        phase_now = phase_now + frequency * (REFERENCE_PERIOD + walk * gaussian());
        phase_now = phase_now - $floor(phase_now);
        frequency = dco_en ? dco_frequency(band, fine) : frequency;
        #(HALF_PERIOD - 1) clk = 1'b0;
    endtask

    task automatic cycles(input int number);
        repeat (number)
            cycle(1'b0, STATUS, 16'd0);
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        reg_addr = address;
        #1 data = reg_rdata;
        reg_addr = STATUS;
    endtask

    // Run one cold start and judge it
    //   fail_expected: the calibration must stop with CAL_FAIL
    //   line_expected: the line select that the cold start must choose, with tau_ps at select 3
    //   and the line's tau following the select; -1 keeps tau_ps at every select
    task automatic run_case(input string name, input int n, input real tau_ps, input real dither_share,
                            input real start_phase, input logic fail_expected,
                            input real base = 7.2e-3, input real trim_lsb = 9.0, input real offset = 150.0,
                            input logic stuck = 1'b0, input int fail_state = 0, input real bands = 0.02,
                            input int late = 0, input int line_expected = -1);
        logic [15:0] word;
        logic [15:0] line_word;
        int          changes;
        int          gain_start;
        int          frequency_start;
        int          sweep_start;
        int          line_errors;
        int          lock_cycles;
        int          state;
        real         period_codes;
        real         gain_true;
        real         offset_sum;
        real         late_offset_sum;
        real         lock_frequency;
        int          band_seen;
        int          last_state;

        case_name = name;
        case_number++;
        $fdisplay(STDERR, "cold_start_test: case %s, N = %0d, tau %0.1f ps", name, n, tau_ps);
        tau = tau_ps;
        line_loaded = line_expected >= 0;
        trim_step = trim_lsb;
        base_frequency = base;
        band_step = bands;
        sign_stuck = stuck;
        sign_delay = late;
        sign_history = '0;
        sweep_dither = 0;
        other_dither = 0;
        fine_minus_low = 1023;
        dither_codes = dither_share;
        aperture_offset = offset;
        stop_offset = 20.0;
        arm_lead = 60.0;
        jitter = 1.0;
        walk = 0.6;
        fine_range = 0.08;
        phase_now = start_phase;
        count_phase = 0.0;
        count_bias = 0;

        rst_n = 1'b0;
        #1 rst_n = 1'b1;
        frequency = dco_frequency(64, 512);
        cycles(3);
        cycle(1'b1, CTRL, {7'd0, 5'(n), 4'b0001});

        // Wait for LOCKED or a stop
        lock_cycles = 0;
        state = BAND_SEARCH;
        last_state = BAND_SEARCH;
        changes = 0;
        gain_start = 0;
        frequency_start = 0;
        sweep_start = 0;
        line_errors = 0;
        while (!locked && lock_cycles < 3000 && !(state == 0 && lock_cycles > 4)) begin
            cycle(1'b0, STATUS, 16'd0);
            lock_cycles++;
            if (int'(dut.state) != state) begin
                $fdisplay(STDERR, "cold_start_test: state %0d from cycle %0d, line select %0d", int'(dut.state),
                          lock_cycles, line);
                if (case_number == 1)
                    check(changes < 9 && int'(dut.state) == FIRST_STATES[changes] && lock_cycles == FIRST_CYCLES[changes],
                          $sformatf("state change %0d unmoved (state %0d at cycle %0d)", changes, int'(dut.state),
                                    lock_cycles));
                changes++;
            end
            state = int'(dut.state);
            if (state != 0)
                last_state = state;
            if (state == GAIN_STATE && gain_start == 0)
                gain_start = lock_cycles;
            if (state == FREQUENCY_STATE && frequency_start == 0)
                frequency_start = lock_cycles;
            if (state == SWEEP_STATE && sweep_start == 0)
                sweep_start = lock_cycles;
            if (state == 8 && fine < fine_minus_low)
                fine_minus_low = fine;

            // Hold select 3 until the gain counts end, then the chosen select
            if (line_expected >= 0 && state >= BAND_SEARCH && state <= GAIN_STATE && line != 2'd3)
                line_errors++;
            if (line_expected >= 0 && (state == 0 || state > GAIN_STATE || state < BAND_SEARCH) && line != 2'(line_expected))
                line_errors++;
        end
        check(sweep_dither == 0, $sformatf("no dither during the slip sweeps (%0d cycles)", sweep_dither));
        read_register(STATUS, word);

        if (fail_expected) begin
            check(word[1] == 1'b1 && state == 0 && !locked, "CAL_FAIL set and the sequencer stopped");
            check(last_state == fail_state, $sformatf("stopped from state %0d (%0d)", fail_state, last_state));
            $display("cal_fail_cycles_%0d = %0d", case_number, lock_cycles);
            return;
        end

        // Judge the lock time and the calibration
        $display("lock_cycles_%0d = %0d", case_number, lock_cycles);
        check(frequency_start - gain_start == GAIN_CYCLES && sweep_start - frequency_start == FREQUENCY_CYCLES,
              $sformatf("GAIN %0d cycles and FREQUENCY %0d cycles, as without the line select",
                        frequency_start - gain_start, sweep_start - frequency_start));
        if (line_expected >= 0) begin
            read_register(LINE, line_word);
            $fdisplay(STDERR, "cold_start_test: N S = %0d, line select %0d", int'(dut.calibration.line_product), line);
            check(line_errors == 0, $sformatf("select 3 through the gain counts, then %0d (%0d cycles off)",
                                              line_expected, line_errors));
            check(line == 2'(line_expected) && line_word == 16'(line_expected),
                  $sformatf("line %0d and LINE %0d after the handover", line, line_word));
            if (line_expected == 3)
                check(int'(dut.calibration.line_product) > dut.calibration.LINE_LIMIT_3, "N S above LINE_LIMIT_3");
            if (line_expected == 0)
                check(int'(dut.calibration.line_product) <= dut.calibration.LINE_LIMIT_1, "N S at most LINE_LIMIT_1");
        end
        $fdisplay(STDERR, "cold_start_test: band %0d, fine %0d, trim %0d, lowest sweep code %0d", band, fine,
                  trim, fine_minus_low);
        check(other_dither > 0, "dither on outside the sweeps");
        check(locked && lock_cycles <= LOCK_LIMIT, $sformatf("LOCKED within %0d cycles (%0d)", LOCK_LIMIT,
                                                            lock_cycles));
        check(word[1] == 1'b0 && word[2] == 1'b0, "no CAL_FAIL and no LOL");

        // Check that the calibration's clock stops once LOCKED is set
        check(!dut.cold_clock_enable, "calibration clock gated off in lock");
        lock_frequency = frequency * 1.0e3;
        period_codes = 1.0 / frequency / tau_now();
        gain_true = dco_frequency(band, 1023) - dco_frequency(band, 0);
        gain_true = gain_true / 1023.0 * REFERENCE_PERIOD * 65536.0;
        read_register(PERIOD, word);
        $fdisplay(STDERR, "cold_start_test: P %0.2f codes, true %0.2f", word / 4.0, period_codes);
        check(word / 4.0 > period_codes - 1.0 && word / 4.0 < period_codes + 1.0, "P within one code");
        read_register(GAIN, word);
        $fdisplay(STDERR, "cold_start_test: K %0d, true %0.1f", word, gain_true);
        check(word > 0.75 * gain_true && word < 1.25 * gain_true, "K within 25%");
        check(lock_frequency > 0.2499 * n && lock_frequency < 0.2501 * n, $sformatf("DCO at N times the reference (%0.4f GHz)",
                                                                                    lock_frequency));

        // Hold lock through the first periodic count check
        offset_sum = 0.0;
        late_offset_sum = 0.0;
        band_seen = band;
        for (int i = 0; i < 4400; i++) begin
            cycle(1'b0, STATUS, 16'd0);
            if (i < 64)
                offset_sum = offset_sum + edge_offset;
            else if (i >= 4336)
                late_offset_sum = late_offset_sum + edge_offset;
            if (!locked)
                break;
        end
        $display("edge_offset_ps_%0d = %0d", case_number, int'(offset_sum / 64.0));
        check(offset_sum / 64.0 > -tau_now() && offset_sum / 64.0 < tau_now(), $sformatf("DCO edge within a code of the reference (%0.1f ps)",
                                                                              offset_sum / 64.0));
        check(locked, "LOCKED held through 4400 cycles");
        $display("late_edge_offset_ps_%0d = %0d", case_number, int'(late_offset_sum / 64.0));
        check(late_offset_sum / 64.0 > -tau_now() && late_offset_sum / 64.0 < tau_now(),
              $sformatf("DCO edge within a code of the reference after 17 alignment windows (%0.1f ps)",
                        late_offset_sum / 64.0));
        check(dut.control_sequencer.check_passed, "periodic count check passed");
        read_register(DITHER, word);
        check(word == 16'd8, $sformatf("DITHER holds half a code, 8 sixteenths (%0d)", word));
        read_register(STATUS, word);
        check(word[15] == 1'b0, "STATUS bit 15 clear");

        // A count off by three at the next check is a false lock
        // The gate reads the true count or one below it, so three is the smallest sure miss.
        count_bias = 3;
        lock_cycles = 0;
        while (locked && lock_cycles < 4400) begin
            cycle(1'b0, STATUS, 16'd0);
            lock_cycles++;
        end
        read_register(STATUS, word);
        check(!locked && word[2] == 1'b1 && int'(word[7:4]) == BAND_SEARCH,
              $sformatf("false lock drops LOCKED, sets LOL, restarts the band search (%0d cycles)", lock_cycles));
        count_bias = 0;
    endtask

    initial begin
        void'($urandom(17));
        run_case("N = 16 at tau 10 ps", 16, 10.0, 0.5, 0.3, 1'b0);
        run_case("N = 12 at tau 17.5 ps", 12, 17.5, 0.5, 0.7, 1'b0);
        run_case("N = 24 at tau 7 ps", 24, 7.0, 0.5, 0.1, 1'b0);
        run_case("-delta sweep clamped at fine 0", 12, 12.0, 0.5, 0.4, 1'b0, 10.51e-3);
        check(fine_minus_low == 0, "the -delta sweep reached fine 0");
        run_case("N = 12 with bands 0.65% apart", 12, 17.5, 0.5, 0.9, 1'b0, 5.2e-3, 9.0, 150.0, 1'b0, 0, 0.0065);
        run_case("P below 8 codes", 24, 26.0, 0.5, 0.5, 1'b1, 7.2e-3, 9.0, 150.0, 1'b0, 8);
        run_case("trim that moves nothing", 16, 10.0, 0.5, 0.5, 1'b1, 7.2e-3, 0.0, 20.0, 1'b0, 10);
        run_case("sign that never changes", 16, 10.0, 0.5, 0.5, 1'b1, 7.2e-3, 9.0, 150.0, 1'b1, 9);
        run_case("sign two cycles late at N = 16", 16, 10.0, 0.5, 0.3, 1'b1, 7.2e-3, 9.0, 150.0, 1'b0, 10, 0.02, 2);
        run_case("sign two cycles late at N = 12", 12, 17.5, 0.5, 0.7, 1'b1, 7.2e-3, 9.0, 150.0, 1'b0, 10, 0.02, 2);
        run_case("sign two cycles late at N = 24", 24, 7.0, 0.5, 0.1, 1'b1, 7.2e-3, 9.0, 150.0, 1'b0, 10, 0.02, 2);
        wrapped_passes = 0;
        run_case("q* at the wrap of q", 12, 17.5, 0.5, 0.7, 1'b0, 7.2e-3, 9.0, 3.0);
        check(wrapped_passes >= 1, $sformatf("crossing check passed on a wrapped first measurement (%0d)", wrapped_passes));
        run_case("select 3 at N = 24, tau 7 ps", 24, 7.0, 0.5, 0.1, 1'b0, 7.2e-3, 9.0, 150.0, 1'b0, 0, 0.02, 0, 3);
        run_case("select 2 at N = 16, tau 13 ps", 16, 13.0, 0.5, 0.3, 1'b0, 7.2e-3, 9.0, 150.0, 1'b0, 0, 0.02, 0, 2);
        run_case("select 1 at N = 16, tau 15.5 ps", 16, 15.5, 0.5, 0.6, 1'b0, 7.2e-3, 9.0, 150.0, 1'b0, 0, 0.02, 0, 1);
        run_case("select 0 at N = 12, tau 17.5 ps", 12, 17.5, 0.5, 0.7, 1'b0, 7.2e-3, 9.0, 150.0, 1'b0, 0, 0.02, 0, 0);

        $fdisplay(STDERR, "cold_start_test: %0d failures", failures);
        $display("cold_start_failures = %0d", failures);
        $finish;
    end

endmodule
