// Co-simulation harness test

`timescale 1ps/1fs

module harness_test;

    localparam realtime REFERENCE_PERIOD = 4000.0;
    localparam realtime BOOT_PERIOD = 20.0;
    localparam int      BOOT_PULSES = 40;
    localparam int      STDERR = 32'h8000_0002;

    logic        boot_clk = 1'b0;
    logic        ctl_clk = 1'b1;
    logic        sign = 1'b0;
    logic [51:0] tdc_q = '0;
    logic [11:0] count = 12'd1234;
    logic [7:0]  dout_debug;
    logic        line1;
    logic        line0;
    logic [30:0] dout_codes;
    logic [15:0] warm [0:8];
    int          failures = 0;

    loop_harness harness (
        .din_clock  ({boot_clk, ctl_clk, sign}),
        .din_q      (tdc_q[31:0]),
        .din_upper  ({count, tdc_q[51:32]}),
        .dout_debug (dout_debug),
        .line1      (line1),
        .line0      (line0),
        .dout_codes (dout_codes)
    );

    wire [6:0] band   = dout_codes[6:0];
    wire [9:0] fine   = dout_codes[16:7];
    wire [5:0] trim   = dout_codes[22:17];
    wire       dco_en = dout_codes[23];
    wire       locked = dout_debug[6];
    wire [5:0] q_out  = dout_debug[5:0];

    // Record a failed check
    task automatic check(input logic ok, input string what);
        if (ok !== 1'b1) begin
            failures++;
            $fdisplay(STDERR, "harness_test: FAIL %s (fine %0d, locked %b, codes %h)", what, fine, locked,
                      dout_codes);
        end
    endtask

    // Drive a thermometer code of q ones with a bubble above it
    task automatic set_code(input int q);
        logic [51:0] thermometer;
        thermometer = '0;
        for (int i = 0; i < q; i++)
            thermometer[i] = 1'b1;
        if (q > 2 && q < 51) begin
            thermometer[q - 2] = 1'b0;
            thermometer[q] = 1'b1;
        end
        tdc_q = thermometer;
    endtask

    // Run the bench clock as the loop deck does
    task automatic boot();
        repeat (BOOT_PULSES) begin
            #(BOOT_PERIOD / 2) boot_clk = 1'b1;
            #(BOOT_PERIOD / 2) boot_clk = 1'b0;
        end
    endtask

    // Run whole reference cycles, from a falling ctl_clk to the next
    task automatic cycles(input int count_cycles);
        repeat (count_cycles) begin
            #(REFERENCE_PERIOD / 2) ctl_clk = 1'b1;
            #(REFERENCE_PERIOD / 2) ctl_clk = 1'b0;
        end
    endtask

    int fine_before;
    int target_code;
    int changes;

    initial begin
        $readmemh("warm.hex", warm);
        target_code = warm[6] / 16;
        set_code(target_code);

        // Outputs stay at zero until the whole warm start is in
        $fdisplay(STDERR, "harness_test: loading the warm start on the bench clock");
        #1;
        check(dout_codes == '0 && dout_debug == '0 && !line1 && !line0, "outputs zero before the bench clock");
        changes = 0;
        fork
            boot();
            forever @(dout_codes) changes++;
        join_any
        disable fork;
        check(changes == 1, $sformatf("warm codes reach the outputs as one change (%0d)", changes));
        check(band == warm[1][6:0], "band equals warm.hex");
        check(fine == warm[2][9:0], "fine equals warm.hex");
        check(trim == warm[4][5:0], "trim equals warm.hex");
        check(dco_en == 1'b1, "dco_en set");
        check(line1 && line0, "line select 3, the reset LINE, with no LINE word in warm.hex");
        check(dout_codes[30:24] == 7'b0000010, "divider and counter gated off, ratio 1, no dither");
        check(locked == 1'b0, "locked low before the loop runs");
        check(harness.control.state == 4'd2 && !harness.control.hold, "loop closed before the first reference edge");
        check(dout_debug[7] == 1'b0, "warm start accepted");

        // The first ctl_clk edge samples q and the second filters it
        $fdisplay(STDERR, "harness_test: first reference cycle five codes late");
        #(REFERENCE_PERIOD / 2) ctl_clk = 1'b0;
        set_code(target_code + 5);
        fine_before = fine;
        cycles(1);
        check(fine == fine_before, "fine holds on the first ctl_clk edge, which only samples q");
        check(q_out == 6'(target_code + 5), "decoded q follows the bubbled code");
        cycles(1);
        check(fine > fine_before, "fine rises on the second ctl_clk edge");

        // Hold phase at q* and wait for lock
        $fdisplay(STDERR, "harness_test: holding q at q* = %0d", target_code);
        set_code(target_code);
        cycles(16);
        check(locked == 1'b0, "locked low after 15 good samples judged");
        cycles(1);
        check(locked == 1'b1, "locked after 16 good samples judged");

        // Late DCO edge moves fine up
        $fdisplay(STDERR, "harness_test: q five codes above q*");
        fine_before = fine;
        set_code(target_code + 5);
        cycles(20);
        check(fine > fine_before + 1, "fine keeps rising for a late edge");
        check(locked == 1'b1, "lock held inside a quarter period");

        // Early DCO edge moves fine down
        $fdisplay(STDERR, "harness_test: q five codes below q*");
        fine_before = fine;
        set_code(target_code - 5);
        cycles(2);
        check(fine < fine_before, "fine falls on the edge that judges the first early sample");
        cycles(40);
        check(fine < warm[2][9:0], "fine ends below the warm code for an early edge");

        // Large error drops lock on the fourth bad sample, judged a cycle after it is taken
        $fdisplay(STDERR, "harness_test: q beyond a quarter period");
        set_code(target_code + 12);
        cycles(4);
        check(locked == 1'b1, "lock kept for four cycles, three bad samples judged");
        cycles(1);
        check(locked == 1'b0, "lock lost on the edge that judges the fourth bad sample");
        cycles(5);
        check(band == 7'd64 && fine == 10'd512 && trim == 6'd0, "band search restarts after loss of lock");
        check(dout_codes[24] && dout_codes[27], "divider and counter run for the band search");
        check(harness.control.registers.lol == 1'b1, "sticky lol set");

        $fdisplay(STDERR, "harness_test: %0d failures", failures);
        $display("harness_test_failures = %0d", failures);
        $finish;
    end

endmodule
