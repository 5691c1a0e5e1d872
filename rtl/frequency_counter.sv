// Frequency count sequencing

module frequency_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        stop,
    input  logic [7:0]  cycles,
    input  logic [11:0] count,
    output logic        div_en,
    output logic        count_en,
    output logic        count_clr,
    output logic        done,
    output logic [11:0] value
);

    typedef enum logic [1:0] {IDLE, CLEAR, RUN, SETTLE} step_t;

    step_t      step;
    logic [7:0] remaining;

    // Clear, gate for the given cycles, then read one cycle later
    // The read waits a cycle after the gate closes because the counter's upper bits ripple.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= IDLE;
            remaining <= '0;
            div_en <= 1'b0;
            count_en <= 1'b0;
            count_clr <= 1'b0;
            done <= 1'b0;
            value <= '0;
        end else begin
            done <= 1'b0;
            if (stop) begin
                step <= IDLE;
                div_en <= 1'b0;
                count_en <= 1'b0;
                count_clr <= 1'b0;
            end else begin
                case (step)
                    IDLE:
                        if (start) begin
                            step <= CLEAR;
                            div_en <= 1'b1;
                            count_clr <= 1'b1;
                            remaining <= cycles;
                        end
                    CLEAR: begin
                        step <= RUN;
                        count_clr <= 1'b0;
                        count_en <= 1'b1;
                    end
                    RUN: begin
                        remaining <= remaining - 8'd1;
                        if (remaining == 8'd1) begin
                            step <= SETTLE;
                            count_en <= 1'b0;
                        end
                    end
                    SETTLE: begin
                        step <= IDLE;
                        div_en <= 1'b0;
                        done <= 1'b1;
                        value <= count;
                    end
                endcase
            end
        end
    end

endmodule
