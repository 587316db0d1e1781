// HVTIE: tie cell, L_HI = 1 and L_LO = 0.
`timescale 1ns/1ps
`celldefine
module HVTIE (L_HI, L_LO);
	output L_HI;
	output L_LO;

	assign L_HI = 1'b1;
	assign L_LO = 1'b0;
endmodule
`endcelldefine
