// Top of block/full: block/core's housekeeping slice and a triplicated alarm bit.
`timescale 1ns / 1ps

module orvet_full_block (
    input  wire [7:0] status,
    input  wire       alarm,
    output wire [7:0] status_n,
    output wire       alarm_n,
    output wire       alarm_q,
    output wire [3:0] id,
    input  wire       capture,
    output wire [1:0] status_held,
    input  wire [2:0] alarm_vote,
    output wire       alarm_voted,
    input  wire       clk,
    input  wire       rst_n,
    output wire       alarm_reg,
    output wire       alarm_reg_n,
    output wire       alarm_tmr     // alarm_voted one clk edge later, held in three voted copies
);
    orvet_core_slice u_core (
        .status(status), .alarm(alarm), .status_n(status_n),
        .alarm_n(alarm_n), .alarm_q(alarm_q), .id(id), .capture(capture),
        .status_held(status_held), .alarm_vote(alarm_vote), .alarm_voted(alarm_voted),
        .clk(clk), .rst_n(rst_n), .alarm_reg(alarm_reg), .alarm_reg_n(alarm_reg_n)
    );

    // placed FIRM before tapcell by block/place_tmr.tcl
    HVTMRDFF u_alarm_tmr (.CLK(clk), .D(alarm_voted), .RESET_B(rst_n), .Q(alarm_tmr));
endmodule
