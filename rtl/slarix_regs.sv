// Slarix register addresses

package slarix_regs;

    localparam logic [3:0] ADDR_CTRL = 4'd0;
    localparam logic [3:0] ADDR_RATIO = 4'd1;
    localparam logic [3:0] ADDR_BAND = 4'd2;
    localparam logic [3:0] ADDR_STATUS = 4'd3;
    localparam logic [3:0] ADDR_MONITOR_LOW = 4'd4;
    localparam logic [3:0] ADDR_MONITOR_HIGH = 4'd5;

endpackage
