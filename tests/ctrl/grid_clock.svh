// Test clock on a fixed grid
// Rising edges fall on multiples of the period, so a case can place EN at a known phase. A stopped clock
// skips its edges on the grid and restarts on it, so it never makes a short pulse. The including testbench
// declares clk, clock_mode, PERIOD, HIGH, STOP_LOW and STOP_HIGH.
initial begin
    forever begin
        #(PERIOD - HIGH);
        if (clock_mode != STOP_LOW) clk = 1'b1;
        #(HIGH);
        if (clock_mode != STOP_HIGH) clk = 1'b0;
    end
end
