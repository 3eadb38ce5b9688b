// ulvls_demo: a small 1.8 V block around the sky130_ulvls library.
// Inputs a_l and bus_l come from the VDDL (0.3 V) domain; every one of them
// enters the block through an up-shifter, is captured in the 1.8 V domain and
// reduced to a parity bit (the "few gates"). With ULVLS_BANK defined the 32-bit
// bus goes through the bank32 hard macro; the three leaf shifters and the tie
// cell are always instantiated (tap and fill cells are placed by the flow:
// they have no signal pins).
`default_nettype none
module ulvls_demo (
    input  wire        clk,
    input  wire [2:0]  a_l,      // VDDL domain
`ifdef ULVLS_BANK
    input  wire [31:0] bus_l,    // VDDL domain
    output reg  [31:0] q,
`endif
    output reg  [2:0]  qs,
    output reg         par
);
    wire [2:0] xs;
    wire tie_hi, tie_lo;
    sky130_ulvls__tie_1            u_tie  (.HI(tie_hi), .LO(tie_lo));
    sky130_ulvls__lsbuf_wcm_1      u_wcm  (.A(a_l[0]), .X(xs[0]));
    sky130_ulvls__lsbuf_rwcm_1     u_rwcm (.A(a_l[1]), .X(xs[1]));
    // isolation held open by the tie cell (SLEEP = 0)
    sky130_ulvls__lsbuf_rwcm_iso_1 u_iso  (.A(a_l[2]), .SLEEP(tie_lo), .X(xs[2]));
`ifdef ULVLS_BANK
    wire [31:0] xb;
    sky130_ulvls__bank32 u_bank (.A(bus_l), .X(xb));
    always @(posedge clk) begin
        q   <= xb;
        qs  <= xs;
        par <= ^{xb, xs};
    end
`else
    always @(posedge clk) begin
        qs  <= xs;
        par <= ^xs;
    end
`endif
endmodule
`default_nettype wire
