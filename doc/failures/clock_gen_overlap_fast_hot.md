# Switch overlap at fast_hot

## Cause

In the first cut each NAND of the cross-coupled pair took the other side's phi1db or phi2db output as its release. Those outputs cross mid-supply one inverter ahead of phi1d and phi2d, and phi2b switches on one stage after its NAND. The clock_gen bench checks that every switch of the closing phase is off (n gates below 20% of the supply, p gates above 80%) before any switch of the opening phase starts. At fast_hot that clear gap was -0.09 ns with the estimated loads and -0.05 ns at 0.5 pF, so for a moment the input and reference switches of Cs1 could conduct together. A slower NAND pull-down (L = 0.5 um) raised it only to 0.05 ns.

## Fix

Each NAND now takes a sense inverter on the other side's phi1d or phi2d output. The sense inverter has a weak pMOS of L = 1 um, which puts its trip point at 0.3 to 0.5 of the supply, so the next phase starts only after the delayed phase has nearly reached ground at its own pin, and a heavier load widens the gap. The clear gap is now at least 0.60 ns at fast_hot, 0.63 ns at typical and 0.82 ns at slow_cold. The project row `clock_clear_gap` holds it above 0.3 ns at every corner.

## Run

The clock_gen bench at fast_hot, on the schematic.
