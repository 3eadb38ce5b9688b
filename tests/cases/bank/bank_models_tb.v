// Functional test of verilog/sky130_ulvls_bank.v (make test-bank): prints
// "MODELS ok" only if every expectation holds, else "MODELS FAIL ...".
`timescale 1ns / 1ps
module bank_models_tb;
  reg  [31:0] a; reg [7:0] b; reg s; reg vddl, vpwr, vgnd;
  wire [31:0] x; wire [7:0] y, yi;
  integer errs = 0, k;
  sky130_ulvls__bank32   u32 (.A(a), .X(x), .VDDL(vddl), .VPWR(vpwr), .VGND(vgnd));
  sky130_ulvls__bank8    u8  (.A(b), .X(y), .VDDL(vddl), .VPWR(vpwr), .VGND(vgnd));
  sky130_ulvls__bank8_iso ui (.A(b), .SLEEP(s), .X(yi), .VDDL(vddl), .VPWR(vpwr), .VGND(vgnd));
  task expect(input ok, input [8*40-1:0] what);
    if (!ok) begin errs = errs + 1; $display("MODELS FAIL %0s (a=%h b=%h s=%b vddl=%b)", what, a, b, s, vddl); end
  endtask
  initial begin
    vddl = 1; vpwr = 1; vgnd = 0; s = 0;
    for (k = 0; k < 40; k = k + 1) begin
      a = $random; b = $random; #1;
      expect(x === a, "bank32 X == A");
      expect(y === b, "bank8 X == A");
      expect(yi === b, "bank8_iso X == A (SLEEP 0)");
      s = 1; #1; expect(yi === 8'b0, "bank8_iso clamps with SLEEP 1"); s = 0;
    end
    vddl = 0; #1;
    expect(x === 32'bx, "bank32 x with VDDL down");
    expect(y === 8'bx, "bank8 x with VDDL down");
    s = 1; #1; expect(yi === 8'b0, "bank8_iso clamps with VDDL down");
    if (errs == 0) $display("MODELS ok (40 random vectors, supply and SLEEP cases)");
    $finish;
  end
endmodule
