// Transistor loop co-simulation harness

`timescale 1ps/1fs

// The ngspice Icarus shim carries at most 32 bits a port, so the 66-bit input
// and 36-bit output vectors are split into slices. It maps the instance's node
// list onto the ports in declaration order, most significant bit first, so the
// deck lists din[65] down to din[0], then dout[35] down to dout[0].
//
// | Vector | Bits  | Signal               |
// |--------|-------|----------------------|
// | din    | 0     | ctl_clk              |
// | din    | 52:1  | tdc_q[51:0]          |
// | din    | 53    | tdc_sign             |
// | din    | 65:54 | count[11:0]          |
// | dout   | 6:0   | band[6:0]            |
// | dout   | 16:7  | fine[9:0]            |
// | dout   | 22:17 | trim[5:0]            |
// | dout   | 23    | dco_en               |
// | dout   | 24    | div_en               |
// | dout   | 26:25 | div_ratio[1:0]       |
// | dout   | 27    | count_en             |
// | dout   | 28    | count_clr            |
// | dout   | 29    | locked               |
// | dout   | 35:30 | q sampled by ctl_clk |

module loop_harness (
    input  logic [65:64] din_top,
    input  logic [63:32] din_upper,
    input  logic [31:0]  din_lower,
    output logic [35:32] dout_upper,
    output logic [31:0]  dout_lower
);

    localparam realtime BENCH_HALF_PERIOD = 0.025;
    localparam int      SCALE_LIMIT = 32;

    logic [65:0] din;
    logic [35:0] dout;

    assign din = {din_top, din_upper, din_lower};
    assign {dout_upper, dout_lower} = dout;

    // Select the bench clock until the warm start is loaded
    logic bench_clk = 1'b0;
    logic bench_running = 1'b1;
    logic handed_over = 1'b0;
    logic outputs_live = 1'b0;
    logic clk;
    logic rst_n = 1'b1;

    assign clk = handed_over ? din[0] : bench_clk;

    // Stop the bench clock low so that it leaves no events behind
    initial begin
        while (bench_running || bench_clk) begin
            #BENCH_HALF_PERIOD;
            bench_clk = !bench_clk;
        end
    end

    // Control
    logic [3:0]  reg_addr = 4'd1;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_rdata;
    logic [6:0]  band;
    logic [9:0]  fine;
    logic [5:0]  trim;
    logic        dco_en;
    logic        div_en;
    logic [1:0]  div_ratio;
    logic        count_en;
    logic        count_clr;
    logic        locked;

    rinwin_control control (
        .clk       (clk),
        .rst_n     (rst_n),
        .tdc_q     (din[52:1]),
        .tdc_sign  (din[53]),
        .count     (din[65:54]),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_write (reg_write),
        .reg_rdata (reg_rdata),
        .band      (band),
        .fine      (fine),
        .trim      (trim),
        .dco_en    (dco_en),
        .div_en    (div_en),
        .div_ratio (div_ratio),
        .count_en  (count_en),
        .count_clr (count_clr),
        .locked    (locked)
    );

    // Hold the outputs at zero until the warm start is complete. d_cosim lost an
    // output change in a burst of register writes a fraction of a picosecond
    // apart, so the whole warm start is presented as one change.
    assign dout = outputs_live ? {reg_rdata[14:9], locked, count_clr, count_en, div_ratio, div_en,
                                  dco_en, trim, fine, band}
                               : '0;

    // Warm-start words, in file order
    localparam int N_WORD = 0;
    localparam int WORDS = 9;

    logic [15:0] warm_words [0:WORDS-1];
    logic [3:0]  warm_address [1:WORDS-1];
    logic [15:0] warm_limit [0:WORDS-1];

    initial begin
        warm_address[1] = 4'd2;
        warm_address[2] = 4'd3;
        warm_address[3] = 4'd4;
        warm_address[4] = 4'd5;
        warm_address[5] = 4'd6;
        warm_address[6] = 4'd7;
        warm_address[7] = 4'd8;
        warm_address[8] = 4'd9;
        warm_limit[0] = 16'd24;
        warm_limit[1] = 16'd127;
        warm_limit[2] = 16'd1023;
        warm_limit[3] = 16'hFFFF;
        warm_limit[4] = 16'd63;
        warm_limit[5] = 16'd255;
        warm_limit[6] = 16'd255;
        warm_limit[7] = 16'hFFFF;
        warm_limit[8] = 16'd15;
    end

    // Write one register on the next bench clock edge
    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge bench_clk);
        reg_addr = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(posedge bench_clk);
        #(BENCH_HALF_PERIOD / 2);
        reg_write = 1'b0;
        reg_addr = 4'd1;
    endtask

    // Read one register between bench clock edges
    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        @(negedge bench_clk);
        reg_addr = address;
        #(BENCH_HALF_PERIOD / 2);
        data = reg_rdata;
        reg_addr = 4'd1;
    endtask

    logic [15:0] ctrl_word;
    logic [15:0] readback;
    int          file;
    int          status;
    logic [31:0] word;

    initial begin
        // Load the warm start and refuse to run without all of it
        file = $fopen("warm.hex", "r");
        if (file == 0)
            $fatal(1, "loop_harness: warm.hex is missing from the working directory");
        for (int i = 0; i < WORDS; i++) begin
            status = $fscanf(file, "%h", word);
            if (status != 1)
                $fatal(1, "loop_harness: warm.hex holds %0d readable words, %0d are needed", i, WORDS);
            if ($isunknown(word) || word > warm_limit[i])
                $fatal(1, "loop_harness: warm.hex word %0d (%h) is out of range", i, word);
            warm_words[i] = word[15:0];
        end
        status = $fscanf(file, "%h", word);
        if (status == 1 || !$feof(file))
            $fatal(1, "loop_harness: warm.hex holds more than %0d words", WORDS);
        $fclose(file);
        if (warm_words[N_WORD] < 16'd12)
            $fatal(1, "loop_harness: warm.hex N = %0d is below 12", warm_words[N_WORD]);

        // Pulse the reset and let the synchroniser settle
        #0.01 rst_n = 1'b0;
        #0.01 rst_n = 1'b1;
        repeat (3) @(posedge bench_clk);

        // Write the codes, then enable a held warm start
        for (int i = 1; i < WORDS; i++)
            write_register(warm_address[i], warm_words[i]);
        ctrl_word = {7'd0, warm_words[N_WORD][4:0], 4'b1101};
        write_register(4'd0, ctrl_word);

        // Check the codes while the gains are divided
        for (int i = 1; i < WORDS; i++) begin
            read_register(warm_address[i], readback);
            if (readback != warm_words[i])
                $fatal(1, "loop_harness: register %0d reads %h, warm.hex gives %h",
                       warm_address[i], readback, warm_words[i]);
        end

        // Wait for the gain division to finish
        for (int i = 0; i <= SCALE_LIMIT; i++) begin
            read_register(4'd1, readback);
            if (readback[7:4] == 4'd2)
                break;
            if (i == SCALE_LIMIT)
                $fatal(1, "loop_harness: handover did not finish, STATUS = %h", readback);
        end

        // Release hold, which keeps N and so does not restart
        write_register(4'd0, ctrl_word & ~16'h0008);
        reg_addr = 4'd1;

        // Present the codes, then hand the clock to ctl_clk while both clocks are low
        outputs_live = 1'b1;
        $display("loop_harness: warm start at the outputs at %0.3f ps, N = %0d, band %0d, fine %0d, trim %0d",
                 $realtime, warm_words[N_WORD], band, fine, trim);
        bench_running = 1'b0;
        wait (bench_clk == 1'b0);
        wait (din[0] === 1'b0);
        handed_over = 1'b1;
        $display("loop_harness: clock handed to ctl_clk at %0.3f ps", $realtime);
    end

endmodule
