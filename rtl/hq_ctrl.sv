// Hutquad controller
`timescale 1ns / 1ps

module hq_ctrl #(
    parameter int BIAS_CYCLES = 8,
    parameter int READY_CYCLES = 64
) (
    input  logic CLK,
    input  logic RSTN,
    input  logic EN,
    output logic PD,
    output logic RST,
    output logic READY
);

    // EN low or RSTN low clears every register at once, without a clock edge, so PD and RST follow EN
    // even with CLK stopped. Only the synchroniser sees the release: every other register holds its
    // cleared value until the synchroniser passes EN, so a release near an edge can't upset them.
    logic clear_n;
    assign clear_n = RSTN & EN;

    // EN synchroniser
    logic [1:0] sync;
    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) sync <= 2'b00;
        else sync <= {sync[0], 1'b1};
    end

    logic enabled;
    assign enabled = sync[1];

    // bias start-up wait, then the settling count
    logic [6:0] count;
    logic rst_q;
    logic ready_q;
    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            count <= '0;
            rst_q <= 1'b1;
            ready_q <= 1'b0;
        end else if (enabled) begin
            if (rst_q) begin
                // RST falls on a rising CLK edge, so the integrators leave reset at the start of phi1
                if (count == BIAS_CYCLES - 1) begin
                    rst_q <= 1'b0;
                    count <= '0;
                end else begin
                    count <= count + 1'b1;
                end
            end else if (!ready_q) begin
                if (count == READY_CYCLES - 1) ready_q <= 1'b1;
                else count <= count + 1'b1;
            end
        end
    end

    // outputs straight from registers
    assign PD = ~enabled;
    assign RST = rst_q;
    assign READY = ready_q;

endmodule
