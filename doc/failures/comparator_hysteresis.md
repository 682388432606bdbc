# Comparator hysteresis from the SR latch

## Cause

In the first cut the StrongARM outputs drove the NAND SR latch directly. The input capacitance of a NAND depends on the bit it stores, because the stacked nMOS under the StrongARM output is fully inverted on one side and nearly cut off on the other. The output that had fallen last therefore carried the smaller load and fell first again. At typical a -1 mV input after a +50 mV decision still gave q = 1, and +1 mV after -50 mV still gave q = 0, so q moved only at the next 50 mV strobe and resolve_ns read 195.7 ns.

## Fix

We put two small inverters between each StrongARM output and the SR latch. Both first inverters start from the same state after every reset, whatever the stored bit. The comparator now resolves 1 mV of either sign in 0.65 ns at typical and 1.13 ns at slow_cold. A ramp run outside the project benches, stepping 0.4 mV a strobe up and then down, puts the two thresholds 0.62 mV apart, of which 0.4 mV is the ramp step.

## Run

The comparator bench at typical, on the schematic.
