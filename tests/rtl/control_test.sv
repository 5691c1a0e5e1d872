// Register map, dither and count check test

`timescale 1ns/1ps

module control_test;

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
    localparam logic [3:0] COUNT = 4'd10;
    localparam logic [3:0] DITHER = 4'd11;
    localparam logic [3:0] LINE = 4'd12;

    localparam int IDLE = 0;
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
    string case_name;

    // Record a failed check
    task automatic check(input logic ok, input string what);
        if (ok !== 1'b1) begin
            failures++;
            $fdisplay(STDERR, "control_test: FAIL %s: %s", case_name, what);
        end
    endtask

    // Drive a plain thermometer code of q ones
    task automatic set_code(input int q);
        tdc_q = '0;
        for (int i = 0; i < q; i++)
            tdc_q[i] = 1'b1;
    endtask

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

    task automatic cycles(input int number);
        repeat (number)
            cycle(1'b0, STATUS, 16'd0);
    endtask

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        cycle(1'b1, address, data);
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        @(negedge clk);
        reg_addr = address;
        #0.1 data = reg_rdata;
        reg_addr = STATUS;
    endtask

    function automatic int state_now();
        return int'(dut.state);
    endfunction

    always #HALF_PERIOD clk = !clk;

    // Reset the control
    task automatic reset_control(input string name);
        case_name = name;
        $fdisplay(STDERR, "control_test: case %s", name);
        rst_n = 1'b0;
        #1 rst_n = 1'b1;
        count = 12'd0;
        set_code(11);
        cycles(3);
    endtask

    // Load the warm start of the harness test case and launch it, held on request
    task automatic warm_start(input logic [4:0] n, input logic [15:0] loop_word, input logic held = 1'b0);
        write_register(BAND, 16'd64);
        write_register(FINE, 16'd500);
        write_register(INTEGRATOR, 16'd32000);
        write_register(TRIM, 16'd11);
        write_register(PERIOD, 16'd91);
        write_register(TARGET, 16'd176);
        write_register(GAIN, 16'd524);
        write_register(LOOP, loop_word);
        write_register(CTRL, {7'd0, n, 4'b0000});
        write_register(CTRL, {7'd0, n, held, 3'b101});
    endtask

    // Reference LFSR, x^15 + x^14 + 1 stepped twice a cycle
    logic [14:0] reference_lfsr;

    function automatic logic [1:0] reference_step();
        logic first;
        logic second;
        first = reference_lfsr[14] ^ reference_lfsr[13];
        reference_lfsr = {reference_lfsr[13:0], first};
        second = reference_lfsr[14] ^ reference_lfsr[13];
        reference_lfsr = {reference_lfsr[13:0], second};
        return {first, second};
    endfunction

    // Run a warm lock with dither off and a fixed count, and judge the first count check
    task automatic count_case(input int offset, input logic pass_expected);
        logic [15:0] word;
        int          waited;
        reset_control($sformatf("count check at 32N %s %0d", offset < 0 ? "-" : "+", offset < 0 ? -offset : offset));
        warm_start(5'd16, 16'h0000);
        set_code(11);
        count = 12'(512 + offset);
        waited = 0;
        while (!locked && waited < 64) begin
            cycles(1);
            waited++;
        end
        check(locked, "warm start locks");
        waited = 0;
        while (!div_en && waited < 400) begin
            cycles(1);
            waited++;
            if (!div_en)
                check(!count_en && !count_clr, "counter off before the first check");
        end
        check(waited == 256, $sformatf("divider off until 256 cycles after LOCKED (%0d)", waited));
        cycles(131);
        read_register(STATUS, word);
        if (pass_expected)
            check(locked && word[2] == 1'b0 && !div_en, "count accepted, lock held");
        else
            check(!locked && word[2] == 1'b1 && state_now() == BAND_SEARCH, "false lock: LOL set, band search");
    endtask

    logic [15:0] word;
    logic [1:0]  expected;
    logic [1:0]  dither_before;
    int          errors;

    initial begin
        // Read every register after reset
        reset_control("register map after reset");
        read_register(CTRL, word);
        check(word == 16'h0000, $sformatf("CTRL %h", word));
        read_register(STATUS, word);
        check(word[7:0] == 8'h00 && word[15] == 1'b0, $sformatf("STATUS %h", word));
        check(word[14:9] == 6'd11, "STATUS holds the decoded q");
        read_register(BAND, word);
        check(word == 16'd64, $sformatf("BAND %h", word));
        read_register(FINE, word);
        check(word == 16'd512, $sformatf("FINE %h", word));
        read_register(INTEGRATOR, word);
        check(word == 16'd32768, $sformatf("INTEGRATOR %h", word));
        read_register(TRIM, word);
        check(word == 16'd0, $sformatf("TRIM %h", word));
        read_register(PERIOD, word);
        check(word == 16'd0, $sformatf("PERIOD %h", word));
        read_register(TARGET, word);
        check(word == 16'd0, $sformatf("TARGET %h", word));
        read_register(GAIN, word);
        check(word == 16'd0, $sformatf("GAIN %h", word));
        read_register(LOOP, word);
        check(word == 16'h0010, $sformatf("LOOP %h, dither enable on bit 4", word));
        read_register(DITHER, word);
        check(word == 16'd8, $sformatf("DITHER %h, half a code", word));
        read_register(LINE, word);
        check(word == 16'd3 && line == 2'd3, $sformatf("LINE %h and line %0d, the heaviest load", word, line));
        for (int address = 13; address < 16; address++) begin
            read_register(4'(address), word);
            check(word == 16'd0, $sformatf("unused address %0d reads %h", address, word));
        end
        check(dither == 2'd0 && !div_en && !count_en && !count_clr && div_ratio == 2'd1, "outputs idle");

        // Write every code register while idle and read it back through its width
        case_name = "register write and read back";
        write_register(BAND, 16'hFFFF);
        read_register(BAND, word);
        check(word == 16'h007F, $sformatf("BAND %h", word));
        write_register(FINE, 16'hFFFF);
        read_register(FINE, word);
        check(word == 16'h03FF, $sformatf("FINE %h", word));
        write_register(INTEGRATOR, 16'hABCD);
        read_register(INTEGRATOR, word);
        check(word == 16'hABCD, $sformatf("INTEGRATOR %h", word));
        write_register(TRIM, 16'hFFFF);
        read_register(TRIM, word);
        check(word == 16'h003F, $sformatf("TRIM %h", word));
        write_register(PERIOD, 16'hFFFF);
        read_register(PERIOD, word);
        check(word == 16'h00FF, $sformatf("PERIOD %h", word));
        write_register(TARGET, 16'hFFFF);
        read_register(TARGET, word);
        check(word == 16'h03FF, $sformatf("TARGET %h", word));
        write_register(GAIN, 16'h1234);
        read_register(GAIN, word);
        check(word == 16'h1234, $sformatf("GAIN %h", word));
        write_register(LOOP, 16'hFFFF);
        read_register(LOOP, word);
        check(word == 16'h001F, $sformatf("LOOP %h", word));
        write_register(DITHER, 16'hFFFF);
        read_register(DITHER, word);
        check(word == 16'h00FF, $sformatf("DITHER %h", word));
        write_register(LINE, 16'hFFFC);
        read_register(LINE, word);
        check(word == 16'h0000 && line == 2'd0, $sformatf("LINE %h, line %0d", word, line));
        write_register(LINE, 16'hFFFE);
        read_register(LINE, word);
        check(word == 16'h0002 && line == 2'd2, $sformatf("LINE %h, line %0d", word, line));
        count = 12'hA5C;
        cycles(1);
        read_register(COUNT, word);
        check(word == 16'h0A5C, $sformatf("COUNT %h", word));

        // Take LINE into a warm start and refuse writes to it while the sequencer runs
        reset_control("LINE through a warm start");
        write_register(LINE, 16'd1);
        warm_start(5'd16, 16'h0010);
        cycles(40);
        check(locked, "warm start locked at N = 16");
        read_register(LINE, word);
        check(word == 16'd1 && line == 2'd1, $sformatf("warm start keeps the written select (LINE %0d, line %0d)",
                                                      word, line));
        write_register(LINE, 16'd2);
        read_register(LINE, word);
        check(word == 16'd1 && line == 2'd1, $sformatf("write refused while locked (LINE %0d, line %0d)", word, line));
        write_register(CTRL, {7'd0, 5'd16, 4'b0011});
        cycles(2);
        check(state_now() == BAND_SEARCH && line == 2'd3, $sformatf("cold start drives select 3 (line %0d)", line));
        write_register(LINE, 16'd0);
        read_register(LINE, word);
        check(word == 16'd1 && line == 2'd3, $sformatf("write refused during a cold start (LINE %0d, line %0d)",
                                                      word, line));
        write_register(CTRL, {7'd0, 5'd16, 4'b0000});
        cycles(2);
        read_register(LINE, word);
        check(state_now() == IDLE && word == 16'd1 && line == 2'd1,
              $sformatf("line shows LINE again once stopped (LINE %0d, line %0d)", word, line));

        // A write that changes N clears warm, one that keeps N does not
        reset_control("N write clears warm");
        write_register(CTRL, {7'd0, 5'd16, 4'b0000});
        write_register(CTRL, {7'd0, 5'd16, 4'b0100});
        read_register(CTRL, word);
        check(word == {7'd0, 5'd16, 4'b0100}, $sformatf("warm kept with the same N (%h)", word));
        write_register(CTRL, {7'd0, 5'd17, 4'b0100});
        read_register(CTRL, word);
        check(word == {7'd0, 5'd17, 4'b0000}, $sformatf("warm cleared by a new N (%h)", word));
        warm_start(5'd16, 16'h0010);
        cycles(40);
        check(locked, "warm start locked at N = 16");
        read_register(CTRL, word);
        write_register(CTRL, {word[15:9], 5'd17, word[3:0]});
        check(!locked && state_now() == BAND_SEARCH, "read-modify-write of N = 17 starts cold");
        read_register(CTRL, word);
        check(word == {7'd0, 5'd17, 4'b0001}, $sformatf("CTRL after the new N (%h)", word));

        // Refuse N outside 12 to 24 while locked, leaving the loop running
        reset_control("N out of range while locked");
        warm_start(5'd16, 16'h0010);
        cycles(40);
        check(locked, "warm start locked at N = 16");
        write_register(CTRL, {7'd0, 5'd25, 4'b0101});
        cycles(8);
        read_register(STATUS, word);
        check(locked && state_now() == LOCK && word[3] == 1'b1 && word[2] == 1'b0,
              $sformatf("N = 25 sets n_error alone (STATUS %h, state %0d)", word, state_now()));
        read_register(CTRL, word);
        check(word == {7'd0, 5'd16, 4'b0101}, $sformatf("CTRL keeps N = 16 (%h)", word));
        write_register(CTRL, {7'd0, 5'd31, 4'b0000});
        cycles(8);
        check(locked && state_now() == LOCK, "a disable with N = 31 is refused as well");
        write_register(CTRL, {7'd0, 5'd16, 4'b0111});
        cycles(1);
        read_register(STATUS, word);
        check(state_now() != BAND_SEARCH && word[3] == 1'b0,
              $sformatf("a warm restart at N = 16 stays warm and clears n_error (STATUS %h, state %0d)", word,
                        state_now()));
        cycles(40);
        check(locked, "the warm restart locks again");

        // Follow the LFSR and check that k times s returns to q
        reset_control("dither sequence");
        write_register(DITHER, 16'd5);
        warm_start(5'd16, 16'h0010, 1'b1);
        cycles(18);
        check(state_now() == ACQUIRE && dither == 2'd0, "held in ACQUIRE without dither");
        write_register(CTRL, {7'd0, 5'd16, 4'b0101});
        reference_lfsr = 15'h1D2B;
        errors = 0;
        check(dither == 2'd0, "no dither on the first loop cycle");
        // The control judges each code on the edge after the one that samples it, with the k
        // that was on the output while it was sampled
        for (int i = 0; i < 200; i++) begin
            set_code(8 + i % 7);
            #0.1;
            if (i > 0 && dut.dithered_error != 12'(16 * (8 + (i - 1) % 7) + 5 * dither_before) - 12'(176))
                errors++;
            dither_before = dither;
            expected = reference_step();
            cycles(1);
            if (dither != expected)
                errors++;
        end
        check(errors == 0, $sformatf("LFSR and k*s added back over 200 cycles (%0d errors)", errors));
        write_register(CTRL, {7'd0, 5'd16, 4'b1101});
        cycles(2);
        check(dither == 2'd0, "dither off while held");
        reset_control("dither enable clear");
        warm_start(5'd16, 16'h0000);
        errors = 0;
        for (int i = 0; i < 50; i++) begin
            cycles(1);
            if (dither != 2'd0)
                errors++;
        end
        check(errors == 0, "dither off with the enable clear");

        // Judge loss of lock on q + k s - q*, here against P/4 = 91/16 code
        // q sits six codes below q* whenever k > 0, so only the raw error is beyond P/4.
        reset_control("loss of lock on the dithered error");
        count = 12'd512;
        warm_start(5'd16, 16'h0010);
        set_code(11);
        cycles(40);
        check(locked, "warm start locked with the dither on");
        for (int i = 0; i < 400 && locked; i++) begin
            set_code(dither == 2'd0 ? 6 : 5);
            cycles(1);
        end
        check(locked && !dut.registers.lol, "lock held with q - q* six codes low and k s added back");
        for (int i = 0; i < 5; i++) begin
            check(locked, $sformatf("lock kept for %0d cycles beyond P/4", i));
            set_code(4 - int'(dither));
            cycles(1);
        end
        read_register(STATUS, word);
        check(!locked && word[2] == 1'b1,
              "lock lost on the edge that judges the fourth sample with q + k s - q* beyond P/4");

        // Move q* a sixteenth only after four windows past the dead band on one side, and back only after eight
        reset_control("background alignment");
        count = 12'd512;
        warm_start(5'd16, 16'h0000);
        set_code(11);
        while (!locked)
            cycles(1);
        tdc_sign = 1'b1;
        cycles(3 * 256 + 4);
        read_register(TARGET, word);
        check(word == 16'd176, $sformatf("TARGET %0d after three early windows", word));
        cycles(256);
        read_register(TARGET, word);
        check(word == 16'd177, $sformatf("TARGET %0d after four early windows", word));
        errors = 0;
        for (int i = 0; i < 8 * 256; i++) begin
            tdc_sign = i % 256 < 192;
            cycles(1);
            read_register(TARGET, word);
            errors += word != 16'd177;
        end
        check(errors == 0, "TARGET still with 192 early decisions a window, the edge of the dead band");
        for (int i = 0; i < 4 * 256; i++) begin
            tdc_sign = i % 256 < 63 || i >= 3 * 256 && i % 256 < 128;
            cycles(1);
        end
        read_register(TARGET, word);
        check(word == 16'd177, $sformatf("TARGET %0d after three late windows and one inside the band", word));
        tdc_sign = 1'b0;
        cycles(4 * 256);
        read_register(TARGET, word);
        check(word == 16'd177, $sformatf("TARGET %0d after four late windows, which can't yet reverse the last move", word));
        cycles(3 * 256);
        read_register(TARGET, word);
        check(word == 16'd177, $sformatf("TARGET %0d after seven late windows", word));
        cycles(256);
        read_register(TARGET, word);
        check(word == 16'd176, $sformatf("TARGET %0d after eight late windows", word));
        cycles(4 * 256);
        read_register(TARGET, word);
        check(word == 16'd175, $sformatf("TARGET %0d after four more late windows, in the direction of the last move", word));
        check(locked, "lock held through the alignment");
        tdc_sign = 1'b0;

        // Accept a count within 32N +- 1 and call anything else a false lock
        count_case(0, 1'b1);
        count_case(1, 1'b1);
        count_case(-1, 1'b1);
        count_case(2, 1'b0);
        count_case(-2, 1'b0);

        $fdisplay(STDERR, "control_test: %0d failures", failures);
        $display("control_failures = %0d", failures);
        $finish;
    end

endmodule
