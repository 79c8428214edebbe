// Slarix control logic

module slarix_ctrl
    import slarix_regs::*;
(
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       cntclk,
    input  logic       inwin,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic [4:0] band,
    output logic [2:0] sel,
    output logic       cnt_sel,
    output logic       hold,
    output logic       pump_en,
    output logic       bias_en,
    output logic       osc_en,
    output logic       div_en,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail
);

    logic reset_n;
    logic inwin_sync;
    logic enable;
    logic auto_recal;
    logic start_pulse;
    logic monitor_start_pulse;
    logic ratio_write_pulse;
    logic override;
    logic [4:0] manual_band;
    logic restart;
    logic search_gate;
    logic monitor_gate;
    logic gate;
    logic count_done;
    logic [15:0] count;
    logic tracking;
    logic locked;
    logic lost;
    logic cal_done;
    logic monitor_done;
    logic monitor_error;
    logic [15:0] monitor_value;

    // Synchronise reset release and inwin
    slarix_sync #(.RESET_VALUE(1'b0)) reset_sync (
        .clock(ref_clk), .reset_n(rst_n), .d(1'b1), .q(reset_n)
    );

    slarix_sync #(.RESET_VALUE(1'b0)) inwin_sync_flops (
        .clock(ref_clk), .reset_n(reset_n), .d(inwin), .q(inwin_sync)
    );

    // Write registers
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            enable              <= 1'b1;
            auto_recal          <= 1'b1;
            start_pulse         <= 1'b0;
            monitor_start_pulse <= 1'b0;
            ratio_write_pulse   <= 1'b0;
            sel                 <= 3'd6;
            override            <= 1'b0;
            manual_band         <= 5'd16;
            lol                 <= 1'b0;
        end else begin
            start_pulse         <= 1'b0;
            monitor_start_pulse <= 1'b0;
            ratio_write_pulse   <= 1'b0;

            if (we) begin
                case (addr)
                    ADDR_CTRL: begin
                        enable              <= wdata[0];
                        start_pulse         <= wdata[1];
                        auto_recal          <= wdata[2];
                        monitor_start_pulse <= wdata[3];
                    end
                    ADDR_RATIO: begin
                        if (wdata <= 8'd6) begin
                            sel               <= wdata[2:0];
                            ratio_write_pulse <= 1'b1;
                        end
                    end
                    ADDR_BAND: begin
                        override    <= wdata[7];
                        manual_band <= wdata[4:0];
                    end
                    ADDR_STATUS: begin
                        if (wdata[1]) begin
                            lol <= 1'b0;
                        end
                    end
                    default: begin
                    end
                endcase
            end

            // Set lol on loss of lock, ahead of a clear
            if (lost) begin
                lol <= 1'b1;
            end
        end
    end

    assign restart = start_pulse || ratio_write_pulse || (lost && auto_recal);

    // Sequencer and band search
    slarix_sequencer sequencer (
        .clock(ref_clk),
        .reset_n(reset_n),
        .enable(enable),
        .restart(restart),
        .override(override),
        .manual_band(manual_band),
        .count_done(count_done),
        .count(count),
        .locked(locked),
        .band(band),
        .gate(search_gate),
        .bias_en(bias_en),
        .osc_en(osc_en),
        .div_en(div_en),
        .hold(hold),
        .pump_en(pump_en),
        .tracking(tracking),
        .cal_done(cal_done),
        .cal_fail(cal_fail)
    );

    // Shared edge counter
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            gate <= 1'b0;
        end else begin
            gate <= search_gate || monitor_gate;
        end
    end

    slarix_edge_counter counter (
        .ref_clk(ref_clk),
        .ref_reset_n(reset_n),
        .rst_n(rst_n),
        .cntclk(cntclk),
        .gate(gate),
        .done(count_done),
        .count(count)
    );

    // Lock detector
    slarix_lock_detect lock_detect (
        .clock(ref_clk),
        .reset_n(reset_n),
        .enable(tracking),
        .inwin(inwin_sync),
        .locked(locked),
        .lost(lost)
    );

    assign lock = locked;

    // Frequency monitor
    slarix_monitor monitor (
        .clock(ref_clk),
        .reset_n(reset_n),
        .start(monitor_start_pulse),
        .locked(locked),
        .ratio(sel),
        .count_done(count_done),
        .count(count),
        .cnt_sel(cnt_sel),
        .gate(monitor_gate),
        .done(monitor_done),
        .error_flag(monitor_error),
        .error(monitor_value)
    );

    // Read registers
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                ADDR_CTRL:         rdata <= {5'd0, auto_recal, 1'b0, enable};
                ADDR_RATIO:        rdata <= {5'd0, sel};
                ADDR_BAND:         rdata <= {override, 2'd0, band};
                ADDR_STATUS:       rdata <= {2'd0, monitor_error, monitor_done, cal_fail, cal_done, lol, lock};
                ADDR_MONITOR_LOW:  rdata <= monitor_value[7:0];
                ADDR_MONITOR_HIGH: rdata <= monitor_value[15:8];
                default:           rdata <= '0;
            endcase
        end
    end

endmodule
