// Loop gain divider

module gain_divider (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [31:0] dividend,
    input  logic [23:0] divisor,
    output logic [19:0] quotient,
    output logic        done
);

    localparam int KEPT_BITS = 20;
    localparam int STEPS_PER_CYCLE = 2;
    localparam int CYCLES = KEPT_BITS / STEPS_PER_CYCLE;

    logic [24:0] remainder;
    logic [19:0] numerator;
    logic [19:0] partial;
    logic [23:0] denominator;
    logic [3:0]  cycles_left;
    logic        oversized;

    // Retire two quotient bits a cycle
    function automatic logic [64:0] divide_steps(input logic [24:0] rem_in, input logic [19:0] num_in,
                                                 input logic [19:0] part_in, input logic [23:0] den);
        logic [24:0] rem;
        logic [19:0] num;
        logic [19:0] part;
        rem = rem_in;
        num = num_in;
        part = part_in;
        for (int i = 0; i < STEPS_PER_CYCLE; i++) begin
            rem = {rem[23:0], num[19]};
            num = {num[18:0], 1'b0};
            if (rem >= {1'b0, den}) begin
                rem = rem - {1'b0, den};
                part = {part[18:0], 1'b1};
            end else begin
                part = {part[18:0], 1'b0};
            end
        end
        divide_steps = {rem, num, part};
    endfunction

    logic [24:0] remainder_next;
    logic [19:0] numerator_next;
    logic [19:0] partial_next;

    assign {remainder_next, numerator_next, partial_next} =
        divide_steps(remainder, numerator, partial, denominator);

    // Step the long division over the kept quotient bits
    // The quotient overflows 20 bits exactly when the dividend's top 12 bits reach the divisor,
    // which also covers a zero divisor. Otherwise those bits are the first remainder.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            numerator <= '0;
            partial <= '0;
            denominator <= '0;
            cycles_left <= '0;
            oversized <= 1'b0;
            quotient <= '0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder <= 25'(dividend[31:20]);
                numerator <= dividend[19:0];
                partial <= '0;
                denominator <= divisor;
                oversized <= {12'd0, dividend[31:20]} >= divisor;
                cycles_left <= 4'(CYCLES);
            end else if (cycles_left != 0) begin
                remainder <= remainder_next;
                numerator <= numerator_next;
                partial <= partial_next;
                cycles_left <= cycles_left - 4'd1;
                if (cycles_left == 4'd1) begin
                    done <= 1'b1;
                    quotient <= oversized ? '1 : partial_next;
                end
            end
        end
    end

endmodule
