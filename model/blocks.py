import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from time import monotonic

import numpy as np

from model.spice import SimulationError, inputs, run, table, values

ROOT = Path(__file__).resolve().parent.parent

# unit capacitance
FREQUENCY = 1e6

# ota transfer
# The input difference is scale * sinh(u) in mV, swept in equal steps of u from zero outwards on
# each side: 0.1 uV steps near zero, where the gain is thousands, and 1% steps out at 300 mV.
SWEEP_SCALE_MV = 0.01
SWEEP_END = 11
SWEEP_STEP = 0.01
CLIP_GAIN = 10
ZERO_BAND = 0.05
COMMON_MODE_TOLERANCE = 0.01

# first integrator steps
# Each out step goes from I1 at zero and comes back, once at the clock rate and once with both
# phases RATIO times longer. Both follow a neutral clock (zero step, q = 1), because I1 moves by
# some 30 uV after its sample, as phi2 opens, by an amount that depends on the bit of that clock.
LEAD = 0.1e-6
WARM_CLOCKS = 12
RATIO = 8
OUT_STEPS = (0.6, 0.3, -0.6, -0.3)
CHARGE_GAIN = 0.3
SAMPLE_LEAD = 0.5e-9
MAXIMUM_STEP = 1e-9
STEP_COMMON_TOLERANCE = 0.03
STEP_GAIN_TOLERANCE = 0.05
START_TOLERANCE = 0.03
FIT_HIGH = 1e-2
FIT_LOW = 1e-5
FIT_BANDS = 13
FIT_FLOOR = 30
FIT_LEFT = 2
FIT_POINTS = 10
SLEW_FRACTION = 0.9


def check_measures(log):
    """Fail on any measure that ngspice could not make, since a failed one keeps its old value."""
    if failed := re.search(r"(?im)^.*\bmeas\w*\b.*\bfailed\b.*$|^\s*error: measure.*$", log):
        raise SimulationError(f"ngspice could not measure: {failed[0].strip()}")


# UNIT CAPACITANCE

def capacitance_deck(header, netlist, sizes):
    lines = [f"cap_cmim units at {FREQUENCY:g} Hz", f'.include "{header}"', f'.include "{netlist}"', ""]
    for index, (width, length) in enumerate(sizes):
        lines += [f"vdrive{index} plate{index} 0 dc 0 ac 1", f"xunit{index} plate{index} 0 cap_cmim w={width:.6g} l={length:.6g}"]
    lines += ["", ".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index in range(len(sizes)):
        lines += [f"let capacitance{index} = -imag(i(vdrive{index})) / (2 * pi * {FREQUENCY:g})",
                  f"print capacitance{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def capacitances(log, count):
    """The capacitance in F printed for each of count units; each must be positive."""
    found = values(log, [f"capacitance{index}" for index in range(count)])
    farads = [found[f"capacitance{index}"] for index in range(count)]
    if any(value <= 0 for value in farads):
        raise SimulationError(f"a unit capacitance is not positive: {farads}")
    return farads


def unit_capacitance(folder, header, netlist, sizes):
    """The capacitance in F of one cap_cmim of each (width, length) in m, from its current at 1 MHz."""
    sizes = list(sizes)
    log = run(folder, "unit_capacitance", capacitance_deck(header, netlist, sizes))
    return capacitances(log, len(sizes))


# OTA TRANSFER

@dataclass
class Transfer:
    """Differential DC transfer of one OTA, outputs in V and gains in V/V."""
    output: np.ndarray
    gain: np.ndarray
    gain_at_zero: float
    clip_positive: float
    clip_negative: float
    extreme_positive: float
    extreme_negative: float


@dataclass
class OtaTransfers:
    ota1: Transfer
    ota2: Transfer


def transfer_deck(header, netlist):
    amplifiers = []
    for index, bias in ((1, "ota1_bias"), (2, "ota2_bias")):
        amplifiers.append(f"""* OTA{index}
xota{index} inp{index} inn{index} outp{index} outn{index} phi1 phi1b phi2 phi2b vrefp vrefn {bias} cmfb{index} vdd 0 ota
vinp_source{index} inp_drive{index} 0 {{vrefn}}
vinn_source{index} inn_drive{index} 0 {{vrefn}}
einp{index} inp_level{index} inp_drive{index} difference_mv 0 0.5e-3
einn{index} inn_level{index} inn_drive{index} difference_mv 0 -0.5e-3
rinp{index} inp_level{index} inp{index} 1k
rinn{index} inn_level{index} inn{index} 1k
vcmfb_hold{index} hold_level{index} 0 {{vdd-0.45}}
vocm_target{index} ocm_target{index} 0 0.5
eocm_sense{index} ocm_sense{index} 0 value={{(v(outp{index}) + v(outn{index}))/2}}
ecmfb_servo{index} cmfb_servo{index} hold_level{index} ocm_sense{index} ocm_target{index} 0
rcmfb_hold{index} cmfb_servo{index} cmfb{index} 1e8
""")
    holds = []
    for index in (1, 2):
        holds.append(f"""let common{index} = (v(outp{index}) + v(outn{index}))/2
meas tran control_found{index} avg v(cmfb{index}) from=7.609375u to=8u
meas tran common_found{index} avg common{index} from=7.609375u to=8u
set control_found{index} = "$&control_found{index}"
set common_found{index} = "$&common_found{index}"
alter vcmfb_hold{index} dc = $control_found{index}
alter vocm_target{index} dc = $common_found{index}
alter @ecmfb_servo{index}[gain] = 10
""")
    checks = []
    for index in (1, 2):
        checks.append(f"""let common_op{index} = (v(outp{index}) + v(outn{index}))/2
echo "output_cm{index} = $&common_op{index}"
if abs(common_op{index} - 0.5) > {COMMON_MODE_TOLERANCE}
  echo "Error: OTA{index} output common mode $&common_op{index} V, more than {1e3 * COMMON_MODE_TOLERANCE:g} mV from 0.5 V"
end
""")
    columns = "v(difference_mv) v(outp1)-v(outn1) v(outp2)-v(outn2)"
    return f"""ota dc transfer at the output common mode, OTA1 and OTA2 bias
.include "{header}"
.include "{netlist}"
.param period={{1/fclk}} width={{period/2-4n}}

* SUPPLY, CLOCKS AND REFERENCES
vsupply vdd 0 {{vdd}}
vphi1 phi1 0 dc 0 pulse(0 {{vdd}} 1n 1n 1n {{width}} {{period}})
vphi1b phi1b 0 dc {{vdd}} pulse({{vdd}} 0 1n 1n 1n {{width}} {{period}})
vphi2 phi2 0 dc 0 pulse(0 {{vdd}} {{period/2+1n}} 1n 1n {{width}} {{period}})
vphi2b phi2b 0 dc {{vdd}} pulse({{vdd}} 0 {{period/2+1n}} 1n 1n {{width}} {{period}})
vrefp_source vrefp_supply 0 {{vrefp}}
rrefp vrefp_supply vrefp 10
crefp vrefp 0 100p
vrefn_source vrefn_supply 0 {{vrefn}}
rrefn vrefn_supply vrefn 10
crefn vrefn 0 100p
xbias vdd 0 ota1_bias ota2_bias cgm_bias

* INPUT DIFFERENCE IN MV
vsweep sweep 0 0
bdifference difference_mv 0 v = {SWEEP_SCALE_MV:g} * sinh(v(sweep))

* CMFB HOLD
* As in the open-loop gain bench: each cmfb net is held through 100 Mohm at the level found in
* a clocked transient, with a slow common-mode servo behind the hold.
{"".join(amplifiers)}
.control
save outp1 outn1 cmfb1 outp2 outn2 cmfb2 vdd difference_mv
tran 0.5n 8u
{"".join(holds)}
let high = vecmax(v(vdd))
set high = "$&high"

* hold cmfb at the value found, phase 1 switches closed
alter vphi1 dc = $high
alter vphi1b dc = 0
alter vphi2 dc = 0
alter vphi2b dc = $high
op
{"".join(checks)}
* SWEEPS FROM ZERO OUTWARDS
* The sweeps are solved to reltol 1e-6, since the gain comes from output differences of a few
* tenths of a millivolt near zero. With the default iteration limits 90 points of the slow_cold
* sweep fell back to a transient, which took 15 minutes and moved the clipped outputs by 28 mV.
option reltol=1e-6 vntol=1e-9 itl1=500 itl2=500
dc vsweep 0 {SWEEP_END} {SWEEP_STEP}
wrdata transfer_positive.table {columns}
dc vsweep 0 -{SWEEP_END} -{SWEEP_STEP}
wrdata transfer_negative.table {columns}
.endc
.end
"""


def read_transfers(folder):
    """Input difference in V and the differential outputs of OTA1 and OTA2, in order of the input."""
    halves = []
    for name in ("transfer_negative", "transfer_positive"):
        _, found = table(Path(folder) / f"{name}.table", ("difference_mv", "ota1", "ota2"))
        halves.append(found)
    negative, positive = halves
    order = np.argsort(negative["difference_mv"])
    joined = {name: np.concatenate([negative[name][order][:-1], positive[name]]) for name in positive}
    return 1e-3 * joined["difference_mv"], joined["ota1"], joined["ota2"]


def clip_level(output, gain, start, direction):
    """The output at which the gain, followed from index start in the direction, first falls to CLIP_GAIN."""
    index = start
    while 0 <= index + direction < len(gain):
        following = index + direction
        if gain[following] <= CLIP_GAIN:
            fraction = (gain[index] - CLIP_GAIN) / (gain[index] - gain[following])
            return output[index] + fraction * (output[following] - output[index])
        index = following
    side = "positive" if direction > 0 else "negative"
    raise SimulationError(f"the gain never falls to {CLIP_GAIN} V/V on the {side} side; widen the sweep")


def transfer(difference, output):
    """The transfer of one OTA from its input difference and differential output, both in V."""
    difference, output = np.asarray(difference, float), np.asarray(output, float)
    if len(difference) < 5 or len(difference) != len(output) or not np.all(np.isfinite(difference + output)):
        raise SimulationError("the transfer needs at least five finite points of input and output")
    if np.any(np.diff(difference) <= 0):
        raise SimulationError("the input difference of the transfer does not rise")

    gain = np.gradient(output, difference)
    if not output.min() < 0 < output.max():
        raise SimulationError(f"the output does not cross zero (from {output.min():.4g} to {output.max():.4g} V)")
    zero = int(np.argmin(np.abs(output)))
    near = np.abs(output) <= ZERO_BAND
    if np.count_nonzero(near) < 5 or np.any(np.diff(output[near]) <= 0):
        raise SimulationError("the output does not rise with the input through zero output; the gain there is not positive")
    crossing = np.interp(0.0, output[near], difference[near])
    gain_at_zero = float(np.polyfit(difference[near] - crossing, output[near], 3)[2])

    return Transfer(output=output, gain=gain, gain_at_zero=gain_at_zero,
                    clip_positive=float(clip_level(output, gain, zero, 1)),
                    clip_negative=float(clip_level(output, gain, zero, -1)),
                    extreme_positive=float(output.max()), extreme_negative=float(output.min()))


def ota_transfer(folder, header, netlist):
    """DC transfer of the OTA at the OTA1 and OTA2 bias, cmfb held at the level of a clocked run."""
    log = run(folder, "ota_transfer", transfer_deck(header, netlist))
    check_measures(log)
    # Only the clocked transient may start from the transient fallback, since cmfb has no DC path there.
    if log.count("Transient op started") > 1:
        raise SimulationError("an operating point of the hold or of the sweep fell back to a transient")
    values(log, ["output_cm1", "output_cm2"])
    difference, ota1, ota2 = read_transfers(folder)
    return OtaTransfers(ota1=transfer(difference, ota1), ota2=transfer(difference, ota2))


# FIRST INTEGRATOR STEPS

@dataclass
class Clock:
    periods: float
    step: float
    role: str


def step_schedule():
    """Warm-up clocks, then for each out step: a neutral clock, the step at the clock rate, its way
    back, a neutral clock, the step clocked RATIO times slower and its way back."""
    clocks = [Clock(1, 0.0, "warm")] * WARM_CLOCKS
    for step in OUT_STEPS:
        clocks += [Clock(1, 0.0, "neutral"), Clock(1, step, "fast"), Clock(1, -step, "back"),
                   Clock(1, 0.0, "neutral"), Clock(RATIO, step, "slow"), Clock(1, -step, "back")]
    return clocks[:-1]


def starts(clocks):
    """The start of each clock and of the edge that ends the last one, in periods after LEAD."""
    return np.concatenate([[0.0], np.cumsum([clock.periods for clock in clocks])])


def instant(periods, seconds=0.0):
    """A time in the deck's own terms, LEAD plus a number of periods plus seconds."""
    extra = f" + {seconds:g}" if seconds else ""
    return f"{{{LEAD:g} + {periods:.10g} * period{extra}}}"


def input_level(step):
    """Positive input for a step per side: against VREFN with q = 0 when positive, against VREFP with q = 1 otherwise."""
    return f"{{vrefn + {step:g}}}" if step > 0 else f"{{vrefp - {abs(step):g}}}"


def pwl(points):
    return "pwl(" + "\n+ ".join(points) + ")"


def load_capacitors(bottom, plate, units):
    return "\n".join(f"x{plate}_{side}{unit} {bottom}_{side} {plate}_{side} cap_cmim w=5.11u l=5.11u"
                     for side in "pn" for unit in range(1, units + 1))


def wire_loads():
    clocks = [f"c{name} {name} 0 50f ; estimate" for name in ("phi1", "phi1b", "phi1d", "phi1db", "phi2", "phi2b", "phi2d", "phi2db")]
    drives = [f"c{name} {name} 0 20f ; estimate" for name in ("positive_vrefp_b", "positive_vrefn", "negative_vrefp_b", "negative_vrefn")]
    return "\n".join(clocks + drives)


def integrator_circuit():
    """The first integrator with its bias, clock generator and DAC drive, loaded by the second stage's
    sampling capacitors as drawn, its summing node taken as VREFN. The bit comes in on q and qb."""
    return f"""* BLOCKS
xbias vdd 0 ota1_bias vdd cgm_bias
xclock clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 clock_gen
xdac q qb phi2d vdd 0 positive_vrefp_b positive_vrefn negative_vrefp_b negative_vrefn dac_drive
xintegrator inp inn outp outn phi1 phi1b phi1d phi1db phi2 phi2b
+ positive_vrefp_b positive_vrefn negative_vrefp_b negative_vrefn vrefp vrefn ota1_bias cmfb vdd 0 integrator1

* SECOND-STAGE SAMPLING LOAD, ITS SUMMING NODE TAKEN AS VREFN
xload_p outp load_plate_p phi1d phi1db vdd 0 output_switch
xload_n outn load_plate_n phi1d phi1db vdd 0 output_switch
xload_short load_plate_n load_plate_p phi2d phi2db vdd 0 output_switch
{load_capacitors("load_bottom", "load_plate", 7)}
cload_plate_p load_plate_p 0 3f ; estimate, as in integrator2
cload_plate_n load_plate_n 0 3f ; estimate, as in integrator2
xload_dac_p outp dac_plate_p phi1d phi1db vdd 0 output_switch
xload_dac_n outn dac_plate_n phi1d phi1db vdd 0 output_switch
xload_vrefp_p dac_plate_p vrefp positive_vrefp_b vdd stage2_vrefp_switch
xload_vrefn_p dac_plate_p vrefn positive_vrefn 0 stage2_vrefn_switch
xload_vrefp_n dac_plate_n vrefp negative_vrefp_b vdd stage2_vrefp_switch
xload_vrefn_n dac_plate_n vrefn negative_vrefn 0 stage2_vrefn_switch
{load_capacitors("load_bottom", "dac_plate", 3)}
cload_dac_plate_p dac_plate_p 0 1.2f ; estimate, as in integrator2
cload_dac_plate_n dac_plate_n 0 1.2f ; estimate, as in integrator2
xload_bottom_p load_bottom_p vrefn phi1 0 stage2_bottom_switch
xload_bottom_n load_bottom_n vrefn phi1 0 stage2_bottom_switch
xload_summing_p load_bottom_p vrefn phi2 0 stage2_summing_switch
xload_summing_n load_bottom_n vrefn phi2 0 stage2_summing_switch"""


def step_deck(header, netlist, table_name):
    clocks = step_schedule()
    begin = starts(clocks)
    clock = ["0 0"]
    for start, item in zip(begin, clocks):
        clock += [f"{instant(start)} 0", f"{instant(start, 1e-9)} {{vdd}}",
                  f"{instant(start + item.periods / 2)} {{vdd}}", f"{instant(start + item.periods / 2, 1e-9)} 0"]
    clock += [f"{instant(begin[-1])} 0", f"{instant(begin[-1], 1e-9)} {{vdd}}"]

    level = ["0 {vrefp}"]
    bit = ["0 1"]
    for index in range(1, len(clocks)):
        change = begin[index - 1] + clocks[index - 1].periods / 2
        before, after = input_level(clocks[index - 1].step), input_level(clocks[index].step)
        level += [f"{instant(change, 10e-9)} {before}", f"{instant(change, 11e-9)} {after}"]
        before, after = int(clocks[index - 1].step <= 0), int(clocks[index].step <= 0)
        bit += [f"{instant(begin[index], 10e-9)} {before}", f"{instant(begin[index], 11e-9)} {after}"]

    return f"""first integrator steps from I1 at zero, at the clock rate and clocked {RATIO} times slower
.include "{header}"
.include "{netlist}"
.include "{ROOT}/circuits/integrator1.sp"
.include "{ROOT}/circuits/integrator2.sp"
.param period = {{1/fclk}}
.csparam stop_time = {instant(begin[-1], 10e-9)}
.csparam period_value = {{period}}
.csparam supply_value = {{vdd}}
.csparam vrefn_value = {{vrefn}}

* SUPPLY AND REFERENCES, 10 OHM AND DECOUPLING
vsupply vdd 0 {{vdd}}
vrefp_source vrefp_supply 0 {{vrefp}}
rrefp vrefp_supply vrefp 10
crefp vrefp 0 1n
vrefn_source vrefn_supply 0 {{vrefn}}
rrefn vrefn_supply vrefn 10
crefn vrefn 0 1n

* CLOCK, 50 OHM AND 1 NS EDGES
* {WARM_CLOCKS} warm-up clocks, then for each step a neutral clock, the step, its way back, a
* neutral clock, the step with both phases {RATIO} times longer and its way back. The warm-up runs
* at the clock rate, because at four times the rate the output common mode settles 7 mV away
* from where it sits at the clock rate.
vclock clock_source 0 {pwl(clock)}
rclock clock_source clk 50

* INPUT, CHANGED 10 NS INTO THE PHASE 2 BEFORE THE CLOCK THAT SAMPLES IT
vinput input_source 0 {pwl(level)}
rinp input_source inp 1k
binverse inverse_source 0 v = {{vrefp + vrefn}} - v(input_source)
rinn inverse_source inn 1k

* BIT, CHANGED 10 NS INTO THE PHASE 1 OF ITS CLOCK
vbit bit_pattern 0 {pwl(bit)}
bbit bit_source 0 v = v(vdd) * v(bit_pattern)
rbit bit_source q 100
binverse_bit inverse_bit_source 0 v = v(vdd) * (1 - v(bit_pattern))
rinverse_bit inverse_bit_source qb 100

{integrator_circuit()}

* estimated wire loads as in the modulator
{wire_loads()}

* I1 at zero with the summing nodes, second-stage plates and common-mode control at their
* levels, as in the settling bench
.ic v(outp)=0.5 v(outn)=0.5 v(cmfb)={{1.45 * vdd - 0.993}}
+ v(xintegrator.ota_inn)=0.2 v(xintegrator.ota_inp)=0.2
+ v(xintegrator.bottom_plate_p)=0.2 v(xintegrator.bottom_plate_n)=0.2
+ v(load_plate_p)=0.5 v(load_plate_n)=0.5 v(dac_plate_p)=0.5 v(dac_plate_n)=0.5

* Every node gets 1 Tohm to ground and KLU is the solver, for the floating summing and control
* nets and the operating point at the slow corner, as in the settling bench. The header's
* tolerances are kept: reltol 1e-5 took 1.6 times as many time points for the same charges to
* within 1.5 uV and the same slew rate and time constants to within 1%. The operating point
* starts with gmin stepping (noopiter): at slow_cold the first direct try stops on a singular
* pivot at the gate of the CMFB pMOS, and gmin stepping then gives the same point.
.options rshunt=1e12 klu noopiter
.save v(outp) v(outn) v(phi2) v(xintegrator.ota_inn) v(xintegrator.ota_inp)

.control
tran 0.1n $&stop_time 0 {MAXIMUM_STEP:g}
let i1 = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let summing = (v(xintegrator.ota_inn) + v(xintegrator.ota_inp)) / 2
wrdata {table_name} i1 common summing v(phi2)
print period_value supply_value vrefn_value
.endc
.end
"""


@dataclass
class IntegratorStep:
    """First-integrator steps from I1 at zero, in V, V/s and s, I1 differential.

    steps: per side. change_fast, change_slow: I1 change at the clock rate and clocked RATIO times
    slower, of the sign of the step. change_zero: change of a zero step with q = 1 after another.
    error_pct: |fast - slow| against the ideal 0.3 times the step; settling_error_pct: its worst
    over the largest steps. phase_error_pct: the slow run's own error at the delay of the
    clock-rate sample, worst over the largest steps. charge_coefficients: (g1, g2, g3) of the slow
    changes against the step, in V/V, 1/V and 1/V^2; charge_residual: the largest deviation from
    that fit. For each largest step in the order of steps: slew_rates, time_constants,
    slewing_times from the start of phase 2, and effective_times from the end of slewing to the
    sampling instant. slew_rate is the lowest, time_constant the longest and effective_time the
    shortest of them; window is the length of phase 2."""
    steps: np.ndarray
    change_fast: np.ndarray
    change_slow: np.ndarray
    change_zero: float
    error_pct: np.ndarray
    settling_error_pct: float
    phase_error_pct: float
    charge_coefficients: tuple
    charge_residual: float
    slew_rates: np.ndarray
    time_constants: np.ndarray
    slewing_times: np.ndarray
    effective_times: np.ndarray
    slew_rate: float
    time_constant: float
    window: float
    effective_time: float


def crossing(time, wave, level, rising, begin, end):
    """The one time in (begin, end) at which the wave crosses the level in the given direction."""
    inside = (time > begin) & (time < end)
    above = wave >= level
    index = np.nonzero(inside[:-1] & inside[1:] & (above[1:] == rising) & (above[:-1] != rising))[0]
    if len(index) != 1:
        edge = "rises" if rising else "falls"
        raise SimulationError(f"phi2 {edge} through {level:.3g} V {len(index)} times between {begin:.4g} and {end:.4g} s, not once")
    index = index[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phases(time, phi2, clocks, period, supply):
    """For each clock: the start of phase 2 and its end (phi2 through half the supply) and the
    sampling instant, SAMPLE_LEAD before phi2 falls through 90% of the supply."""
    begin = LEAD + starts(clocks) * period
    found = []
    for index, clock in enumerate(clocks):
        middle = begin[index] + clock.periods * period / 2
        rise = crossing(time, phi2, 0.5 * supply, True, middle, begin[index + 1])
        fall = crossing(time, phi2, 0.5 * supply, False, rise, begin[index + 1] + 10e-9)
        edge = crossing(time, phi2, 0.9 * supply, False, rise, begin[index + 1] + 10e-9)
        found.append((rise, fall, edge - SAMPLE_LEAD))
    return found


def charge_fit(steps, changes):
    """Coefficients (g1, g2, g3) of change = g1 x + g2 x^2 + g3 x^3 by least squares, and the largest residual."""
    steps, changes = np.asarray(steps, float), np.asarray(changes, float)
    if len(steps) != len(changes) or len(np.unique(steps)) < 3:
        raise SimulationError("the charge fit needs a change for each step and at least three different steps")
    basis = np.column_stack([steps, steps ** 2, steps ** 3])
    coefficients = np.linalg.lstsq(basis, changes, rcond=None)[0]
    residual = np.max(np.abs(changes - basis @ coefficients))
    return tuple(float(value) for value in coefficients), float(residual)


def settle_time(time, error, level):
    """The last time at which |error| is above the level, interpolated to where it falls through it."""
    above = np.nonzero(np.abs(error) > level)[0]
    if len(above) == 0:
        raise SimulationError(f"the error never exceeds {level:.3g} V in the integrating phase")
    last = above[-1]
    if last == len(error) - 1:
        raise SimulationError(f"the error is still above {level:.3g} V at the sampling instant")
    high, low = abs(error[last]), abs(error[last + 1])
    return time[last] + (high - level) / (high - low) * (time[last + 1] - time[last])


def settling(time, i1, begin, end, start, change, noise):
    """Slew rate (V/s), linear time constant (s), end of slewing (s) and the error left at the end
    (V) of I1 over an integrating phase from begin to end, against the settled level start + change.

    The slew rate is the peak of dI1/dt in the direction of the change after the largest error,
    which leaves out the kick of the input plates at the start of the phase. Slewing ends where
    the slope last falls through SLEW_FRACTION of that peak. The time constant is the slope of the
    settling time (the last time outside a band) against the log of the band, for bands from
    FIT_HIGH of the change down to FIT_LOW. The lowest band stays FIT_FLOOR times above the noise
    and FIT_LEFT times above the error left at the end. For an exponential tail this is its time
    constant; where the tail rings, it follows the envelope."""
    left = float(np.interp(end, time, i1)) - start - change
    inside = (time >= begin) & (time <= end)
    time, i1 = time[inside], i1[inside]
    if len(time) < 2 * FIT_POINTS:
        raise SimulationError(f"only {len(time)} points in the integrating phase from {begin:.4g} s")
    error = i1 - start - change
    slope = np.sign(change) * np.gradient(i1, time)

    kick = int(np.argmax(np.abs(error)))
    peak = kick + int(np.argmax(slope[kick:]))
    slew_rate = float(slope[peak])
    if not slew_rate > 0:
        raise SimulationError("I1 never moves towards its settled level")
    last = peak + np.nonzero(slope[peak:] >= SLEW_FRACTION * slew_rate)[0][-1]
    if last == len(time) - 1:
        raise SimulationError("I1 is still slewing at the end of the integrating phase")
    fraction = (slope[last] - SLEW_FRACTION * slew_rate) / (slope[last] - slope[last + 1])
    slewing_end = time[last] + fraction * (time[last + 1] - time[last])

    low = max(FIT_LOW, FIT_FLOOR * noise / abs(change), FIT_LEFT * abs(left) / abs(change))
    if low > FIT_HIGH / 10:
        raise SimulationError(f"{abs(left):.3g} V of error left and {noise:.3g} V of noise leave less than a decade to fit")
    bands = np.geomspace(FIT_HIGH, low, FIT_BANDS)
    times = np.array([settle_time(time, error, band * abs(change)) for band in bands])
    time_constant = -np.polyfit(np.log(bands), times, 1)[0]
    if not time_constant > 0:
        raise SimulationError("the error does not decay in its tail")
    return slew_rate, float(time_constant), float(slewing_end), left


def step_response(time, waves, period, supply, vrefn):
    """The figures of the step run from its waves (i1, common, summing and phi2) and the corner's
    clock period, supply and VREFN, after the bench's own checks."""
    clocks = step_schedule()
    found = phases(time, waves["phi2"], clocks, period, supply)
    samples = np.interp([sample for _, _, sample in found], time, waves["i1"])

    # checks of the bench itself, from the first neutral clock on
    for index, (clock, (_, _, sample)) in enumerate(zip(clocks, found)):
        if clock.role == "warm":
            continue
        common = np.interp(sample, time, waves["common"])
        summing = np.interp(sample, time, waves["summing"])
        if abs(common - 0.5) > STEP_COMMON_TOLERANCE:
            raise SimulationError(f"the first integrator's output common mode is {common:.4f} V at clock {index}, off 0.5 V")
        if abs(summing - vrefn) > STEP_COMMON_TOLERANCE:
            raise SimulationError(f"the summing nodes are at {summing:.4f} V at clock {index}, off VREFN")

    # changes from the sample before each step
    changes = {"fast": {}, "slow": {}}
    windows = {"fast": {}, "slow": {}}
    for index, clock in enumerate(clocks):
        if clock.role not in changes:
            continue
        start = samples[index - 1]
        if abs(start) > START_TOLERANCE:
            raise SimulationError(f"I1 is {start:.4f} V before the {clock.role} step of {clock.step:g} V, not at zero")
        changes[clock.role][clock.step] = samples[index] - start
        windows[clock.role][clock.step] = (*found[index], start)
    zero = clocks.index(Clock(1, 0.0, "neutral"))
    change_zero = float(samples[zero] - samples[zero - 1])

    steps = np.array(OUT_STEPS)
    fast = np.array([changes["fast"][step] for step in steps])
    slow = np.array([changes["slow"][step] for step in steps])
    ideal = CHARGE_GAIN * steps
    gain = slow / ideal
    if np.any(np.abs(gain - 1) > STEP_GAIN_TOLERANCE):
        raise SimulationError(f"the slow run's charge is {gain.round(4).tolist()} of the ideal")
    error_pct = 100 * np.abs(fast - slow) / np.abs(ideal)
    largest = np.abs(steps) == np.max(np.abs(steps))
    coefficients, residual = charge_fit(steps, slow)

    # slewing and settling of the largest steps
    # They are read from the slow run up to the delay of the clock-rate sample, against the slow
    # run's own settled level, which is free of the microvolt that the history of a run leaves
    # between the two. The noise is the wander of the error over the second half of its phase.
    fits = []
    for step, change in zip(steps[largest], slow[largest]):
        rise, fall, sample, _ = windows["fast"][step]
        slow_rise, slow_fall, slow_sample, slow_start = windows["slow"][step]
        quiet = (time > (slow_rise + slow_sample) / 2) & (time < slow_sample)
        if np.count_nonzero(quiet) < FIT_POINTS:
            raise SimulationError(f"only {np.count_nonzero(quiet)} points in the settled half of the slow step of {step:g} V")
        noise = np.max(np.abs(waves["i1"][quiet] - slow_start - change))
        slew_rate, time_constant, slewing_end, left = settling(time, waves["i1"], slow_rise, slow_rise + sample - rise,
                                                               slow_start, change, noise)
        slewing = slewing_end - slow_rise
        fits.append((slew_rate, time_constant, slewing, sample - rise - slewing, left, fall - rise))
    slew_rates, time_constants, slewing_times, effective_times, lefts, lengths = (np.array(column) for column in zip(*fits))

    return IntegratorStep(steps=steps, change_fast=fast, change_slow=slow, change_zero=change_zero,
                          error_pct=error_pct, settling_error_pct=float(np.max(error_pct[largest])),
                          phase_error_pct=float(np.max(100 * np.abs(lefts) / np.abs(ideal[largest]))),
                          charge_coefficients=coefficients, charge_residual=residual,
                          slew_rates=slew_rates, time_constants=time_constants,
                          slewing_times=slewing_times, effective_times=effective_times,
                          slew_rate=float(np.min(slew_rates)), time_constant=float(np.max(time_constants)),
                          window=float(np.mean(lengths)), effective_time=float(np.min(effective_times)))


def read_steps(folder):
    """Time and the waves i1, common, summing and phi2 of the step run."""
    time, waves = table(Path(folder) / "int1_step.table", ("i1", "common", "summing", "phi2"))
    if np.any(np.diff(time) <= 0):
        raise SimulationError("the time of the step run does not rise")
    return time, waves


def int1_step(folder, header, netlist):
    """Steps of the first integrator on the real clock generator from I1 at zero, at the clock rate
    and clocked RATIO times slower."""
    log = run(folder, "int1_step", step_deck(header, netlist, "int1_step.table"))
    found = values(log, ["period_value", "supply_value", "vrefn_value"])
    time, waves = read_steps(folder)
    return step_response(time, waves, found["period_value"], found["supply_value"], found["vrefn_value"])


# COMMAND

UNIT_SIZES = {"unit1": (12.86e-6, 12.86e-6), "unit2": (5.11e-6, 5.11e-6)}
SWING_OUTPUT = 0.28


def report(name, started, figures):
    """Print each figure as 'name = value', then the wall time of the block."""
    for key, value in figures.items():
        print(f"{name}_{key} = {value:.10g}")
    print(f"{name}_seconds = {monotonic() - started:.1f}")


def main():
    names = sys.argv[1:] or ["capacitance", "transfer", "step"]
    if unknown := set(names) - {"capacitance", "transfer", "step"}:
        raise SystemExit(f"unknown blocks {sorted(unknown)}; choose from capacitance, transfer and step")
    header, netlist = inputs()
    folder = Path(os.environ.get("SIGNOFF_DIR", header.parent))

    if "capacitance" in names:
        started = monotonic()
        farads = unit_capacitance(folder, header, netlist, UNIT_SIZES.values())
        report("capacitance", started, dict(zip(UNIT_SIZES, farads)))

    if "transfer" in names:
        started = monotonic()
        found = ota_transfer(folder, header, netlist)
        figures = {}
        for name, one in (("ota1", found.ota1), ("ota2", found.ota2)):
            swing = np.mean([np.interp(level, one.output, one.gain) for level in (SWING_OUTPUT, -SWING_OUTPUT)])
            figures |= {f"{name}_gain_at_zero": one.gain_at_zero, f"{name}_gain_at_zero_db": 20 * np.log10(one.gain_at_zero),
                        f"{name}_gain_at_swing_db": 20 * np.log10(swing),
                        f"{name}_clip_positive_v": one.clip_positive, f"{name}_clip_negative_v": one.clip_negative,
                        f"{name}_extreme_positive_v": one.extreme_positive, f"{name}_extreme_negative_v": one.extreme_negative}
        report("transfer", started, figures)

    if "step" in names:
        started = monotonic()
        found = int1_step(folder, header, netlist)
        figures = {"slew_rate_v_per_us": 1e-6 * found.slew_rate, "time_constant_ns": 1e9 * found.time_constant,
                   "window_ns": 1e9 * found.window, "effective_time_ns": 1e9 * found.effective_time,
                   "settling_error_pct": found.settling_error_pct, "phase_error_pct": found.phase_error_pct,
                   "change_zero_uv": 1e6 * found.change_zero,
                   "g1": found.charge_coefficients[0], "g2": found.charge_coefficients[1], "g3": found.charge_coefficients[2],
                   "charge_residual_uv": 1e6 * found.charge_residual}
        for step, fast, slow, error in zip(found.steps, found.change_fast, found.change_slow, found.error_pct):
            side = f"{'plus' if step > 0 else 'minus'}_{round(1000 * abs(step))}mv"
            figures |= {f"change_fast_{side}": fast, f"change_slow_{side}": slow, f"error_pct_{side}": error}
        largest = found.steps[np.abs(found.steps) == np.max(np.abs(found.steps))]
        for step, slew_rate, time_constant, slewing, effective in zip(largest, found.slew_rates, found.time_constants,
                                                                     found.slewing_times, found.effective_times):
            side = f"{'plus' if step > 0 else 'minus'}_{round(1000 * abs(step))}mv"
            figures |= {f"slew_rate_v_per_us_{side}": 1e-6 * slew_rate, f"time_constant_ns_{side}": 1e9 * time_constant,
                        f"slewing_time_ns_{side}": 1e9 * slewing, f"effective_time_ns_{side}": 1e9 * effective}
        report("step", started, figures)


if __name__ == "__main__":
    main()
