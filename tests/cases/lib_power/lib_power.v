// report_power smoke test of the sky130_ulvls Liberty: every shifter and the tie,
// driven from top-level ports, shifter outputs into kit hd buffers.
module lib_power (clk, a0, a1, a2, sleep, y0, y1, y2, hi, lo);
  input clk, a0, a1, a2, sleep;
  output y0, y1, y2, hi, lo;
  wire x0, x1, x2;
  sky130_ulvls__lsbuf_wcm_1      u0 (.A(a0), .X(x0));
  sky130_ulvls__lsbuf_rwcm_1     u1 (.A(a1), .X(x1));
  sky130_ulvls__lsbuf_rwcm_iso_1 u2 (.A(a2), .SLEEP(sleep), .X(x2));
  sky130_ulvls__tie_1            ut (.HI(hi), .LO(lo));
  sky130_fd_sc_hd__buf_1 b0 (.A(x0), .X(y0));
  sky130_fd_sc_hd__buf_1 b1 (.A(x1), .X(y1));
  sky130_fd_sc_hd__buf_1 b2 (.A(x2), .X(y2));
endmodule
