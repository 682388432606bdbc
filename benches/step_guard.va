`include "disciplines.vams"

// Caps the time step where the circuit switches, without adding a breakpoint: just after each clock
// edge, and while a watched gate is between the rails. The kit's PSP model has no voltage limiting,
// so a long step across a switching gate lets Newton's iterates run away.
// The terminals carry no current. Unused watched terminals go to ground.
module step_guard(clk, vdd, logic, slow);
    inout clk, vdd;
    electrical clk, vdd;
    // logic nodes, capped at the fine step while between the rails
    inout [0:39] logic;
    electrical [0:39] logic;
    // slow nodes such as RC delays, capped at the step while between the rails
    inout [0:3] slow;
    electrical [0:3] slow;
    parameter real period = 195.3125e-9 from (0:inf);
    parameter real delay = 1e-6 from [0:inf);
    // supply ramp before the first edge
    parameter real start_step = 2e-9 from (0:inf);
    // the first strobes after the ramp: this long after each rising edge of the first clocks
    parameter real start_window = 0 from [0:inf);
    parameter real start_clocks = 1 from [0:inf);
    parameter real start_fine_step = 0.01e-9 from (0:inf);
    // after both edges, and while a logic node is between the rails
    parameter real fine_window = 2e-9 from [0:inf);
    parameter real fine_step = 0.05e-9 from (0:inf);
    // while a slow node is between the rails
    parameter real step = 0.1e-9 from (0:inf);
    // a node is between the rails from this fraction of the supply to one less it
    parameter real margin = 0.05 from (0:0.5);
    real rising, falling, next_edge, bound, low, high;
    genvar index;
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
            if (rising < fine_window || falling < fine_window)
                bound = min(bound, fine_step);
            if ($abstime < delay + start_clocks * period && rising < start_window)
                bound = min(bound, start_fine_step);
        end
        // switching gates, once the supply is up
        low = margin * V(vdd);
        high = (1 - margin) * V(vdd);
        if ($abstime >= delay) begin
            for (index = 0; index < 4; index = index + 1) begin
                if (V(slow[index]) > low && V(slow[index]) < high)
                    bound = min(bound, step);
            end
            for (index = 0; index < 40; index = index + 1) begin
                if (V(logic[index]) > low && V(logic[index]) < high)
                    bound = min(bound, fine_step);
            end
        end
        $bound_step(bound);
        I(clk) <+ 0;
    end
endmodule
