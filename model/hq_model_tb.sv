// Hutquad model stimulus bench
`timescale 1ns / 1ps

module hq_model_tb;

    parameter real PERIOD = 100.0;
    parameter real DUTY = 0.48;
    parameter real VCM_LEVEL = 0.6;
    parameter integer RESET_CYCLES = 2;

    parameter real A1 = 0.22030917802646433;
    parameter real A2 = 0.5593505368665845;
    parameter real A3 = 0.5593505368665845;
    parameter real A4 = 0.22030917802646433;
    parameter real GAIN_OTA1 = 2318.5;
    parameter real GAIN_OTA2 = 2318.5;
    parameter real GAIN_LEVEL_OTA1 = 2151.5;
    parameter real GAIN_LEVEL_OTA2 = 2151.5;
    parameter real GAIN_LEVEL = 0.3;
    parameter real FC_OTA1_PHI1 = 129.94e6;
    parameter real FC_OTA1_PHI2 = 141.67e6;
    parameter real FC_OTA2_PHI1 = 127.66e6;
    parameter real FC_OTA2_PHI2 = 83.361e6;
    parameter real SLEW_OTA1_PHI1 = 650.69e6;
    parameter real SLEW_OTA1_PHI2 = 281.73e6;
    parameter real SLEW_OTA2_PHI1 = 226.78e6;
    parameter real SLEW_OTA2_PHI2 = 574.34e6;
    parameter real USABLE_PHASE = 45.311e-9;

    real inp = VCM_LEVEL;
    real inn = VCM_LEVEL;
    real vcm = VCM_LEVEL;
    logic clk = 1'b0;
    logic pd = 1'b0;
    logic rst = 1'b1;
    real outp, outn;
    logic smp;

    hq_model #(
        .A1(A1), .A2(A2), .A3(A3), .A4(A4),
        .GAIN_OTA1(GAIN_OTA1), .GAIN_OTA2(GAIN_OTA2),
        .GAIN_LEVEL_OTA1(GAIN_LEVEL_OTA1), .GAIN_LEVEL_OTA2(GAIN_LEVEL_OTA2), .GAIN_LEVEL(GAIN_LEVEL),
        .FC_OTA1_PHI1(FC_OTA1_PHI1), .FC_OTA1_PHI2(FC_OTA1_PHI2),
        .FC_OTA2_PHI1(FC_OTA2_PHI1), .FC_OTA2_PHI2(FC_OTA2_PHI2),
        .SLEW_OTA1_PHI1(SLEW_OTA1_PHI1), .SLEW_OTA1_PHI2(SLEW_OTA1_PHI2),
        .SLEW_OTA2_PHI1(SLEW_OTA2_PHI1), .SLEW_OTA2_PHI2(SLEW_OTA2_PHI2),
        .USABLE_PHASE(USABLE_PHASE)
    ) dut (
        .INP(inp), .INN(inn), .VCM(vcm), .CLK(clk), .PD(pd), .RST(rst),
        .OUTP(outp), .OUTN(outn), .SMP(smp)
    );

    string stimulus_name, record_name;
    integer stimulus, record, cycles;
    real value, integrated;

    // Latch the input the model integrates, and record it with the output the ADC takes
    always @(posedge clk) integrated = inp - inn;

    always @(negedge smp) $fwrite(record, "%.17g %.17g\n", integrated, outp - outn);

    // Drive one differential input value for each phi2, changing it in the middle of phi1
    task automatic drive(input real level);
        inp = VCM_LEVEL + 0.5 * level;
        inn = VCM_LEVEL - 0.5 * level;
    endtask

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("record=%s", record_name)) begin
            $display("Error: give +stimulus=FILE and +record=FILE");
            $finish;
        end
        stimulus = $fopen(stimulus_name, "r");
        record = $fopen(record_name, "w");
        if (stimulus == 0 || record == 0) begin
            $display("Error: can't open %s or %s", stimulus_name, record_name);
            $finish;
        end

        cycles = 0;
        if ($fscanf(stimulus, "%f", value) == 1) begin
            drive(value);
            while (1) begin
                #((1.0 - DUTY) * PERIOD) clk = 1'b1;
                #(0.5 * DUTY * PERIOD);
                if (cycles + 1 == RESET_CYCLES) rst = 1'b0;
                if ($fscanf(stimulus, "%f", value) != 1) begin
                    #(0.5 * DUTY * PERIOD) clk = 1'b0;
                    cycles = cycles + 1;
                    break;
                end
                drive(value);
                #(0.5 * DUTY * PERIOD) clk = 1'b0;
                cycles = cycles + 1;
            end
        end
        #1;
        $fclose(record);
        $display("hq_model_tb: %0d cycles", cycles);
        $finish;
    end

endmodule
