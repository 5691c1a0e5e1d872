// Control reset test

`timescale 1ns/1ps

module reset_test;

    localparam int STDERR = 32'h8000_0002;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [51:0] tdc_q = 52'h0_0000_0fff;
    logic        tdc_sign = 1'b0;
    logic [11:0] count = 12'd0;
    logic [3:0]  reg_addr = 4'd0;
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

    int unknown_outputs = 0;

    // Count the output ports that hold any X or Z bit
    task automatic count_unknown(input string phase);
        int found;
        found = 0;
        found += $isunknown(band);
        found += $isunknown(fine);
        found += $isunknown(trim);
        found += $isunknown(dco_en);
        found += $isunknown(div_en);
        found += $isunknown(div_ratio);
        found += $isunknown(count_en);
        found += $isunknown(count_clr);
        found += $isunknown(locked);
        found += $isunknown(dither);
        found += $isunknown(line);
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #0.1;
            if ($isunknown(reg_rdata)) begin
                found++;
                $fdisplay(STDERR, "reset_test: reg_rdata at address %0d is %h %s", address, reg_rdata, phase);
            end
        end
        if (found != 0)
            $fdisplay(STDERR, "reset_test: %0d unknown outputs %s (band %h fine %h trim %h dco_en %b locked %b)",
                      found, phase, band, fine, trim, dco_en, locked);
        unknown_outputs += found;
    endtask

    initial begin
        // Assert reset with the clock stopped
        $fdisplay(STDERR, "reset_test: asserting rst_n with the clock stopped");
        #1 rst_n = 1'b0;
        #1 count_unknown("during reset");

        // Release reset and run the clock
        $fdisplay(STDERR, "reset_test: releasing rst_n");
        fork
            forever #2 clk = !clk;
        join_none
        #9 rst_n = 1'b1;
        repeat (8) @(posedge clk);
        #1 count_unknown("after release");

        $fdisplay(STDERR, "reset_test: %0d unknown outputs", unknown_outputs);
        $display("reset_unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0)
            $fatal(1, "reset_test: unknown outputs after reset");
        $finish;
    end

endmodule
