// Hutquad controller at the bridges
`timescale 1ns / 1ps

// d_cosim holds every output at ZERO through the operating point and until its first time step, so RST
// crosses to the analog side inverted: zero on all three outputs then reads as PD low and RST high.
module hutquad_logic (
    input  logic CLK,
    input  logic RSTN,
    input  logic EN,
    output logic PD,
    output logic RST_N,
    output logic READY
);

    logic rst;

    hq_ctrl ctrl (.CLK(CLK), .RSTN(RSTN), .EN(EN), .PD(PD), .RST(rst), .READY(READY));

    assign RST_N = ~rst;

endmodule
