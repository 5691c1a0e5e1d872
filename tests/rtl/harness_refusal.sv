// Harness refusal test

`timescale 1ps/1fs

module harness_refusal;

    logic        boot_clk = 1'b0;
    logic        ctl_clk = 1'b1;
    logic [7:0]  dout_debug;
    logic        line1;
    logic        line0;
    logic [30:0] dout_codes;

    loop_harness harness (
        .din_clock  ({boot_clk, ctl_clk, 1'b0}),
        .din_q      (32'h0000_0fff),
        .din_upper  (32'd0),
        .dout_debug (dout_debug),
        .line1      (line1),
        .line0      (line0),
        .dout_codes (dout_codes)
    );

    // Run the bench clock, with a reference edge in the middle of it on +early
    initial begin
        repeat (40) begin
            #10 boot_clk = 1'b1;
            #10 boot_clk = 1'b0;
            if ($test$plusargs("early") && $realtime > 100.0)
                ctl_clk = 1'b0;
        end
        #2000 ctl_clk = 1'b0;
        #2000 ctl_clk = 1'b1;
        $display("harness_refusal: the harness ran to the end, live %b", dout_codes[23]);
        $display("refused = %0d", dout_debug[7]);
        $display("line = %0d", {line1, line0});
        $finish;
    end

endmodule
