`include "disciplines.vams"

// Caps the time step where the circuit switches, without adding a breakpoint. The kit's PSP model
// has no voltage limiting, so a long step across a clock edge lets Newton's iterates run away.
// The terminal carries no current.
module step_guard(clk);
    inout clk;
    electrical clk;
    parameter real period = 195.3125e-9 from (0:inf);
    parameter real delay = 1e-6 from [0:inf);
    // supply ramp before the first edge
    parameter real start_step = 2e-9 from (0:inf);
    // after both edges
    parameter real window = 10e-9 from [0:inf);
    parameter real step = 0.1e-9 from (0:inf);
    parameter real fine_window = 2e-9 from [0:inf);
    parameter real fine_step = 0.05e-9 from (0:inf);
    // after rising edges, while the comparator regenerates
    parameter real rising_window = 6e-9 from [0:inf);
    parameter real rising_step = 0.05e-9 from (0:inf);
    real rising, falling, next_edge, bound;
    analog begin
        // time since the last rising and the last falling edge, and to the next edge
        rising = $abstime - delay - floor(($abstime - delay) / period) * period;
        falling = $abstime - delay - period / 2 - floor(($abstime - delay - period / 2) / period) * period;
        next_edge = period / 2 - (rising - floor(rising / (period / 2)) * (period / 2));
        // No step passes an edge by more than the fine step, whether or not the clock source left
        // a breakpoint there. OpenVAF keeps only the last $bound_step of an evaluation, so the
        // smallest cap is found first and given once.
        if ($abstime < delay)
            bound = min(start_step, delay - $abstime + fine_step);
        else begin
            bound = next_edge + fine_step;
            if (rising < window || falling < window)
                bound = min(bound, step);
            if (rising < fine_window || falling < fine_window)
                bound = min(bound, fine_step);
            if (rising < rising_window)
                bound = min(bound, rising_step);
        end
        $bound_step(bound);
        I(clk) <+ 0;
    end
endmodule
