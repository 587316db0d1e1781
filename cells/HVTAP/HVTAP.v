// HVTAP: well and substrate ties; no logic, no signal port.
`timescale 1ns/10ps
`celldefine
module HVTAP ();
endmodule
`endcelldefine
