import re
from pathlib import Path

import numpy as np

from model.spice import SimulationError, run, table

KINDS = {"cornermoslv.lib": "mos", "cornermoshv.lib": "mos", "cornerres.lib": "res", "cornercap.lib": "cap"}
REQUIRED = ("cornermoslv.lib", "cornerres.lib", "cornercap.lib")
LIBRARY = re.compile(r"(?i)^(\s*\.lib\s+)(\S+)(\s+)(\S+)(\s*)$")
OPTION = re.compile(r"(?i)^\s*\.options?\b")
SEED = re.compile(r"(?i)(?<![\w.])seed\s*=\s*\S+")
PARAMETER = re.compile(r"(?i)^\s*\.param\s+(.*)$")

PRESET = 32e-3
POINTS = 3
ROUNDS = 7
TOLERANCE = 10e-6
START = 10e-9
EDGE = 1e-9
SOURCE_RESISTANCE = 1e3
INPUT_LOAD = 0.8e-12


# HEADER

def has_section(path, section):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"the kit has no {path}")
    return re.search(rf"(?im)^\s*\.lib\s+{re.escape(section)}\s*$", path.read_text(errors="replace")) is not None


def mismatch_header(text, seed):
    """The header with its MOS, RES and CAP sections swapped for their mismatch versions and the seed set."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise SimulationError(f"the seed {seed!r} is not a whole number")
    found = set()
    lines = []
    for line in text.splitlines():
        if match := LIBRARY.match(line):
            library = Path(match[2])
            kind = KINDS.get(library.name.lower())
            if kind is not None:
                section = match[4]
                if not re.fullmatch(rf"{kind}_[a-z]+", section, re.IGNORECASE):
                    raise SimulationError(f"{library.name} section {section} is not a nominal {kind.upper()} corner")
                swapped = f"{section}_mismatch"
                if not has_section(library, swapped):
                    raise SimulationError(f"{library} has no section {swapped}")
                found.add(library.name.lower())
                line = f"{match[1]}{match[2]}{match[3]}{swapped}{match[5]}"
        elif OPTION.match(line) and SEED.search(line):
            line = SEED.sub(f"seed={seed}", line)
            found.add("seed")
        lines.append(line)
    missing = [name for name in REQUIRED if name not in found]
    if missing:
        raise SimulationError(f"the header loads no section of {', '.join(missing)}")
    if "seed" not in found:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def parameters(text, names):
    """Numbers that the header sets with .param, such as vdd and fclk."""
    found = {}
    for line in text.splitlines():
        if match := PARAMETER.match(line):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", match[1]):
                found[name.lower()] = value
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            raise SimulationError(f"the header sets no number for {name}") from None
    return values


# TRIP SEARCH
# Each copy has its own input, so every round narrows all copies at once. Every run starts from an
# operating point whose latch state is unknown, so a run's first strobe only presets; each later
# strobe bounds the up trip if the decision before it was low and the down trip if it was high.

def ramps(up, down, first, points=POINTS, preset=PRESET):
    """Input differences of one round, strobes by copies: low preset, a rising ramp through each
    copy's up bracket, high preset, a falling ramp through its down bracket."""
    up = np.clip(up, -preset, preset)
    down = np.clip(down, -preset, preset)
    fractions = np.arange(1, points + 1) / (points + 1)
    rising = up[:, :1] + (up[:, 1:] - up[:, :1]) * fractions
    falling = down[:, 1:] - (down[:, 1:] - down[:, :1]) * fractions
    count = len(up)
    presets = 2 if first else 1
    low = np.full((count, presets), -preset)
    high = np.full((count, presets), preset)
    columns = [low, rising, high, falling] + ([low[:, :1]] if first else [])
    return np.hstack(columns).T


def narrow(up, down, frozen, levels, decisions, tolerance=TOLERANCE):
    """Brackets narrowed by one run: a copy trips up in (low, high] and down in [low, high).

    Decisions that do not repeat within the tolerance leave the bracket as it was and freeze it, so
    its width stays the honest resolution; a larger disagreement fails."""
    previous = decisions[:-1]
    level = levels[1:]
    decision = decisions[1:]
    for column, (name, bracket, before) in enumerate((("up", up, False), ("down", down, True))):
        after = previous == before
        low = np.maximum(bracket[:, 0], np.where(after & ~decision, level, -np.inf).max(axis=0))
        high = np.minimum(bracket[:, 1], np.where(after & decision, level, np.inf).min(axis=0))
        overlap = low - high
        if np.any(overlap > tolerance):
            copy = np.argmax(overlap)
            raise SimulationError(f"copy {copy} decided high at {high[copy] * 1e3:.4f} mV and low at "
                                  f"{low[copy] * 1e3:.4f} mV after a {'high' if before else 'low'} decision; "
                                  f"its {name} trip does not follow the input")
        frozen[:, column] |= overlap >= 0
        keep = frozen[:, column]
        bracket[~keep, 0] = low[~keep]
        bracket[~keep, 1] = high[~keep]


def search(strobe, count, rounds=ROUNDS, points=POINTS, preset=PRESET):
    """Up and down trip brackets (V) of each copy; strobe(number, levels) runs one round of input
    differences (strobes by copies) and returns the decisions, True for q high."""
    up = np.tile([-np.inf, np.inf], (count, 1))
    down = up.copy()
    frozen = np.zeros((count, 2), dtype=bool)
    for number in range(rounds):
        levels = ramps(up, down, number == 0, points, preset)
        decisions = np.asarray(strobe(number, levels), dtype=bool)
        if decisions.shape != levels.shape:
            raise SimulationError(f"round {number} gave {decisions.shape} decisions for {levels.shape} strobes")
        wrong = np.argwhere(((levels <= -preset) & decisions) | ((levels >= preset) & ~decisions))
        if len(wrong):
            index, copy = wrong[0]
            raise SimulationError(f"copy {copy} decided {'high' if decisions[index, copy] else 'low'} at "
                                  f"{levels[index, copy] * 1e3:+.1f} mV; q has the wrong sign or does not switch")
        narrow(up, down, frozen, levels, decisions)
        if not np.all(np.isfinite(up) & np.isfinite(down)):
            raise SimulationError(f"a copy did not trip inside +-{preset * 1e3:.0f} mV")
    return up, down


def trips(up, down):
    """Offset, hysteresis, trip points and resolution (V) of each copy from its brackets."""
    up_trip = up.mean(axis=1)
    down_trip = down.mean(axis=1)
    return {
        "offset": (up_trip + down_trip) / 2,
        "hysteresis": up_trip - down_trip,
        "up_trip": up_trip,
        "down_trip": down_trip,
        "resolution": np.maximum(np.diff(up, axis=1)[:, 0], np.diff(down, axis=1)[:, 0]),
    }


# DECK

def instants(strobes, fclk):
    """Strobe rise, input change and decision read-out times of each strobe."""
    period = 1 / fclk
    rise = START + np.arange(strobes) * period
    return rise, rise - period / 4, rise + 0.4 * period


def pwl(levels, change):
    points = [f"0 {levels[0]:.9e}"]
    for before, after, time in zip(levels[:-1], levels[1:], change[1:]):
        points.append(f"{time:.12e} {before:.9e} {time + EDGE:.12e} {after:.9e}")
    return " ".join(points)


def deck(header, netlist, levels, fclk, table_path):
    strobes, count = levels.shape
    _, change, read = instants(strobes, fclk)
    copies = []
    for k in range(count):
        copies.append(f"""* COPY {k}
vdifference_{k} difference_{k} 0 pwl({pwl(levels[:, k], change)})
einp_{k} inp_source_{k} 0 vol='vicm + v(difference_{k})/2'
einn_{k} inn_source_{k} 0 vol='vicm - v(difference_{k})/2'
rinp_{k} inp_source_{k} inp_{k} {SOURCE_RESISTANCE:g}
rinn_{k} inn_source_{k} inn_{k} {SOURCE_RESISTANCE:g}
cinp_{k} inp_{k} 0 {INPUT_LOAD:g}
cinn_{k} inn_{k} 0 {INPUT_LOAD:g}
rstrobe_{k} strobe_source strobe_{k} 50
rphi2d_{k} phi2d_source phi2d_{k} 50
xcomparator_{k} inp_{k} inn_{k} strobe_{k} q_{k} qb_{k} vdd 0 comparator
xdac_{k} q_{k} qb_{k} phi2d_{k} vdd 0 positive_vrefp_b_{k} positive_vrefn_{k}
+ negative_vrefp_b_{k} negative_vrefn_{k} dac_drive
cpositive_vrefp_b_{k} positive_vrefp_b_{k} 0 0.2p
cnegative_vrefp_b_{k} negative_vrefp_b_{k} 0 0.2p
cpositive_vrefn_{k} positive_vrefn_{k} 0 0.1p
cnegative_vrefn_{k} negative_vrefn_{k} 0 0.1p
""")
    vectors = " ".join(f"v(difference_{k}) v(q_{k})" for k in range(count))
    nodes = " ".join(f"difference_{k} q_{k}" for k in range(count))
    return f"""comparator trip points, {count} copies, {strobes} strobes
.include "{header}"
.include "{netlist}"

* SUPPLY
vdd vdd 0 {{vdd}}

* STROBE AND PHASE 2
* phi1 timing with 1 ns edges, each copy through its own 50 ohm
vstrobe strobe_source 0 pulse(0 {{vdd}} {START:g} 1n 1n {{1/fclk/2-4n}} {{1/fclk}})
vphi2d phi2d_source 0 pulse(0 {{vdd}} {{{START:g}+1/fclk/2}} 1n 1n {{1/fclk/2-6n}} {{1/fclk}})

* INPUTS, LOADS AND COPIES
* Each copy has its own input difference, so that one strobe narrows the search of every copy. It
* changes in the middle of the reset phase and reaches the copy through 1 kohm a side into the
* second integrator's output load. Each copy drives its own dac_drive and its loads.
{"".join(copies)}
.control
save {nodes}
tran 20n {read[-1] + 10e-9:.12e}
wrdata {table_path} {vectors}
.endc
.end
"""


def decisions(path, levels, fclk, vdd):
    """The decision of each copy after each strobe, True for q high, read from the run's table."""
    strobes, count = levels.shape
    columns = [name for k in range(count) for name in (f"difference_{k}", f"q_{k}")]
    time, waves = table(path, columns)
    rise, _, read = instants(strobes, fclk)
    if time[-1] < read[-1]:
        raise SimulationError(f"{path} ends at {time[-1] * 1e6:.3f} us, before the last decision")
    found = np.empty((strobes, count), dtype=bool)
    for k in range(count):
        applied = np.interp(rise, time, waves[f"difference_{k}"])
        if np.any(np.abs(applied - levels[:, k]) > 1e-9):
            raise SimulationError(f"{path}: the input of copy {k} is not the one planned")
        q = np.interp(read, time, waves[f"q_{k}"])
        unsettled = np.nonzero((q > 0.1 * vdd) & (q < 0.9 * vdd))[0]
        if len(unsettled):
            strobe = unsettled[0]
            raise SimulationError(f"{path}: q of copy {k} is {q[strobe]:.3f} V after strobe {strobe}, "
                                  "not a logic level")
        found[:, k] = q > vdd / 2
    return found


def trip_search(folder, name, header, netlist, count, fclk, vdd):
    folder = Path(folder)

    def strobe(number, levels):
        path = folder / f"{name}_{number}.table"
        path.unlink(missing_ok=True)
        run(folder, f"{name}_{number}", deck(header, netlist, levels, fclk, path.name))
        return decisions(path, levels, fclk, vdd)

    return trips(*search(strobe, count))


def comparator_mismatch(folder, header, netlist, seed, count):
    """Offset and hysteresis (V) of count comparators, each with its own mismatch draw of the corner
    and the fixed seed, and of one comparator on the nominal models.

    The input difference is inp - inn. q goes high when it rises above up_trip after a low decision
    and low when it falls below down_trip after a high one; offset is their mean and hysteresis
    up_trip - down_trip. A loop model decides the bit as the sign of (I2 - offset). resolution is
    the width of the bracket left around each trip, the error bound of hysteresis.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if count < 2:
        raise SimulationError("the mismatch needs at least two copies")
    text = Path(header).read_text()
    corner = parameters(text, ("vdd", "fclk"))
    varied = folder / "comparator_mismatch_header.spice"
    varied.write_text(mismatch_header(text, seed))

    found = trip_search(folder, "comparator_mismatch", varied.resolve(), Path(netlist).resolve(), count,
                        corner["fclk"], corner["vdd"])
    spread = np.ptp(found["offset"])
    if spread <= 2 * found["resolution"].max():
        raise SimulationError(f"the offsets of all {count} copies lie within {spread * 1e6:.1f} uV: "
                              "the kit's mismatch did not vary between instances")
    nominal = trip_search(folder, "comparator_nominal", Path(header).resolve(), Path(netlist).resolve(), 1,
                          corner["fclk"], corner["vdd"])
    found.update({f"nominal_{key}": float(value[0]) for key, value in nominal.items()})
    found["seed"] = int(seed)
    return found
