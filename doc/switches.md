# Integrator switches

The integrators use plain MOS switches with no clock boosting. Each switch sits where the common-mode placement of the architecture puts its signal. Nodes at VREFN (0.2 V) use nMOS, the VREFP plates use pMOS, and the nodes near mid-supply (the input, the first integrator's outputs and the second stage's shorted plates) use transmission gates of L = 0.5 um, where the kit's reverse short-channel effect lowers both thresholds. All short devices have L = 0.13 um.

| Switch | Cell | Device | Level in use |
|---|---|---|---|
| Cs1 input plate to INP/INN (φ1d) | `input_switch` | nMOS 12/0.5 um with pMOS 16/0.5 um | 0.2 to 0.8 V |
| Cs1 bottom plate to VREFN (φ1) | `bottom_switch` | nMOS 2/0.13 um | 0.2 V |
| Cs1 bottom plate to the summing node (φ2) | `summing_switch` | nMOS 6/0.13 um | 0.2 V |
| Cs1 input plate to VREFP | `vrefp_switch` | pMOS 20/0.13 um | 0.8 V |
| Cs1 input plate to VREFN | `vrefn_switch` | nMOS 6/0.13 um | 0.2 V |
| Cs2 and Cd2 input plates to I1, and the φ2 short of the Cs2 plates | `output_switch` | nMOS 4/0.5 um with pMOS 6/0.5 um | 0.3 to 0.7 V |
| second-stage bottom plates to VREFN (φ1) | `stage2_bottom_switch` | nMOS 1/0.13 um | 0.2 V |
| second-stage bottom plates to the summing node (φ2) | `stage2_summing_switch` | nMOS 2/0.13 um | 0.2 V |
| Cd2 plate to VREFP | `stage2_vrefp_switch` | pMOS 4/0.13 um | 0.8 V |
| Cd2 plate to VREFN | `stage2_vrefn_switch` | nMOS 1/0.13 um | 0.2 V |

The bottom-plate switch to VREFN is kept narrow on purpose. In φ2 the reference kick can pull the summing node below ground for a few nanoseconds, and that switch's diffusion then leaks charge out of the integrator.

## On-resistance

The `switches` bench (`make switches`) sweeps every switch's signal level from 0 V to VDD with its gate fully on and prints the worst on-resistance over its range of use. The range is the level in the table for the transmission gates and ±50 mV around the reference or summing level for the others. The architecture's budgets are 2 kΩ for the sampling switches, which lets Cs1 settle to 0.01% (9 τ) in a phase with the 1 kΩ source, and 500 Ω for the first integrator's φ2 path (VREFP, VREFN and the summing node).

Worst on-resistance in Ω, from the schematic (`switches` bench):

| Figure | Budget | slow_cold | typical | fast_hot |
|---|---|---|---|---|
| ron_input_tg_ohm | 2000 | 1627 | 743 | 427 |
| ron_bottom_plate_ohm | 2000 | 1017 | 551 | 477 |
| ron_virtual_ground_ohm | 500 | 316 | 176 | 155 |
| ron_vrefp_ohm | 500 | 439 | 309 | 225 |
| ron_vrefn_ohm | 500 | 316 | 176 | 155 |
| ron_output_tg_ohm | | 5000 | 1739 | 1114 |
| ron_stage2_bottom_plate_ohm | | 2313 | 1199 | 1009 |
| ron_stage2_virtual_ground_ohm | | 1017 | 551 | 477 |
| ron_stage2_vrefp_ohm | | 2190 | 1538 | 1117 |
| ron_stage2_vrefn_ohm | | 2313 | 1199 | 1009 |

Every first-stage switch meets its budget at slow_cold. The input transmission gate is weakest near 0.66 V, where both devices have little overdrive. At slow_cold the input network (1 kΩ source, input gate and bottom-plate switch with Cs1) has a time constant of 5.5 ns, so 9 τ takes 49 ns of the 88 ns phase.

The second stage has no budget of its own in the architecture. Its switches were sized for time constants well under the phase with its smaller capacitors: 1.4 ns for Cs2 and 0.6 ns for Cd2 behind their output gates, and 1.2 ns for Cs2 and Cd2 behind the bottom-plate switch at slow_cold.
