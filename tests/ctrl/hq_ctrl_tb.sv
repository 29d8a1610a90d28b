// Controller testbench around the filter model
`timescale 1ns / 1ps

module hq_ctrl_tb;

    localparam real PERIOD = 100.0;
    localparam real HIGH = 48.0;
    localparam int SYNC_STAGES = 2;
    localparam int BIAS_CYCLES = 8;
    localparam int READY_CYCLES = 64;
    localparam int FULL_SEQUENCE = SYNC_STAGES + BIAS_CYCLES + READY_CYCLES;

    // The model settles to 0.05% of a step within 35 cycles, so its output must sit within
    // 0.05% of its final value by the time READY rises, 64 cycles after RST falls.
    localparam real SETTLE_TOLERANCE = 5e-4;
    localparam real GAIN_TOLERANCE = 1e-2;
    localparam real RESET_TOLERANCE = 1e-3;
    localparam int FINAL_CYCLES = 300;
    localparam int RANDOM_ACTIONS = 400;
    localparam int SEED = 20261224;

    // A release within this time of a rising CLK edge may legally be taken at that edge or at the next.
    // Times are rounded to the picosecond, so the window is compared with half a picosecond to spare.
    localparam real RELEASE_WINDOW = 0.5;
    localparam real RELEASE_LIMIT = RELEASE_WINDOW + 0.0005;

    localparam real VCM = 0.6;
    localparam real VIN = 0.3;

    // clock modes
    localparam int RUN = 0;
    localparam int STOP_LOW = 1;
    localparam int STOP_HIGH = 2;

    logic clk = 1'b0;
    logic rstn = 1'bx;
    logic en = 1'bx;
    int clock_mode = RUN;

    wire pd, rst, ready;
    real inp = VCM + VIN / 2.0;
    real inn = VCM - VIN / 2.0;
    real vcm = VCM;
    real outp, outn;
    logic smp;

    int failures = 0;
    int checks = 0;
    int seed = SEED;
    string figure = "failures";

    hq_ctrl dut (
        .CLK(clk), .RSTN(rstn), .EN(en), .PD(pd), .RST(rst), .READY(ready)
    );

    hq_model core (
        .INP(inp), .INN(inn), .VCM(vcm), .CLK(clk), .PD(pd), .RST(rst),
        .OUTP(outp), .OUTN(outn), .SMP(smp)
    );

    // Check helper
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns: %s (EN %b RSTN %b CLK %b PD %b RST %b READY %b)",
                     $realtime, what, en, rstn, clk, pd, rst, ready);
        end
    endtask

    // Clock on a fixed grid, stopped low or high by skipping edges
    `include "grid_clock.svh"

    // Reference sequence
    // The expected outputs follow from rising edges counted since EN and RSTN were last both high. After a
    // release near an edge the reference holds two counts, the late one in edges and the early one a
    // single edge ahead, until the outputs first tell them apart.
    int edges = 0;
    bit early_possible = 1'b0;
    bit released = 1'b0;
    realtime release_time = -1.0e9;
    int rises = 0;
    realtime last_rise = -1.0e9;
    int early_releases = 0;
    int late_releases = 0;

    function automatic logic [2:0] expected(input int count);
        return {count < SYNC_STAGES, count < SYNC_STAGES + BIAS_CYCLES, count >= FULL_SEQUENCE};
    endfunction

    always @(posedge clk) begin
        rises++;
        last_rise = $realtime;
        if (rstn === 1'b1 && en === 1'b1) begin
            if ($realtime - release_time <= RELEASE_LIMIT) early_possible = 1'b1;
            else edges++;
        end
    end

    always @(en or rstn) begin
        if (rstn === 1'b1 && en === 1'b1) begin
            if (!released) begin
                released = 1'b1;
                release_time = $realtime;
                edges = 0;
                early_possible = $realtime - last_rise <= RELEASE_LIMIT;
            end
        end else begin
            released = 1'b0;
            edges = 0;
            early_possible = 1'b0;
        end
    end

    task automatic compare(input string when);
        logic [2:0] outputs, late, early;
        outputs = {pd, rst, ready};
        late = expected(edges);
        early = expected(edges + 1);

        // Settle a two-edge release once the outputs match only one count
        if (early_possible && outputs === early && outputs !== late) begin
            edges++;
            early_possible = 1'b0;
            early_releases++;
            late = early;
        end else if (early_possible && outputs === late && outputs !== early) begin
            early_possible = 1'b0;
            late_releases++;
        end

        if (early_possible) begin
            check(outputs === late || outputs === early,
                  $sformatf("PD RST READY are %b, expected %b or %b after a release near an edge, %s", outputs,
                            late, early, when));
        end else begin
            check(pd === late[2], $sformatf("PD is %b, expected %b, %s", pd, late[2], when));
            check(rst === late[1], $sformatf("RST is %b, expected %b, %s", rst, late[1], when));
            check(ready === late[0], $sformatf("READY is %b, expected %b, %s", ready, late[0], when));
        end
    endtask

    // Compare a nanosecond after every clock edge
    always @(clk) begin
        #1;
        compare("after a CLK edge");
    end

    // Compare 0.1 ns after EN or RSTN moves, so assertion must not wait for a clock edge
    always @(en or rstn) begin
        #0.1;
        compare("0.1 ns after EN or RSTN moved");
    end

    // Compare every output change, to catch a change with no cause
    always @(pd or rst or ready) begin
        #0.001;
        compare("when an output moved");
    end

    // Compare every 10 ns, away from the clock edges
    initial begin
        #5;
        forever begin
            compare("while polled");
            #10;
        end
    end

    // Edge checks
    // PD falls on the synchroniser's second edge, RST BIAS_CYCLES edges later and READY READY_CYCLES
    // edges after that, each on a rising CLK edge.
    int pd_fall_rise = 0;
    int rst_fall_rise = 0;

    always @(negedge pd) begin
        #0;
        check(rstn === 1'b1 && en === 1'b1, "PD fell while EN or RSTN was low");
        check(edges == SYNC_STAGES || (early_possible && edges + 1 == SYNC_STAGES),
              $sformatf("PD fell %0d edges after release, expected %0d", edges, SYNC_STAGES));
        check(last_rise == $realtime && clk === 1'b1, "PD fell away from a rising CLK edge");
        pd_fall_rise = rises;
    end

    always @(negedge rst) begin
        #0;
        check(pd === 1'b0, "RST fell while PD was high");
        check(rises - pd_fall_rise == BIAS_CYCLES,
              $sformatf("RST fell %0d cycles after PD, expected %0d", rises - pd_fall_rise, BIAS_CYCLES));
        check(last_rise == $realtime && clk === 1'b1, "RST fell away from a rising CLK edge");
        rst_fall_rise = rises;
    end

    // Model output
    // Every sequence starts from cleared integrators with the same input, so the output at READY must be
    // the same each time. The first case records the final value after FINAL_CYCLES more cycles.
    real final_value = 0.0;
    bit final_known = 1'b0;
    real ready_values[$];
    int ready_rises = 0;
    int settle_checks = 0;

    function automatic real difference();
        return outp - outn;
    endfunction

    always @(negedge rst) begin
        #1;
        if (rstn === 1'b1 && en === 1'b1) begin
            check(difference() < RESET_TOLERANCE && difference() > -RESET_TOLERANCE,
                  $sformatf("output difference %0.6f V when RST fell, expected 0", difference()));
            check((outp + outn) / 2.0 - VCM < RESET_TOLERANCE && (outp + outn) / 2.0 - VCM > -RESET_TOLERANCE,
                  $sformatf("output common mode %0.6f V when RST fell, expected %0.3f V",
                            (outp + outn) / 2.0, VCM));
        end
    end

    always @(posedge ready) begin
        #0;
        ready_rises++;
        check(pd === 1'b0 && rst === 1'b0, "READY rose while PD or RST was high");
        check(rises - rst_fall_rise == READY_CYCLES,
              $sformatf("READY rose %0d cycles after RST, expected %0d", rises - rst_fall_rise, READY_CYCLES));
        check(last_rise == $realtime && clk === 1'b1, "READY rose away from a rising CLK edge");

        // Sample the output held in phi1, unless EN or RSTN has cleared READY since
        #0.5;
        if (ready === 1'b1) begin
            settle_checks++;
            if (final_known) check_settled(difference());
            else ready_values.push_back(difference());
        end
    end

    task automatic check_settled(input real value);
        real error;
        error = value - final_value;
        if (error < 0.0) error = -error;
        check(error <= SETTLE_TOLERANCE * (final_value < 0.0 ? -final_value : final_value),
              $sformatf("output %0.6f V at READY is %0.4f%% off its final %0.6f V", value,
                        100.0 * error / (final_value < 0.0 ? -final_value : final_value), final_value));
    endtask

    // SMP samples only while the filter is on
    initial begin
        #25;
        forever begin
            if (pd === 1'b1) check(smp === 1'b0, "SMP high while PD was high");
            else if (pd === 1'b0) check(smp === clk, $sformatf("SMP is %b in the middle of a CLK phase at %b",
                                                               smp, clk));
            #50;
        end
    end

    // Stimulus helpers
    task automatic wait_cycles(input int count);
        repeat (count) #(PERIOD);
    endtask

    // Wait for the next time at this offset into the clock period
    task automatic at_phase(input real offset);
        realtime now, target;
        now = $realtime;
        target = $floor(now / PERIOD) * PERIOD + offset;
        if (target <= now + 0.0005) target += PERIOD;
        #(target - now);
    endtask

    task automatic expect_outputs(input logic pd_value, input logic rst_value, input logic ready_value,
                                  input string what);
        check(pd === pd_value && rst === rst_value && ready === ready_value,
              $sformatf("%s: PD RST READY are %b%b%b, expected %b%b%b", what, pd, rst, ready,
                        pd_value, rst_value, ready_value));
    endtask

    // Drop EN for two cycles at this offset into the period and raise it again at the same offset
    task automatic restart(input real offset);
        at_phase(offset);
        en = 1'b0;
        wait_cycles(2);
        at_phase(offset);
        en = 1'b1;
    endtask

    // Run the release to READY and check that it got there
    task automatic run_to_ready(input string what);
        wait_cycles(FULL_SEQUENCE + 2);
        expect_outputs(1'b0, 1'b0, 1'b1, $sformatf("%s, READY after the full sequence", what));
    endtask

    // Wait for the time at this offset from the next rising CLK edge, before it or after it
    task automatic near_rise(input real offset);
        at_phase(offset < 0.0 ? PERIOD + offset : offset);
    endtask

    // Offsets across the period, both CLK levels (high from 0 to 48 ns)
    real offsets[10] = '{1.0, 12.0, 24.0, 36.0, 47.0, 49.0, 60.0, 72.0, 84.0, 99.0};

    // Offsets from a rising CLK edge, and the edges after a release at which an output moves
    // None sits 0.1 ns before an edge or 0.5 ns after it, because the 0.1 ns check or READY's settling sample
    // would then fall on the same instant as the edge or the input.
    real near_edge[6] = '{-0.45, -0.25, -0.05, 0.05, 0.25, 0.45};
    int sequence_edges[4] = '{SYNC_STAGES, SYNC_STAGES + BIAS_CYCLES, SYNC_STAGES + BIAS_CYCLES + READY_CYCLES / 2,
                              FULL_SEQUENCE};

    int pd_falls = 0;
    always @(negedge pd) pd_falls++;

    // Cases
    initial begin
        int count_before;
        int stage;
        real high_time;
        string input_name;

        if ($value$plusargs("figure=%s", figure)) $display("figure name %s", figure);

        // Power on in reset
        // Drive RSTN and EN just after time zero, because an edge at time zero can be lost
        $display("case: power on with RSTN low");
        #1;
        rstn = 1'b0;
        en = 1'b0;
        #2;
        expect_outputs(1'b1, 1'b1, 1'b0, "RSTN low at power on");
        wait_cycles(3);
        at_phase(30.0);
        rstn = 1'b1;
        wait_cycles(3);
        expect_outputs(1'b1, 1'b1, 1'b0, "RSTN high, EN low");

        // First release and the final value of the output
        $display("case: first release, output final value");
        at_phase(30.0);
        en = 1'b1;
        run_to_ready("first release");
        wait_cycles(FINAL_CYCLES);
        at_phase(10.0);
        final_value = difference();
        final_known = 1'b1;
        $display("output difference %0.6f V after %0d cycles for a %0.3f V input", final_value,
                 FINAL_CYCLES, VIN);
        check(final_value + VIN <= GAIN_TOLERANCE * VIN && final_value + VIN >= -GAIN_TOLERANCE * VIN,
              $sformatf("DC gain %0.5f, expected -1", final_value / VIN));
        foreach (ready_values[i]) check_settled(ready_values[i]);

        // EN rising and falling at every phase
        foreach (offsets[i]) begin
            $display("case: EN rises at %0.0f ns and falls at %0.0f ns into the period", offsets[i],
                     offsets[(i + 3) % 10]);
            at_phase(offsets[(i + 3) % 10]);
            en = 1'b0;
            wait_cycles(3);
            at_phase(offsets[i]);
            en = 1'b1;
            run_to_ready($sformatf("EN rose at %0.0f ns", offsets[i]));
        end

        // EN falling at every stage of the sequence
        foreach (offsets[i]) begin
            for (stage = 0; stage < 4; stage++) begin
                at_phase(offsets[i]);
                en = 1'b0;
                wait_cycles(2);
                at_phase(offsets[(i + 5) % 10]);
                en = 1'b1;
                case (stage)
                    0: wait_cycles(1);
                    1: wait_cycles(SYNC_STAGES + BIAS_CYCLES / 2);
                    2: wait_cycles(SYNC_STAGES + BIAS_CYCLES + READY_CYCLES / 2);
                    3: wait_cycles(FULL_SEQUENCE - 1);
                endcase
            end
            $display("case: EN falls at %0.0f ns in the synchroniser, bias wait and settling count",
                     offsets[i]);
        end
        restart(20.0);
        run_to_ready("after the stage cases");

        // Short EN pulse high
        $display("case: EN pulses high for less than the synchroniser");
        at_phase(60.0);
        en = 1'b0;
        wait_cycles(3);
        count_before = pd_falls;
        at_phase(10.0);
        en = 1'b1;
        #20;
        en = 1'b0;
        wait_cycles(3);
        at_phase(60.0);
        en = 1'b1;
        #(PERIOD);
        en = 1'b0;
        wait_cycles(3);
        at_phase(99.0);
        en = 1'b1;
        #(PERIOD + 0.5);
        en = 1'b0;
        wait_cycles(3);
        check(pd_falls == count_before, "PD fell after an EN pulse shorter than the synchroniser");
        expect_outputs(1'b1, 1'b1, 1'b0, "after short EN pulses");

        // Short EN pulse low
        $display("case: EN pulses low for less than the synchroniser");
        at_phase(30.0);
        en = 1'b1;
        run_to_ready("before the low pulses");
        at_phase(20.0);
        en = 1'b0;
        #2;
        expect_outputs(1'b1, 1'b1, 1'b0, "2 ns into a low EN pulse");
        en = 1'b1;
        wait_cycles(SYNC_STAGES + BIAS_CYCLES + 3);
        expect_outputs(1'b0, 1'b0, 1'b0, "settling count after a 2 ns low pulse");
        run_to_ready("after a 2 ns low pulse");
        at_phase(90.0);
        en = 1'b0;
        #(PERIOD);
        expect_outputs(1'b1, 1'b1, 1'b0, "one cycle into a low EN pulse");
        en = 1'b1;
        run_to_ready("after a one-cycle low pulse");

        // CLK stops and restarts with EN high
        $display("case: CLK stops and restarts with EN high");
        for (stage = 0; stage < 4; stage++) begin
            restart(70.0);
            case (stage)
                0: wait_cycles(1);
                1: wait_cycles(SYNC_STAGES + 3);
                2: wait_cycles(SYNC_STAGES + BIAS_CYCLES + 20);
                3: wait_cycles(FULL_SEQUENCE + 1);
            endcase
            clock_mode = stage % 2 == 0 ? STOP_LOW : STOP_HIGH;
            wait_cycles(1);
            count_before = rises;
            wait_cycles(30);
            check(rises == count_before, "CLK edge while stopped");
            clock_mode = RUN;
            wait_cycles(FULL_SEQUENCE + 2);
            expect_outputs(1'b0, 1'b0, 1'b1, $sformatf("READY after CLK stopped in stage %0d", stage));
        end

        // CLK stopped, EN rises
        $display("case: EN rises with CLK stopped");
        at_phase(70.0);
        en = 1'b0;
        clock_mode = STOP_LOW;
        wait_cycles(3);
        en = 1'b1;
        wait_cycles(20);
        expect_outputs(1'b1, 1'b1, 1'b0, "EN high, CLK stopped");
        at_phase(30.0);
        clock_mode = RUN;
        run_to_ready("after CLK restarted");

        // CLK stops and restarts with EN low
        $display("case: CLK stops and restarts with EN low");
        at_phase(30.0);
        en = 1'b0;
        wait_cycles(2);
        clock_mode = STOP_HIGH;
        wait_cycles(20);
        clock_mode = RUN;
        wait_cycles(5);
        expect_outputs(1'b1, 1'b1, 1'b0, "EN low, CLK restarted");
        at_phase(30.0);
        en = 1'b1;
        run_to_ready("EN after CLK restarted");

        // CLK stopped, then EN low
        foreach (offsets[i]) begin
            $display("case: CLK stopped %s, EN falls at %0.0f ns", i % 2 == 0 ? "low" : "high", offsets[i]);
            clock_mode = i % 2 == 0 ? STOP_LOW : STOP_HIGH;
            wait_cycles(2);
            count_before = rises;
            at_phase(offsets[i]);
            en = 1'b0;
            #0.01;
            expect_outputs(1'b1, 1'b1, 1'b0, "10 ps after EN fell with CLK stopped");
            wait_cycles(5);
            check(rises == count_before, "CLK edge while stopped");
            expect_outputs(1'b1, 1'b1, 1'b0, "EN low with CLK stopped");
            clock_mode = RUN;
            wait_cycles(2);
            at_phase(offsets[(i + 4) % 10]);
            en = 1'b1;
            run_to_ready("after the stopped-clock case");
        end

        // RSTN low at any time
        foreach (offsets[i]) begin
            $display("case: RSTN pulses low at %0.0f ns in every stage", offsets[i]);
            for (stage = 0; stage < 5; stage++) begin
                at_phase(offsets[(i + 7) % 10]);
                en = 1'b0;
                wait_cycles(2);
                at_phase(offsets[(i + 2) % 10]);
                en = 1'b1;
                case (stage)
                    0: wait_cycles(1);
                    1: wait_cycles(SYNC_STAGES + BIAS_CYCLES - 1);
                    2: wait_cycles(SYNC_STAGES + BIAS_CYCLES + READY_CYCLES - 1);
                    3: wait_cycles(FULL_SEQUENCE + 3);
                    4: begin
                        wait_cycles(FULL_SEQUENCE + 3);
                        clock_mode = STOP_HIGH;
                        wait_cycles(2);
                    end
                endcase
                at_phase(offsets[i]);
                rstn = 1'b0;
                #0.01;
                expect_outputs(1'b1, 1'b1, 1'b0, "10 ps after RSTN fell");
                high_time = stage == 4 ? 5.0 : PERIOD * (1 + stage);
                #(high_time);
                rstn = 1'b1;
                clock_mode = RUN;
                run_to_ready("after RSTN rose");
            end
        end

        // Release near a rising CLK edge
        // The sequence may start at the edge next to the release or at the one after, and at no other.
        for (stage = 0; stage < 2; stage++) begin
            input_name = stage == 0 ? "EN" : "RSTN";
            foreach (near_edge[i]) begin
                $display("case: %0s rises %0.2f ns from a rising CLK edge", input_name, near_edge[i]);
                at_phase(30.0);
                if (stage == 0) en = 1'b0;
                else rstn = 1'b0;
                wait_cycles(2);
                near_rise(near_edge[i]);
                if (stage == 0) en = 1'b1;
                else rstn = 1'b1;
                run_to_ready($sformatf("%0s rose %0.2f ns from an edge", input_name, near_edge[i]));
            end
        end

        // EN or RSTN low near the edge at which an output moves
        // The clear is asynchronous, so an edge before it counts and an edge after it does not.
        foreach (sequence_edges[j]) begin
            $display("case: EN and RSTN fall within 0.5 ns of edge %0d after the release", sequence_edges[j]);
            foreach (near_edge[i]) begin
                for (stage = 0; stage < 2; stage++) begin
                    restart(30.0);
                    wait_cycles(sequence_edges[j] - 1);
                    near_rise(near_edge[i]);
                    if (stage == 0) begin
                        en = 1'b0;
                        input_name = "EN";
                    end else begin
                        rstn = 1'b0;
                        input_name = "RSTN";
                    end
                    #0.01;
                    expect_outputs(1'b1, 1'b1, 1'b0, $sformatf("10 ps after %s fell %0.2f ns from edge %0d",
                                                               input_name, near_edge[i], sequence_edges[j]));
                    wait_cycles(2);
                    at_phase(30.0);
                    rstn = 1'b1;
                end
            end
        end
        restart(30.0);
        run_to_ready("after the near-edge cases");
        $display("near-edge releases taken at the earlier edge %0d times, at the later edge %0d times",
                 early_releases, late_releases);

        // Random EN, RSTN and CLK
        $display("case: %0d random actions, seed %0d", RANDOM_ACTIONS, SEED);
        for (int action = 0; action < RANDOM_ACTIONS; action++) begin
            int choice;
            int delay;
            choice = $urandom(seed) % 8;
            seed = seed + 1;
            delay = $urandom(seed) % 9000 + 1;
            seed = seed + 1;
            case (choice)
                0, 1, 2: en = ~en;
                3: rstn = ~rstn;
                4: rstn = 1'b1;
                5: clock_mode = RUN;
                6: clock_mode = STOP_LOW;
                7: clock_mode = STOP_HIGH;
            endcase

            // Keep the next action a nanosecond away from every clock edge
            #(delay);
            while ($realtime - $floor($realtime / PERIOD) * PERIOD < 1.0 ||
                   $realtime - $floor($realtime / PERIOD) * PERIOD > PERIOD - 1.0 ||
                   ($realtime - $floor($realtime / PERIOD) * PERIOD > HIGH - 1.0 &&
                    $realtime - $floor($realtime / PERIOD) * PERIOD < HIGH + 1.0))
                #1;
            if (action % 100 == 99) $display("random: %0d actions, %0d failures", action + 1, failures);
        end
        clock_mode = RUN;
        rstn = 1'b1;
        restart(30.0);
        run_to_ready("after the random actions");

        $display("READY rose %0d times, output settling checked %0d times, %0d checks", ready_rises,
                 settle_checks, checks);
        check(settle_checks > 50, "too few settling checks for the cases above");
        $display("%s = %0d", figure, failures);
        $finish;
    end

endmodule
