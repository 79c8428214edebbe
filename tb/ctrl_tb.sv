// Control logic testbench

`timescale 1ns / 1ps

module ctrl_tb;

    import slarix_regs::*;

    localparam real REF_HZ = 50.0e6;
    localparam real VMID = 0.846;
    localparam real WINDOW_LOW = 0.40;
    localparam real WINDOW_HIGH = 1.30;
    localparam real STEP = 1.0164;

    // Control logic ports
    logic ref_clk = 1'b0;
    logic rst_n = 1'b0;
    logic cntclk;
    logic inwin;
    logic [3:0] addr = 4'd0;
    logic [7:0] wdata = 8'd0;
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

    // Oscillator and loop model
    real band_zero_hz = 492.0e6;
    real kvco_per_volt = 0.25;
    real output_error = 0.0;
    real vctrl = VMID;
    logic model_locked = 1'b0;
    logic force_miss = 1'b0;
    logic ringing = 1'b0;
    logic ringing_miss = 1'b0;
    logic divclk = 1'b0;
    logic monclk = 1'b0;

    integer passed = 0;
    integer failed = 0;
    integer cases = 0;
    integer cal_fail_flagged = 0;
    integer monitor_missed = 0;
    integer monitor_false = 0;
    integer decisions = 0;
    integer cycle = 0;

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

    always #10 ref_clk = ~ref_clk;

    always @(posedge ref_clk) cycle <= cycle + 1;

    function automatic real target_hz();
        return (10.0 + sel) * REF_HZ;
    endfunction

    function automatic real band_hz(input integer word);
        return band_zero_hz * (STEP ** word);
    endfunction

    // Output frequency of the ring, locked to the target once the loop is in
    function automatic real output_hz();
        if (!osc_en)
            return 0.0;
        if (model_locked)
            return target_hz();
        return band_hz(band) * (1.0 + kvco_per_volt * (vctrl - VMID));
    endfunction

    // Move vctrl towards the value that meets the target
    always @(posedge ref_clk) begin
        real needed;
        if (hold || !pump_en) begin
            if (hold)
                vctrl <= VMID;
            model_locked <= 1'b0;
        end else begin
            needed = (kvco_per_volt > 0.0)
                ? VMID + (target_hz() / band_hz(band) - 1.0) / kvco_per_volt : 10.0;
            if (needed < WINDOW_LOW || needed > WINDOW_HIGH) begin
                vctrl <= (needed > VMID) ? WINDOW_HIGH : WINDOW_LOW;
                model_locked <= 1'b0;
            end else begin
                vctrl <= vctrl + 0.1 * (needed - vctrl);
                model_locked <= (needed - vctrl < 0.002) && (vctrl - needed < 0.002);
            end
        end
    end

    // Drop inwin for 8 cycles in every 48 while the loop rings
    always @(posedge ref_clk) ringing_miss <= ringing && (cycle % 48 >= 40);

    assign #1 inwin = model_locked && !force_miss && !ringing_miss;

    // Loop divider, held low while div_en is low
    always begin : divider_model
        divclk = 1'b0;
        wait (div_en === 1'b1 && osc_en === 1'b1);
        #0.5;
        forever begin
            #((10.0 + sel) / output_hz() * 0.5e9) divclk = ~divclk;
        end
    end

    always @(negedge div_en or negedge osc_en) disable divider_model;

    // Fixed divide-by-8 prescaler, carrying the output frequency error
    always begin : prescaler_model
        monclk = 1'b0;
        wait (osc_en === 1'b1);
        #0.3;
        forever begin
            #(8.0 / (output_hz() * (1.0 + output_error)) * 0.5e9) monclk = ~monclk;
        end
    end

    always @(negedge osc_en) disable prescaler_model;

    assign cntclk = cnt_sel ? monclk : divclk;

    // Count search decisions
    always @(posedge ref_clk) begin
        if (!osc_en)
            decisions <= 0;
        else if (dut.count_done && !cnt_sel)
            decisions <= decisions + 1;
    end

    task automatic check(input logic condition, input string name);
        if (condition) begin
            passed = passed + 1;
            $display("  pass  %s", name);
        end else begin
            failed = failed + 1;
            $display("  FAIL  %s", name);
        end
    endtask

    task automatic start_case(input string name);
        cases = cases + 1;
        $display("case %s", name);
    endtask

    // Count a case where calibration cannot succeed
    task automatic check_cal_fail(input string name);
        check(cal_fail && !lock, name);
        if (cal_fail && !lock)
            cal_fail_flagged = cal_fail_flagged + 1;
    endtask

    task automatic reg_write(input logic [3:0] address, input logic [7:0] value);
        @(negedge ref_clk);
        addr = address;
        wdata = value;
        we = 1'b1;
        @(negedge ref_clk);
        we = 1'b0;
    endtask

    task automatic reg_read(input logic [3:0] address, output logic [7:0] value);
        @(negedge ref_clk);
        addr = address;
        @(negedge ref_clk);
        value = rdata;
    endtask

    task automatic cycles(input integer count);
        repeat (count) @(posedge ref_clk);
    endtask

    // Wait for a condition, bounded by a count of reference cycles
    task automatic wait_lock(input integer limit, output integer waited);
        waited = 0;
        while (!lock && waited < limit) begin
            @(posedge ref_clk);
            waited = waited + 1;
        end
    endtask

    task automatic wait_end(input integer limit, output integer waited);
        waited = 0;
        while (!lock && !cal_fail && waited < limit) begin
            @(posedge ref_clk);
            waited = waited + 1;
        end
    endtask

    task automatic reset_dut(input real zero_hz, input real kvco);
        rst_n = 1'b0;
        we = 1'b0;
        force_miss = 1'b0;
        output_error = 0.0;
        band_zero_hz = zero_hz;
        kvco_per_volt = kvco;
        cycles(4);
        @(negedge ref_clk);
        rst_n = 1'b1;
    endtask

    // Accept the highest band that cannot count fast, within one count
    function automatic logic band_ok(input logic [4:0] word);
        logic below;
        logic above;
        below = band_hz(word) <= target_hz() * 65.0 / 64.0;
        above = (word == 5'd31) || (band_hz(word + 1) > target_hz());
        return below && above;
    endfunction

    // Place band `word` at `position` times the target
    function automatic real zero_for(input integer ratio, input integer word, input real position);
        return (10.0 + ratio) * REF_HZ * position / (STEP ** word);
    endfunction

    task automatic search_case(input integer ratio, input integer word, input real position,
                               input string name);
        integer waited;
        start_case($sformatf("%s: ratio %0d, band %0d at %.4f of the target", name, ratio, word, position));
        reset_dut(zero_for(ratio, word, position), 0.25);
        if (ratio != 6) begin
            cycles(3);
            reg_write(ADDR_RATIO, ratio[7:0]);
        end
        wait_end(3000, waited);
        $display("  band %0d after %0d decisions, lock after %0d cycles", band, decisions, waited);
        check(lock && !cal_fail, {name, " locks"});
        check(band == word[4:0], {name, " band"});
        check(decisions == 5, {name, " five decisions"});
    endtask

    initial begin
        integer waited;
        integer start;
        logic [7:0] value;

        $display("ctrl_tb: start");

        // Reset state
        start_case("reset");
        reset_dut(zero_for(6, 16, 0.9996), 0.25);
        cycles(1);
        check(hold && !pump_en && !osc_en && !div_en && !lock && !cal_fail, "reset outputs");
        check(sel == 3'd6 && band == 5'd16, "reset ratio and band");
        cycles(3);
        check(bias_en && hold && !osc_en, "bias released, ring off");
        cycles(62);
        check(!osc_en, "ring off during precharge");
        cycles(4);
        check(osc_en && div_en && hold && !pump_en, "ring and divider on, loop open");

        // Searches to known bands
        search_case(6, 16, 0.9996, "band 16");
        search_case(6, 30, 0.9996, "band 30");
        search_case(0, 1, 0.9996, "band 1");
        search_case(3, 7, 0.9996, "band 7");
        search_case(5, 22, 0.9996, "band 22");
        search_case(2, 11, 0.9996, "band 11");

        // A band exactly on the target counts 64 and is slow
        start_case("tie");
        reset_dut(zero_for(6, 19, 1.0), 0.25);
        wait_end(3000, waited);
        $display("  band %0d after %0d decisions", band, decisions);
        check(band == 5'd19 && lock, "tie counts slow");

        // Band 0 below the target needs a sixth window
        start_case("band 0 1 % below target");
        reset_dut(0.99 * 16.0 * REF_HZ, 0.25);
        wait_end(3000, waited);
        $display("  band %0d after %0d decisions", band, decisions);
        check(lock && !cal_fail, "band 0 1 % below target locks");
        check(band == 5'd0 && decisions == 6, "band 0 1 % below target ends at band 0");

        start_case("band 0 0.04 % below target");
        reset_dut(zero_for(6, 0, 0.9996), 0.25);
        wait_end(3000, waited);
        $display("  band %0d after %0d decisions", band, decisions);
        check(lock && band == 5'd0 && decisions == 6, "band 0 just below target locks at band 0");

        start_case("band 0 20 % above target");
        reset_dut(1.2 * 16.0 * REF_HZ, 0.25);
        wait_end(3000, waited);
        $display("  band %0d after %0d decisions", band, decisions);
        check(cal_fail && band == 5'd0 && decisions == 6, "band 0 20 % above target fails");
        cycles(1000);
        check_cal_fail("no lock after a failed search");
        check(hold && !pump_en, "loop open after a failed search");

        start_case("band 31 20 % below target");
        reset_dut(zero_for(6, 31, 0.8), 0.25);
        wait_end(3000, waited);
        $display("  band %0d after %0d decisions", band, decisions);
        check(cal_fail && band == 5'd31 && decisions == 5, "band 31 20 % below target fails");
        cycles(1000);
        check_cal_fail("no lock after band 31 slow");

        // Manual band skips the search
        start_case("override");
        reset_dut(zero_for(6, 9, 1.005), 0.25);
        start = cycle;
        cycles(3);
        reg_write(ADDR_BAND, 8'h89);
        while (!pump_en && cycle - start < 500)
            @(posedge ref_clk);
        $display("  loop closed %0d cycles after reset release", cycle - start);
        check(pump_en && band == 5'd9 && decisions == 0, "override closes at the written band");
        check(cycle - start <= 74, "override closes after the bias wait and start-up");
        wait_lock(1000, waited);
        check(lock && band == 5'd9, "override locks");
        reg_read(ADDR_BAND, value);
        check(value == 8'h89, "BAND reads override and band");

        // Ratio write restarts the sequence
        start_case("ratio write");
        reset_dut(492.0e6, 0.25);
        wait_lock(3000, waited);
        $display("  band %0d at N = 16 after %0d decisions", band, decisions);
        check(lock && band_ok(band), "locked at N = 16 on the highest slow band");
        reg_write(ADDR_RATIO, 8'd7);
        cycles(2);
        reg_read(ADDR_RATIO, value);
        check(value == 8'd6 && lock, "ratio 7 ignored, no restart");
        reg_write(ADDR_RATIO, 8'd2);
        cycles(3);
        check(hold && !pump_en && !lock && sel == 3'd2, "ratio write restarts");
        wait_lock(3000, waited);
        $display("  band %0d at N = 12 after %0d decisions", band, decisions);
        check(lock && band_ok(band), "relocks at N = 12 on the highest slow band");

        // Start bit restarts the sequence
        start_case("start bit");
        reg_write(ADDR_CTRL, 8'h07);
        cycles(3);
        check(hold && !lock, "start restarts");
        reg_read(ADDR_CTRL, value);
        check(value == 8'h05, "start bit reads back clear");
        wait_lock(3000, waited);
        check(lock, "relocks after start");

        // Enable low stops everything
        start_case("enable");
        reg_write(ADDR_CTRL, 8'h04);
        cycles(3);
        check(!bias_en && !osc_en && !div_en && hold && !pump_en && !lock, "enable low turns the blocks off");
        reg_write(ADDR_CTRL, 8'h05);
        cycles(2);
        check(bias_en && !osc_en && hold, "enable high starts the sequence");
        wait_lock(3000, waited);
        check(lock, "relocks after enable");

        // Loss of lock
        start_case("three misses in 16 cycles");
        force_miss = 1'b1; cycles(1); force_miss = 1'b0; cycles(4);
        force_miss = 1'b1; cycles(1); force_miss = 1'b0; cycles(4);
        force_miss = 1'b1; cycles(1); force_miss = 1'b0; cycles(20);
        check(lock && !lol, "three misses keep lock");

        start_case("four misses in 16 cycles");
        force_miss = 1'b1; cycles(1); force_miss = 1'b0; cycles(4);
        force_miss = 1'b1; cycles(1); force_miss = 1'b0; cycles(4);
        force_miss = 1'b1; cycles(1); force_miss = 1'b0; cycles(4);
        force_miss = 1'b1; cycles(1); force_miss = 1'b0; cycles(5);
        check(!lock && lol && hold, "four misses drop lock, set lol and restart");
        wait_lock(3000, waited);
        check(lock && lol, "relocks with lol sticky");
        reg_read(ADDR_STATUS, value);
        check(value[1:0] == 2'b11, "STATUS shows lol and lock");
        reg_write(ADDR_STATUS, 8'h02);
        reg_read(ADDR_STATUS, value);
        check(value[1:0] == 2'b01 && !lol, "lol clears on write 1");

        start_case("loss of lock without auto_recal");
        reg_write(ADDR_CTRL, 8'h01);
        force_miss = 1'b1; cycles(6); force_miss = 1'b0; cycles(4);
        check(!lock && lol && !hold && pump_en, "loss of lock without restart");
        wait_lock(300, waited);
        check(lock, "relocks in place");
        reg_write(ADDR_CTRL, 8'h05);

        // Monitor
        start_case("monitor");
        reset_dut(zero_for(6, 16, 0.9996), 0.25);
        wait_lock(3000, waited);
        monitor_case(0.005, 1'b1, "+0.5 %");
        monitor_case(-0.005, 1'b1, "-0.5 %");
        monitor_case(0.003, 1'b0, "+0.3 %");
        monitor_case(-0.003, 1'b0, "-0.3 %");
        monitor_case(0.0, 1'b0, "0 %");
        monitor_case(1.0 / 16.0 / 8.0, 1'b1, "divider dropping one edge in eight");
        monitor_case(-1.0 / 16.0, 1'b1, "divider at N - 1");
        check(lock && !lol, "monitor runs keep lock");

        start_case("monitor at N = 10");
        reset_dut(zero_for(0, 5, 0.9996), 0.25);
        cycles(3);
        reg_write(ADDR_RATIO, 8'd0);
        wait_lock(3000, waited);
        monitor_case(0.005, 1'b1, "N = 10 +0.5 %");
        monitor_case(-0.003, 1'b0, "N = 10 -0.3 %");

        start_case("loss of lock during a monitor run");
        reset_dut(zero_for(6, 16, 0.9996), 0.25);
        wait_lock(3000, waited);
        reg_write(ADDR_CTRL, 8'h0d);
        cycles(1000);
        force_miss = 1'b1; cycles(6); force_miss = 1'b0;
        cycles(4);
        reg_read(ADDR_STATUS, value);
        check(value[5:4] == 2'b11 && !cnt_sel, "monitor ends with monitor_error");

        start_case("monitor outside lock");
        reset_dut(zero_for(6, 16, 0.9996), 0.25);
        cycles(10);
        reg_write(ADDR_CTRL, 8'h0d);
        cycles(2);
        reg_read(ADDR_STATUS, value);
        check(value[5:4] == 2'b11 && !cnt_sel, "monitor refuses to run outside lock");

        // No lock after closing
        start_case("stuck tuning (Kvco = 0)");
        reset_dut(zero_for(6, 16, 0.992), 0.0);
        start = cycle;
        wait_end(5000, waited);
        $display("  cal_fail after %0d cycles", cycle - start);
        check_cal_fail("stuck tuning sets cal_fail");
        check(cycle - start > 2 * 512 + 2 * 430 && cycle - start < 2 * 512 + 2 * 480,
              "cal_fail after two searches and two lock timeouts");

        start_case("ringing loop");
        reset_dut(zero_for(6, 16, 0.9996), 0.25);
        ringing = 1'b1;
        start = cycle;
        wait_end(5000, waited);
        $display("  cal_fail after %0d cycles", cycle - start);
        check_cal_fail("ringing loop never locks and sets cal_fail");
        ringing = 1'b0;

        $display("cases = %0d", cases);
        $display("cal_fail_flagged = %0d", cal_fail_flagged);
        $display("monitor_missed = %0d", monitor_missed);
        $display("monitor_false = %0d", monitor_false);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    task automatic monitor_case(input real error, input logic flagged, input string name);
        logic [7:0] status;
        logic [7:0] low;
        logic [7:0] high;
        integer waited;
        real expected;
        output_error = error;
        reg_write(ADDR_CTRL, 8'h0d);
        waited = 0;
        status = 8'd0;
        while (!status[4] && waited < 5000) begin
            cycles(16);
            waited = waited + 16;
            reg_read(ADDR_STATUS, status);
        end
        reg_read(ADDR_MONITOR_LOW, low);
        reg_read(ADDR_MONITOR_HIGH, high);
        expected = 512.0 * (10.0 + sel) * error;
        $display("  monitor %s: error %0d counts (expected %.1f), flag %0d",
                 name, $signed({high, low}), expected, status[5]);
        check(status[4] && status[5] == flagged, {"monitor ", name});
        if ((error >= 0.005 || error <= -0.005) && !status[5])
            monitor_missed = monitor_missed + 1;
        if (error <= 0.003 && error >= -0.003 && status[5])
            monitor_false = monitor_false + 1;
        check($signed({high, low}) - expected < 1.5 && expected - $signed({high, low}) < 1.5,
              {"monitor ", name, " count"});
        output_error = 0.0;
    endtask

endmodule
