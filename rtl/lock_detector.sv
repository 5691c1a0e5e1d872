// Lock and loss-of-lock detector

module lock_detector (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              acquiring,
    input  logic              locked,
    input  logic              hold,
    input  logic              lock_allowed,
    input  logic signed [11:0] phase_error,
    input  logic [7:0]        period,
    input  logic [9:0]        fine,
    output logic              lock_found,
    output logic              lock_lost,
    output logic              timed_out
);

    localparam int LOCK_CYCLES = 16;
    localparam int LOSS_CYCLES = 4;
    localparam int TIMEOUT_CYCLES = 512;
    localparam int RAIL_MARGIN = 16;

    logic [11:0] magnitude;
    logic       inside_window;
    logic       outside_quarter;
    logic       near_rail;

    logic [5:0] good_count;
    logic [2:0] bad_count;
    logic [9:0] acquire_count;

    // Judge the dithered error, in sixteenths of a code, for lock and loss of lock alike
    // P is held in quarter codes, so P/4 in sixteenths is the register's own value.
    assign magnitude = phase_error < 0 ? 12'(-phase_error) : 12'(phase_error);
    assign inside_window = magnitude <= 12'd32;
    assign outside_quarter = magnitude > 12'(period);
    assign near_rail = fine < 10'(RAIL_MARGIN) || fine > 10'(1023 - RAIL_MARGIN);

    // Decode the events for this edge
    // Hold a full good count until a cold start's handover count has passed. Lock is refused
    // with fine inside the rail margin, where loss of lock would clear it on the next edge.
    assign lock_found = acquiring && !hold && inside_window && !near_rail &&
                        good_count == 6'(LOCK_CYCLES - 1) && lock_allowed;
    assign lock_lost  = locked && (near_rail || (outside_quarter && bad_count == 3'(LOSS_CYCLES - 1)));
    assign timed_out  = acquiring && !hold && !lock_found &&
                        acquire_count == 10'(TIMEOUT_CYCLES - 1);

    // Count consecutive samples and acquisition time
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            good_count <= '0;
            bad_count <= '0;
            acquire_count <= '0;
        end else begin
            if (acquiring && !hold && inside_window && !near_rail && !lock_found) begin
                if (good_count != 6'(LOCK_CYCLES - 1))
                    good_count <= good_count + 6'd1;
            end else begin
                good_count <= '0;
            end

            if (locked && outside_quarter && !lock_lost)
                bad_count <= bad_count + 3'd1;
            else
                bad_count <= '0;

            if (acquiring && !timed_out) begin
                if (!hold)
                    acquire_count <= acquire_count + 10'd1;
            end else begin
                acquire_count <= '0;
            end
        end
    end

endmodule
