// Start-up sequencer

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start_request,
    input  logic        stop_request,
    input  logic        warm,
    input  logic        n_valid,
    input  logic        hold,
    input  logic [4:0]  n,
    input  logic        scale_done,
    input  logic        lock_found,
    input  logic        lock_lost,
    input  logic        timed_out,
    input  logic        cold_done,
    input  logic        cold_fail,
    input  logic [3:0]  cold_step,
    input  logic        count_done,
    input  logic [11:0] count_value,
    output logic [3:0]  state,
    output logic        cold_start,
    output logic        cold_stop,
    output logic        scale_start,
    output logic        loop_closed,
    output logic        acquiring,
    output logic        lock_allowed,
    output logic        locked,
    output logic        lol_event,
    output logic        cal_fail,
    output logic        check_start,
    output logic        check_stop
);

    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] SCALE   = 4'd1;
    localparam logic [3:0] ACQUIRE = 4'd2;
    localparam logic [3:0] LOCK    = 4'd3;
    localparam logic [3:0] COLD    = 4'd4;

    localparam int CHECK_INTERVAL = 4096;
    localparam int WARM_FIRST_CHECK = 256;

    logic [3:0]  mode;
    logic        cold_handover;
    logic        check_running;
    logic        check_passed;
    logic [12:0] check_timer;
    logic [11:0] check_target;
    logic        check_good;
    logic        launch_warm;
    logic        launch_cold;
    logic        false_lock;
    logic        restart;

    // Decode the requests
    // A warm start needs its codes in the registers, anything else starts cold.
    assign launch_warm  = start_request && warm && n_valid;
    assign launch_cold  = start_request && !warm && n_valid;
    assign check_target = 12'(n) << 5;
    assign check_good   = count_value >= check_target - 12'd2 && count_value <= check_target + 12'd2;
    assign false_lock   = check_running && count_done && !check_good;

    // Return to the band search on a loss of lock, a false lock or a time-out
    assign lol_event = mode == LOCK && (lock_lost || false_lock) || timed_out;
    assign restart   = lol_event || (mode == ACQUIRE && false_lock);

    assign state        = mode == COLD ? cold_step : mode;
    assign scale_start  = launch_warm || (mode == COLD && cold_done);
    assign cold_start   = launch_cold || restart;
    assign cold_stop    = stop_request || launch_warm || (start_request && !n_valid);
    assign loop_closed  = mode == ACQUIRE || mode == LOCK;
    assign acquiring    = mode == ACQUIRE;
    assign lock_allowed = !cold_handover || check_passed;
    assign check_stop   = cold_stop || cold_start;

    // Start a count check at a cold handover, then every 4096 cycles while locked
    // A warm start keeps the divider and counter off until 256 cycles after LOCKED.
    assign check_start = !check_running && !cold_stop && !restart &&
                         ((mode == SCALE && scale_done && cold_handover) ||
                          (mode == LOCK && !hold && check_timer == 13'd1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            check_running <= 1'b0;
            check_passed <= 1'b0;
            check_timer <= '0;
        end else if (check_stop || start_request) begin
            check_running <= 1'b0;
            check_passed <= 1'b0;
            check_timer <= '0;
        end else begin
            if (check_start)
                check_running <= 1'b1;
            else if (count_done && check_running) begin
                check_running <= 1'b0;
                check_passed <= check_good;
                check_timer <= 13'(CHECK_INTERVAL);
            end
            if (mode == ACQUIRE && lock_found && lock_allowed)
                check_timer <= cold_handover ? 13'(CHECK_INTERVAL) : 13'(WARM_FIRST_CHECK);
            else if (mode == LOCK && !hold && !check_running && check_timer > 13'd1)
                check_timer <= check_timer - 13'd1;
        end
    end

    // Advance the state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode <= IDLE;
            locked <= 1'b0;
            cold_handover <= 1'b0;
            cal_fail <= 1'b0;
        end else if (stop_request || (start_request && !n_valid)) begin
            mode <= IDLE;
            locked <= 1'b0;
        end else if (launch_warm) begin
            mode <= SCALE;
            locked <= 1'b0;
            cold_handover <= 1'b0;
            cal_fail <= 1'b0;
        end else if (cold_start) begin
            mode <= COLD;
            locked <= 1'b0;
            cold_handover <= 1'b1;
            if (launch_cold)
                cal_fail <= 1'b0;
        end else begin
            case (mode)
                COLD:
                    if (cold_fail) begin
                        mode <= IDLE;
                        cal_fail <= 1'b1;
                    end else if (cold_done) begin
                        mode <= SCALE;
                    end
                SCALE:
                    if (scale_done)
                        mode <= ACQUIRE;
                ACQUIRE:
                    if (lock_found && lock_allowed) begin
                        mode <= LOCK;
                        locked <= 1'b1;
                    end
                LOCK: ;
                default:
                    mode <= IDLE;
            endcase
        end
    end

endmodule
