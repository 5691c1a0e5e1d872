// Behavioural loop around the control
`timescale 1ps/1fs

module behavioural_loop (
    input  wire        ref_in,
    output wire [9:0]  dout
);
    // Block figures, tt first cut
    parameter real TAU_PS       = 10.0;
    parameter real OFFSET_PS    = 25.0;
    parameter real D0_PS        = 320.0;
    parameter real TRIM_LSB_PS  = 8.0;
    parameter real F_CENTRE_HZ  = 4.0e9;
    parameter real FINE_CENTRE  = 512.0;
    parameter real FINE_LSB_HZ  = 1.0e6;
    parameter real REFCLK_DELAY = 20.0;

    wire ref_clk;
    wire ctl_clk;
    reg  win = 1'b0;
    reg  dco = 1'b0;
    reg  [51:0] tdc_q = 52'd0;
    reg  tdc_sign = 1'b0;
    wire [35:0] ctl_out;

    assign #(REFCLK_DELAY) ref_clk = ref_in;
    assign #(REFCLK_DELAY + 15.0) ctl_clk = ~ref_in;

    // Control through its own harness
    wire [65:0] ctl_in = {12'd0, tdc_sign, tdc_q, ctl_clk};

    loop_harness control (
        .din_top    (ctl_in[65:64]),
        .din_upper  (ctl_in[63:32]),
        .din_lower  (ctl_in[31:0]),
        .dout_upper (ctl_out[35:32]),
        .dout_lower (ctl_out[31:0])
    );

    wire [6:0] band = ctl_out[6:0];
    wire [9:0] fine = ctl_out[16:7];
    wire [5:0] trim = ctl_out[22:17];
    wire       dco_en = ctl_out[23];
    wire       locked = ctl_out[29];

    // Oscillator, phase advanced each half period
    real half_period_ps;
    always begin
        // Hold the centre frequency while the codes are still unknown, which
        // would otherwise give a zero delay and stall the simulator at time zero
        if ($isunknown(fine))
            half_period_ps = 0.5e12 / F_CENTRE_HZ;
        else
            half_period_ps = 0.5e12 / (F_CENTRE_HZ + (fine - FINE_CENTRE) * FINE_LSB_HZ);
        #(half_period_ps) dco = (dco_en === 1'b1) ? ~dco : dco;
    end

    // Aperture with trimmed delay
    always @(posedge ref_clk) win <= #(D0_PS + trim * TRIM_LSB_PS) 1'b1;
    always @(negedge ref_clk) win <= #(D0_PS + trim * TRIM_LSB_PS) 1'b0;

    // TDC on the first DCO edge inside the window
    real t_open;
    reg  armed = 1'b0;
    integer code, k;
    always @(posedge win) begin
        t_open = $realtime;
        armed = 1'b1;
    end
    always @(posedge dco) if (armed && win) begin
        armed = 1'b0;
        code = $rtoi(($realtime - t_open + OFFSET_PS) / TAU_PS);
        if (code > 52) code = 52;
        for (k = 0; k < 52; k = k + 1) tdc_q[k] <= #(OFFSET_PS) (k < code);
    end
    always @(negedge win) tdc_q <= 52'd0;

    // Phase sign at the reference edge
    always @(posedge ref_clk) tdc_sign <= dco;

    assign dout = {locked, fine[5:0], win, ref_clk, dco};
endmodule
