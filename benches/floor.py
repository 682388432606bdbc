import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import modulator  # noqa: E402
from model import blocks, loop, spectrum  # noqa: E402
from model.spice import SimulationError, run  # noqa: E402

# input of make sine, -6 dBFS at 5 cycles of 4096 clocks after 100 lead clocks
AMPLITUDE = 0.5
CYCLES = 5
RECORD = 4096
LEAD = 100
SEED = 1

# segments
# Each segment is SEGMENT_CLOCKS clocks centred on a peak of the input, where an odd-order error
# of the first integrator is largest and of opposite sign at the two peaks, and where I1 makes its
# widest swings (to 0.19 V and -0.21 V in the ideal loop). The deck starts each
# segment from a ramped supply with I1 at zero, so its warm-up starts at the clock between
# WARM_LONGEST and WARM_SHORTEST clocks before the segment where the ideal loop's I1 is nearest zero.
SEGMENT_CLOCKS = 72
WARM_SHORTEST = 24
WARM_LONGEST = 48

# bit, changed 10 ns into phase 1 as the comparator would, with a 1 ns edge
BIT_DELAY = 10e-9
BIT_EDGE = 1e-9

PRINT_STEP = 2e-9
COLUMNS = ("phi1", "bit", "i1", "common")
POINTS = re.compile(r"Transient timepoints\s*=\s*(\d+)")
SECONDS = re.compile(r"Transient analysis time\s*=\s*([\d.eE+-]+)")


class MeasurementError(Exception):
    pass


# DECK SETTINGS

@dataclass(frozen=True)
class Setting:
    """A deck's numerical setting: its options, extra deck lines for the step control, and the
    largest time step of .tran (None for the print step alone)."""
    name: str
    about: str
    options: str
    lines: tuple = ()
    maximum_step: float | None = None
    print_step: float = PRINT_STEP


def mark_lines(period, spacing=0.2e-9, window=10e-9):
    """The time-step marks of the modulator deck before the step guard: a flat source with a corner
    every 0.2 ns for 10 ns after each clock edge."""
    count = int(round(window / spacing))
    times = [edge + index * spacing for edge in (0, period / 2) for index in range(count + 1)] + [period]
    marks = " ".join(f"{time:.12g} 0" for time in times)
    return (f"vmarks marks 0 pwl({marks}) r=0 td={modulator.RAMP:g}", "rmarks marks 0 1k")


# Gates of this deck that the step guard watches, beyond those of the clock generator. The bit and
# its complement come from sources here, in place of the comparator.
WATCHED_TOP = ("clk", "q", "qb", "phi1", "phi1b", "phi1d", "phi1db", "phi2", "phi2b", "phi2d", "phi2db",
               "positive_vrefp_b", "positive_vrefn", "negative_vrefp_b", "negative_vrefn")


def guard(period, netlist, deck_settings=modulator.DECK):
    """The modulator deck's step guard on this deck's clock generator and DAC gates."""
    logic, slow = modulator.guard_nodes((netlist,), {"clock_gen": "xclock."}, top=WATCHED_TOP)
    return tuple(modulator.guard_lines(deck_settings, period, logic, slow).splitlines())


def settings(period, netlist):
    """Every setting the bench knows, by name: the reference ladder, then the candidates."""
    marks = mark_lines(period)
    lines = guard(period, netlist)
    deck = modulator.DECK
    ladder = [
        Setting("ladder1", "gear, reltol 1e-5, vntol 1e-7, maximum step 0.1 ns",
                "method=gear reltol=1e-5 vntol=1e-7 klu", (), 0.1e-9),
        Setting("ladder2", "gear, reltol 1e-6, vntol 1e-7, maximum step 0.1 ns",
                "method=gear reltol=1e-6 vntol=1e-7 klu", (), 0.1e-9),
        Setting("ladder3", "gear, reltol 1e-6, vntol 1e-7, maximum step 0.05 ns",
                "method=gear reltol=1e-6 vntol=1e-7 klu", (), 0.05e-9),
        Setting("ladder4", "gear, reltol 1e-6, vntol 1e-8, abstol 1e-14, chgtol 1e-16, trtol 1, maximum step 0.05 ns",
                "method=gear reltol=1e-6 vntol=1e-8 abstol=1e-14 chgtol=1e-16 trtol=1 klu", (), 0.05e-9),
        Setting("ladder5", "gear, reltol 1e-7, vntol 1e-8, abstol 1e-14, chgtol 1e-16, trtol 1, maximum step 0.025 ns",
                "method=gear reltol=1e-7 vntol=1e-8 abstol=1e-14 chgtol=1e-16 trtol=1 klu", (), 0.025e-9),
    ]
    candidates = [
        Setting("deck", f"the modulator deck: {deck.options}, step guard", deck.options, lines,
                print_step=deck.print_step),
        Setting("deck_before", "the modulator deck before the guard: trapezoidal, reltol 1e-3, abstol 1e-10, marks",
                "method=trap reltol=1e-3 abstol=1e-10 klu", marks),
        Setting("guard_reltol3", "step guard, trapezoidal, reltol 1e-3, abstol 1e-10",
                "method=trap reltol=1e-3 abstol=1e-10 klu", lines, print_step=deck.print_step),
        Setting("guard_abstol10", "step guard, trapezoidal, reltol 1e-4, trtol 70, abstol 1e-10",
                "method=trap reltol=1e-4 trtol=70 abstol=1e-10 klu", lines, print_step=deck.print_step),
        Setting("guard_reltol5", "step guard, trapezoidal, reltol 1e-5, trtol 700, abstol 1e-12",
                "method=trap reltol=1e-5 trtol=700 abstol=1e-12 klu", lines, print_step=deck.print_step),
        Setting("gear4_step1n", "gear, reltol 1e-4, maximum step 1 ns, marks",
                "method=gear reltol=1e-4 klu", marks, 1e-9),
    ]
    return {setting.name: setting for setting in ladder + candidates}


# The reference is a rung of the ladder, each rung is compared with the next tighter one, and
# the candidates with the reference. At typical ladder2 moved by 0.002 uV rms a clock against
# ladder3, and ladder3 by 0.012 uV against ladder4, which moved by 0.001 uV against ladder5. The
# last two rungs take 12,000 and 26,000 points a clock, so they are left out of the default run.
LADDER = ("ladder1", "ladder2", "ladder3")
REFERENCE = "ladder2"
CANDIDATES = ("deck", "deck_before", "guard_reltol3", "guard_abstol10", "guard_reltol5", "gear4_step1n")


# IDEAL LOOP AND SEGMENTS

@dataclass(frozen=True)
class Segment:
    name: str
    warm: int  # record clock of the deck's first clock
    first: int  # record clock of the segment's first clock
    clocks: int

    @property
    def deck_clocks(self):
        return self.first - self.warm + self.clocks


def ideal_loop():
    """Input (V), bits (+1 or -1) and I1 (V) of the ideal loop over the record of make sine, after its lead."""
    tone = spectrum.sine(AMPLITUDE, CYCLES, RECORD)
    bits, i1, _ = loop.run(loop.Parameters(), np.concatenate((tone[-LEAD:], tone)), SEED)
    return tone, bits[LEAD:], i1[LEAD:]


def warm_start(i1, first, shortest=WARM_SHORTEST, longest=WARM_LONGEST):
    """The clock between longest and shortest clocks before first where |I1| is least."""
    if first - longest < 0 or shortest > longest:
        raise MeasurementError(f"no room for {longest} warm-up clocks before clock {first}")
    window = np.abs(np.asarray(i1)[first - longest:first - shortest + 1])
    return first - longest + int(np.argmin(window))


def segments(i1, clocks=SEGMENT_CLOCKS):
    """A segment centred on the positive and on the negative peak of the input."""
    found = []
    for name, peak in (("positive", RECORD / (4 * CYCLES)), ("negative", 3 * RECORD / (4 * CYCLES))):
        first = int(round(peak - clocks / 2))
        found.append(Segment(name, warm_start(i1, first), first, clocks))
    return found


# DECK

def bit_lines(bits, period):
    """PWL points of a 0/1 bit pattern that changes BIT_DELAY into phase 1 of each clock, deck clock 0 at RAMP."""
    points = [f"0 {bits[0]}"]
    for clock in range(1, len(bits)):
        if bits[clock] != bits[clock - 1]:
            edge = modulator.RAMP + clock * period + BIT_DELAY
            points += [f"{edge:.12g} {bits[clock - 1]}", f"{edge + BIT_EDGE:.12g} {bits[clock]}"]
    return "pwl(" + "\n+ ".join(points) + ")"


def input_phase(warm, period):
    """Phase in degrees of a sine source at time zero whose value at the end of phase 1 of deck clock k
    is the record's input at clock warm + k."""
    frequency = CYCLES / (RECORD * period)
    sampled = modulator.RAMP + period / 2
    return np.degrees(2 * np.pi * CYCLES * warm / RECORD - 2 * np.pi * frequency * sampled) % 360


def deck(header, netlist, setting, segment, bits, vdd, vicm, period, table):
    """The first integrator driven open loop by the ideal loop's input and bits over one segment."""
    frequency = CYCLES / (RECORD * period)
    half = AMPLITUDE * modulator.FULL_SCALE / 2
    phase = input_phase(segment.warm, period)
    stop = modulator.RAMP + (segment.deck_clocks + 0.75) * period
    saved = modulator.RAMP + (segment.first - segment.warm - 0.25) * period
    pattern = [int(bit > 0) for bit in bits[segment.warm:segment.first + segment.clocks + 1]]
    maximum = f" {setting.maximum_step:g}" if setting.maximum_step else ""
    control = "\n".join(setting.lines) if setting.lines else "* none beyond the options"
    return f"""first integrator open loop, record clocks {segment.first} to {segment.first + segment.clocks}, {setting.name}
.include "{header}"
.include "{netlist}"
.include "{ROOT}/circuits/integrator1.sp"
.include "{ROOT}/circuits/integrator2.sp"

* SUPPLY, RAMPED FROM ZERO
vsupply vdd 0 pwl(0 0 {modulator.RAMP:g} {vdd})

* REFERENCES, 10 OHM AND DECOUPLING
vrefp_source vrefp_supply 0 {{vrefp}}
rrefp vrefp_supply vrefp 10
crefp vrefp 0 1n
vrefn_source vrefn_supply 0 {{vrefn}}
rrefn vrefn_supply vrefn 10
crefn vrefn 0 1n

* CLOCK, 50 OHM AND 1 NS EDGES
vclock clock_source 0 pulse(0 {vdd} {modulator.RAMP:g} 1n 1n {period / 2 - 1e-9:.12g} {period:.12g})
rclock clock_source clk 50

* INPUT, THE RECORD'S SINE FROM CLOCK {segment.warm}, 1 KOHM PER SIDE
* Its phase puts the record's value of each clock at the end of that clock's phase 1.
vinp inp_source 0 sin({vicm} {half:g} {frequency:.12g} 0 0 {phase:.9f})
vinn inn_source 0 sin({vicm} {-half:g} {frequency:.12g} 0 0 {phase:.9f})
rinp inp_source inp 1k
rinn inn_source inn 1k

* BIT OF THE IDEAL LOOP, CHANGED 10 NS INTO PHASE 1 AS THE COMPARATOR WOULD
* Each change adds two breakpoints, at 10 and 11 ns, that the modulator's comparator does not.
* Both DAC inputs stay low until the first clock's bit, so that the phase 2 of the supply ramp
* puts both input plates on VREFN. With a bit there, the plates went from zero to the references
* and I1 started the first clock some 90 mV away from zero.
vbit bit_pattern 0 {bit_lines(pattern, period)}
venable enable 0 pwl(0 0 {modulator.RAMP + BIT_DELAY:.12g} 0 {modulator.RAMP + BIT_DELAY + BIT_EDGE:.12g} 1)
bbit bit_source 0 v = v(vdd) * v(enable) * v(bit_pattern)
rbit bit_source q 100
binverse_bit inverse_bit_source 0 v = v(vdd) * v(enable) * (1 - v(bit_pattern))
rinverse_bit inverse_bit_source qb 100

{blocks.integrator_circuit()}

* ESTIMATED WIRE LOADS AS IN THE MODULATOR
{blocks.wire_loads()}
cvrefp vrefp 0 100f ; estimate
cvrefn vrefn 0 100f ; estimate
ci1p outp 0 10f ; estimate
ci1n outn 0 10f ; estimate

* STEP CONTROL OF THIS SETTING
{control}

* The shunts give floating nets a DC path, and the run starts from every node at zero, as the
* modulator deck does. Points are kept from the phase 2 before the segment.
.options rshunt=1e12 {setting.options}
.tran {setting.print_step:g} {stop:.12g} {saved:.12g}{maximum} uic
.save v(phi1) v(q) v(outp) v(outn)

.control
run
rusage trantime tranpoints
let i1 = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
wrdata {table} v(phi1) v(q) i1 common
.endc
.end
"""


# MEASUREMENT

@dataclass
class Run:
    """One setting over one segment: I1 (V) at the end of phase 1 of each segment clock and of the
    clock after, the accepted time points inside the segment, and the whole run's transient
    points and seconds."""
    i1: np.ndarray
    common: np.ndarray
    segment_points: int
    points: int
    seconds: float


def clock_samples(time, waves, vdd, bits):
    """I1 and the common mode at the end of phase 1 of each recorded clock; bits (0 or 1) are the
    pattern the deck was given for those clocks, and the recorded bit must follow it."""
    instants = modulator.end_of_phase1(time, waves["phi1"], vdd, 1e-9)
    if len(instants) != len(bits):
        raise MeasurementError(f"phi1 fell {len(instants)} times, not once in each of the {len(bits)} clocks")
    found = modulator.bits(time, waves["bit"], instants, vdd)
    if np.any(found != bits):
        first = int(np.nonzero(found != bits)[0][0])
        raise MeasurementError(f"the bit at clock {first} is {found[first]}, not the pattern's {bits[first]}")
    return instants, np.interp(instants, time, waves["i1"]), np.interp(instants, time, waves["common"])


def read_run(table, log, bits, vdd):
    """A segment's samples from a run's table, which starts in the phase 2 before the segment, and
    the run's transient points and time from its log. bits (0 or 1) are those of the segment's
    clocks and of the clock after."""
    try:
        time, waves = modulator.read_table(table, COLUMNS)
    except modulator.MeasurementError as error:
        raise MeasurementError(str(error)) from None
    instants, i1, common = clock_samples(time, waves, vdd, np.asarray(bits))
    inside = (time > instants[0]) & (time <= instants[-1])
    points, seconds = POINTS.search(log), SECONDS.search(log)
    if not points or not seconds:
        raise MeasurementError(f"{table}: the log gives no transient points or time")
    return Run(i1=i1, common=common, segment_points=int(inside.sum()),
               points=int(points[1]), seconds=float(seconds[1]))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def change_error(i1, reference):
    """e[n] = ΔI1[n] - ΔI1_reference[n] over one segment, from I1 at the start of each clock and after the last."""
    i1, reference = np.asarray(i1, dtype=float), np.asarray(reference, dtype=float)
    if i1.shape != reference.shape or i1.ndim != 1 or len(i1) < 2:
        raise MeasurementError(f"{i1.shape} samples of I1 against {reference.shape} of the reference")
    if not np.all(np.isfinite(i1)) or not np.all(np.isfinite(reference)):
        raise MeasurementError("a sample of I1 is not finite")
    return np.diff(i1) - np.diff(reference)


def floor(runs, references):
    """Per-clock figures of one setting against the reference, pooled over the segments (V)."""
    errors = [change_error(run.i1, reference.i1) for run, reference in zip(runs, references, strict=True)]
    levels = [run.i1 - reference.i1 for run, reference in zip(runs, references)]
    errors = np.concatenate(errors)
    return {"rms": float(np.sqrt(np.mean(errors ** 2))), "worst": worst(errors),
            "level": worst(np.concatenate(levels))}


def cost(runs):
    """Accepted points a clock inside the segments, ms a point and transient seconds of all runs."""
    clocks = sum(len(run.i1) - 1 for run in runs)
    points = sum(run.points for run in runs)
    seconds = sum(run.seconds for run in runs)
    return {"points_per_clock": sum(run.segment_points for run in runs) / clocks,
            "ms_per_point": 1e3 * seconds / points, "seconds": seconds}


# HARMONIC PROJECTION
# Each setting's per-clock error is fitted with terms that are odd in the input u, the DAC level v
# and I1 together, and the fitted error is added to I1 in the ideal loop over a long record. In
# each segment at a peak u stays within 4% of its peak, so a gain error (u) and a cubic one (u³)
# cannot be told apart there: the fit puts all of the error that follows u into u³, which gives
# the largest third harmonic that the segments allow.

PROJECTION_LENGTH = 2 ** 16
PROJECTION_CYCLES = CYCLES * PROJECTION_LENGTH // RECORD  # the frequency of make sine
ODD_TERMS = ("u3", "v", "i1", "u_abs_i1", "v_abs_i1", "i1_abs_i1")


def odd_basis(inputs, levels, i1):
    """Columns u³, v, I1, u·|I1|, v·|I1| and I1·|I1| of the input u, the DAC level v and I1 (V)."""
    u, v, i1 = (np.asarray(values, dtype=float) for values in (inputs, levels, i1))
    return np.column_stack([u ** 3, v, i1, u * np.abs(i1), v * np.abs(i1), i1 * np.abs(i1)])


def residual_fit(inputs, levels, i1, errors):
    """Coefficients of the odd terms by least squares, and the RMS of what they leave (V)."""
    basis = odd_basis(inputs, levels, i1)
    errors = np.asarray(errors, dtype=float)
    if len(errors) != len(basis) or len(errors) < 2 * basis.shape[1]:
        raise MeasurementError(f"{len(errors)} errors are too few for a fit of {basis.shape[1]} terms")
    coefficients = np.linalg.lstsq(basis, errors, rcond=None)[0]
    return coefficients, float(np.sqrt(np.mean((errors - basis @ coefficients) ** 2)))


def injected_bits(inputs, residual, parameters=None):
    """Bits of the ideal loop with residual(u, I1, bit) added to I1 at each clock, as loop.run
    steps it without mismatch or noise."""
    parameters = parameters or loop.Parameters()
    ratios = loop.nominal_coefficients(parameters)
    bits = np.empty(len(inputs), dtype=np.int8)
    level1, level2, previous = 0.0, 0.0, 1
    for n, u in enumerate(np.asarray(inputs, dtype=float).tolist()):
        bit = loop.decide(parameters, level2, previous)
        v = parameters.reference * bit
        bits[n] = bit
        level1, level2 = (loop.stage1(parameters, ratios, level1, u - v) + residual(u, level1, bit),
                          loop.stage2(parameters, ratios, level2, level1, v))
        previous = bit
    return bits


def lobe_power(output, center):
    """Power of a record in the Blackman main lobe around a bin, mean removed."""
    output = np.asarray(output, dtype=float)
    power = np.abs(np.fft.rfft((output - output.mean()) * spectrum.blackman(len(output)))) ** 2
    if center + spectrum.LOBE >= len(power) or center - spectrum.LOBE <= 0:
        raise MeasurementError(f"bin {center} is not inside the record's spectrum")
    return float(power[center - spectrum.LOBE:center + spectrum.LOBE + 1].sum())


def harmonic_dbc(output, cycles, order=3):
    """Power of a harmonic against the tone in the same record, each over its main lobe, in dB."""
    return 10 * np.log10(lobe_power(output, order * cycles) / lobe_power(output, cycles))


def projected_third(coefficients, length=PROJECTION_LENGTH, cycles=PROJECTION_CYCLES):
    """Third harmonic (dBc) at -6 dBFS of the fitted error, two ways: in the bits of the ideal loop
    with the error added to I1, and as the error over a1 referred to the input along the ideal
    loop's own I1 and bits. The loop's figure cannot fall below the ideal loop's own third
    harmonic; the input-referred one has no such floor but leaves out what the error does to the
    loop's path."""
    parameters = loop.Parameters()
    reference = parameters.reference

    def residual(u, level1, bit):
        return float(odd_basis([u], [reference * bit], [level1])[0] @ coefficients)

    tone = spectrum.sine(AMPLITUDE, cycles, length)
    inputs = np.concatenate((tone[-LEAD:], tone))
    bits = injected_bits(inputs, residual, parameters)
    ideal_bits, ideal_i1, _ = loop.run(parameters, inputs, SEED)
    referred = odd_basis(inputs, reference * ideal_bits, ideal_i1) @ coefficients
    referred /= loop.nominal_coefficients(parameters).input
    input_dbc = 10 * np.log10(lobe_power(referred[LEAD:], 3 * cycles) / lobe_power(tone, cycles))
    return harmonic_dbc(bits[LEAD:], cycles), float(input_dbc)


def read_errors(path):
    """Input, bit, reference I1 and each setting's per-clock error (V) from the bench's errors.txt."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise MeasurementError(f"{path} holds no clocks")
    header = lines[0].split()
    names = header[6:]
    try:
        rows = np.array([[float(word) for word in line.split()[2:]] for line in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path} has a row that is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(header) - 2 or not names or not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path} has a row of another length than its header")
    return rows[:, 0], rows[:, 1], rows[:, 2], {name: 1e-6 * rows[:, 4 + index] for index, name in enumerate(names)}


def project(path):
    """For each setting in errors.txt: the fitted coefficients, the RMS left, and the projected third harmonic (dBc)."""
    inputs, bits, i1, errors = read_errors(path)
    levels = loop.Parameters().reference * bits
    found = {}
    for name, error in errors.items():
        coefficients, left = residual_fit(inputs, levels, i1, error)
        found[name] = (coefficients, left, projected_third(coefficients))
    return found


# RUNS

def simulate(folder, setting, segment, bits, corner):
    """Run one setting over one segment in its own folder and read it back."""
    header, netlist, vdd, vicm, period = corner
    name = f"{setting.name}_{segment.name}"
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    table = place / "floor.table"
    table.unlink(missing_ok=True)
    text = deck(header, netlist, setting, segment, bits, vdd, vicm, period, table.name)
    log = run(place, "floor", text)
    pattern = [int(bit > 0) for bit in bits[segment.first:segment.first + segment.clocks + 1]]
    return read_run(table, log, pattern, vdd)


def write_errors(path, segment_list, names, results, reference):
    """Per-clock changes of the reference and errors of each setting, in uV, for the harmonic projection."""
    tone, bits, _ = ideal_loop()
    with open(path, "w") as output:
        output.write("segment clock input bit i1_reference delta_reference " + " ".join(names) + "\n")
        for index, segment in enumerate(segment_list):
            base = results[reference][index].i1
            errors = [change_error(results[name][index].i1, base) for name in names]
            for offset in range(segment.clocks):
                clock = segment.first + offset
                values = " ".join(f"{error[offset] * 1e6:.4f}" for error in errors)
                output.write(f"{segment.name} {clock} {tone[clock]:.9e} {bits[clock]} {base[offset]:.9e} "
                             f"{(base[offset + 1] - base[offset]):.9e} {values}\n")


def comparisons(ladder, reference, candidates):
    """(setting, the setting it is measured against): each rung against the next tighter one, each candidate against the reference."""
    return list(zip(ladder[:-1], ladder[1:])) + [(name, reference) for name in candidates]


def names(text):
    return [] if text in (None, "", "none") else [name for name in text.split(",") if name]


def print_table(title, pairs, figures, known):
    print(f"# {title}")
    print("# setting | against | rms uV | worst uV | I1 uV | points/clock | ms/point | seconds | about")
    for name, against in pairs:
        found = figures[name][against]
        print(f"# {name} | {against} | {found['rms'] * 1e6:.3f} | {found['worst'] * 1e6:.3f} | "
              f"{found['level'] * 1e6:.3f} | {found['points_per_clock']:.0f} | {found['ms_per_point']:.3f} | "
              f"{found['seconds']:.1f} | {known[name].about}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--ladder", default=",".join(LADDER),
                        help="comma-separated settings in order of tightening, each measured against the next")
    parser.add_argument("--reference", default=REFERENCE, help="the rung of the ladder the candidates are measured against")
    parser.add_argument("--candidates", default=",".join(CANDIDATES), help="comma-separated settings, or none")
    parser.add_argument("--clocks", type=int, default=SEGMENT_CLOCKS, help="clocks in each segment")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd, vicm, fclk = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VICM", "FCLK"))
        corner = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, vicm, 1 / fclk)
    except (KeyError, ValueError) as error:
        print(f"floor bench failed: the corner is not set ({error})", file=sys.stderr)
        return 1
    try:
        known = settings(1 / fclk, corner[1])
    except modulator.MeasurementError as error:
        print(f"floor bench failed: {error}", file=sys.stderr)
        return 1
    ladder, candidates = names(args.ladder), names(args.candidates)
    if unknown := [name for name in ladder + candidates if name not in known]:
        parser.error(f"unknown settings {unknown}")
    if args.reference not in ladder or (candidates and args.reference == ladder[-1]):
        parser.error("the reference must be a rung of the ladder with a tighter rung after it")
    if len(set(ladder + candidates)) != len(ladder + candidates) or args.clocks < 2:
        parser.error("a setting is named twice, or a segment has fewer than 2 clocks")
    pairs = comparisons(ladder, args.reference, candidates)
    if not pairs:
        parser.error("nothing to compare")

    _, bits, i1 = ideal_loop()
    segment_list = segments(i1, args.clocks)
    order = ladder + candidates
    # the tightest rungs, the longest runs, start first
    jobs = [(name, segment) for name in ladder[::-1] + candidates for segment in segment_list]
    try:
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            done = dict(zip(jobs, pool.map(lambda job: simulate(folder, known[job[0]], job[1], bits, corner), jobs)))
        results = {name: [done[name, segment] for segment in segment_list] for name in order}
        figures = {name: {} for name in order}
        for name, against in pairs:
            figures[name][against] = cost(results[name]) | floor(results[name], results[against])
        if candidates:
            write_errors(folder / "errors.txt", segment_list, candidates, results, args.reference)
            projections = project(folder / "errors.txt")
            ideal_third = projected_third(np.zeros(len(ODD_TERMS)))[0]
    except (MeasurementError, modulator.MeasurementError, SimulationError) as error:
        print(f"floor bench failed: {error}", file=sys.stderr)
        return 1

    for index, segment in enumerate(segment_list):
        common = results[ladder[-1]][index].common
        print(f"# segment {segment.name}: record clocks {segment.first} to {segment.first + segment.clocks}, "
              f"deck from clock {segment.warm}, output common mode {common[0]:.4f} to {common[-1]:.4f} V")
    last = cost(results[ladder[-1]])
    print(f"# tightest rung {ladder[-1]}: {known[ladder[-1]].about}, {last['points_per_clock']:.0f} points a clock, "
          f"{last['ms_per_point']:.3f} ms a point, {last['seconds']:.1f} s")
    print_table("ladder, each rung against the next tighter one", pairs[:len(ladder) - 1], figures, known)
    if candidates:
        print_table(f"candidates against the reference {args.reference}: {known[args.reference].about}",
                    pairs[len(ladder) - 1:], figures, known)
    if candidates:
        print(f"# third harmonic at -6 dBFS of each candidate's fitted error, {PROJECTION_LENGTH} clocks; "
              f"the ideal loop alone gives {ideal_third:.1f} dBc")
        print("# setting | loop dBc | input-referred dBc | RMS left uV | " + " | ".join(ODD_TERMS))
        for name in candidates:
            coefficients, left, (loop_dbc, input_dbc) = projections[name]
            print(f"# {name} | {loop_dbc:.1f} | {input_dbc:.1f} | {left * 1e6:.3f} | "
                  + " | ".join(f"{value:.4g}" for value in coefficients))
        print(f"ideal_h3_dbc = {ideal_third:.6g}")
        for name in candidates:
            _, _, (loop_dbc, input_dbc) = projections[name]
            print(f"{name}_h3_loop_dbc = {loop_dbc:.6g}")
            print(f"{name}_h3_input_dbc = {input_dbc:.6g}")
    print(f"{ladder[-1]}_points_per_clock = {last['points_per_clock']:.6g}")
    print(f"{ladder[-1]}_ms_per_point = {last['ms_per_point']:.6g}")
    print(f"{ladder[-1]}_seconds = {last['seconds']:.6g}")
    for name, against in pairs:
        found = figures[name][against]
        print(f"{name}_rms_uv = {found['rms'] * 1e6:.6g}")
        print(f"{name}_worst_uv = {found['worst'] * 1e6:.6g}")
        print(f"{name}_i1_uv = {found['level'] * 1e6:.6g}")
        print(f"{name}_points_per_clock = {found['points_per_clock']:.6g}")
        print(f"{name}_ms_per_point = {found['ms_per_point']:.6g}")
        print(f"{name}_seconds = {found['seconds']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
