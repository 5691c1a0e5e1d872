// Control activity over a cold start and in lock

`timescale 1ps/1fs

module power_activity;

    localparam int      STDERR = 32'h8000_0002;
    localparam real     REFERENCE_PERIOD = 4000.0;
    localparam realtime HALF_PERIOD = 2000.0;
    localparam int      LOCK_LIMIT = 3000;
    localparam int      PERIOD_LIMIT = 10000;

    localparam logic [3:0] CTRL = 4'd0;
    localparam logic [3:0] STATUS = 4'd1;

    // Plant at 6.0 GHz, tt
    //   The DCO runs at 7.2 GHz at band 0 and fine 0, each band code adds 2 % of load and the
    //   fine range spans 8 %. The line step is 10.9 ps at select 3 and follows the select, so
    //   the cold start takes P near 15 codes at N = 24.
    localparam int  N = 24;
    localparam real TAU = 10.9;
    localparam real BASE_FREQUENCY = 7.2e-3;
    localparam real BAND_STEP = 0.02;
    localparam real FINE_RANGE = 0.08;
    localparam real TRIM_STEP = 9.0;
    localparam real DITHER_CODES = 0.5;
    localparam real APERTURE_OFFSET = 150.0;
    localparam real STOP_OFFSET = 20.0;
    localparam real ARM_LEAD = 60.0;
    localparam real JITTER = 1.0;
    localparam real WALK = 0.6;
    localparam real START_PHASE = 0.1;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [51:0] tdc_q = '0;
    logic        tdc_sign = 1'b0;
    logic [11:0] count = 12'd0;
    logic [3:0]  reg_addr = STATUS;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_write = 1'b0;

    // Netlist outputs, which the plant follows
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

    rinwin_control_gates gates (
        .clk, .rst_n, .tdc_q, .tdc_sign, .count, .reg_addr, .reg_wdata, .reg_write,
        .reg_rdata, .band, .fine, .trim, .dither, .line, .dco_en, .div_en, .div_ratio,
        .count_en, .count_clr, .locked
    );

    // RTL outputs under the same inputs
    logic [15:0] rtl_reg_rdata;
    logic [6:0]  rtl_band;
    logic [9:0]  rtl_fine;
    logic [5:0]  rtl_trim;
    logic [1:0]  rtl_dither;
    logic [1:0]  rtl_line;
    logic        rtl_dco_en;
    logic        rtl_div_en;
    logic [1:0]  rtl_div_ratio;
    logic        rtl_count_en;
    logic        rtl_count_clr;
    logic        rtl_locked;

    rinwin_control control (
        .clk, .rst_n, .tdc_q, .tdc_sign, .count, .reg_addr, .reg_wdata, .reg_write,
        .reg_rdata (rtl_reg_rdata), .band (rtl_band), .fine (rtl_fine), .trim (rtl_trim),
        .dither (rtl_dither), .line (rtl_line), .dco_en (rtl_dco_en), .div_en (rtl_div_en),
        .div_ratio (rtl_div_ratio), .count_en (rtl_count_en), .count_clr (rtl_count_clr),
        .locked (rtl_locked)
    );

    wire [58:0] outputs = {reg_rdata, band, fine, trim, dither, line, dco_en, div_en, div_ratio, count_en,
                           count_clr, locked};
    wire [58:0] rtl_outputs = {rtl_reg_rdata, rtl_band, rtl_fine, rtl_trim, rtl_dither, rtl_line, rtl_dco_en,
                               rtl_div_en, rtl_div_ratio, rtl_count_en, rtl_count_clr, rtl_locked};

    // Fail the run with a reason
    task automatic refuse(input string reason);
        $fdisplay(STDERR, "power_activity: error: %s", reason);
        $fatal(1);
    endtask

    // Compare the netlist with the RTL before every ctl_clk edge
    //   The checksum folds every output of every cycle, so two runs with equal sums saw the
    //   same outputs.
    int          compared = 0;
    logic [31:0] checksum = 32'h0;

    always @(negedge clk) begin
        if (outputs !== rtl_outputs)
            refuse($sformatf("the netlist's outputs %h differ from the RTL's %h in cycle %0d", outputs,
                             rtl_outputs, compared));
        checksum = {checksum[30:0], checksum[31]} ^ outputs[31:0] ^ {5'd0, outputs[58:32]};
        compared++;
    end

    // Draw a seeded uniform number in [0, 1)
    //   A 32-bit xorshift, so the run repeats exactly on every simulator.
    logic [31:0] state_word = 32'h2545_F491;

    function automatic real uniform();
        state_word ^= state_word << 13;
        state_word ^= state_word >> 17;
        state_word ^= state_word << 5;
        return real'(state_word) / 4294967296.0;
    endfunction

    // Approximate a unit Gaussian by four uniform draws
    function automatic real gaussian();
        real sum = 0.0;
        for (int i = 0; i < 4; i++)
            sum += uniform() - 0.5;
        return sum * 1.732;
    endfunction

    // DCO frequency in cycles a picosecond
    function automatic real dco_frequency(input int band_code, input int fine_code);
        return BASE_FREQUENCY / (1.0 + BAND_STEP * band_code) * (1.0 + FINE_RANGE * fine_code / 1023.0);
    endfunction

    // Line step at a select over the step at select 3
    function automatic real line_scale(input logic [1:0] select);
        case (select)
            2'd0: return 0.65;
            2'd1: return 0.8;
            2'd2: return 0.9;
            default: return 1.0;
        endcase
    endfunction

    // DCO phase in cycles at the last ctl_clk edge
    real phase_now = START_PHASE;
    real frequency = BASE_FREQUENCY;
    real count_phase = 0.0;

    // Time of the first DCO rising edge after t, counted from the last ctl_clk edge
    function automatic real next_edge(input real t);
        real cycles;
        cycles = phase_now + frequency * t;
        return ($ceil(cycles) - phase_now) / frequency;
    endfunction

    // Run one reference cycle with an optional register write
    //   Times are from the last ctl_clk edge, so the reference edge is half a cycle later.
    task automatic cycle(input logic write, input logic [3:0] address, input logic [15:0] data);
        real tau;
        real reference;
        real window;
        real edge_time;
        real codes;
        int  q;

        tau = TAU * line_scale(line);
        reference = REFERENCE_PERIOD / 2.0;
        window = reference + APERTURE_OFFSET + trim * TRIM_STEP + dither * DITHER_CODES * tau + JITTER * gaussian();
        edge_time = next_edge(window);
        codes = $floor((edge_time - window + STOP_OFFSET) / tau);
        q = codes < 0.0 ? 0 : (codes > 52.0 ? 52 : int'(codes));
        for (int i = 0; i < 52; i++)
            tdc_q[i] = i < q;
        tdc_sign = next_edge(reference - ARM_LEAD) < reference;

        // Count DCO/4 while the divider and counter run
        if (count_clr)
            count_phase = 0.0;
        else if (div_en && count_en)
            count_phase = count_phase + frequency * REFERENCE_PERIOD;
        count = 12'(int'($floor(count_phase / 4.0)));

        reg_write = write;
        reg_addr = write ? address : STATUS;
        reg_wdata = data;
        #(HALF_PERIOD) clk = 1'b1;
        #1;
        reg_write = 1'b0;
        reg_addr = STATUS;
        phase_now = phase_now + frequency * (REFERENCE_PERIOD + WALK * gaussian());
        phase_now = phase_now - $floor(phase_now);
        frequency = dco_en ? dco_frequency(band, fine) : frequency;
        #(HALF_PERIOD - 1) clk = 1'b0;
    endtask

    task automatic cycles(input int number);
        repeat (number)
            cycle(1'b0, STATUS, 16'd0);
    endtask

    string vcd;
    string record;
    int    lock_cycles;
    int    waited;
    int    period_cycles;
    int    divider_cycles;
    int    counter_cycles;
    logic  divider_before;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd))
            refuse("no +vcd=FILE");
        if (!$value$plusargs("record=%s", record) || !(record == "cold" || record == "lock"))
            refuse("no +record=cold or +record=lock");

        // Reset, then a cold start at N = 24
        //   The cold record runs from the start request to LOCKED.
        rst_n = 1'b0;
        #1 rst_n = 1'b1;
        frequency = dco_frequency(64, 512);
        cycles(3);
        if (record == "cold") begin
            $dumpfile(vcd);
            $dumpvars(2, gates);
        end
        cycle(1'b1, CTRL, {7'd0, 5'(N), 4'b0001});
        lock_cycles = 1;
        while (!locked && lock_cycles < LOCK_LIMIT) begin
            cycles(1);
            lock_cycles++;
        end
        if (!locked)
            refuse($sformatf("the cold start did not lock in %0d cycles", LOCK_LIMIT));
        $fdisplay(STDERR, "power_activity: locked after %0d cycles, band %0d, fine %0d, line select %0d", lock_cycles,
                  band, fine, line);
        if (record == "cold") begin
            $dumpflush;
            $display("record_cycles = %0d", lock_cycles);
            $display("lock_cycles = %0d", lock_cycles);
            $display("compared_cycles = %0d", compared);
            $display("output_checksum = %0d", checksum);
            $finish;
        end

        // Wait for the first count check after LOCKED
        waited = 0;
        while (!div_en && waited < PERIOD_LIMIT) begin
            cycles(1);
            waited++;
        end
        if (!div_en)
            refuse("no count check after LOCKED");

        // Record in lock from one count check's start to the next
        //   Each sample, taken just after a ctl_clk edge, stands for the cycle that follows it.
        if (record == "lock") begin
            $dumpfile(vcd);
            $dumpvars(2, gates);
        end
        period_cycles = 0;
        divider_cycles = 0;
        counter_cycles = 0;
        divider_before = 1'b0;
        while (!(div_en && !divider_before) || period_cycles == 0) begin
            if (!locked)
                refuse($sformatf("LOCKED fell %0d cycles into the lock record", period_cycles));
            if (period_cycles == PERIOD_LIMIT)
                refuse($sformatf("no second count check in %0d cycles", PERIOD_LIMIT));
            period_cycles++;
            divider_cycles += int'(div_en);
            counter_cycles += int'(count_en);
            divider_before = div_en;
            cycles(1);
        end
        if (record == "lock") begin
            $dumpflush;
            $display("record_cycles = %0d", period_cycles);
        end

        $display("lock_cycles = %0d", lock_cycles);
        $display("check_period_cycles = %0d", period_cycles);
        $display("divider_cycles = %0d", divider_cycles);
        $display("counter_cycles = %0d", counter_cycles);
        $display("fine = %0d", fine);
        $display("compared_cycles = %0d", compared);
        $display("output_checksum = %0d", checksum);
        $finish;
    end

endmodule
