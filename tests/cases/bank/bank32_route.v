// Route test of the bank32 macro: every A/X pin wired to a top-level port
// (scripts/checks/route_check.tcl).
module bank32_route (a, x);
  input  [31:0] a;
  output [31:0] x;
  sky130_ulvls__bank32 u (.A(a), .X(x));
endmodule
