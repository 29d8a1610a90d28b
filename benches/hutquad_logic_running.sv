// Controller started in its running state
`timescale 1ns / 1ps

// Bench only. The filter benches take their operating point with the bias running and RST high, which is
// the controller's state in its bias wait. This top deposits that state at time 0 (PD low, RST high) and holds
// it, with EN and RSTN seen high, for the first nanosecond, while the inputs from ngspice arrive. The count is
// deposited two edges short of the wait's end, because the operating point already has the bias settled, so RST
// falls on the second rising edge after time 0 (2 cycles) and the runs spend no time in a wait they don't need.
// From then on EN, RSTN and CLK act as in hutquad_logic.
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
        force ctrl.count = 7'(ctrl.BIAS_CYCLES - 2);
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
