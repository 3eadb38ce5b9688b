// OpenSTA test netlist for the bank Liberty: one bank32, one bank8, one
// bank8_iso and one leaf shifter side by side (scripts/checks/bank_lib_sta.tcl).
module bank_sta (a, x, b, y, d, s, w, c, z);
  input  [31:0] a; output [31:0] x;
  input  [7:0]  b; output [7:0]  y;
  input  [7:0]  d; input s; output [7:0] w;
  input         c; output        z;
  sky130_ulvls__bank32     u32 (.A(a), .X(x));
  sky130_ulvls__bank8      u8  (.A(b), .X(y));
  sky130_ulvls__bank8_iso  u8i (.A(d), .SLEEP(s), .X(w));
  sky130_ulvls__lsbuf_rwcm_1 ul (.A(c), .X(z));
endmodule
