// Output frequency monitor

module slarix_monitor (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        start,
    input  logic        locked,
    input  logic [2:0]  ratio,
    input  logic        count_done,
    input  logic [15:0] count,
    output logic        cnt_sel,
    output logic        gate,
    output logic        done,
    output logic        error_flag,
    output logic [15:0] error
);

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COUNT,
        DRAIN
    } state_t;

    localparam logic [12:0] SETTLE_CYCLES = 13'd8;
    localparam logic [12:0] WINDOW_CYCLES = 13'd4096;
    localparam logic [12:0] DRAIN_LIMIT = 13'd32;

    state_t state;
    logic [12:0] timer;
    logic [4:0] ratio_n;
    logic [16:0] expected;
    logic signed [16:0] difference;
    logic [16:0] magnitude;
    logic [15:0] clipped;
    logic outside;

    // Compare the count with 512 N
    assign ratio_n    = 5'd10 + {2'd0, ratio};
    assign expected   = {3'd0, ratio_n, 9'd0};
    assign difference = $signed({1'b0, count}) - $signed(expected);
    assign magnitude  = difference[16] ? 17'(-difference) : 17'(difference);
    assign outside    = magnitude >= {11'd0, ratio_n, 1'b0};

    // Clip to a signed 16-bit value
    assign clipped = (difference > 17'sd32767) ? 16'h7fff : difference[15:0];

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            timer      <= '0;
            cnt_sel    <= 1'b0;
            gate       <= 1'b0;
            done       <= 1'b0;
            error_flag <= 1'b0;
            error      <= '0;
        end else begin
            timer <= timer + 13'd1;

            case (state)
                IDLE: begin
                    if (start && locked) begin
                        state      <= SETTLE;
                        timer      <= '0;
                        cnt_sel    <= 1'b1;
                        done       <= 1'b0;
                        error_flag <= 1'b0;
                    end else if (start) begin
                        done       <= 1'b1;
                        error_flag <= 1'b1;
                    end
                end

                // Let the clock select settle before the window opens
                SETTLE: begin
                    if (timer == SETTLE_CYCLES - 13'd1) begin
                        state <= COUNT;
                        timer <= '0;
                        gate  <= 1'b1;
                    end
                end

                COUNT: begin
                    if (timer == WINDOW_CYCLES - 13'd1) begin
                        state <= DRAIN;
                        timer <= '0;
                        gate  <= 1'b0;
                    end
                end

                DRAIN: begin
                    if (count_done || timer == DRAIN_LIMIT - 13'd1) begin
                        state      <= IDLE;
                        cnt_sel    <= 1'b0;
                        done       <= 1'b1;
                        error      <= count_done ? clipped : 16'h8000;
                        error_flag <= !count_done || outside;
                    end
                end

                default: begin
                    state <= IDLE;
                end
            endcase

            // End the run if lock is lost
            if (state != IDLE && !locked) begin
                state      <= IDLE;
                cnt_sel    <= 1'b0;
                gate       <= 1'b0;
                done       <= 1'b1;
                error_flag <= 1'b1;
            end
        end
    end

endmodule
