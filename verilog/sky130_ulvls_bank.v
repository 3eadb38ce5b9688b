// sky130_ulvls bank macros: functional models with power pins.
// sky130_ulvls__bank8 / __bank32: X[i] = A[i] (rwcm up-shifters, VDDL -> VPWR);
// sky130_ulvls__bank8_iso: SLEEP = 1 clamps every X to 0.
// Power pins are always ports (hard macros: the flow writes them for LVS);
// the wells are tied inside (VPB = VPWR, VNB = VGND through the tap cells).
// With a supply down X is x.
`timescale 1ns / 1ps
`default_nettype none

module sky130_ulvls__bank8 (A, X, VDDL, VPWR, VGND);
    input  wire [7:0] A;
    output wire [7:0] X;
    input  wire VDDL, VPWR, VGND;
    wire up = (VDDL === 1'b1) && (VPWR === 1'b1) && (VGND === 1'b0);
    assign X = up ? A : 8'bx;
endmodule

module sky130_ulvls__bank8_iso (A, SLEEP, X, VDDL, VPWR, VGND);
    input  wire [7:0] A;
    input  wire SLEEP;
    output wire [7:0] X;
    input  wire VDDL, VPWR, VGND;
    wire hv = (VPWR === 1'b1) && (VGND === 1'b0);
    wire lv = (VDDL === 1'b1);
    assign X = !hv ? 8'bx :
               (SLEEP === 1'b1) ? 8'b0 :
               (SLEEP === 1'b0 && lv) ? A : 8'bx;
endmodule

module sky130_ulvls__bank32 (A, X, VDDL, VPWR, VGND);
    input  wire [31:0] A;
    output wire [31:0] X;
    input  wire VDDL, VPWR, VGND;
    wire up = (VDDL === 1'b1) && (VPWR === 1'b1) && (VGND === 1'b0);
    assign X = up ? A : 32'bx;
endmodule
`default_nettype wire
