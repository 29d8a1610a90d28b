// Controller started in its running state
`timescale 1ns / 1ps

// Bench only. The filter benches take their operating point with the bias running and RST high, which is
// the controller's state right after EN has passed the synchroniser. This top deposits that state at time 0
// (PD low, RST high, count 0) and holds it, with EN and RSTN seen high, for the first nanosecond, while the
// inputs from ngspice arrive. The clock edge at time 0 is thus the synchroniser's own, and RST falls on the
// eighth edge after it. From then on EN, RSTN and CLK act as in hutquad_logic.
module hutquad_logic_running (
    input  logic CLK,
    input  logic RSTN,
    input  logic EN,
    output logic PD,
    output logic RST_N,
    output logic READY
);

    logic start = 1'b1;
    logic rst;

    hq_ctrl ctrl (.CLK(CLK), .RSTN(RSTN | start), .EN(EN | start), .PD(PD), .RST(rst), .READY(READY));

    assign RST_N = ~rst;

    // deposit the running state
    initial begin
        force ctrl.sync = 2'b11;
        force ctrl.count = '0;
        force ctrl.rst_q = 1'b1;
        force ctrl.ready_q = 1'b0;
        #1;
        release ctrl.sync;
        release ctrl.count;
        release ctrl.rst_q;
        release ctrl.ready_q;
        start = 1'b0;
    end

endmodule
