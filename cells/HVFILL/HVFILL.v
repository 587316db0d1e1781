// HVFILL: one site of row; no logic, no signal port.
`timescale 1ns/1ps
`celldefine
module HVFILL ();
endmodule
`endcelldefine
