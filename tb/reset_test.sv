// Reset test of the control logic

`timescale 1ns / 1ps

module reset_test;

    logic ref_clk = 1'b0;
    logic cntclk = 1'b0;
    logic rst_n = 1'b0;
    logic inwin = 1'bx;
    logic [3:0] addr = 4'd0;
    logic [7:0] wdata = 8'hxx;
    logic we = 1'b0;
    logic [7:0] rdata;
    logic [4:0] band;
    logic [2:0] sel;
    logic cnt_sel;
    logic hold;
    logic pump_en;
    logic bias_en;
    logic osc_en;
    logic div_en;
    logic lock;
    logic lol;
    logic cal_fail;
    logic [26:0] outputs;

    integer unknown_bits = 0;
    integer checked_bits = 0;

    slarix_ctrl dut (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .cntclk(cntclk),
        .inwin(inwin),
        .addr(addr),
        .wdata(wdata),
        .we(we),
        .rdata(rdata),
        .band(band),
        .sel(sel),
        .cnt_sel(cnt_sel),
        .hold(hold),
        .pump_en(pump_en),
        .bias_en(bias_en),
        .osc_en(osc_en),
        .div_en(div_en),
        .lock(lock),
        .lol(lol),
        .cal_fail(cal_fail)
    );

    assign outputs = {rdata, band, sel, cnt_sel, hold, pump_en, bias_en, osc_en, div_en, lock, lol, cal_fail};

    always #10 ref_clk = ~ref_clk;
    always #3.7 cntclk = ~cntclk;

    // Count unknown output bits
    task automatic sample(input string phase);
        integer i;
        integer unknown;
        unknown = 0;
        for (i = 0; i < 27; i = i + 1) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown = unknown + 1;
        end
        checked_bits = checked_bits + 27;
        unknown_bits = unknown_bits + unknown;
        if (unknown != 0)
            $display("  %0d unknown bits %s at %0t: %b", unknown, phase, $time, outputs);
    endtask

    initial begin
        integer k;
        $display("reset_test: start");

        // Hold reset with the loop inputs unknown and no write
        repeat (3) @(posedge ref_clk);
        #1 sample("in reset");

        @(negedge ref_clk);
        rst_n = 1'b1;
        $display("reset_test: reset released");

        // Run the sequence with inwin unknown while the loop is open
        for (k = 0; k < 200; k = k + 1) begin
            @(posedge ref_clk);
            #1 sample("after reset");
        end

        // Read every register address
        for (k = 0; k < 16; k = k + 1) begin
            @(negedge ref_clk);
            addr = k[3:0];
            @(posedge ref_clk);
            #1 sample("on a read");
        end

        $display("unknown_bits = %0d", unknown_bits);
        $display("checked_bits = %0d", checked_bits);
        // Leave the verdict to the caller when it only wants the figures
        if (unknown_bits != 0 && !$test$plusargs("figures_only"))
            $fatal(1, "reset_test: unknown output bits");
        $finish;
    end

endmodule
