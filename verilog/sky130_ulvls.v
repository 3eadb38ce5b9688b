// sky130_ulvls functional models.
// With USE_POWER_PINS defined the cells carry VDDL, VPWR, VGND, VPB, VNB
// (the power-pin variant used for LVS of routed blocks). A level shifter
// passes X = A only while both supplies are up; with a supply down X is x.
// The isolation cell clamps X to 0 while SLEEP = 1, whatever A and VDDL do.
`timescale 1ns / 1ps
`default_nettype none

`ifdef USE_POWER_PINS
`define ULVLS_PG_PORTS , VDDL, VPWR, VGND, VPB, VNB
`define ULVLS_PG_DECL input wire VDDL, VPWR, VGND, VPB, VNB;
`define ULVLS_LV_UP (VDDL === 1'b1 && VGND === 1'b0)
`define ULVLS_HV_UP (VPWR === 1'b1 && VGND === 1'b0)
`else
`define ULVLS_PG_PORTS
`define ULVLS_PG_DECL
`define ULVLS_LV_UP 1'b1
`define ULVLS_HV_UP 1'b1
`endif

// Wilson current-mirror up-shifter
module sky130_ulvls__lsbuf_wcm_1 (A, X `ULVLS_PG_PORTS);
    input wire A;
    output wire X;
    `ULVLS_PG_DECL
    assign X = (`ULVLS_LV_UP && `ULVLS_HV_UP) ? A : 1'bx;
endmodule

// Revised Wilson current-mirror up-shifter
module sky130_ulvls__lsbuf_rwcm_1 (A, X `ULVLS_PG_PORTS);
    input wire A;
    output wire X;
    `ULVLS_PG_DECL
    assign X = (`ULVLS_LV_UP && `ULVLS_HV_UP) ? A : 1'bx;
endmodule

// Revised shifter with isolation: SLEEP = 1 clamps X to 0 (VDDL may be off)
module sky130_ulvls__lsbuf_rwcm_iso_1 (A, SLEEP, X `ULVLS_PG_PORTS);
    input wire A, SLEEP;
    output wire X;
    `ULVLS_PG_DECL
    assign X = !`ULVLS_HV_UP ? 1'bx :
               (SLEEP === 1'b1) ? 1'b0 :
               (SLEEP === 1'b0 && `ULVLS_LV_UP) ? A : 1'bx;
endmodule

// Tie-high / tie-low (VDDH domain)
module sky130_ulvls__tie_1 (HI, LO `ULVLS_PG_PORTS);
    output wire HI, LO;
    `ULVLS_PG_DECL
    assign HI = `ULVLS_HV_UP ? 1'b1 : 1'bx;
    assign LO = `ULVLS_HV_UP ? 1'b0 : 1'bx;
endmodule

`ifdef USE_POWER_PINS
module sky130_ulvls__tap_1 (VDDL, VPWR, VGND);
    input wire VDDL, VPWR, VGND;
endmodule
`define ULVLS_FILL(n) module sky130_ulvls__fill_``n (VDDL, VPWR, VGND, VPB, VNB); input wire VDDL, VPWR, VGND, VPB, VNB; endmodule
`else
module sky130_ulvls__tap_1 ();
endmodule
`define ULVLS_FILL(n) module sky130_ulvls__fill_``n (); endmodule
`endif
`ULVLS_FILL(1)
`ULVLS_FILL(2)
`ULVLS_FILL(4)

`default_nettype wire
