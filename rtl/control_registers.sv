// Control register block

module control_registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    input  logic [11:0] count,
    input  logic [5:0]  q,
    input  logic        sign,
    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        lol_event,
    input  logic        cal_fail,
    input  logic        cal_load,
    input  logic [6:0]  cal_band,
    input  logic [1:0]  cal_line,
    input  logic [5:0]  cal_trim,
    input  logic [7:0]  cal_period,
    input  logic [7:0]  cal_target,
    input  logic [15:0] cal_gain,
    input  logic        target_up,
    input  logic        target_down,
    input  logic [9:0]  fine,
    input  logic [15:0] integrator_word,
    output logic        enable,
    output logic        hold,
    output logic        start_request,
    output logic        start_warm,
    output logic        stop_request,
    output logic        n_valid,
    output logic [4:0]  n,
    output logic        fine_write,
    output logic        integrator_write,
    output logic [6:0]  band,
    output logic [1:0]  line,
    output logic [5:0]  trim,
    output logic [7:0]  period,
    output logic [9:0]  target,
    output logic [15:0] gain,
    output logic [3:0]  loop_select,
    output logic        dither_enable,
    output logic [7:0]  dither_step
);

    localparam logic [3:0] CTRL       = 4'd0;
    localparam logic [3:0] STATUS     = 4'd1;
    localparam logic [3:0] BAND       = 4'd2;
    localparam logic [3:0] FINE       = 4'd3;
    localparam logic [3:0] INTEGRATOR = 4'd4;
    localparam logic [3:0] TRIM       = 4'd5;
    localparam logic [3:0] PERIOD     = 4'd6;
    localparam logic [3:0] TARGET     = 4'd7;
    localparam logic [3:0] GAIN       = 4'd8;
    localparam logic [3:0] LOOP       = 4'd9;
    localparam logic [3:0] COUNT      = 4'd10;
    localparam logic [3:0] DITHER     = 4'd11;
    localparam logic [3:0] LINE       = 4'd12;

    // Reset values of the loop selects, the dither step and the line select
    // The loop select is the bandwidth and damping pair that the warm starts also take. The
    // heaviest line load is the one whose range covers a 3 GHz period at every corner.
    localparam logic [3:0] LOOP_SELECT_RESET = 4'd0;
    localparam logic [7:0] DITHER_RESET      = 8'd8;
    localparam logic [1:0] LINE_RESET        = 2'd3;

    logic        warm;
    logic        lol;
    logic        n_error;
    logic [11:0] count_sample;

    // Decode a control write
    logic       ctrl_write;
    logic       new_enable;
    logic       new_restart;
    logic [4:0] new_n;
    logic       idle;
    logic       code_write;

    assign ctrl_write  = reg_write && reg_addr == CTRL;
    assign new_enable  = reg_wdata[0];
    assign new_restart = reg_wdata[1];
    assign new_n       = reg_wdata[8:4];
    assign start_warm  = reg_wdata[2] && new_n == n;
    assign n_valid     = new_n >= 5'd12 && new_n <= 5'd24;
    assign idle        = state == 4'd0;

    // Clear warm on a new N, so a new N always starts cold
    // A read-modify-write of CTRL carries the old warm bit along with the new N.

    // Restart on a restart bit, a new N or a rising enable
    // A write with N outside 12 to 24 only sets n_error, so a running loop keeps running.
    assign start_request = ctrl_write && n_valid && new_enable && (new_restart || new_n != n || !enable);
    assign stop_request  = ctrl_write && n_valid && !new_enable;

    // Accept code writes only while the sequencer is idle
    assign code_write       = reg_write && idle;
    assign fine_write       = code_write && reg_addr == FINE;
    assign integrator_write = code_write && reg_addr == INTEGRATOR;

    // Hold the control fields and the codes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b0;
            warm <= 1'b0;
            hold <= 1'b0;
            n <= 5'd0;
            n_error <= 1'b0;
            band <= 7'd64;
            line <= LINE_RESET;
            trim <= 6'd0;
            period <= 8'd0;
            target <= 10'd0;
            gain <= 16'd0;
            loop_select <= LOOP_SELECT_RESET;
            dither_enable <= 1'b1;
            dither_step <= DITHER_RESET;
        end else begin
            if (ctrl_write) begin
                n_error <= !n_valid;
                if (n_valid) begin
                    enable <= new_enable;
                    warm <= start_warm;
                    hold <= reg_wdata[3];
                    n <= new_n;
                end
            end
            if (code_write) begin
                case (reg_addr)
                    BAND:    band <= reg_wdata[6:0];
                    TRIM:    trim <= reg_wdata[5:0];
                    PERIOD:  period <= reg_wdata[7:0];
                    TARGET:  target <= reg_wdata[9:0];
                    GAIN:    gain <= reg_wdata;
                    LOOP:    {dither_enable, loop_select} <= reg_wdata[4:0];
                    DITHER:  dither_step <= reg_wdata[7:0];
                    LINE:    line <= reg_wdata[1:0];
                    default: ;
                endcase
            end

            // Take the calibration's codes at handover, q* widened from quarters to sixteenths
            if (cal_load) begin
                band <= cal_band;
                line <= cal_line;
                trim <= cal_trim;
                period <= cal_period;
                target <= {cal_target, 2'b00};
                gain <= cal_gain;
            end

            // Follow the background alignment
            if (target_up && target != 10'h3FF)
                target <= target + 10'd1;
            else if (target_down && target != 10'd0)
                target <= target - 10'd1;
        end
    end

    // Keep the sticky loss-of-lock flag, cleared by writing one
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lol <= 1'b0;
        else if (lol_event)
            lol <= 1'b1;
        else if (reg_write && reg_addr == STATUS && reg_wdata[2])
            lol <= 1'b0;
    end

    // Sample the counter
    // q and sign come from the control's input flops, so they are read as they are.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count_sample <= '0;
        else
            count_sample <= count;
    end

    // Read back the registers
    always_comb begin
        case (reg_addr)
            CTRL:       reg_rdata = {7'd0, n, hold, warm, 1'b0, enable};
            STATUS:     reg_rdata = {1'b0, q, sign, state, n_error, lol, cal_fail, locked};
            BAND:       reg_rdata = {9'd0, band};
            FINE:       reg_rdata = {6'd0, fine};
            INTEGRATOR: reg_rdata = integrator_word;
            TRIM:       reg_rdata = {10'd0, trim};
            PERIOD:     reg_rdata = {8'd0, period};
            TARGET:     reg_rdata = {6'd0, target};
            GAIN:       reg_rdata = gain;
            LOOP:       reg_rdata = {11'd0, dither_enable, loop_select};
            COUNT:      reg_rdata = {4'd0, count_sample};
            DITHER:     reg_rdata = {8'd0, dither_step};
            LINE:       reg_rdata = {14'd0, line};
            default:    reg_rdata = 16'd0;
        endcase
    end

endmodule
