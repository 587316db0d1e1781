// HVFILL: one site of row; no logic, no signal port.
`timescale 1ns/10ps
`celldefine
module HVFILL ();
endmodule
`endcelldefine
