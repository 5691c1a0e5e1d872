// Co-simulation harness test

`timescale 1ps/1fs

module harness_test;

    localparam realtime REFERENCE_PERIOD = 4000.0;
    localparam int      STDERR = 32'h8000_0002;

    logic [65:0] din = '0;
    logic [35:0] dout;
    logic [15:0] warm [0:8];
    int          failures = 0;

    loop_harness harness (
        .din_top    (din[65:64]),
        .din_upper  (din[63:32]),
        .din_lower  (din[31:0]),
        .dout_upper (dout[35:32]),
        .dout_lower (dout[31:0])
    );

    wire [6:0] band   = dout[6:0];
    wire [9:0] fine   = dout[16:7];
    wire [5:0] trim   = dout[22:17];
    wire       locked = dout[29];
    wire [5:0] q_out  = dout[35:30];

    // Record a failed check
    task automatic check(input logic ok, input string what);
        if (ok !== 1'b1) begin
            failures++;
            $fdisplay(STDERR, "harness_test: FAIL %s (fine %0d, locked %b, dout %h)", what, fine, locked, dout);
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
        din[52:1] = thermometer;
    endtask

    // Run whole reference cycles and return at the falling ctl_clk edge
    task automatic cycles(input int count);
        repeat (count) begin
            #(REFERENCE_PERIOD / 2) din[0] = 1'b1;
            #(REFERENCE_PERIOD / 2) din[0] = 1'b0;
        end
    endtask

    int fine_before;
    int target_code;

    initial begin
        $readmemh("warm.hex", warm);
        target_code = warm[6] / 4;
        din[53] = 1'b0;
        din[65:54] = 12'd1234;
        set_code(target_code);

        // Warm codes at the outputs by 3 ps
        $fdisplay(STDERR, "harness_test: checking the warm start");
        #3;
        check(!$isunknown(dout), "outputs known at 3 ps");
        check(band == warm[1][6:0], "band equals warm.hex");
        check(fine == warm[2][9:0], "fine equals warm.hex");
        check(trim == warm[4][5:0], "trim equals warm.hex");
        check(dout[23] == 1'b1, "dco_en set");
        check(dout[28:24] == 5'b00010, "divider and counter gated off, ratio 1");
        check(locked == 1'b0, "locked low before the loop runs");

        // Hold phase at q* and wait for lock
        $fdisplay(STDERR, "harness_test: holding q at q* = %0d", target_code);
        #(REFERENCE_PERIOD / 2 - 3);
        din[0] = 1'b0;
        cycles(31);
        check(fine == warm[2][9:0], "fine still at warm code with zero error");
        check(locked == 1'b0, "locked low after 31 good cycles");
        cycles(1);
        check(locked == 1'b1, "locked after 32 good cycles");
        check(q_out == 6'(target_code), "decoded q on dout");

        // Late DCO edge moves fine up
        $fdisplay(STDERR, "harness_test: q five codes above q*");
        fine_before = fine;
        set_code(target_code + 5);
        cycles(1);
        check(fine > fine_before, "fine rises on the first late sample");
        cycles(20);
        check(fine > fine_before + 1, "fine keeps rising for a late edge");
        check(q_out == 6'(target_code + 5), "decoded q follows the bubbled code");
        check(locked == 1'b1, "lock held inside a quarter period");

        // Early DCO edge moves fine down
        $fdisplay(STDERR, "harness_test: q five codes below q*");
        fine_before = fine;
        set_code(target_code - 5);
        cycles(1);
        check(fine < fine_before, "fine falls on the first early sample");
        cycles(40);
        check(fine < warm[2][9:0], "fine ends below the warm code for an early edge");

        // Large error drops lock after four cycles and holds the code
        $fdisplay(STDERR, "harness_test: q beyond a quarter period");
        set_code(target_code + 12);
        cycles(3);
        check(locked == 1'b1, "lock kept for three bad cycles");
        cycles(1);
        check(locked == 1'b0, "lock lost on the fourth bad cycle");
        fine_before = fine;
        cycles(5);
        check(fine == fine_before, "fine held after loss of lock");
        check(harness.reg_rdata[2] == 1'b1, "sticky lol set");

        $fdisplay(STDERR, "harness_test: %0d failures", failures);
        $display("harness_test_failures = %0d", failures);
        $finish;
    end

endmodule
