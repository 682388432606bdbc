import sys
from dataclasses import astuple
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import capacitors, loop  # noqa: E402

INTEGRATOR1 = ROOT / "circuits" / "integrator1.sp"
INTEGRATOR2 = ROOT / "circuits" / "integrator2.sp"


def edited(tmp_path, source, change):
    """A copy of a netlist with its lines passed through change, which returns the lines to keep."""
    lines = source.read_text().splitlines()
    kept = change(lines)
    assert kept != lines
    copy = tmp_path / source.name
    copy.write_text("\n".join(kept) + "\n")
    return copy


def without(*names):
    return lambda lines: [line for line in lines if line.split(" ")[0] not in names]


# DRAWN NETLISTS

def test_units_of_the_drawn_netlists():
    found = capacitors.read()
    expected = {"Cs1": 6, "Ci1": 40, "Cs2": 7, "Cd2": 3, "Ci2": 20}
    assert found.units == {name: {"positive": count, "negative": count} for name, count in expected.items()}
    assert found.sizes["Cs1"] == found.sizes["Ci1"] == pytest.approx((12.86e-6, 12.86e-6), rel=1e-12)
    assert found.sizes["Cs2"] == found.sizes["Cd2"] == found.sizes["Ci2"]
    assert found.sizes["Ci2"] == pytest.approx((5.11e-6, 5.11e-6), rel=1e-12)


def test_coefficients_of_the_drawn_netlists():
    found = capacitors.coefficients(capacitors.read().units)
    for side in ("positive", "negative", "differential"):
        assert found[side].input == pytest.approx(0.15, abs=1e-15)
        assert found[side].stage2 == pytest.approx(0.5, abs=1e-15)
        assert found[side].dac2 == pytest.approx(0.15, abs=1e-15)


def test_model_defaults_are_the_drawn_units():
    assert loop.Parameters().units == capacitors.read().units


def test_capacitances_from_a_unit_capacitance():
    def unit_capacitance(width, length):
        return 250e-15 if width * length > 1e-10 else 40e-15

    found = capacitors.capacitances(capacitors.read(), unit_capacitance)
    assert found["Cs1"]["positive"] == pytest.approx(1.5e-12, rel=1e-12)
    assert found["Ci1"]["negative"] == pytest.approx(10e-12, rel=1e-12)
    assert found["Cd2"]["positive"] == pytest.approx(0.12e-12, rel=1e-12)
    assert found["Ci2"]["negative"] == pytest.approx(0.8e-12, rel=1e-12)


# CHANGED NETLISTS

def test_cd2_drawn_as_one_unit(tmp_path):
    copy = edited(tmp_path, INTEGRATOR2, without("xdac_p2", "xdac_p3", "xdac_n2", "xdac_n3"))
    found = capacitors.read(integrator2=copy)
    assert found.units["Cd2"] == {"positive": 1, "negative": 1}
    assert found.units["Cs2"] == {"positive": 7, "negative": 7}
    differential = capacitors.coefficients(found.units)["differential"]
    assert differential.stage2 == pytest.approx(0.4, abs=1e-15)
    assert differential.dac2 == pytest.approx(0.05, abs=1e-15)
    assert differential.input == pytest.approx(0.15, abs=1e-15)


def test_sides_are_kept_apart(tmp_path):
    first = edited(tmp_path, INTEGRATOR1, without("xsample_n6"))
    second = edited(tmp_path, INTEGRATOR2, without("xintegrate_n20", "xdac_n3"))
    found = capacitors.coefficients(capacitors.read(first, second).units)
    assert astuple(found["positive"]) == pytest.approx((0.15, 0.5, 0.15), abs=1e-15)
    assert astuple(found["negative"]) == pytest.approx((5 / 40, 9 / 19, 2 / 19), abs=1e-15)
    assert astuple(found["differential"]) == pytest.approx((0.1375, 0.486842105, 0.127631579), abs=1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(capacitors.NetlistError, match="does not exist"):
        capacitors.read(integrator1=tmp_path / "integrator1.sp")


@pytest.mark.parametrize("garbled", [
    "xdac_p1 bottom_plate_p dac_plate_p cap_cmim w=5.11u",
    "xdac_p1 bottom_plate_p dac_plate_p cap_cmim w=5.11q l=5.11u",
    "xdac_p1 bottom_plate_p dac_plate_p cap_cmim w=5.11u l=5.11u m=2",
    "xdac_p1 bottom_plate_p cap_cmim w=5.11u l=5.11u",
])
def test_garbled_unit_fails(tmp_path, garbled):
    copy = edited(tmp_path, INTEGRATOR2,
                  lambda lines: [garbled if line.startswith("xdac_p1 ") else line for line in lines])
    with pytest.raises(capacitors.NetlistError, match="cannot read|not a SPICE number"):
        capacitors.read(integrator2=copy)


def test_unit_of_no_capacitor_fails(tmp_path):
    copy = edited(tmp_path, INTEGRATOR2, lambda lines: lines + ["xstray bottom_plate_p vss cap_cmim w=5.11u l=5.11u"])
    with pytest.raises(capacitors.NetlistError, match="belongs to no capacitor"):
        capacitors.read(integrator2=copy)


def test_stage1_netlist_read_as_stage2_fails():
    with pytest.raises(capacitors.NetlistError, match="belongs to no capacitor"):
        capacitors.read(integrator2=INTEGRATOR1)


def test_missing_capacitor_fails(tmp_path):
    copy = edited(tmp_path, INTEGRATOR2, lambda lines: [line for line in lines if not line.startswith("xintegrate_n")])
    with pytest.raises(capacitors.NetlistError, match="Ci2 negative"):
        capacitors.read(integrator2=copy)


def test_second_unit_size_fails(tmp_path):
    def widened(lines):
        return [line.replace("w=12.86u", "w=12.9u") if line.startswith("xsample_n6 ") else line for line in lines]

    copy = edited(tmp_path, INTEGRATOR1, widened)
    with pytest.raises(capacitors.NetlistError, match="2 sizes"):
        capacitors.read(integrator1=copy)
