// Edge counter on cntclk

module slarix_edge_counter (
    input  logic        ref_clk,
    input  logic        ref_reset_n,
    input  logic        rst_n,
    input  logic        cntclk,
    input  logic        gate,
    output logic        done,
    output logic [15:0] count
);

    logic count_reset_n;
    logic gate_sync;
    logic gate_seen;
    logic [15:0] running;
    logic done_toggle;
    logic toggle_sync;
    logic toggle_seen;

    // Release reset on cntclk
    slarix_sync #(.RESET_VALUE(1'b0)) reset_sync (
        .clock(cntclk), .reset_n(rst_n), .d(1'b1), .q(count_reset_n)
    );

    // Resample the window on cntclk
    slarix_sync #(.RESET_VALUE(1'b0)) gate_sync_flops (
        .clock(cntclk), .reset_n(count_reset_n), .d(gate), .q(gate_sync)
    );

    // Count edges while the window is open
    // The start and the stop pass the same synchroniser, so the count is off by one edge at most.
    always_ff @(posedge cntclk or negedge count_reset_n) begin
        if (!count_reset_n) begin
            gate_seen   <= 1'b0;
            running     <= '0;
            count       <= '0;
            done_toggle <= 1'b0;
        end else begin
            gate_seen <= gate_sync;
            if (gate_sync && !gate_seen) begin
                running <= 16'd1;
            end else if (gate_sync && running != 16'hffff) begin
                running <= running + 16'd1;
            end
            if (!gate_sync && gate_seen) begin
                count       <= running;
                done_toggle <= ~done_toggle;
            end
        end
    end

    // Return the toggle to the reference domain
    // count is held until the next window closes, so it is stable when done is seen.
    slarix_sync #(.RESET_VALUE(1'b0)) toggle_sync_flops (
        .clock(ref_clk), .reset_n(ref_reset_n), .d(done_toggle), .q(toggle_sync)
    );

    always_ff @(posedge ref_clk or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            toggle_seen <= 1'b0;
        end else begin
            toggle_seen <= toggle_sync;
        end
    end

    assign done = toggle_sync ^ toggle_seen;

endmodule
