# Modulator run stopped with a time step too small

## Cause

Some 240-clock modulator runs stopped with "Timestep too small ... trouble with node vrefp" (or vrefn). Each stop came 0.3 ns after a falling edge of the clock source began, at a different clock on each run, and each deck ran on past that point with other simulator settings. Every node was at an ordinary level at the last accepted time point (the deck of typical sample 5, dumped to its stop). We take it to be a convergence failure of the simulator with gear integration at that edge, and not a fault of the circuit.

These runs stopped:

- typical mismatch sample 2 at 25.3 us, and the nominal typical run once at 26.5 us, with the default solver
- typical samples 2, 4 and 5 at 4.4, 2.47 and 3.44 us with the KLU solver, with or without 1 TΩ shunts
- fast_hot sample 4 at 44.3 us with a 100 pA current tolerance (abstol), and at 40.6 us with 1 nA

Cuts of the stopped decks, run to just past each stop:

| Deck | Setting | Result |
|---|---|---|
| typical sample 4 | KLU with reltol 1e-4, or with 1 TΩ shunts, or the default solver | runs |
| typical sample 4 | itl4 = 50, or 100 pF reference decoupling in place of 1 nF | stops |
| typical sample 5 | trtol = 1, trapezoidal, reltol 1e-4, or abstol 1e-10 | runs |
| typical sample 5 | vntol 1e-5 | stops |
| fast_hot sample 4 | trapezoidal, or reltol 2e-4 | runs |
| fast_hot sample 4 | abstol 1e-9 | stops at 40.6 us |

## Fix

The modulator deck uses trapezoidal integration with the KLU solver, 1 TΩ from every node to ground (`rshunt=1e12`) and abstol 1e-10. On the 24-clock timing deck at typical, trapezoidal and gear both kept the bits of a reltol 1e-5 reference and came within 0.4 mV of its I1 at every sample, and trapezoidal took a third fewer time points. The shunts leak 0.2 pA from a summing node at VREFN, or 0.04 fC a clock, against the 0.9 pC that Cs1 moves on a 0.6 V step.

## Run

`signoff sim signoff/chudsm.toml modulator --corner C` at each corner, schematic, and cuts of the stopped decks run outside the project benches with the settings in the table.
