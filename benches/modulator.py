import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path
from time import monotonic

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import capacitors, loop, spice  # noqa: E402

FULL_SCALE = 0.6
INPUT_FRACTION = 0.25
CLOCKS = 240
DISCARDED = 40
TRANSFER_TOLERANCE = 0.02
RAMP = 1e-6
WATCH = ROOT / "build" / "newton_watch.so"
NEWTON_LIMIT = 3.0
COLUMNS = ("phi1", "bit", "i1", "i2", "idd")
NGSPICE_FAULTS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                            r"interrupted due to error|Unable to open|no such vector")


class MeasurementError(Exception):
    pass


# DECK SETTINGS

@dataclass(frozen=True)
class Settings:
    """Solver options, print step and time-step caps of a modulator deck."""
    options: str
    print_step: float = 10e-9
    # caps of the step guard in s (benches/step_guard.va)
    # The first strobes after the ramp find I2 near zero while the bias and the common modes still
    # settle, so the comparator is balanced and regenerates from mid-rail faster than the fine step
    # can follow: iterates reached 9.5 V at typical and 3.8 V at slow_cold. The guard takes 10 ps
    # steps for 8 ns after each rising edge of the first three clocks.
    guard: dict = field(default_factory=lambda: {
        "start_step": 2e-9, "start_window": 8e-9, "start_clocks": 3, "start_fine_step": 0.01e-9,
        "fine_window": 2e-9, "fine_step": 0.05e-9, "step": 0.1e-9})


# reltol sets Newton's convergence tolerance, and reltol times trtol the truncation-error tolerance.
# I1 needs the first tight and not the second (note on the deck's numerical floor), so trtol 70 puts the
# truncation-error tolerance back where reltol 1e-3 and the default trtol of 7 had it.
DECK = Settings("method=trap reltol=1e-4 trtol=70 abstol=1e-12 klu rshunt=1e12")


# Gate outputs that the step guard watches, by subcircuit, then the slow RC nodes of the clock
# generator. A comparator that resolves late switches its latch and the DAC gates long after the
# windows of the clock edges.
WATCHED = {
    "clock_gen": ("clk_b", "phi1_off", "phi2_off", "nand1", "nand2", "phase1_on", "phase1_on_b", "phase1_late",
                  "phase1_late_b", "phase2_on", "phase2_on_b", "phase2_late", "phase2_late_b"),
    "comparator": ("set_b", "reset_b", "set", "reset", "set_latch_b", "reset_latch_b"),
    "chudsm": ("phi1", "phi1b", "phi1d", "phi1db", "phi2", "phi2b", "phi2d", "phi2db", "bit_b",
               "positive_vrefp_b", "positive_vrefn", "negative_vrefp_b", "negative_vrefn"),
}
SLOW = {"clock_gen": ("phase1_rc_b", "phase2_rc_b")}
GUARD_LOGIC = 40
GUARD_SLOW = 4


def subcircuit_words(text, name):
    """Every word of the body of one subcircuit in a netlist, which holds its node names."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s(.*?)^\.ends", text)
    if not found:
        raise MeasurementError(f"no subcircuit {name} in the netlists")
    return set(found[1].lower().split())


def guard_nodes(netlists, paths, top=("clk",)):
    """The watched logic and slow nodes as flat names, each checked against its subcircuit.

    paths maps a subcircuit to its instance path in the deck, such as xdut.xclock. for clock_gen.
    """
    try:
        text = "\n".join(Path(path).read_text() for path in netlists)
    except OSError as error:
        raise MeasurementError(f"the step guard cannot read a netlist: {error}") from None
    logic, slow = list(top), []
    for watched, found in ((WATCHED, logic), (SLOW, slow)):
        for cell, nodes in watched.items():
            if cell not in paths:
                continue
            missing = sorted(set(nodes) - subcircuit_words(text, cell))
            if missing:
                raise MeasurementError(f"the step guard watches {', '.join(missing)}, which {cell} does not have")
            found += [paths[cell] + node for node in nodes]
    if len(logic) > GUARD_LOGIC or len(slow) > GUARD_SLOW:
        raise MeasurementError("the step guard has too few terminals for the watched nodes")
    return logic, slow


def guard_lines(settings, period, logic, slow):
    """The step guard, timed from the first clock edge, on the clock and the watched nodes."""
    terminals = " ".join(logic + ["0"] * (GUARD_LOGIC - len(logic)) + slow + ["0"] * (GUARD_SLOW - len(slow)))
    values = " ".join(f"{name}={value:.6g}" for name, value in settings.guard.items())
    return (f"nguard clk vdd {terminals} step_guard_model\n"
            f".model step_guard_model step_guard period={period:.12g} delay={RAMP} {values}")


def input_sources(vicm, fraction, sine=None):
    """The two input sources: a DC level, or a sine of (amplitude, frequency) in fractions of full scale."""
    if sine is None:
        half = fraction * FULL_SCALE / 2
        return f"vinp inp_source 0 {{vicm + {half}}}\nvinn inn_source 0 {{vicm - {half}}}"
    amplitude, frequency = sine
    half = amplitude * FULL_SCALE / 2
    return (f"vinp inp_source 0 sin({vicm} {half} {frequency} {RAMP})\n"
            f"vinn inn_source 0 sin({vicm} {-half} {frequency} {RAMP})")


def deck(header, netlist, clocks, fclk, vicm, vdd, table, fraction=INPUT_FRACTION, sine=None, settings=DECK):
    period = 1 / fclk
    paths = {"clock_gen": "xdut.xclock.", "comparator": "xdut.xcomparator.", "chudsm": "xdut."}
    logic, slow = guard_nodes((netlist, ROOT / "circuits" / "chudsm.sp"), paths, top=("clk", "bit"))
    stop = RAMP + (clocks + 0.75) * period
    title = f"{fraction} of full scale" if sine is None else f"a sine of {sine[0]} of full scale at {sine[1]:.6g} Hz"
    return f"""chudsm at {title}, {clocks} clocks
.include "{header}"
.include "{netlist}"
.include "{ROOT}/circuits/integrator1.sp"
.include "{ROOT}/circuits/integrator2.sp"
.include "{ROOT}/circuits/chudsm.sp"

* SUPPLY, RAMPED FROM ZERO
vsupply vdd 0 pwl(0 0 {RAMP} {vdd})

* REFERENCES, 10 OHM AND DECOUPLING
vrefp_source vrefp_supply 0 {{vrefp}}
rrefp vrefp_supply vrefp 10
crefp vrefp 0 1n
vrefn_source vrefn_supply 0 {{vrefn}}
rrefn vrefn_supply vrefn 10
crefn vrefn 0 1n

* CLOCK, 50 OHM AND 1 NS EDGES
vclock clock_source 0 pulse(0 {vdd} {RAMP} 1n 1n {period / 2 - 1e-9} {period})
rclock clock_source clk 50

* TIME-STEP GUARD
* The guard caps the time step for 2 ns after every clock edge and wherever a gate of the clock
* generator, the comparator or the DAC drive is between the rails. Longer steps across that
* switching let Newton's iterates run away, because the kit's PSP model has no voltage limiting. A
* run that overflowed to NaN stopped with a time step too small, as ngspice retries from the NaN.
{guard_lines(settings, period, logic, slow)}

* INPUT, 1 KOHM PER SIDE
{input_sources(vicm, fraction, sine)}
rinp inp_source inp 1k
rinn inn_source inn 1k

xdut vdd 0 clk inp inn vrefp vrefn bit chudsm
cbit bit 0 20f ; next stage input, estimate

* The shunts give floating nets a DC path.
* The run starts from every node at zero, as the supply does, with no operating point. Under
* mismatch at slow_cold two samples found no operating point at zero supply, and the transient
* fallback ended in NaN at the first time point.
.options {settings.options}
.tran {settings.print_step:.6g} {stop} uic
.save v(xdut.phi1) v(bit) v(xdut.i1p) v(xdut.i1n) v(xdut.i2p) v(xdut.i2n) i(vsupply)

.control
run
rusage trantime tranpoints
let i1 = v(xdut.i1p) - v(xdut.i1n)
let i2 = v(xdut.i2p) - v(xdut.i2n)
let idd = -i(vsupply)
wrdata {table} v(xdut.phi1) v(bit) i1 i2 idd
.endc
.end
"""


def read_table(path, columns=COLUMNS):
    """The time and one column per name from an ngspice wrdata file, which repeats time before each vector."""
    try:
        time, waves = spice.table(path, columns)
    except spice.SimulationError as error:
        raise MeasurementError(str(error)) from None
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, waves


def falling_crossings(time, wave, level):
    """Times at which the wave falls through the level, by linear interpolation."""
    above = wave >= level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (wave[index] - level) / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def end_of_phase1(time, phi1, vdd, guard):
    """Sampling instants just before phi1 falls, so the bit and I1 are read at the end of phase 1."""
    return falling_crossings(time, phi1, vdd / 2) - guard


def bits(time, bit, at, vdd):
    """The bit at each instant, which must be a full logic level there."""
    level = np.interp(at, time, bit)
    unsettled = (level > 0.1 * vdd) & (level < 0.9 * vdd)
    if np.any(unsettled):
        first = np.nonzero(unsettled)[0][0]
        raise MeasurementError(f"the bit is {level[first]:.3f} V at {at[first] * 1e9:.1f} ns, not a logic level")
    return (level > vdd / 2).astype(int)


def mean_current(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasurementError("no supply current samples in the converting window")
    return np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def samples(time, waves, vdd, clocks, discarded, guard=1e-9):
    """The bit, I1 and I2 of each counted clock, read at the end of phase 1."""
    instants = end_of_phase1(time, waves["phi1"], vdd, guard)
    if len(instants) < clocks:
        raise MeasurementError(f"phi1 fell {len(instants)} times, fewer than the {clocks} clocks asked for")
    instants = instants[discarded:clocks]
    stream = bits(time, waves["bit"], instants, vdd)
    return instants, stream, np.interp(instants, time, waves["i1"]), np.interp(instants, time, waves["i2"])


def measure(time, waves, vdd, clocks, discarded, guard=1e-9):
    instants, stream, i1, _ = samples(time, waves, vdd, clocks, discarded, guard)
    return {
        "density": stream.mean(),
        "ones": int(stream.sum()),
        "clocks_counted": len(stream),
        "idd_ua": mean_current(time, waves["idd"], instants[0], instants[-1]) * 1e6,
        "i1_rms_v": np.sqrt(np.mean(i1 ** 2)),
        "i1_peak_v": i1[np.argmax(np.abs(i1))],
    }


def write_samples(path, first_clock, stream, i1, i2):
    with open(path, "w") as output:
        output.write("clock bit i1 i2\n")
        for index, (bit, level1, level2) in enumerate(zip(stream, i1, i2)):
            output.write(f"{first_clock + index} {bit} {level1:.9e} {level2:.9e}\n")


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def agreement(stream, i1, i2, inputs, reference, units):
    """Errors in percent of the model's equations against the circuit, from the recorded bits, I1 and I2.

    The first integrator's equation is replayed on the bits from the first recorded I1, and the RMS
    of I1 is compared. The second integrator's change at each clock is predicted from the recorded
    I1 and bit, and the RMS of the prediction error is taken against the RMS of the change. Only the
    netlist's capacitors and this run's input and references enter.
    """
    if len(stream) < 3 or rms(i1) == 0 or np.ptp(i2) == 0:
        raise MeasurementError("too few clocks or a flat I1 or I2 to compare with the model")
    parameters = loop.Parameters(reference=reference, units=units)
    bits = 2 * np.asarray(stream) - 1
    replayed = loop.replay(parameters, inputs, bits, i1[0])
    predicted = loop.stage2_change(parameters, i1[:-1], bits[:-1])
    measured = np.diff(i2)
    i1_error = 100 * abs(rms(replayed) - rms(i1)) / rms(i1)
    i2_error = 100 * rms(predicted - measured) / rms(measured)
    return {"model_i1_rms_v": rms(replayed), "int1_replay_error_pct": i1_error,
            "int2_change_error_pct": i2_error, "int1_rms_error_pct": max(i1_error, i2_error)}


def transfer(density, fraction):
    """The ideal density of a single-bit modulator at a DC input, and the error of the density against it."""
    expected = (1 + fraction) / 2
    return expected, density - expected


def newton_report(path):
    """The Newton watch's figures: watched descriptors, evaluations, iterations beyond the limit and the peak."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise MeasurementError(f"the Newton watch wrote no report ({path})") from None
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    try:
        report = {name: int(found[name]) for name in ("descriptors", "evaluations", "beyond_limit")}
        report["peak_v"] = float(found["peak_v"])
        report["peak_time_s"] = float(found["peak_time_s"])
        report["peak_instance"] = found["peak_instance"]
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: not a Newton watch report") from None
    if report["descriptors"] < 1 or report["evaluations"] < 1:
        raise MeasurementError(f"{path}: the Newton watch saw no device evaluated")
    return report


def simulate(folder, clocks, fraction=INPUT_FRACTION, sine=None, settings=DECK):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, fclk, vicm = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "FCLK", "VICM"))
    if not WATCH.is_file():
        raise MeasurementError(f"{WATCH} is missing; make aids builds it")
    table = folder / "modulator.table"
    report = folder / "newton.txt"
    for stale in (table, report):
        stale.unlink(missing_ok=True)
    path = folder / "modulator.sp"
    if sine is not None:
        amplitude, cycles, record = sine
        sine = (amplitude, cycles * fclk / record)
    path.write_text(deck(header, netlist, clocks, fclk, vicm, vdd, table, fraction, sine, settings))
    log = folder / "modulator.log"
    environment = dict(os.environ, LD_PRELOAD=str(WATCH), NEWTON_WATCH_REPORT=str(report),
                       NEWTON_WATCH_LIMIT=str(NEWTON_LIMIT))
    start = monotonic()
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env=environment)
    wall = monotonic() - start
    text = log.read_text(errors="replace")
    if done.returncode != 0 or (fault := NGSPICE_FAULTS.search(text)):
        cause = fault[0] if done.returncode == 0 else f"exit code {done.returncode}"
        raise MeasurementError(f"ngspice failed ({cause}); see {log}")
    steps = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
    seconds = re.search(r"Transient analysis time\s*=\s*([\d.eE+-]+)", text)
    return vdd, table, steps and int(steps[1]), seconds and float(seconds[1]), wall, newton_report(report)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--fraction", type=float, default=INPUT_FRACTION)
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    parser.add_argument("--discarded", type=int, default=DISCARDED)
    parser.add_argument("--sine-amplitude", type=float,
                        help="a sine input of this peak in fractions of full scale instead of the DC input")
    parser.add_argument("--sine-cycles", type=int, help="whole sine cycles over the counted clocks")
    parser.add_argument("--check-transfer", action="store_true",
                        help=f"fail when the density is more than {TRANSFER_TOLERANCE} from (1 + fraction) / 2")
    args = parser.parse_args(argv)
    if not -1 < args.fraction < 1:
        parser.error(f"--fraction {args.fraction} is outside full scale")
    sine = None
    if args.sine_amplitude is not None:
        if args.sine_cycles is None or not 0 < args.sine_amplitude < 1:
            parser.error("a sine needs --sine-cycles and an amplitude inside full scale")
        sine = (args.sine_amplitude, args.sine_cycles, args.clocks - args.discarded)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd, table, steps, seconds, wall, newton = simulate(folder, args.clocks, args.fraction, sine)
        time, waves = read_table(table)
        figures = measure(time, waves, vdd, args.clocks, args.discarded)
        _, stream, i1, i2 = samples(time, waves, vdd, args.clocks, args.discarded)
        write_samples(folder / "samples.txt", args.discarded, stream, i1, i2)
        if sine is None:
            reference = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
            inputs = np.full(len(stream), args.fraction * FULL_SCALE)
            figures.update(agreement(stream, i1, i2, inputs, reference, capacitors.read().units))
    except (MeasurementError, KeyError, ValueError, capacitors.NetlistError) as error:
        print(f"modulator bench failed: {error}", file=sys.stderr)
        return 1
    if steps:
        figures["steps_per_clock"] = steps / args.clocks
    if steps and seconds:
        figures["ms_per_step"] = seconds / steps * 1e3
    figures["wall_s"] = wall
    figures["newton_peak_v"] = newton["peak_v"]
    figures["newton_beyond_limit"] = newton["beyond_limit"]
    if args.check_transfer:
        figures["expected_density"], figures["density_error"] = transfer(figures["density"], args.fraction)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.check_transfer and abs(figures["density_error"]) > TRANSFER_TOLERANCE:
        print(f"modulator bench failed: density {figures['density']:.4f} is more than {TRANSFER_TOLERANCE} from "
              f"{figures['expected_density']:.4f} at {args.fraction} of full scale", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
