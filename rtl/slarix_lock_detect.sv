// Lock detector

module slarix_lock_detect (
    input  logic clock,
    input  logic reset_n,
    input  logic enable,
    input  logic inwin,
    output logic locked,
    output logic lost
);

    localparam logic [6:0] LOCK_RUN = 7'd64;
    localparam logic [4:0] LOSS_MISSES = 5'd4;

    logic [6:0] run_length;
    logic [15:0] history;
    logic [4:0] misses;
    logic [4:0] next_misses;

    // Count misses in the last 16 cycles
    assign next_misses = misses + {4'd0, ~inwin} - {4'd0, history[15]};

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            run_length <= '0;
            history    <= '0;
            misses     <= '0;
            locked     <= 1'b0;
            lost       <= 1'b0;
        end else if (!enable) begin
            run_length <= '0;
            history    <= '0;
            misses     <= '0;
            locked     <= 1'b0;
            lost       <= 1'b0;
        end else begin
            history <= {history[14:0], ~inwin};
            misses  <= next_misses;
            lost    <= 1'b0;

            // Track the in-window run
            if (!inwin) begin
                run_length <= '0;
            end else if (run_length != LOCK_RUN) begin
                run_length <= run_length + 7'd1;
            end

            // Declare or drop lock
            if (locked) begin
                if (next_misses >= LOSS_MISSES) begin
                    locked     <= 1'b0;
                    lost       <= 1'b1;
                    run_length <= '0;
                end
            end else if (inwin && run_length == LOCK_RUN - 7'd1) begin
                locked <= 1'b1;
            end
        end
    end

endmodule
