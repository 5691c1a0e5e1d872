// Background alignment of q* and the dither step

module alignment (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       sign,
    input  logic [5:0] q,
    input  logic [1:0] dither,
    output logic       target_up,
    output logic       target_down,
    output logic       dither_load,
    output logic [7:0] dither_value,
    output logic       dither_bad
);

    localparam int SIGN_WINDOW = 256;
    localparam int FIT_WINDOW = 4096;
    localparam logic [19:0] STEP_LOW = 20'd10;
    localparam logic [19:0] STEP_HIGH = 20'd22;

    // Balance the sign decision over 256 cycles
    logic [7:0] sign_cycles;
    logic [8:0] early_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sign_cycles <= '0;
            early_count <= '0;
            target_up <= 1'b0;
            target_down <= 1'b0;
        end else begin
            target_up <= 1'b0;
            target_down <= 1'b0;
            if (!run) begin
                sign_cycles <= '0;
                early_count <= '0;
            end else begin
                sign_cycles <= sign_cycles + 8'd1;
                if (sign_cycles == 8'(SIGN_WINDOW - 1)) begin
                    // Move q* up when the DCO edge is mostly early, so the loop delays it
                    target_up <= early_count + 9'(sign) > 9'(SIGN_WINDOW / 2);
                    target_down <= early_count + 9'(sign) < 9'(SIGN_WINDOW / 2);
                    early_count <= '0;
                end else begin
                    early_count <= early_count + 9'(sign);
                end
            end
        end
    end

    // Accumulate the least-squares sums of q against k over 4096 cycles
    logic [11:0] fit_cycles;
    logic [13:0] sum_k;
    logic [15:0] sum_k2;
    logic [17:0] sum_q;
    logic [19:0] sum_kq;
    logic        fit_ready;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fit_cycles <= '0;
            sum_k <= '0;
            sum_k2 <= '0;
            sum_q <= '0;
            sum_kq <= '0;
            fit_ready <= 1'b0;
        end else begin
            fit_ready <= 1'b0;
            if (!run) begin
                fit_cycles <= '0;
                sum_k <= '0;
                sum_k2 <= '0;
                sum_q <= '0;
                sum_kq <= '0;
            end else begin
                fit_cycles <= fit_cycles + 12'd1;
                if (fit_cycles == 12'(FIT_WINDOW - 1)) begin
                    fit_ready <= 1'b1;
                end else begin
                    if (fit_cycles == 12'd0) begin
                        sum_k <= 14'(dither);
                        sum_k2 <= 16'(dither) * 16'(dither);
                        sum_q <= 18'(q);
                        sum_kq <= 20'(dither) * 20'(q);
                    end else begin
                        sum_k <= sum_k + 14'(dither);
                        sum_k2 <= sum_k2 + 16'(dither) * 16'(dither);
                        sum_q <= sum_q + 18'(q);
                        sum_kq <= sum_kq + 20'(dither) * 20'(q);
                    end
                end
            end
        end
    end

    // Form the slope's numerator and denominator over the 4095 samples taken
    localparam logic [35:0] SAMPLES = 36'(FIT_WINDOW - 1);

    logic signed [36:0] numerator;
    logic [35:0]        denominator;
    logic [35:0]        magnitude;

    assign numerator   = $signed({1'b0, SAMPLES * 36'(sum_kq)}) - $signed({1'b0, 36'(sum_k) * 36'(sum_q)});
    assign denominator = SAMPLES * 36'(sum_k2) - 36'(sum_k) * 36'(sum_k);
    assign magnitude   = numerator < 0 ? 36'(-numerator) : 36'(numerator);

    // Divide for s in sixty-fourths of a code
    // A later window opens on a larger k, so q falls by k times s and the slope is negative.
    logic [19:0] quotient;
    logic        divide_done;
    logic        negative_slope;
    logic        fits;

    gain_divider divider (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (fit_ready),
        .dividend (magnitude[31:0]),
        .divisor  (24'(denominator >> 6)),
        .quotient (quotient),
        .done     (divide_done)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            negative_slope <= 1'b0;
            fits <= 1'b0;
        end else if (fit_ready) begin
            negative_slope <= numerator < 0;
            fits <= magnitude[35:32] == 4'd0 && denominator[35:30] == 6'd0 && denominator >> 6 != 36'd0;
        end
    end

    // Keep the last good step and flag an estimate outside 0.15 to 0.35 code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dither_load <= 1'b0;
            dither_value <= '0;
            dither_bad <= 1'b0;
        end else begin
            dither_load <= 1'b0;
            if (divide_done && run) begin
                if (negative_slope && fits && quotient >= STEP_LOW && quotient <= STEP_HIGH) begin
                    dither_load <= 1'b1;
                    dither_value <= 8'((quotient + 20'd2) >> 2);
                    dither_bad <= 1'b0;
                end else begin
                    dither_bad <= 1'b1;
                end
            end
        end
    end

endmodule
