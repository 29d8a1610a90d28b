// Controller reset test
`timescale 1ns / 1ps

module hq_ctrl_reset_tb;

    localparam real PERIOD = 100.0;
    localparam real HIGH = 48.0;
    localparam int FULL_SEQUENCE = 2 + 8 + 64;

    logic clk;
    logic rstn;
    logic en;
    localparam int RUN = 0;
    localparam int STOP_LOW = 1;
    localparam int STOP_HIGH = 2;
    int clock_mode = STOP_LOW;

    wire pd, rst, ready;

    int unknowns = 0;
    int observed = 0;

    hq_ctrl dut (
        .CLK(clk), .RSTN(rstn), .EN(en), .PD(pd), .RST(rst), .READY(ready)
    );

    // Clock on a fixed grid, stopped low or high by skipping edges
    `include "grid_clock.svh"

    // Count unknown outputs
    task automatic count_unknowns(input string what);
        logic [2:0] outputs;
        outputs = {pd, rst, ready};
        observed += 3;
        for (int i = 0; i < 3; i++) begin
            if ($isunknown(outputs[i])) begin
                unknowns++;
                $display("UNKNOWN at %0.3f ns: %s is %b %s", $realtime, i == 2 ? "PD" : i == 1 ? "RST" : "READY",
                         outputs[i], what);
            end
        end
        $display("%s: PD RST READY = %b%b%b", what, pd, rst, ready);
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) #(PERIOD);
    endtask

    initial begin
        // Inputs unknown at power on, then RSTN low
        clk = 1'bx;
        en = 1'bx;
        rstn = 1'bx;
        #20;
        rstn = 1'b0;
        #20;
        count_unknowns("RSTN low, EN and CLK unknown");

        // Inputs floating, then RSTN low
        rstn = 1'b1;
        en = 1'bz;
        clk = 1'bz;
        #20;
        rstn = 1'b0;
        #20;
        count_unknowns("RSTN low, EN and CLK floating");

        // RSTN low, EN low, CLK running
        clk = 1'b0;
        en = 1'b0;
        clock_mode = RUN;
        wait_cycles(5);
        count_unknowns("RSTN low, EN low, CLK running");

        // RSTN low, EN high, CLK running
        en = 1'b1;
        wait_cycles(FULL_SEQUENCE + 4);
        count_unknowns("RSTN low, EN high, CLK running");

        // RSTN low, EN high, CLK stopped low
        clock_mode = STOP_LOW;
        wait_cycles(5);
        count_unknowns("RSTN low, EN high, CLK stopped low");

        // Release with CLK stopped, then restart it
        #30;
        rstn = 1'b1;
        wait_cycles(5);
        count_unknowns("RSTN released, EN high, CLK stopped");
        clock_mode = RUN;
        wait_cycles(FULL_SEQUENCE + 4);
        count_unknowns("RSTN released, EN high, CLK restarted, full sequence");

        // RSTN low again with CLK stopped high
        clock_mode = STOP_HIGH;
        wait_cycles(2);
        rstn = 1'b0;
        #20;
        count_unknowns("RSTN low, EN high, CLK stopped high");
        rstn = 1'b1;
        clock_mode = RUN;
        wait_cycles(FULL_SEQUENCE + 4);
        count_unknowns("RSTN released, EN high, CLK running, full sequence");

        // Release RSTN with EN low
        rstn = 1'b0;
        en = 1'b0;
        wait_cycles(3);
        rstn = 1'b1;
        wait_cycles(5);
        count_unknowns("RSTN released, EN low, CLK running");

        // Inputs unknown with CLK running, then RSTN low, then a clean start
        en = 1'bx;
        rstn = 1'bx;
        wait_cycles(5);
        rstn = 1'b0;
        #20;
        count_unknowns("RSTN low after unknown EN and RSTN, CLK running");
        en = 1'b1;
        wait_cycles(2);
        rstn = 1'b1;
        wait_cycles(FULL_SEQUENCE + 4);
        count_unknowns("RSTN released after unknown inputs, full sequence");

        $display("%0d outputs observed", observed);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
