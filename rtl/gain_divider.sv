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
    logic [19:0] bits;
    logic [3:0]  cycles_left;
    logic        oversized;

    // Retire two quotient bits a cycle
    // The dividend's low bits shift out of the top of bits as the quotient shifts in below.
    function automatic logic [44:0] divide_steps(input logic [24:0] rem_in, input logic [19:0] bits_in,
                                                 input logic [23:0] den);
        logic [24:0] rem;
        logic [19:0] shifted;
        rem = rem_in;
        shifted = bits_in;
        for (int i = 0; i < STEPS_PER_CYCLE; i++) begin
            rem = {rem[23:0], shifted[19]};
            if (rem >= {1'b0, den}) begin
                rem = rem - {1'b0, den};
                shifted = {shifted[18:0], 1'b1};
            end else begin
                shifted = {shifted[18:0], 1'b0};
            end
        end
        divide_steps = {rem, shifted};
    endfunction

    logic [24:0] remainder_next;
    logic [19:0] bits_next;

    assign {remainder_next, bits_next} = divide_steps(remainder, bits, divisor);

    // Step the long division over the kept quotient bits
    // The quotient overflows 20 bits exactly when the dividend's top 12 bits reach the divisor,
    // which also covers a zero divisor. Otherwise those bits are the first remainder. The
    // dividend and divisor must hold until done, and the quotient holds from done to the next
    // start.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            bits <= '0;
            cycles_left <= '0;
            oversized <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder <= 25'(dividend[31:20]);
                bits <= dividend[19:0];
                oversized <= {12'd0, dividend[31:20]} >= divisor;
                cycles_left <= 4'(CYCLES);
            end else if (cycles_left != 0) begin
                remainder <= remainder_next;
                bits <= bits_next;
                cycles_left <= cycles_left - 4'd1;
                done <= cycles_left == 4'd1;
            end
        end
    end

    assign quotient = oversized ? '1 : bits;

endmodule
