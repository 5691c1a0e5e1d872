// Start-up sequencer

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start_request,
    input  logic       stop_request,
    input  logic       warm,
    input  logic       n_valid,
    input  logic       scale_done,
    input  logic       lock_found,
    input  logic       lock_lost,
    input  logic       timed_out,
    output logic [3:0] state,
    output logic       scale_start,
    output logic       loop_closed,
    output logic       acquiring,
    output logic       locked,
    output logic       lol_event
);

    // Only the warm-start states exist. The cold-start states are not built yet.
    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] SCALE   = 4'd1;
    localparam logic [3:0] ACQUIRE = 4'd2;
    localparam logic [3:0] LOCK    = 4'd3;

    logic launch;

    // Launch only a warm start with a valid N
    // A cold start request leaves the sequencer idle because the cold-start sequence is not built yet.
    assign launch      = start_request && warm && n_valid;
    assign scale_start = launch;
    assign lol_event   = lock_lost || timed_out;
    assign loop_closed = state == ACQUIRE || state == LOCK;
    assign acquiring   = state == ACQUIRE;

    // Advance the state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            locked <= 1'b0;
        end else if (stop_request || (start_request && !launch)) begin
            state <= IDLE;
            locked <= 1'b0;
        end else if (launch) begin
            state <= SCALE;
            locked <= 1'b0;
        end else begin
            case (state)
                SCALE:
                    if (scale_done)
                        state <= ACQUIRE;
                ACQUIRE:
                    if (timed_out) begin
                        state <= IDLE;
                    end else if (lock_found) begin
                        state <= LOCK;
                        locked <= 1'b1;
                    end
                LOCK:
                    if (lock_lost) begin
                        state <= IDLE;
                        locked <= 1'b0;
                    end
                default:
                    state <= IDLE;
            endcase
        end
    end

endmodule
