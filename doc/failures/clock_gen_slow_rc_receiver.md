# Delayed phases late at slow_cold

## Cause

The delay from phi1 to phi1d is an rppd and cap_cmim RC, received by an inverter. In the first cut that inverter had L = 0.13 um. At slow_cold the nMOS and pMOS thresholds add up to more than the 1.08 V supply, so on the slow RC edge both devices sat weakly on and the inverter alone took 0.84 ns to switch. The phi1d delay spread from 1.31 ns at fast_hot to 2.53 ns at slow_cold, and the non-overlap gap grew to 3.5 ns at slow_cold, where the first integrator has the least settling time to spare.

## Fix

We drew the RC receivers with L = 0.5 um. The kit's reverse short-channel effect lowers their thresholds, so they switch cleanly on the slow edge at every corner. We also trimmed the capacitor to 7.5 um square. The phi1d delay into 0.5 pF is now 1.21 ns at fast_hot, 1.45 ns at typical and 1.88 ns at slow_cold.

## Run

The clock_gen bench at slow_cold and fast_hot, on the schematic.
