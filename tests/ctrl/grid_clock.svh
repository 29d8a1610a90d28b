// Test clock on a fixed grid
// Rising edges fall on multiples of the period and falling edges HIGH later, so a case can place EN at a
// known phase. The first rising edge is at one period, to keep it clear of the initial values at time zero.
// A stopped clock skips its edges on the grid and restarts on it, so it never makes a short pulse. The
// including testbench declares clk, clock_mode, PERIOD, HIGH, STOP_LOW and STOP_HIGH.
initial begin
    #(PERIOD);
    forever begin
        if (clock_mode != STOP_LOW) clk = 1'b1;
        #(HIGH);
        if (clock_mode != STOP_HIGH) clk = 1'b0;
        #(PERIOD - HIGH);
    end
end
