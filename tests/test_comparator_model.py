import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import comparator  # noqa: E402
from model.spice import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FCLK = 5.12e6
VDD = 1.2
SECTIONS = {
    "cornerMOSlv.lib": ["mos_tt", "mos_tt_mismatch", "mos_ss", "mos_ss_mismatch", "mos_ff", "mos_ff_mismatch",
                        "mos_sf"],
    "cornerMOShv.lib": ["mos_tt", "mos_tt_mismatch", "mos_ss", "mos_ss_mismatch", "mos_ff", "mos_ff_mismatch"],
    "cornerRES.lib": ["res_typ", "res_typ_mismatch", "res_bcs", "res_bcs_mismatch", "res_wcs", "res_wcs_mismatch"],
    "cornerCAP.lib": ["cap_typ", "cap_typ_mismatch", "cap_bcs", "cap_bcs_mismatch", "cap_wcs", "cap_wcs_mismatch"],
    "cornerHBT.lib": ["hbt_typ", "hbt_typ_mismatch"],
}


def hysteretic(up, down, flip=False, noise=0.0, seed=3):
    """A strobe function of comparators with known trips: after a low decision q goes high above
    up, after a high one it stays high above down; noise moves each trip at random."""
    up, down = np.asarray(up), np.asarray(down)
    generator = np.random.default_rng(seed)

    def strobe(number, levels):
        previous = np.zeros(levels.shape[1], dtype=bool)
        decisions = np.empty(levels.shape, dtype=bool)
        for index, level in enumerate(levels):
            jitter = generator.uniform(-noise, noise, len(up))
            previous = np.where(previous, level > down + jitter, level > up + jitter)
            decisions[index] = previous
        return ~decisions if flip else decisions

    return strobe


# TRIP SEARCH

@pytest.mark.parametrize("up, down", [
    ([1.3e-3, -4.1e-3, 0.25e-3], [1.1e-3, -4.0e-3, 0.25e-3]),
    ([-4.1e-3, 0.25e-3, 1.3e-3], [-4.0e-3, 0.25e-3, 1.1e-3]),
])
def test_trips_of_known_comparators(up, down):
    found = comparator.trips(*comparator.search(hysteretic(up, down), 3))
    resolution = 2 * comparator.PRESET / (comparator.POINTS + 1) ** comparator.ROUNDS
    assert np.all(found["resolution"] <= resolution * 1.001)
    assert found["up_trip"] == pytest.approx(up, abs=resolution)
    assert found["down_trip"] == pytest.approx(down, abs=resolution)
    assert found["offset"] == pytest.approx((np.array(up) + np.array(down)) / 2, abs=resolution)
    assert found["hysteresis"] == pytest.approx(np.array(up) - np.array(down), abs=2 * resolution)


def test_hysteresis_of_both_signs():
    found = comparator.trips(*comparator.search(hysteretic([0.5e-3, -0.5e-3], [0.3e-3, -0.2e-3]), 2))
    assert found["hysteresis"][0] == pytest.approx(0.2e-3, abs=10e-6)
    assert found["hysteresis"][1] == pytest.approx(-0.3e-3, abs=10e-6)


def test_swapped_sign_fails():
    with pytest.raises(SimulationError, match="wrong sign"):
        comparator.search(hysteretic([1e-3, 2e-3], [1e-3, 2e-3], flip=True), 2)


def test_decisions_that_do_not_follow_the_input_fail():
    def random_decisions(number, levels):
        decisions = np.random.default_rng(number).random(levels.shape) > 0.5
        decisions[np.abs(levels) >= comparator.PRESET] = levels[np.abs(levels) >= comparator.PRESET] > 0
        return decisions

    with pytest.raises(SimulationError, match="does not follow the input"):
        comparator.search(random_decisions, 4)


def test_unrepeatable_decisions_inside_the_tolerance_widen_the_bracket():
    found = comparator.trips(*comparator.search(hysteretic([1e-3], [1e-3], noise=3e-6), 1))
    assert found["up_trip"][0] == pytest.approx(1e-3, abs=found["resolution"][0] + 3e-6)
    assert found["resolution"][0] >= 3.9e-6


def test_trip_outside_the_presets_fails():
    with pytest.raises(SimulationError, match="wrong sign"):
        comparator.search(hysteretic([40e-3], [40e-3]), 1)


def test_first_round_levels():
    open_bracket = np.tile([-np.inf, np.inf], (2, 1))
    levels = comparator.ramps(open_bracket, open_bracket, True) * 1e3
    assert levels[:, 0] == pytest.approx([-32, -32, -16, 0, 16, 32, 32, 16, 0, -16, -32])
    later = comparator.ramps(np.array([[0.0, 4e-3]]), np.array([[-4e-3, 0.0]]), False) * 1e3
    assert later[:, 0] == pytest.approx([-32, 1, 2, 3, 32, -1, -2, -3])


def test_narrow_bounds_each_trip_after_its_own_previous_decision():
    up = np.array([[-1.0, 1.0]])
    down = up.copy()
    frozen = np.zeros((1, 2), dtype=bool)
    levels = np.array([-1, 0.2, 0.4, 1, 0.1, -0.3])[:, None] * 1e-3
    decisions = np.array([0, 0, 1, 1, 1, 0], dtype=bool)[:, None]
    comparator.narrow(up, down, frozen, levels, decisions)
    assert up[0] * 1e3 == pytest.approx([0.2, 0.4])
    assert down[0] * 1e3 == pytest.approx([-0.3, 0.1])


# HEADER

def kit(root):
    folder = root / "models"
    folder.mkdir(parents=True)
    for library, sections in SECTIONS.items():
        (folder / library).write_text("".join(f".LIB {section}\n.ENDL {section}\n" for section in sections))
    return folder


def header(models, mos="mos_tt", resistor="res_typ", capacitor="cap_typ", seed_option=True):
    lines = [f"* corner {mos}",
             f".lib {models}/cornerMOSlv.lib {mos}",
             f".lib {models}/cornerMOShv.lib {mos}",
             f".lib {models}/cornerRES.lib {resistor}",
             f".lib {models}/cornerCAP.lib {capacitor}",
             f".lib {models}/cornerHBT.lib hbt_typ",
             f".include {models}/sg13g2_bondpad.lib",
             ".option seed=1 method=gear reltol=1e-4" if seed_option else ".option method=gear reltol=1e-4",
             ".temp -40", ".param vdd=1.08", ".param fclk=5120000.0"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("mos, resistor, capacitor", [
    ("mos_tt", "res_typ", "cap_typ"), ("mos_ss", "res_wcs", "cap_wcs"), ("mos_ff", "res_bcs", "cap_bcs")])
def test_header_takes_the_mismatch_sections_of_its_corner(tmp_path, mos, resistor, capacitor):
    models = kit(tmp_path)
    text = comparator.mismatch_header(header(models, mos, resistor, capacitor), 17)
    assert f".lib {models}/cornerMOSlv.lib {mos}_mismatch" in text
    assert f".lib {models}/cornerMOShv.lib {mos}_mismatch" in text
    assert f".lib {models}/cornerRES.lib {resistor}_mismatch" in text
    assert f".lib {models}/cornerCAP.lib {capacitor}_mismatch" in text
    assert f".lib {models}/cornerHBT.lib hbt_typ\n" in text
    assert ".option seed=17 method=gear reltol=1e-4" in text
    assert ".temp -40\n.param vdd=1.08\n.param fclk=5120000.0\n" in text
    assert text.count("seed=") == 1


def test_header_without_a_seed_option_gets_one(tmp_path):
    text = comparator.mismatch_header(header(kit(tmp_path), seed_option=False), 5)
    assert ".option method=gear reltol=1e-4" in text
    assert text.rstrip().endswith(".option seed=5")


def test_header_without_mos_section_fails(tmp_path):
    text = "".join(line + "\n" for line in header(kit(tmp_path)).splitlines() if "cornerMOSlv" not in line)
    with pytest.raises(SimulationError, match="cornermoslv"):
        comparator.mismatch_header(text, 1)


def test_header_of_another_kit_fails(tmp_path):
    kit(tmp_path)
    with pytest.raises(SimulationError, match="nokit"):
        comparator.mismatch_header(header(tmp_path / "nokit" / "models"), 1)


def test_corner_without_mismatch_section_fails(tmp_path):
    with pytest.raises(SimulationError, match="mos_sf_mismatch"):
        comparator.mismatch_header(header(kit(tmp_path), mos="mos_sf"), 1)


@pytest.mark.parametrize("section", ["mos_tt_mismatch", "mos_tt_stat"])
def test_header_already_varied_fails(tmp_path, section):
    with pytest.raises(SimulationError, match="not a nominal"):
        comparator.mismatch_header(header(kit(tmp_path), mos=section), 1)


@pytest.mark.parametrize("seed", [1.5, "1", True, -2])
def test_seed_must_be_a_whole_number(tmp_path, seed):
    with pytest.raises(SimulationError, match="seed"):
        comparator.mismatch_header(header(kit(tmp_path)), seed)


@pytest.mark.parametrize("mos, resistor, capacitor", [
    ("mos_tt", "res_typ", "cap_typ"), ("mos_ss", "res_wcs", "cap_wcs"), ("mos_ff", "res_bcs", "cap_bcs")])
def test_installed_kit_has_the_mismatch_sections(mos, resistor, capacitor):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    text = comparator.mismatch_header(header(models, mos, resistor, capacitor), 1)
    assert f"{mos}_mismatch" in text and f"{capacitor}_mismatch" in text


def test_header_parameters():
    assert comparator.parameters(".param vdd=1.32\n.param fclk=5120000.0\n", ("vdd", "fclk")) == {
        "vdd": 1.32, "fclk": 5.12e6}
    with pytest.raises(SimulationError, match="fclk"):
        comparator.parameters(".param vdd=1.32\n", ("vdd", "fclk"))


# DECISIONS FROM THE TABLE

def write_run(path, levels, q, mid=None):
    """A table as ngspice's wrdata writes it: each copy's input and q, each after the time."""
    strobes, count = levels.shape
    rise, change, read = comparator.instants(strobes, FCLK)
    time = np.sort(np.concatenate([np.linspace(0, read[-1] + 5e-9, 4000), change, change + comparator.EDGE]))
    rows = []
    corners = np.concatenate([[0], np.column_stack([change[1:], change[1:] + comparator.EDGE]).ravel()])
    latest = np.searchsorted(rise + 2e-9, time, side="right") - 1
    for k in range(count):
        steps = np.concatenate([[levels[0, k]], np.column_stack([levels[:-1, k], levels[1:, k]]).ravel()])
        decided = np.where(latest >= 0, q[np.maximum(latest, 0), k] * VDD, VDD / 2)
        if mid is not None and k == mid[1]:
            decided = np.where(np.abs(time - read[mid[0]]) < 5e-9, VDD / 2, decided)
        rows += [np.interp(time, corners, steps), decided]
    with open(path, "w") as stream:
        for index, moment in enumerate(time):
            stream.write(" ".join(f"{moment:.12e} {row[index]:.9e}" for row in rows) + "\n")


def test_decisions_are_read_after_each_strobe(tmp_path):
    levels = np.array([[-32e-3, 1e-3], [1e-3, -2e-3], [2e-3, 5e-3], [-1e-3, 0.5e-3]])
    q = np.array([[0, 1], [1, 0], [1, 1], [0, 1]], dtype=bool)
    write_run(tmp_path / "run.table", levels, q)
    assert np.array_equal(comparator.decisions(tmp_path / "run.table", levels, FCLK, VDD), q)


def test_q_between_the_rails_fails(tmp_path):
    levels = np.array([[-32e-3], [1e-3], [2e-3]])
    write_run(tmp_path / "run.table", levels, np.array([[0], [1], [1]], dtype=bool), mid=(1, 0))
    with pytest.raises(SimulationError, match="not a logic level"):
        comparator.decisions(tmp_path / "run.table", levels, FCLK, VDD)


def test_input_other_than_planned_fails(tmp_path):
    levels = np.array([[-32e-3], [1e-3], [2e-3]])
    write_run(tmp_path / "run.table", levels, np.array([[0], [1], [1]], dtype=bool))
    with pytest.raises(SimulationError, match="not the one planned"):
        comparator.decisions(tmp_path / "run.table", levels * 2, FCLK, VDD)


def test_table_that_ends_early_fails(tmp_path):
    levels = np.array([[-32e-3], [1e-3], [2e-3]])
    write_run(tmp_path / "run.table", levels, np.array([[0], [1], [1]], dtype=bool))
    with pytest.raises(SimulationError, match="before the last decision"):
        comparator.decisions(tmp_path / "run.table", np.vstack([levels, [[3e-3]]]), FCLK, VDD)


@pytest.mark.parametrize("name", ["comparator_garbled.table", "comparator_missing.table"])
def test_garbled_or_missing_table_fails(name):
    with pytest.raises(SimulationError):
        comparator.decisions(CASES / name, np.zeros((2, 1)), FCLK, VDD)


def test_deck_gives_each_copy_its_input_and_loads():
    levels = np.array([[-32e-3, -32e-3], [1e-3, -3e-3]])
    text = comparator.deck(Path("/h.spice"), Path("/c.spice"), levels, FCLK, "run.table")
    for k in range(2):
        assert f"xcomparator_{k} inp_{k} inn_{k} strobe_{k} q_{k} qb_{k} vdd 0 comparator" in text
        assert f"xdac_{k} q_{k} qb_{k} phi2d_{k} vdd 0 positive_vrefp_b_{k} positive_vrefn_{k}\n+ " in text
        assert f"rinp_{k} inp_source_{k} inp_{k} 1000" in text
        assert f"cinp_{k} inp_{k} 0 8e-13" in text
        assert f"rstrobe_{k} strobe_source strobe_{k} 50" in text
    assert "1.000000000e-03" in text.split("vdifference_0")[1].split("\n")[0]
    assert "-3.000000000e-03" in text.split("vdifference_1")[1].split("\n")[0]
