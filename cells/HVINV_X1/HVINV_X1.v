// HVINV_X1: inverter, Y = !A. Functional model; the specify block comes with the Liberty.
`timescale 1ns/10ps
`celldefine
module HVINV_X1 (Y, A);
	output Y;
	input A;

	not (Y, A);
endmodule
`endcelldefine
