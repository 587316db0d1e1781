// Housekeeping slice of the orvet_hv blocks, as a netlist of row cells.
`timescale 1ns / 1ps

module orvet_core_slice (
    input  wire [7:0] status,
    input  wire       alarm,
    output wire [7:0] status_n,  // active-low copy of the status word
    output wire       alarm_n,
    output wire       alarm_q,   // alarm through two inverters
    output wire [3:0] id,        // slice identifier, 4'b1010
    input  wire       capture,   // latch bank transparent while high
    output wire [1:0] status_held,
    input  wire [2:0] alarm_vote,
    output wire       alarm_voted,  // majority of the three alarm inputs
    input  wire       clk,
    input  wire       rst_n,        // asynchronous clear of the alarm register
    output wire       alarm_reg,    // alarm_voted, two clk edges later
    output wire       alarm_reg_n
);
    wire alarm_stage;

    HVINV_X1 u_status_0 (.A(status[0]), .Y(status_n[0]));
    HVINV_X1 u_status_1 (.A(status[1]), .Y(status_n[1]));
    HVINV_X1 u_status_2 (.A(status[2]), .Y(status_n[2]));
    HVINV_X1 u_status_3 (.A(status[3]), .Y(status_n[3]));
    HVINV_X1 u_status_4 (.A(status[4]), .Y(status_n[4]));
    HVINV_X1 u_status_5 (.A(status[5]), .Y(status_n[5]));
    HVINV_X1 u_status_6 (.A(status[6]), .Y(status_n[6]));
    HVINV_X1 u_status_7 (.A(status[7]), .Y(status_n[7]));

    // placed one site apart by block/place_gap.tcl, so that one HVFILL stands between them
    HVINV_X1 u_gap_l (.A(alarm), .Y(alarm_n));
    HVINV_X1 u_gap_r (.A(alarm_n), .Y(alarm_q));

    HVDLAT u_hold_0 (.D(status[0]), .GATE(capture), .Q(status_held[0]));
    HVDLAT u_hold_1 (.D(status[1]), .GATE(capture), .Q(status_held[1]));

    HVMAJ3 u_vote (.A(alarm_vote[0]), .B(alarm_vote[1]), .C(alarm_vote[2]), .Y(alarm_voted));

    // two-stage alarm register, cleared by rst_n
    HVDFFR u_alarm_0 (.CLK(clk), .D(alarm_voted), .RESET_B(rst_n), .Q(alarm_stage), .Q_N());
    HVDFFR u_alarm_1 (.CLK(clk), .D(alarm_stage), .RESET_B(rst_n), .Q(alarm_reg), .Q_N(alarm_reg_n));

    HVTIE u_id_hi (.L_HI(id[3]), .L_LO(id[2]));
    HVTIE u_id_lo (.L_HI(id[1]), .L_LO(id[0]));
endmodule
