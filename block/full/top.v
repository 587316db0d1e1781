// Top of block/full: the housekeeping slice with its triplicated alarm bit.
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
    output wire       alarm_tmr
);
    orvet_full_slice u_slice (
        .status(status), .alarm(alarm), .status_n(status_n),
        .alarm_n(alarm_n), .alarm_q(alarm_q), .id(id), .capture(capture),
        .status_held(status_held), .alarm_vote(alarm_vote), .alarm_voted(alarm_voted),
        .clk(clk), .rst_n(rst_n), .alarm_reg(alarm_reg), .alarm_reg_n(alarm_reg_n),
        .alarm_tmr(alarm_tmr)
    );
endmodule
