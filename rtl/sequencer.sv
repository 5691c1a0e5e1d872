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
    localparam logic [3:0] STEP_BANG_BANG = 4'd9;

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
    logic        handover_false;
    logic        handover_failed;
    logic        give_up;
    logic        check_issued;
    logic        restart;

    // Decode the requests
    // A warm start needs its codes in the registers, anything else starts cold. The registers
    // pass on no request with N outside 12 to 24.
    assign launch_warm  = start_request && warm && n_valid;
    assign launch_cold  = start_request && !warm && n_valid;
    assign check_target = 12'(n) << 5;
    assign check_good   = count_value >= check_target - 12'd1 && count_value <= check_target + 12'd1;
    assign false_lock   = check_running && count_done && !check_good;

    // Give up on a second failed handover count with no LOCKED between
    // A target beyond the DCO's reach aliases through the sweeps and fails each handover
    // count, so a second failure stops the sequencer rather than restarting it for ever.
    assign handover_false = false_lock && (mode == COLD || mode == SCALE || mode == ACQUIRE);
    assign give_up        = handover_false && handover_failed && !start_request;

    // Return to the band search on a loss of lock, a false lock or a time-out
    assign lol_event = mode == LOCK && (lock_lost || false_lock) || timed_out;
    assign restart   = lol_event || (handover_false && !give_up);

    assign state        = mode == COLD ? cold_step : mode;
    assign scale_start  = launch_warm || (mode == COLD && cold_done);
    assign cold_start   = launch_cold || restart;
    assign cold_stop    = stop_request || launch_warm || give_up;
    assign loop_closed  = mode == ACQUIRE || mode == LOCK;
    assign acquiring    = mode == ACQUIRE;
    assign lock_allowed = !cold_handover || check_passed;
    assign check_stop   = cold_stop || cold_start || (mode == COLD && cold_fail);

    // Start a cold start's count check with the -s0/K correction, then every 4096 cycles while locked
    // The bang-bang pull, q* and re-centring last longer than the check and move the phase by
    // less than a period, so the check runs beside them and LOCKED waits for it. A warm start
    // keeps the divider and counter off until 256 cycles after LOCKED.
    assign check_start = !check_running && !cold_stop && !restart &&
                         ((mode == COLD && cold_step == STEP_BANG_BANG && !check_issued && !cold_fail) ||
                          (mode == LOCK && !hold && check_timer == 13'd1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            check_running <= 1'b0;
            check_passed <= 1'b0;
            check_issued <= 1'b0;
            check_timer <= '0;
        end else if (check_stop || start_request) begin
            check_running <= 1'b0;
            check_passed <= 1'b0;
            check_issued <= 1'b0;
            check_timer <= '0;
        end else begin
            if (check_start) begin
                check_running <= 1'b1;
                check_issued <= 1'b1;
            end else if (count_done && check_running) begin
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
            handover_failed <= 1'b0;
            cal_fail <= 1'b0;
        end else if (stop_request) begin
            mode <= IDLE;
            locked <= 1'b0;
        end else if (give_up) begin
            mode <= IDLE;
            cal_fail <= 1'b1;
        end else if (launch_warm) begin
            mode <= SCALE;
            locked <= 1'b0;
            cold_handover <= 1'b0;
            handover_failed <= 1'b0;
            cal_fail <= 1'b0;
        end else if (cold_start) begin
            mode <= COLD;
            locked <= 1'b0;
            cold_handover <= 1'b1;
            if (launch_cold) begin
                cal_fail <= 1'b0;
                handover_failed <= 1'b0;
            end else if (handover_false) begin
                handover_failed <= 1'b1;
            end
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
                        handover_failed <= 1'b0;
                    end
                LOCK: ;
                default:
                    mode <= IDLE;
            endcase
        end
    end

endmodule
