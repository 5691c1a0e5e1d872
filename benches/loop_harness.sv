// Transistor loop co-simulation harness

// Built with Verilator, without timing, for ngspice's d_cosim. vlnggen orders
// the ports by their C type, so the loop deck lists its nodes in the order of
// the inputs.h and outputs.h that it writes, which the loop bench checks:
//
// | Port          | Bits  | Signal                               |
// |---------------|-------|--------------------------------------|
// | din_clock     | 2     | boot_clk, from the bench             |
// | din_clock     | 1     | ctl_clk                              |
// | din_clock     | 0     | tdc_sign                             |
// | din_q         | 31:0  | tdc_q[31:0]                          |
// | din_upper     | 31:20 | count[11:0]                          |
// | din_upper     | 19:0  | tdc_q[51:32]                         |
// | dout_debug    | 7     | refused: no warm start, or too late  |
// | dout_debug    | 6     | locked                               |
// | dout_debug    | 5:0   | q as sampled by the last ctl_clk     |
// | dout_codes    | 6:0   | band[6:0]                            |
// | dout_codes    | 16:7  | fine[9:0]                            |
// | dout_codes    | 22:17 | trim[5:0]                            |
// | dout_codes    | 23    | dco_en                               |
// | dout_codes    | 24    | div_en                               |
// | dout_codes    | 26:25 | div_ratio[1:0]                       |
// | dout_codes    | 27    | count_en                             |
// | dout_codes    | 28    | count_clr                            |
// | dout_codes    | 30:29 | dither[1:0]                          |
// | line1         | 0     | line[1], to the TDC's load1          |
// | line0         | 0     | line[0], to the TDC's load0          |

module loop_harness (
    input  logic [2:0]  din_clock,
    input  logic [31:0] din_q,
    input  logic [31:0] din_upper,
    output logic [7:0]  dout_debug,
    output logic        line1,
    output logic        line0,
    output logic [30:0] dout_codes
);

    localparam int WORDS = 11;
    localparam int REQUIRED_WORDS = 9;
    localparam int N_WORD = 0;
    localparam int RESET_CYCLES = 2;
    localparam int SETTLE_CYCLES = 3;
    localparam int SCALE_LIMIT = 32;
    localparam logic [3:0] CTRL = 4'd0;
    localparam logic [3:0] STATUS = 4'd1;
    localparam logic [3:0] ACQUIRE = 4'd2;

    logic        boot_clk;
    logic        ctl_clk;
    logic [51:0] tdc_q;
    logic [11:0] count;

    assign boot_clk = din_clock[2];
    assign ctl_clk  = din_clock[1];
    assign tdc_q    = {din_upper[19:0], din_q};
    assign count    = din_upper[31:20];

    // Warm-start words, in file order, with an unread word marked by bit 16
    // The tenth word, DITHER, and the eleventh, LINE, may be left out, and the control then
    // keeps its reset step and line select. LINE can be given only after DITHER.
    localparam logic [16:0] UNREAD = 17'h1_0000;
    localparam logic [3:0]  WARM_ADDRESS [0:WORDS-1] = '{CTRL, 4'd2, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7,
                                                         4'd8, 4'd9, 4'd11, 4'd12};
    localparam logic [16:0] WARM_LIMIT [0:WORDS-1] = '{17'd24, 17'd127, 17'd1023, 17'hFFFF, 17'd63,
                                                       17'd255, 17'd1023, 17'hFFFF, 17'd31, 17'd255, 17'd3};

    logic [16:0] warm_file [0:15];
    logic [15:0] warm_words [0:WORDS-1];
    logic [3:0]  last_word = 4'(REQUIRED_WORDS - 1);
    logic        file_refused = 1'b0;
    logic        boot_refused = 1'b0;
    logic        late_refused = 1'b0;
    logic        refused;

    assign refused = file_refused || boot_refused || late_refused;

    // Load the warm start and refuse to run without all of it
    //   The harness raises refused and never goes live rather than stopping,
    //   because ngspice's Verilator shim frees the context that $fatal and
    //   $fopen would use.
    initial begin
        for (int i = 0; i < 16; i++)
            warm_file[i] = UNREAD;
        $readmemh("warm.hex", warm_file);
        for (int i = 0; i < 16; i++) begin
            if (i < REQUIRED_WORDS && warm_file[i] == UNREAD || i < WORDS && warm_file[i] != UNREAD &&
                warm_file[i] > WARM_LIMIT[i]) begin
                $display("loop_harness: warm.hex word %0d is missing or out of range", i);
                file_refused = 1'b1;
            end
            if (i >= WORDS && warm_file[i] != UNREAD) begin
                $display("loop_harness: warm.hex holds more than %0d words", WORDS);
                file_refused = 1'b1;
            end
            if (i < WORDS)
                warm_words[i] = warm_file[i][15:0];
            if (i < WORDS && warm_file[i] != UNREAD)
                last_word = 4'(i);
        end
        if (!file_refused && warm_words[N_WORD] < 16'd12) begin
            $display("loop_harness: warm.hex N = %0d is below 12", warm_words[N_WORD]);
            file_refused = 1'b1;
        end
    end

    // Control, clocked by the bench until the warm start is loaded
    logic        rst_n;
    logic [3:0]  reg_addr = STATUS;
    logic [15:0] reg_wdata = '0;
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
    logic        live = 1'b0;
    logic        handed_over = 1'b0;
    logic        clk;

    // Stop the control's clock once the warm start is in, then take ctl_clk
    // while both are low, so the loop's first edge is the first ctl_clk edge.
    assign clk = handed_over ? ctl_clk : (live ? 1'b0 : boot_clk);

    rinwin_control control (
        .clk       (clk),
        .rst_n     (rst_n),
        .tdc_q     (tdc_q),
        .tdc_sign  (din_clock[0]),
        .count     (count),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_write (reg_write),
        .reg_rdata (reg_rdata),
        .band      (band),
        .fine      (fine),
        .trim      (trim),
        .dither    (dither),
        .line      (line),
        .dco_en    (dco_en),
        .div_en    (div_en),
        .div_ratio (div_ratio),
        .count_en  (count_en),
        .count_clr (count_clr),
        .locked    (locked)
    );

    // Present the whole warm start as one change. d_cosim lost an output change
    // in a burst of register writes a fraction of a picosecond apart.
    assign dout_codes = live ? {dither, count_clr, count_en, div_ratio, div_en, dco_en, trim,
                                  fine, band} : '0;
    assign line1      = live && line[1];
    assign line0      = live && line[0];
    assign dout_debug = {refused, live ? {locked, reg_rdata[14:9]} : 7'd0};

    // Warm start on the bench clock
    typedef enum logic [2:0] {RESET, SET_N, WRITE, READ, SCALE, RELEASE, DONE} boot_step_t;

    boot_step_t  boot_step = RESET;
    logic [5:0]  boot_count = '0;
    logic [3:0]  word_index = '0;
    logic [15:0] ctrl_word;

    assign ctrl_word = {7'd0, warm_words[N_WORD][4:0], 4'b0101};

    always_ff @(posedge boot_clk) begin
        reg_write <= 1'b0;
        reg_addr <= STATUS;
        boot_count <= boot_count + 6'd1;
        case (boot_step)
            RESET:
                if (boot_count == 6'(RESET_CYCLES + SETTLE_CYCLES) && !refused)
                    boot_step <= SET_N;

            // Set N with the control disabled first, because a write that changes N clears warm
            SET_N: begin
                reg_write <= 1'b1;
                reg_addr <= CTRL;
                reg_wdata <= {7'd0, warm_words[N_WORD][4:0], 4'b0000};
                boot_step <= WRITE;
                word_index <= 4'd1;
            end

            // Write the codes, then enable a held warm start
            WRITE: begin
                reg_write <= 1'b1;
                reg_addr <= WARM_ADDRESS[word_index];
                if (word_index == 4'(N_WORD)) begin
                    reg_wdata <= ctrl_word | 16'h0008;
                    boot_step <= READ;
                    word_index <= 4'd1;
                end else begin
                    reg_wdata <= warm_words[word_index];
                    word_index <= word_index == last_word ? 4'(N_WORD) : word_index + 4'd1;
                end
            end

            // Check each code while the gains are divided
            READ: begin
                reg_addr <= WARM_ADDRESS[word_index];
                if (reg_addr == WARM_ADDRESS[word_index]) begin
                    if (reg_rdata != warm_words[word_index]) begin
                        $display("loop_harness: register %0d reads %h, warm.hex gives %h",
                                 reg_addr, reg_rdata, warm_words[word_index]);
                        boot_refused <= 1'b1;
                        boot_step <= RESET;
                    end else if (word_index == last_word) begin
                        boot_step <= SCALE;
                        boot_count <= '0;
                        reg_addr <= STATUS;
                    end else begin
                        word_index <= word_index + 4'd1;
                        reg_addr <= WARM_ADDRESS[word_index + 4'd1];
                    end
                end
            end

            // Wait for the gain division to finish
            SCALE:
                if (reg_addr == STATUS && reg_rdata[7:4] == ACQUIRE)
                    boot_step <= RELEASE;
                else if (boot_count == 6'(SCALE_LIMIT)) begin
                    $display("loop_harness: handover did not finish, STATUS = %h", reg_rdata);
                    boot_refused <= 1'b1;
                    boot_step <= RESET;
                end

            // Release hold, which keeps N and so does not restart
            RELEASE: begin
                reg_write <= 1'b1;
                reg_addr <= CTRL;
                reg_wdata <= ctrl_word;
                boot_step <= DONE;
            end

            default: ;
        endcase
    end

    // Hold the reset for the first bench cycles
    assign rst_n = boot_count >= 6'(RESET_CYCLES) || boot_step != RESET;

    // Go live on the edge that takes the hold release
    always_ff @(posedge boot_clk)
        if (boot_step == DONE && !live && !refused) begin
            live <= 1'b1;
            $display("loop_harness: warm start at the outputs, N = %0d, band %0d, fine %0d, trim %0d, line %0d",
                     warm_words[N_WORD], band, fine, trim, line);
        end

    // Hand the clock over on the first falling ctl_clk, the first reference edge
    always_ff @(negedge ctl_clk)
        if (!handed_over) begin
            if (live) begin
                handed_over <= 1'b1;
            end else if (!late_refused) begin
                $display("loop_harness: a reference edge came before the warm start was loaded");
                late_refused <= 1'b1;
            end
        end

endmodule
