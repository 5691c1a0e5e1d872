// Clock gate

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS

    // Use the kit's gate cell
    ICGx1_ASAP7_75t_R gate (
        .CLK  (clk),
        .ENA  (enable),
        .SE   (1'b0),
        .GCLK (gated_clk)
    );

`else

    // Hold the enable while the clock is high
    logic enable_held;

    always_latch begin
        if (!clk)
            enable_held = enable;
    end

    assign gated_clk = clk & enable_held;

`endif

endmodule
