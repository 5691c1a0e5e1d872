// Control activity in lock

`timescale 1ns/1ps

module power_activity;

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

    // Plant at 6.0 GHz, tt
    //   P is 15.25 codes (tau near 10.9 ps) and the gain 0.008 period a cycle a fine code, which
    //   GAIN holds as 524 / 2^16. The DCO sits at N f_ref at fine 500 and walks 0.3 ps rms a cycle,
    //   and the detector adds 1.7 ps rms to each cycle's q and sign, its tt estimate.
    localparam int  N = 24;
    localparam int  CENTRE_FINE = 500;
    localparam real CODES_PER_PERIOD = 15.25;
    localparam real GAIN_PER_CODE = 524.0 / 65536.0;
    localparam real WALK = 0.3 / 166.667;
    localparam real DETECTOR_NOISE = 1.7 / 166.667;
    localparam real TARGET_CODES = 7.5;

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

    rinwin_control control (.*);

    always #HALF_PERIOD clk = !clk;

    // Draw a seeded uniform number in [0, 1)
    //   A 32-bit xorshift, so the run repeats exactly on every simulator.
    logic [31:0] state_word = 32'h2545_F491;

    function automatic real uniform();
        state_word ^= state_word << 13;
        state_word ^= state_word >> 17;
        state_word ^= state_word << 5;
        return real'(state_word) / 4294967296.0;
    endfunction

    // Approximate a unit Gaussian by twelve uniform draws
    function automatic real gaussian();
        real sum = 0.0;
        for (int i = 0; i < 12; i++)
            sum += uniform();
        return sum - 6.0;
    endfunction

    // DCO edge against the reference edge, and the window opening, in periods
    real phase = 0.0;
    real window;
    int  code;

    // Step the plant on each reference edge, half a cycle before ctl_clk
    //   The window of this cycle carries the dither code that the last ctl_clk edge drew. The
    //   counter sees N / 4 divider edges a cycle.
    always @(negedge clk) begin
        real delay;
        real offset;
        real seen;
        offset = real'(fine) - real'(CENTRE_FINE);
        phase = phase - GAIN_PER_CODE * offset + WALK * gaussian();
        phase = phase - $floor(phase + 0.5);
        seen = phase + DETECTOR_NOISE * gaussian();
        delay = seen - window - real'(dither) * 0.5 / CODES_PER_PERIOD;
        delay = delay - $floor(delay);
        code = int'($floor(delay * CODES_PER_PERIOD));
        if (code > 52)
            code = 52;
        tdc_q = '0;
        for (int i = 0; i < code; i++)
            tdc_q[i] = 1'b1;
        tdc_sign = seen < 0.0;
        if (count_clr)
            count = 12'd0;
        else if (count_en)
            count = count + 12'(N / 4);
    end

    // Run one clock with an optional register write
    task automatic cycle(input logic write, input logic [3:0] address, input logic [15:0] data);
        @(negedge clk);
        reg_write = write;
        reg_addr = write ? address : STATUS;
        reg_wdata = data;
        @(posedge clk);
        #0.1;
        reg_write = 1'b0;
        reg_addr = STATUS;
    endtask

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        cycle(1'b1, address, data);
    endtask

    task automatic cycles(input int number);
        repeat (number)
            cycle(1'b0, STATUS, 16'd0);
    endtask

    // Fail the run with a reason
    task automatic refuse(input string reason);
        $fdisplay(STDERR, "power_activity: error: %s", reason);
        $fatal(1);
    endtask

    string vcd;
    int    waited;
    int    period_cycles;
    int    divider_cycles;
    int    counter_cycles;
    logic  divider_before;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd))
            refuse("no +vcd=FILE");
        // Open the window so that q + k s averages q* when the DCO edge meets the reference edge
        //   The line's floor takes half a code off the average, so the sign decision balances in
        //   lock, as the calibration and the background alignment leave it.
        window = 1.0 - (TARGET_CODES + 0.5) / CODES_PER_PERIOD;

        // Reset, then a warm start at N = 24 with the dither on
        rst_n = 1'b0;
        #1 rst_n = 1'b1;
        cycles(3);
        write_register(BAND, 16'd100);
        write_register(FINE, 16'(CENTRE_FINE));
        write_register(INTEGRATOR, 16'(CENTRE_FINE * 64));
        write_register(TRIM, 16'd32);
        write_register(PERIOD, 16'(int'(CODES_PER_PERIOD * 4)));
        write_register(TARGET, 16'(int'(TARGET_CODES * 16)));
        write_register(GAIN, 16'd524);
        write_register(CTRL, {7'd0, 5'(N), 4'b0000});
        write_register(CTRL, {7'd0, 5'(N), 4'b0101});

        // Wait for LOCKED and for the first count check, 256 cycles later
        waited = 0;
        while (!locked && waited < 200) begin
            cycles(1);
            waited++;
        end
        if (!locked)
            refuse("the warm start did not lock");
        $fdisplay(STDERR, "power_activity: locked after %0d cycles", waited);
        waited = 0;
        while (!div_en && waited < 400) begin
            cycles(1);
            waited++;
        end
        if (!div_en)
            refuse("no count check after LOCKED");

        // Record from one count check's start to the next
        //   Each sample, taken just after a ctl_clk edge, stands for the cycle that follows it.
        $dumpfile(vcd);
        $dumpvars(0, control);
        period_cycles = 0;
        divider_cycles = 0;
        counter_cycles = 0;
        divider_before = 1'b0;
        while (!(div_en && !divider_before) || period_cycles == 0) begin
            if (!locked)
                refuse($sformatf("LOCKED fell %0d cycles into the record", period_cycles));
            if (period_cycles == 10000)
                refuse("no second count check in 10000 cycles");
            period_cycles++;
            divider_cycles += int'(div_en);
            counter_cycles += int'(count_en);
            divider_before = div_en;
            @(posedge clk);
            #0.1;
        end
        $dumpflush;

        $display("check_period_cycles = %0d", period_cycles);
        $display("divider_cycles = %0d", divider_cycles);
        $display("counter_cycles = %0d", counter_cycles);
        $display("record_ns = %0d", period_cycles * 4);
        $display("fine = %0d", fine);
        $display("locked = %0d", locked);
        $finish;
    end

endmodule
