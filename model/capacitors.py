import re
from dataclasses import dataclass
from pathlib import Path

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
SIDES = ("positive", "negative")
NAMES = ("Cs1", "Ci1", "Cs2", "Cd2", "Ci2")

# capacitor and side of each pair of nets that a unit joins, per stage
NETS = {
    1: {
        frozenset({"bottom_plate_p", "input_plate_p"}): ("Cs1", "positive"),
        frozenset({"bottom_plate_n", "input_plate_n"}): ("Cs1", "negative"),
        frozenset({"ota_inn", "outp"}): ("Ci1", "positive"),
        frozenset({"ota_inp", "outn"}): ("Ci1", "negative"),
    },
    2: {
        frozenset({"bottom_plate_p", "sample_plate_p"}): ("Cs2", "positive"),
        frozenset({"bottom_plate_n", "sample_plate_n"}): ("Cs2", "negative"),
        frozenset({"bottom_plate_p", "dac_plate_p"}): ("Cd2", "positive"),
        frozenset({"bottom_plate_n", "dac_plate_n"}): ("Cd2", "negative"),
        frozenset({"ota_inn", "outp"}): ("Ci2", "positive"),
        frozenset({"ota_inp", "outn"}): ("Ci2", "negative"),
    },
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(rf"({NUMBER})(meg|[tgkmunpf]?)", re.IGNORECASE)
UNIT = re.compile(r"x\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", re.IGNORECASE)


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Capacitors:
    units: dict  # units[name][side], the number of cap_cmim units
    sizes: dict  # sizes[name], (width, length) of its unit in m


@dataclass(frozen=True)
class Coefficients:
    input: float  # a1 = Cs1/Ci1
    stage2: float  # c2 = (Cs2 + Cd2)/Ci2
    dac2: float  # b2 = Cd2/Ci2


def length(text, path, number):
    """A SPICE length such as 12.86u in m."""
    match = VALUE.fullmatch(text)
    if not match:
        raise NetlistError(f"{path}:{number}: '{text}' is not a SPICE number")
    return float(match[1]) * SCALES[match[2].lower()]


def read_stage(path, stage):
    """Units per capacitor and side, and the unit's (width, length) in m, of one integrator netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} does not exist")
    names = sorted({name for name, _ in NETS[stage].values()}, key=NAMES.index)
    units = {name: {side: 0 for side in SIDES} for name in names}
    sizes = set()

    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split(";")[0].strip()
        if text.startswith("*") or "cap_cmim" not in text.lower():
            continue
        match = UNIT.fullmatch(text)
        if not match:
            raise NetlistError(f"{path}:{number}: cannot read the cap_cmim unit '{text}'")
        nets = frozenset({match[1].lower(), match[2].lower()})
        if nets not in NETS[stage]:
            raise NetlistError(f"{path}:{number}: a unit between {match[1]} and {match[2]} "
                               f"belongs to no capacitor of stage {stage}")
        name, side = NETS[stage][nets]
        units[name][side] += 1
        sizes.add((length(match[3], path, number), length(match[4], path, number)))

    missing = [f"{name} {side}" for name in names for side in SIDES if units[name][side] == 0]
    if missing:
        raise NetlistError(f"{path}: stage {stage} has no units of {', '.join(missing)}")
    if len(sizes) != 1:
        raise NetlistError(f"{path}: stage {stage} has units of {len(sizes)} sizes, not one")
    size = sizes.pop()
    return Capacitors(units, {name: size for name in names})


def read(integrator1=CIRCUITS / "integrator1.sp", integrator2=CIRCUITS / "integrator2.sp"):
    """The capacitors of both integrators."""
    first = read_stage(integrator1, 1)
    second = read_stage(integrator2, 2)
    return Capacitors({**first.units, **second.units}, {**first.sizes, **second.sizes})


def side_coefficients(units, side):
    """a1, c2 and b2 of one side from units[name][side], in units or in farads."""
    return Coefficients(
        input=units["Cs1"][side] / units["Ci1"][side],
        stage2=(units["Cs2"][side] + units["Cd2"][side]) / units["Ci2"][side],
        dac2=units["Cd2"][side] / units["Ci2"][side],
    )


def coefficients(units):
    """Coefficients of each side and of the differential loop, the mean of the sides."""
    positive = side_coefficients(units, "positive")
    negative = side_coefficients(units, "negative")
    differential = Coefficients(
        input=(positive.input + negative.input) / 2,
        stage2=(positive.stage2 + negative.stage2) / 2,
        dac2=(positive.dac2 + negative.dac2) / 2,
    )
    return {"positive": positive, "negative": negative, "differential": differential}


def capacitances(capacitors, unit_capacitance):
    """Capacitance in F per capacitor and side, given unit_capacitance(width, length) in F for a unit size in m."""
    return {name: {side: count * unit_capacitance(*capacitors.sizes[name]) for side, count in sides.items()}
            for name, sides in capacitors.units.items()}
