// Start-up sequencer and band search

module slarix_sequencer (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        restart,
    input  logic        override,
    input  logic [4:0]  manual_band,
    input  logic        count_done,
    input  logic [15:0] count,
    input  logic        locked,
    output logic [4:0]  band,
    output logic        gate,
    output logic        bias_en,
    output logic        osc_en,
    output logic        div_en,
    output logic        hold,
    output logic        pump_en,
    output logic        tracking,
    output logic        cal_done,
    output logic        cal_fail
);

    typedef enum logic [3:0] {
        IDLE,
        PRECHARGE,
        SETTLE,
        COUNT,
        DRAIN,
        CLOSE,
        ARM,
        TRACK,
        FAIL
    } state_t;

    localparam logic [9:0] PRECHARGE_CYCLES = 10'd64;
    localparam logic [9:0] SETTLE_CYCLES = 10'd4;
    localparam logic [9:0] WINDOW_CYCLES = 10'd64;
    localparam logic [9:0] DRAIN_LIMIT = 10'd32;
    localparam logic [9:0] LOCK_LIMIT = 10'd512;
    localparam logic [15:0] WINDOW_COUNT = 16'd64;
    localparam logic [4:0] FIRST_WORD = 5'd16;

    state_t state;
    state_t next_state;
    logic [9:0] timer;
    logic [2:0] decision;
    logic [2:0] next_decision;
    logic [4:0] next_band;
    logic manual;
    logic next_manual;
    logic retried;
    logic next_retried;
    logic has_locked;
    logic next_cal_done;
    logic next_cal_fail;
    logic fast;
    logic [4:0] step;

    assign fast = count_done && (count > WINDOW_COUNT);
    assign step = FIRST_WORD >> decision;

    // Choose the next state
    always_comb begin
        next_state    = state;
        next_band     = band;
        next_decision = decision;
        next_manual   = manual;
        next_retried  = retried;
        next_cal_done = cal_done;
        next_cal_fail = cal_fail;

        if (!enable) begin
            next_state    = IDLE;
            next_cal_done = 1'b0;
            next_cal_fail = 1'b0;
        end else if (restart || state == IDLE) begin
            next_state    = PRECHARGE;
            next_band     = FIRST_WORD;
            next_retried  = 1'b0;
            next_cal_done = 1'b0;
            next_cal_fail = 1'b0;
        end else begin
            case (state)
                PRECHARGE: begin
                    if (timer == PRECHARGE_CYCLES - 10'd1) begin
                        next_state    = SETTLE;
                        next_decision = 3'd1;
                        next_manual   = override;
                        next_band     = override ? manual_band : FIRST_WORD;
                    end
                end

                SETTLE: begin
                    if (timer == SETTLE_CYCLES - 10'd1 && manual) begin
                        next_state = CLOSE;
                    end else if (timer == SETTLE_CYCLES - 10'd1) begin
                        next_state = COUNT;
                    end
                end

                COUNT: begin
                    if (timer == WINDOW_CYCLES - 10'd1) begin
                        next_state = DRAIN;
                    end
                end

                // Decide once the count is back, or take a missing count as slow
                DRAIN: begin
                    if (count_done || timer == DRAIN_LIMIT - 10'd1) begin
                        if (decision <= 3'd4) begin
                            next_band     = fast ? band - step : band + step;
                            next_decision = decision + 3'd1;
                            next_state    = SETTLE;
                        end else if (decision == 3'd5) begin
                            if (fast && band == 5'd1) begin
                                next_band     = 5'd0;
                                next_decision = 3'd6;
                                next_state    = SETTLE;
                            end else if (fast) begin
                                next_band  = band - 5'd1;
                                next_state = CLOSE;
                            end else if (band == 5'd31) begin
                                next_state    = FAIL;
                                next_cal_fail = 1'b1;
                            end else begin
                                next_state = CLOSE;
                            end
                        end else if (fast) begin
                            next_state    = FAIL;
                            next_cal_fail = 1'b1;
                        end else begin
                            next_state = CLOSE;
                        end
                    end
                end

                CLOSE: begin
                    next_state    = ARM;
                    next_cal_done = 1'b1;
                end

                ARM: begin
                    next_state = TRACK;
                end

                // Retry once if the loop does not lock
                TRACK: begin
                    if (!has_locked && !locked && timer == LOCK_LIMIT - 10'd1) begin
                        if (!retried) begin
                            next_state    = PRECHARGE;
                            next_band     = FIRST_WORD;
                            next_retried  = 1'b1;
                            next_cal_done = 1'b0;
                        end else begin
                            next_state    = FAIL;
                            next_cal_fail = 1'b1;
                        end
                    end
                end

                default: begin
                end
            endcase
        end
    end

    // Register state and outputs
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            timer      <= '0;
            decision   <= '0;
            band       <= FIRST_WORD;
            manual     <= 1'b0;
            retried    <= 1'b0;
            has_locked <= 1'b0;
            cal_done   <= 1'b0;
            cal_fail   <= 1'b0;
            gate       <= 1'b0;
            bias_en    <= 1'b0;
            osc_en     <= 1'b0;
            div_en     <= 1'b0;
            hold       <= 1'b1;
            pump_en    <= 1'b0;
            tracking   <= 1'b0;
        end else begin
            state    <= next_state;
            band     <= next_band;
            decision <= next_decision;
            manual   <= next_manual;
            retried  <= next_retried;
            cal_done <= next_cal_done;
            cal_fail <= next_cal_fail;

            if (next_state != state || restart) begin
                timer <= '0;
            end else if (timer != 10'h3ff) begin
                timer <= timer + 10'd1;
            end

            if (next_state != TRACK) begin
                has_locked <= 1'b0;
            end else if (locked) begin
                has_locked <= 1'b1;
            end

            // Decode the controls from the next state
            gate     <= next_state == COUNT;
            bias_en  <= next_state != IDLE;
            osc_en   <= next_state != IDLE && next_state != PRECHARGE;
            div_en   <= next_state != IDLE && next_state != PRECHARGE && next_state != CLOSE;
            hold     <= next_state != TRACK;
            pump_en  <= next_state == TRACK;
            tracking <= next_state == TRACK;
        end
    end

endmodule
