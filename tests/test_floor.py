import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import floor  # noqa: E402
import modulator  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 5.12e6
VDD = 1.2
LOG = "Transient analysis time = 12.5\nTransient timepoints = 5000\n"


def waves(levels, pattern, steps=400):
    """phi1 high for the first half of each clock, the bit set early in phase 1, I1 held at
    levels[k] through phase 1 of clock k and moved to levels[k + 1] in its phase 2."""
    clocks = len(levels)
    time = np.arange(0, (clocks - 1 + 0.75) * PERIOD, PERIOD / steps)
    position = (time / PERIOD) % 1
    clock = np.floor(time / PERIOD).astype(int)
    phi1 = np.where((position > 0.01) & (position < 0.49), VDD, 0.0)
    bit = np.where(np.asarray(pattern)[clock] > 0, VDD, 0.0)
    levels = np.asarray(levels, dtype=float)
    following = levels[np.minimum(clock + 1, clocks - 1)]
    moving = np.clip((position - 0.5) / 0.3, 0, 1)
    i1 = np.where(position < 0.5, levels[clock], levels[clock] + moving * (following - levels[clock]))
    return time, {"phi1": phi1, "bit": bit, "i1": i1, "common": np.full_like(time, 0.5)}


def write_table(path, levels, pattern):
    time, found = waves(levels, pattern)
    with open(path, "w") as stream:
        for index, moment in enumerate(time):
            stream.write(" ".join(f"{moment:.12e} {found[name][index]:.12e}" for name in floor.COLUMNS) + "\n")
    return path


def read(path, pattern, log=LOG):
    return floor.read_run(path, log, pattern, VDD)


PATTERN = [1, 0, 0, 1, 1, 0, 1]
REFERENCE = np.array([0.0, 0.05, -0.02, 0.03, 0.10, -0.04, 0.01])
# per-clock errors of the setting against the reference, in V
ERRORS = np.array([3e-6, -1e-6, 2e-6, -4e-6, 1e-6, 0.5e-6])


def setting_levels(errors=ERRORS, reference=REFERENCE):
    return reference + np.concatenate([[0.0], np.cumsum(errors)])


# KNOWN PAIR OF TABLES

def test_known_pair_gives_the_per_clock_error(tmp_path):
    reference = read(write_table(tmp_path / "reference.table", REFERENCE, PATTERN), PATTERN)
    setting = read(write_table(tmp_path / "setting.table", setting_levels(), PATTERN), PATTERN)
    found = floor.floor([setting], [reference])
    assert found["rms"] == pytest.approx(np.sqrt(np.mean(ERRORS ** 2)), rel=1e-4)
    assert found["worst"] == pytest.approx(-4e-6, rel=1e-4)
    assert found["level"] == pytest.approx(np.cumsum(ERRORS).max(), rel=1e-4)


def test_error_is_the_setting_less_the_reference():
    errors = floor.change_error(setting_levels(), REFERENCE)
    assert errors == pytest.approx(ERRORS, abs=1e-12)
    assert floor.change_error(REFERENCE, setting_levels()) == pytest.approx(-ERRORS, abs=1e-12)


def test_i1_is_read_at_the_end_of_phase1_not_after_phase2(tmp_path):
    run = read(write_table(tmp_path / "run.table", REFERENCE, PATTERN), PATTERN)
    assert run.i1 == pytest.approx(REFERENCE, abs=1e-9)


def test_segment_points_count_the_rows_between_the_first_and_last_sample(tmp_path):
    run = read(write_table(tmp_path / "run.table", REFERENCE, PATTERN), PATTERN)
    assert run.segment_points == pytest.approx(400 * (len(REFERENCE) - 1), abs=1)
    assert (run.points, run.seconds) == (5000, 12.5)


def test_cost_pools_the_segments():
    runs = [floor.Run(i1=np.zeros(5), common=np.zeros(5), segment_points=400, points=1000, seconds=2.0),
            floor.Run(i1=np.zeros(3), common=np.zeros(3), segment_points=300, points=3000, seconds=6.0)]
    found = floor.cost(runs)
    assert found["points_per_clock"] == pytest.approx(700 / 6)
    assert found["ms_per_point"] == pytest.approx(2.0)
    assert found["seconds"] == pytest.approx(8.0)


# WORST OF UNEQUAL VALUES IN BOTH ORDERS

@pytest.mark.parametrize("values, expected", [([0.5, -2.0], -2.0), ([-2.0, 0.5], -2.0),
                                              ([2.0, -0.5], 2.0), ([-0.5, 2.0], 2.0)])
def test_worst_keeps_the_largest_magnitude_and_its_sign(values, expected):
    assert floor.worst(values) == expected


@pytest.mark.parametrize("first, second", [(5e-6, -1e-6), (-1e-6, 5e-6), (-5e-6, 1e-6), (1e-6, -5e-6)])
def test_worst_is_taken_over_both_segments(first, second):
    reference = [floor.Run(i1=np.zeros(3), common=np.zeros(3), segment_points=1, points=1, seconds=1.0)] * 2
    runs = [floor.Run(i1=np.array([0.0, error, error]), common=np.zeros(3), segment_points=1, points=1, seconds=1.0)
            for error in (first, second)]
    found = floor.floor(runs, reference)
    expected = first if abs(first) > abs(second) else second
    assert found["worst"] == expected
    assert found["level"] == expected
    assert found["rms"] == pytest.approx(np.sqrt((first ** 2 + second ** 2) / 4))


# BAD INPUT

def test_missing_table_fails(tmp_path):
    with pytest.raises(floor.MeasurementError, match="missing"):
        read(tmp_path / "absent.table", PATTERN)


@pytest.mark.parametrize("name", ["garbled.table", "empty.table", "short_row.table"])
def test_garbled_table_fails(name):
    with pytest.raises(floor.MeasurementError):
        read(CASES / name, PATTERN)


def test_table_of_other_columns_fails(tmp_path):
    path = tmp_path / "three.table"
    path.write_text("0 1 0 2 0 3\n1e-9 1 1e-9 2 1e-9 3\n")
    with pytest.raises(floor.MeasurementError, match="not 8"):
        read(path, PATTERN)


def test_bit_that_differs_from_the_pattern_fails(tmp_path):
    path = write_table(tmp_path / "run.table", REFERENCE, PATTERN)
    with pytest.raises(floor.MeasurementError, match="the bit at clock 2"):
        read(path, [1, 0, 1, 1, 1, 0, 1])


def test_too_few_clocks_fails(tmp_path):
    path = write_table(tmp_path / "run.table", REFERENCE, PATTERN)
    with pytest.raises(floor.MeasurementError, match="phi1 fell 7 times"):
        read(path, PATTERN + [1])


def test_log_without_points_fails(tmp_path):
    path = write_table(tmp_path / "run.table", REFERENCE, PATTERN)
    with pytest.raises(floor.MeasurementError, match="no transient points"):
        read(path, PATTERN, log="Transient analysis time = 12.5\n")


def test_samples_of_unequal_length_fail():
    with pytest.raises(floor.MeasurementError):
        floor.change_error(REFERENCE, REFERENCE[:-1])


def test_a_sample_that_is_not_finite_fails():
    with pytest.raises(floor.MeasurementError, match="not finite"):
        floor.change_error(np.array([0.0, np.nan, 0.1]), np.zeros(3))


# DECK

def test_bit_changes_ten_ns_into_phase1_of_its_clock_only_where_it_changes():
    text = floor.bit_lines([1, 1, 0, 0, 1], PERIOD)
    times = [float(point.split()[0]) for point in text[4:-1].split("\n+ ")]
    ramp = modulator.RAMP
    expected = [0, ramp + 2 * PERIOD + 10e-9, ramp + 2 * PERIOD + 11e-9, ramp + 4 * PERIOD + 10e-9, ramp + 4 * PERIOD + 11e-9]
    assert times == pytest.approx(expected, abs=1e-15)
    assert text.split("\n+ ")[1].split()[1] == "1" and text.split("\n+ ")[2].split()[1] == "0"


@pytest.mark.parametrize("warm", [0, 161, 584])
def test_sine_phase_puts_the_record_value_at_the_end_of_phase1(warm):
    tone, _, _ = floor.ideal_loop()
    phase = np.radians(floor.input_phase(warm, PERIOD))
    frequency = floor.CYCLES / (floor.RECORD * PERIOD)
    clocks = np.arange(10)
    instants = modulator.RAMP + clocks * PERIOD + PERIOD / 2
    deck_input = 0.3 * np.sin(2 * np.pi * frequency * instants + phase)
    assert deck_input == pytest.approx(tone[warm + clocks], abs=1e-9)


def test_segments_centre_on_the_input_peaks_with_a_warm_up_near_zero():
    tone, _, i1 = floor.ideal_loop()
    positive, negative = floor.segments(i1)
    assert np.all(tone[positive.first:positive.first + positive.clocks] > 0.28)
    first_cycle = len(tone) // floor.CYCLES
    assert np.argmax(tone[:first_cycle]) in range(positive.first, positive.first + positive.clocks)
    assert np.all(tone[negative.first:negative.first + negative.clocks] < -0.28)
    assert np.argmin(tone[:first_cycle]) in range(negative.first, negative.first + negative.clocks)
    for segment in (positive, negative):
        assert floor.WARM_SHORTEST <= segment.first - segment.warm <= floor.WARM_LONGEST
        window = i1[segment.first - floor.WARM_LONGEST:segment.first - floor.WARM_SHORTEST + 1]
        assert abs(i1[segment.warm]) == np.abs(window).min()


def test_warm_start_without_room_fails():
    with pytest.raises(floor.MeasurementError):
        floor.warm_start(np.ones(100), 20)


@pytest.fixture
def netlist(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text()
                               for cell in ("cgm_bias", "ota", "comparator", "clock_gen", "dac_drive")))
    return cells


def test_deck_setting_is_the_modulator_deck(netlist):
    modulator_deck = modulator.deck("header", netlist, 24, 1 / PERIOD, 0.5, 1.2, "table")
    options = next(line for line in modulator_deck.splitlines() if line.startswith(".options")).split()[1:]
    setting = floor.settings(PERIOD, netlist)["deck"]
    assert options == setting.options.split()
    assert setting.maximum_step is None and setting.print_step == modulator.DECK.print_step
    model = next(line for line in modulator_deck.splitlines() if line.startswith(".model step_guard_model"))
    assert setting.lines[1] == model
    transient = next(line for line in modulator_deck.splitlines() if line.startswith(".tran")).split()
    assert float(transient[1]) == pytest.approx(setting.print_step)


def test_the_guard_watches_this_deck_s_gates(netlist):
    words = floor.settings(PERIOD, netlist)["deck"].lines[0].split()
    assert {"clk", "q", "qb", "xclock.nand1", "phi2d", "negative_vrefn"} <= set(words)
    assert "xclock.phase1_rc_b" in words[-6:]


def test_a_missing_netlist_fails_the_settings(tmp_path):
    with pytest.raises(modulator.MeasurementError):
        floor.settings(PERIOD, tmp_path / "absent.spice")


def test_maximum_step_and_extra_lines_reach_the_deck():
    setting = floor.Setting("probe", "a probe", "method=gear reltol=1e-4", ("nbound bound 0 step_bound",), 0.5e-9)
    segment = floor.Segment("positive", 161, 201, 8)
    _, bits, _ = floor.ideal_loop()
    text = floor.deck("header", "netlist", setting, segment, bits, 1.2, 0.5, PERIOD, "floor.table")
    transient = next(line for line in text.splitlines() if line.startswith(".tran")).split()
    assert transient[4] == "5e-10" and transient[5] == "uic"
    assert float(transient[3]) == pytest.approx(modulator.RAMP + (40 - 0.25) * PERIOD)
    assert "\nnbound bound 0 step_bound\n" in text
    assert ".options rshunt=1e12 method=gear reltol=1e-4\n" in text


def test_every_rung_is_measured_against_the_next_and_candidates_against_the_reference():
    pairs = floor.comparisons(["a", "b", "c"], "b", ["x", "y"])
    assert pairs == [("a", "b"), ("b", "c"), ("x", "b"), ("y", "b")]


def test_every_named_setting_exists(netlist):
    known = floor.settings(PERIOD, netlist)
    assert set(floor.LADDER) <= set(known) and set(floor.CANDIDATES) <= set(known)
    assert floor.REFERENCE in floor.LADDER[:-1]


# HARMONIC PROJECTION

def test_harmonic_of_a_known_record():
    phase = 2 * np.pi * 80 * np.arange(2 ** 14) / 2 ** 14
    record = 0.3 * np.sin(phase) + 0.3e-3 * np.sin(3 * phase) + 3e-3 * np.sin(2 * phase)
    assert floor.harmonic_dbc(record, 80) == pytest.approx(-60.0, abs=0.01)
    assert floor.harmonic_dbc(record, 80, order=2) == pytest.approx(-40.0, abs=0.01)


def test_fit_recovers_known_odd_terms():
    random = np.random.default_rng(3)
    inputs = np.concatenate([np.full(40, 0.3), np.full(40, -0.29)])
    levels = 0.6 * random.choice([-1, 1], 80)
    i1 = random.uniform(-0.2, 0.2, 80)
    coefficients = np.array([2e-4, -3e-6, 5e-6, 1e-5, -2e-5, 4e-5])
    errors = floor.odd_basis(inputs, levels, i1) @ coefficients
    found, left = floor.residual_fit(inputs, levels, i1, errors)
    assert found == pytest.approx(coefficients, rel=1e-6, abs=1e-12)
    assert left < 1e-12


def test_fit_with_too_few_errors_fails():
    with pytest.raises(floor.MeasurementError, match="too few"):
        floor.residual_fit(np.ones(5), np.ones(5), np.ones(5), np.ones(5))


def test_input_referred_cubic_gives_its_third_harmonic():
    # e = k u³ on I1 is u³ k / a1 at the input, whose third harmonic is k A² / (4 a1) of the tone
    cubic = 7e-6 / 0.3 ** 3
    coefficients = np.array([cubic, 0, 0, 0, 0, 0])
    a1 = 0.15
    _, input_dbc = floor.projected_third(coefficients, length=2 ** 14, cycles=20)
    assert input_dbc == pytest.approx(20 * np.log10(cubic * 0.3 ** 2 / (4 * a1)), abs=0.05)


def test_loop_shows_a_large_cubic():
    cubic = 0.15 * 0.01  # an input-referred 0.01 u³, -73 dBc
    loop_dbc, input_dbc = floor.projected_third(np.array([cubic, 0, 0, 0, 0, 0]))
    assert input_dbc == pytest.approx(-72.96, abs=0.05)
    assert loop_dbc == pytest.approx(input_dbc, abs=2.5)


def test_errors_file_round_trip(tmp_path):
    path = tmp_path / "errors.txt"
    path.write_text("segment clock input bit i1_reference delta_reference deck gear4\n"
                    "positive 169 2.9e-01 1 1.0e-01 -4.5e-02 16.5 -2.0\n"
                    "negative 578 -2.9e-01 -1 -1.0e-01 4.5e-02 -15.0 1.5\n")
    inputs, bits, i1, errors = floor.read_errors(path)
    assert list(bits) == [1, -1] and list(i1) == [0.1, -0.1] and list(inputs) == [0.29, -0.29]
    assert errors["deck"] == pytest.approx([16.5e-6, -15e-6]) and errors["gear4"] == pytest.approx([-2e-6, 1.5e-6])


@pytest.mark.parametrize("text", ["", "segment clock input bit i1_reference delta_reference deck\n",
                                  "segment clock input bit i1_reference delta_reference deck\npositive 1 0.3 1 0.1 0.0\n",
                                  "segment clock input bit i1_reference delta_reference deck\npositive 1 0.3 1 0.1 0.0 nan-ish\n"])
def test_missing_or_garbled_errors_file_fails(tmp_path, text):
    path = tmp_path / "errors.txt"
    path.write_text(text)
    with pytest.raises(floor.MeasurementError):
        floor.read_errors(path)
    with pytest.raises(floor.MeasurementError, match="missing"):
        floor.read_errors(tmp_path / "absent.txt")
