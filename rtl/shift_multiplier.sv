// Shift-and-add multiplier

module shift_multiplier #(
    parameter int MULTIPLICAND_WIDTH = 20,
    parameter int MULTIPLIER_WIDTH = 10,
    parameter int PRODUCT_WIDTH = 32
) (
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic                          start,
    input  logic                          accumulate,
    input  logic [MULTIPLICAND_WIDTH-1:0] multiplicand,
    input  logic [MULTIPLIER_WIDTH-1:0]   multiplier,
    output logic [PRODUCT_WIDTH-1:0]      product,
    output logic                          done
);

    logic [PRODUCT_WIDTH-1:0]    shifted;
    logic [MULTIPLIER_WIDTH-1:0] remaining;
    logic                        running;

    // Add two bits' worth of partial products
    function automatic logic [PRODUCT_WIDTH-1:0] add_pair(input logic [PRODUCT_WIDTH-1:0] sum,
                                                          input logic [PRODUCT_WIDTH-1:0] term,
                                                          input logic [1:0] bits);
        add_pair = sum + (bits[0] ? term : '0) + (bits[1] ? term << 1 : '0);
    endfunction

    logic [PRODUCT_WIDTH-1:0]    sum_in;
    logic [PRODUCT_WIDTH-1:0]    term_in;
    logic [MULTIPLIER_WIDTH-1:0] bits_in;
    logic [PRODUCT_WIDTH-1:0]    product_next;
    logic [MULTIPLIER_WIDTH-1:0] remaining_next;

    assign sum_in         = start ? (accumulate ? product : '0) : product;
    assign term_in        = start ? PRODUCT_WIDTH'(multiplicand) : shifted;
    assign bits_in        = start ? multiplier : remaining;
    assign product_next   = add_pair(sum_in, term_in, bits_in[1:0]);
    assign remaining_next = bits_in >> 2;

    // Take the first pair on the start edge and stop once no multiplier bit is left
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shifted <= '0;
            remaining <= '0;
            running <= 1'b0;
            product <= '0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start || running) begin
                product <= product_next;
                shifted <= term_in << 2;
                remaining <= remaining_next;
                running <= remaining_next != 0;
                done <= remaining_next == 0;
            end
        end
    end

endmodule
