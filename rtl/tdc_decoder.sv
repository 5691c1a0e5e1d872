// TDC thermometer decoder

module tdc_decoder (
    input  logic [51:0] thermometer,
    output logic [5:0]  code
);

    // Count the ones so that a bubble costs at most one code
    always_comb begin
        code = '0;
        for (int i = 0; i < 52; i++)
            code = code + 6'(thermometer[i]);
    end

endmodule
