// Proportional-integral loop filter

module loop_filter (
    input  logic              clk,
    input  logic              rst_n,
    input  logic signed [11:0] phase_error,
    input  logic [7:0]        period,
    input  logic [15:0]       gain,
    input  logic [3:0]        loop_select,
    input  logic              scale_start,
    output logic              scale_done,
    input  logic              run,
    input  logic              acquiring,
    input  logic              fine_write,
    input  logic              integrator_write,
    input  logic              preset,
    input  logic [9:0]        preset_fine,
    input  logic [15:0]       write_data,
    output logic [9:0]        fine,
    output logic [15:0]       integrator_word
);

    // Integrator holds 10 integer and 18 fractional bits, with sign and guard bits
    // The error arrives in sixteenths of a code and the gains are per quarter code with 16
    // fractional bits, so the product carries 18 fractional bits exactly.
    localparam int FRACTION = 18;
    localparam logic signed [29:0] INTEGRATOR_MAX = 30'sd268435455;

    logic [15:0]        alpha;
    logic [16:0]        rho;
    logic [19:0]        proportional_gain;
    logic [19:0]        integral_gain;
    logic signed [29:0] integrator;

    // Look up alpha and rho for the bandwidth and damping selects
    // Alpha is held as alpha * 2^16 and rho as rho * 2^24.
    logic [1:0] bandwidth_select;
    assign bandwidth_select = loop_select[1:0];

    always_comb begin
        case (bandwidth_select)
            2'd0:    alpha = 16'd5898;
            2'd1:    alpha = 16'd3932;
            2'd2:    alpha = 16'd7864;
            default: alpha = 16'd4915;
        endcase
        case (loop_select)
            4'h0: rho = 17'd28078;
            4'h1: rho = 17'd12479;
            4'h2: rho = 17'd49916;
            4'h3: rho = 17'd19498;
            4'h4: rho = 17'd53084;
            4'h5: rho = 17'd23593;
            4'h6: rho = 17'd94372;
            4'h7: rho = 17'd36864;
            4'h8: rho = 17'd17334;
            4'h9: rho = 17'd7704;
            4'hA: rho = 17'd30815;
            4'hB: rho = 17'd12037;
            4'hC: rho = 17'd33974;
            4'hD: rho = 17'd15099;
            4'hE: rho = 17'd60398;
            default: rho = 17'd23593;
        endcase
    end

    // Divide the gains by P times K once per handover
    // The quotients are Kp and Ki in fine codes per quarter code of error, with 16 fractional bits.
    // P times K is formed first, and the two divisions then run side by side.
    logic [23:0] scale_divisor;
    logic        product_done;
    logic        divide_start;
    logic        proportional_done;
    logic        integral_done;

    shift_multiplier #(
        .MULTIPLICAND_WIDTH (16),
        .MULTIPLIER_WIDTH   (8),
        .PRODUCT_WIDTH      (24)
    ) scale_multiplier (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (scale_start),
        .accumulate   (1'b0),
        .multiplicand (gain),
        .multiplier   (period),
        .product      (scale_divisor),
        .done         (product_done)
    );

    // Restart the dividers with the multiplier as well
    // A division left running by an earlier scale would otherwise end inside this one.
    assign divide_start = scale_start || product_done;

    gain_divider proportional_divider (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend ({alpha, 16'd0}),
        .divisor  (scale_divisor),
        .quotient (proportional_gain),
        .done     (proportional_done)
    );

    gain_divider integral_divider (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend ({7'd0, rho, 8'd0}),
        .divisor  (scale_divisor),
        .quotient (integral_gain),
        .done     (integral_done)
    );

    assign scale_done = proportional_done && integral_done;

    // Form the proportional path and the integrator step
    logic signed [35:0] proportional_term;
    logic signed [35:0] integral_step;
    logic signed [35:0] fine_sum;
    logic signed [35:0] fine_rounded;
    logic signed [35:0] integrator_sum;
    logic [9:0]         fine_next;
    logic signed [18:0] residue;
    logic signed [18:0] residue_next;
    logic signed [29:0] integrator_next;

    // Raise the proportional gain by half while the loop acquires
    // The input flops put 1.5 reference cycles between a window and its code, which slows the
    // pull from a start error; the raised gain makes that up. LOCKED, and so every locked figure
    // (bandwidth, peaking, jitter), is judged at the plain gain.
    logic [20:0] proportional_applied;
    assign proportional_applied = acquiring ? 21'(proportional_gain) + 21'(proportional_gain >> 1)
                                            : 21'(proportional_gain);

    assign proportional_term = phase_error * $signed({1'b0, proportional_applied});
    assign integral_step     = phase_error * $signed({1'b0, integral_gain});
    assign fine_sum          = 36'(integrator) + proportional_term + 36'(residue);
    assign fine_rounded      = (fine_sum + 36'sd131072) >>> FRACTION;
    assign integrator_sum    = 36'(integrator) + integral_step;

    // Carry the rounding error of the code into the next cycle
    // The DCO integrates frequency, so a sub-LSB proportional step is not lost to rounding but
    // reaches the phase a cycle or more later.
    assign residue_next = fine_rounded < 0 || fine_rounded > 36'sd1023 ? 19'sd0 :
                          19'(fine_sum - (fine_rounded <<< FRACTION));

    // Clamp the code and the integrator to the fine range
    assign fine_next = fine_rounded < 0            ? 10'd0 :
                       fine_rounded > 36'sd1023    ? 10'd1023 :
                       fine_rounded[9:0];
    assign integrator_next = integrator_sum < 0                     ? 30'sd0 :
                             integrator_sum > 36'(INTEGRATOR_MAX)   ? INTEGRATOR_MAX :
                             integrator_sum[29:0];

    // Update the code on the edge that samples the TDC
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine <= 10'd512;
            integrator <= 30'sd512 <<< FRACTION;
            residue <= '0;
        end else if (preset) begin
            fine <= preset_fine;
            integrator <= $signed({2'b00, preset_fine, 18'd0});
            residue <= '0;
        end else if (run) begin
            fine <= fine_next;
            integrator <= integrator_next;
            residue <= residue_next;
        end else begin
            residue <= '0;
            if (fine_write)
                fine <= write_data[9:0];
            if (integrator_write)
                integrator <= $signed({2'b00, write_data, 12'd0});
        end
    end

    assign integrator_word = integrator[27:12];

endmodule
