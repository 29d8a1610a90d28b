// Hutquad core real-number model
`timescale 1ns / 1ps

module hq_model #(
    // capacitor ratios: CR1/CI1, CR2/CI2, CR3/CI2, CR4/CI1
    parameter real A1 = 0.22030917802646433,
    parameter real A2 = 0.5593505368665845,
    parameter real A3 = 0.5593505368665845,
    parameter real A4 = 0.22030917802646433,

    // Block figures default to the model bench at tt (extracted core)

    // OTA DC gain (V/V) at VCM and with the differential output at GAIN_LEVEL (V)
    parameter real GAIN_OTA1 = 2318.5,
    parameter real GAIN_OTA2 = 2318.5,
    parameter real GAIN_LEVEL_OTA1 = 2151.5,
    parameter real GAIN_LEVEL_OTA2 = 2151.5,
    parameter real GAIN_LEVEL = 0.3,

    // differential loop crossover of each OTA in each phase (Hz)
    parameter real FC_OTA1_PHI1 = 129.94e6,
    parameter real FC_OTA1_PHI2 = 141.67e6,
    parameter real FC_OTA2_PHI1 = 127.66e6,
    parameter real FC_OTA2_PHI2 = 83.361e6,

    // differential output slew rate of each OTA under its load in each phase (V/s)
    parameter real SLEW_OTA1_PHI1 = 760.77e6,
    parameter real SLEW_OTA1_PHI2 = 304.76e6,
    parameter real SLEW_OTA2_PHI1 = 388.25e6,
    parameter real SLEW_OTA2_PHI2 = 775.78e6,

    // settling time of a half phase, the half period less the non-overlap (s)
    parameter real USABLE_PHASE = 44.650e-9
) (
    input  real  INP,
    input  real  INN,
    input  real  VCM,
    input  logic CLK,
    input  logic PD,
    input  logic RST,
    output real  OUTP,
    output real  OUTN,
    output logic SMP
);

    localparam real PI = 3.14159265358979323846;

    // Differential integrator outputs, the charge that CR2 carries from phi1 and the output the ADC samples.
    real vo1 = 0.0;
    real vo2 = 0.0;
    real cr2_sample = 0.0;
    real held = 0.0;
    real vin;
    real target1, target2;
    string record_name;
    integer record;

    // Linear settling with the closed-loop time constant, slewing first while the demand exceeds the slew rate.
    function automatic real settle(input real start, input real target, input real fc, input real slew,
                                   input real duration);
        real tau, change, size, direction, slewing;
        tau = 1.0 / (2.0 * PI * fc);
        change = target - start;
        size = (change < 0.0) ? -change : change;
        direction = (change < 0.0) ? -1.0 : 1.0;
        if (size <= slew * tau)
            return target - change * $exp(-duration / tau);
        slewing = size / slew - tau;
        if (duration <= slewing)
            return start + direction * slew * duration;
        return target - direction * slew * tau * $exp(-(duration - slewing) / tau);
    endfunction

    // Differential input, negated, that holds an OTA's output at v. The inverse gain rises with the square of the
    // output from VCM to GAIN_LEVEL, and this is its integral over the output.
    function automatic real drive(input real v, input real gain, input real gain_level);
        return v / gain + (1.0 / gain_level - 1.0 / gain) * v * v * v / (3.0 * GAIN_LEVEL * GAIN_LEVEL);
    endfunction

    // Output v that meets the charge balance c0 v + c1 drive(v) = total, by Newton's method from the linear answer
    function automatic real balance(input real c0, input real c1, input real total, input real gain,
                                    input real gain_level);
        real v, inverse_gain;
        v = total / (c0 + c1 / gain);
        repeat (6) begin
            inverse_gain = 1.0 / gain + (1.0 / gain_level - 1.0 / gain) * v * v / (GAIN_LEVEL * GAIN_LEVEL);
            v = v - (c0 * v + c1 * drive(v, gain, gain_level) - total) / (c0 + c1 * inverse_gain);
        end
        return v;
    endfunction

    // Record the parameters on request, so a bench can check what reached the model
    initial begin
        if ($value$plusargs("parameters=%s", record_name)) begin
            record = $fopen(record_name, "w");
            $fwrite(record, "A1 = %.17g\nA2 = %.17g\nA3 = %.17g\nA4 = %.17g\n", A1, A2, A3, A4);
            $fwrite(record, "GAIN_OTA1 = %.17g\nGAIN_OTA2 = %.17g\n", GAIN_OTA1, GAIN_OTA2);
            $fwrite(record, "GAIN_LEVEL_OTA1 = %.17g\nGAIN_LEVEL_OTA2 = %.17g\nGAIN_LEVEL = %.17g\n",
                    GAIN_LEVEL_OTA1, GAIN_LEVEL_OTA2, GAIN_LEVEL);
            $fwrite(record, "FC_OTA1_PHI1 = %.17g\nFC_OTA1_PHI2 = %.17g\n", FC_OTA1_PHI1, FC_OTA1_PHI2);
            $fwrite(record, "FC_OTA2_PHI1 = %.17g\nFC_OTA2_PHI2 = %.17g\n", FC_OTA2_PHI1, FC_OTA2_PHI2);
            $fwrite(record, "SLEW_OTA1_PHI1 = %.17g\nSLEW_OTA1_PHI2 = %.17g\n", SLEW_OTA1_PHI1, SLEW_OTA1_PHI2);
            $fwrite(record, "SLEW_OTA2_PHI1 = %.17g\nSLEW_OTA2_PHI2 = %.17g\n", SLEW_OTA2_PHI1, SLEW_OTA2_PHI2);
            $fwrite(record, "USABLE_PHASE = %.17g\n", USABLE_PHASE);
            $fclose(record);
        end
    end

    assign SMP = CLK & ~PD;

    // End of phi2: both integrators have integrated, and phi1 holds them
    always @(posedge CLK or posedge RST) begin
        if (RST) begin
            vo1 = 0.0;
            vo2 = 0.0;
            cr2_sample = 0.0;
            held = 0.0;
        end else if (!PD) begin
            vin = INP - INN;

            // INT2: CR2 dumps its phi1 sample of VO1, CR3 damps across CI2, virtual ground at -drive(VO2)
            target2 = balance(1.0 + A3, 1.0 + A2 + A3,
                              vo2 + drive(vo2, GAIN_OTA2, GAIN_LEVEL_OTA2) + A2 * cr2_sample,
                              GAIN_OTA2, GAIN_LEVEL_OTA2);
            vo2 = settle(vo2, target2, FC_OTA2_PHI2, SLEW_OTA2_PHI2, USABLE_PHASE);

            // INT1: input through CR1 and VO2 through CR4, both delay-free, virtual ground at -drive(VO1)
            target1 = balance(1.0, 1.0 + A1 + A4,
                              vo1 + drive(vo1, GAIN_OTA1, GAIN_LEVEL_OTA1) - A1 * vin - A4 * vo2,
                              GAIN_OTA1, GAIN_LEVEL_OTA1);
            vo1 = settle(vo1, target1, FC_OTA1_PHI2, SLEW_OTA1_PHI2, USABLE_PHASE);

            // phi1: CR2 and the ADC's capacitors start from VCM and follow the held outputs
            cr2_sample = settle(0.0, vo1, FC_OTA1_PHI1, SLEW_OTA1_PHI1, USABLE_PHASE);
            held = settle(0.0, vo2, FC_OTA2_PHI1, SLEW_OTA2_PHI1, USABLE_PHASE);
        end
    end

    // always_comb, because an always @* block would leave the outputs at 0 V until held first changes
    always_comb begin
        OUTP = VCM + 0.5 * held;
        OUTN = VCM - 0.5 * held;
    end

endmodule
