// HVTAP: well and substrate ties; no logic, no signal port.
`timescale 1ns/1ps
`celldefine
module HVTAP ();
endmodule
`endcelldefine
