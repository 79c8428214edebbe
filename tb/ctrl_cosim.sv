// Control logic for ngspice cosimulation

module ctrl_cosim (
    input  logic [16:0] inputs,
    output logic [16:0] outputs
);

    logic ref_clk;
    logic cntclk;
    logic inwin;
    logic rst_n;
    logic we;
    logic [3:0] addr;
    logic [7:0] wdata;
    // Register reads are not brought out to the deck
    /* verilator lint_off UNUSEDSIGNAL */
    logic [7:0] rdata;
    /* verilator lint_on UNUSEDSIGNAL */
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
    integer decision;

    // Unpack the vectors
    // d_cosim takes one vector each way because vlnggen reorders separate ports.
    assign {ref_clk, cntclk, inwin, rst_n, we, addr, wdata} = inputs;
    assign outputs = {band, sel, cnt_sel, hold, pump_en, bias_en, osc_en, div_en, lock, lol, cal_fail};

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

    // Report each search count to the deck's log
    // A leading newline keeps the figures off ngspice's progress line.
    initial decision = 0;

    always @(posedge ref_clk) begin
        if (!osc_en) begin
            decision <= 0;
        end else if (dut.count_done && !cnt_sel) begin
            $display("\ndecision_%0d_band = %0d", decision + 1, band);
            $display("decision_%0d_count = %0d", decision + 1, dut.count);
            decision <= decision + 1;
        end
    end

endmodule
