// Background alignment of q*

module alignment (
    input  logic clk,
    input  logic rst_n,
    input  logic run,
    input  logic sign,
    output logic target_up,
    output logic target_down
);

    localparam int SIGN_WINDOW = 256;

    // Move q* only after this many windows in a row beyond the dead band on the same side
    // The 256-cycle counts of a noiseless loop at a fixed q* swing by up to 126 from half the
    // window, because the dithered detector's quantisation error passes the loop at low
    // frequency. A dead band alone can't stop such a loop stepping, while four windows in a row
    // past 64 almost never come.
    localparam int DEAD_BAND = 64;
    localparam int AGREEING_WINDOWS = 4;

    // Reverse the last move only after twice as many windows
    // A converged noiseless loop at ff with the heavier line select (tau 9 ps) still stepped q*
    // down and back up a sixteenth every 37,000 cycles or so, a square wave of 0.6 ps that read
    // -39.7 dBc at 2.7 kHz. Drift in one direction is tracked at the same rate as before.
    localparam int REVERSING_WINDOWS = 8;

    localparam logic [8:0] UPPER = 9'(SIGN_WINDOW / 2 + DEAD_BAND);
    localparam logic [8:0] LOWER = 9'(SIGN_WINDOW / 2 - DEAD_BAND);
    localparam int RUN_BITS = $clog2(REVERSING_WINDOWS + 1);
    localparam logic [RUN_BITS-1:0] LAST_OF_RUN = RUN_BITS'(AGREEING_WINDOWS - 1);
    localparam logic [RUN_BITS-1:0] LAST_OF_REVERSAL = RUN_BITS'(REVERSING_WINDOWS - 1);

    // Count the early decisions over 256 cycles
    logic [7:0] sign_cycles;
    logic [8:0] early_count;
    logic [8:0] window_count;
    logic       early_side;
    logic       late_side;

    assign window_count = early_count + 9'(sign);
    assign early_side   = window_count > UPPER;
    assign late_side    = window_count < LOWER;

    // Count the windows in a row on each side of the dead band
    logic [RUN_BITS-1:0] early_windows;
    logic [RUN_BITS-1:0] late_windows;
    logic                moved_up;
    logic                moved_down;
    logic                move_up;
    logic                move_down;

    assign move_up   = early_side && early_windows == (moved_down ? LAST_OF_REVERSAL : LAST_OF_RUN);
    assign move_down = late_side && late_windows == (moved_up ? LAST_OF_REVERSAL : LAST_OF_RUN);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sign_cycles <= '0;
            early_count <= '0;
            early_windows <= '0;
            late_windows <= '0;
            moved_up <= 1'b0;
            moved_down <= 1'b0;
            target_up <= 1'b0;
            target_down <= 1'b0;
        end else begin
            target_up <= 1'b0;
            target_down <= 1'b0;
            if (!run) begin
                sign_cycles <= '0;
                early_count <= '0;
                early_windows <= '0;
                late_windows <= '0;
                moved_up <= 1'b0;
                moved_down <= 1'b0;
            end else begin
                sign_cycles <= sign_cycles + 8'd1;
                if (sign_cycles == 8'(SIGN_WINDOW - 1)) begin
                    // Move q* up when the DCO edge is mostly early, so the loop delays it
                    target_up <= move_up;
                    target_down <= move_down;
                    early_windows <= early_side && !move_up ? early_windows + 1'b1 : '0;
                    late_windows <= late_side && !move_down ? late_windows + 1'b1 : '0;
                    if (move_up) begin
                        moved_up <= 1'b1;
                        moved_down <= 1'b0;
                    end
                    if (move_down) begin
                        moved_up <= 1'b0;
                        moved_down <= 1'b1;
                    end
                    early_count <= '0;
                end else begin
                    early_count <= window_count;
                end
            end
        end
    end

endmodule
