import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import noise  # noqa: E402
from model.spice import SimulationError  # noqa: E402

FREQUENCY = np.logspace(0, 10, 201)
WHITE = 10e-9
CORNER = 5e3
POLE = 50e6
FCLK = 5.12e6


def flicker_and_white(frequency=FREQUENCY, white=WHITE, corner=CORNER):
    return white * np.sqrt(1 + corner / frequency)


def write_raw(path, vectors, plot="Noise Spectral Density Curves", flags="real"):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: today", f"Plotname: {plot}", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


# INTEGRALS

@pytest.mark.parametrize("low, high", [(78.125, 20e3), (20, 20e3), (1000.5, 7777.0)])
def test_band_power_of_white_and_flicker(low, high):
    exact = WHITE ** 2 * ((high - low) + CORNER * np.log(high / low))
    assert noise.band_power(FREQUENCY, flicker_and_white(), low, high) == pytest.approx(exact, rel=0.01)


def test_band_power_of_a_single_pole_above_the_band():
    density = WHITE / np.sqrt(1 + (FREQUENCY / POLE) ** 2)
    exact = WHITE ** 2 * POLE * (np.arctan(10e9 / POLE) - np.arctan(20e3 / POLE))
    assert noise.band_power(FREQUENCY, density, 20e3, 10e9) == pytest.approx(exact, rel=0.01)


def test_band_power_with_zeros_stays_linear():
    density = np.where(FREQUENCY < 1e3, 0.0, WHITE)
    assert noise.band_power(FREQUENCY, density, 2e3, 1e4) == pytest.approx(WHITE ** 2 * 8e3, rel=1e-9)


@pytest.mark.parametrize("low, high", [(0.5, 20e3), (100, 2e10), (20e3, 100)])
def test_band_outside_the_sweep_fails(low, high):
    with pytest.raises(SimulationError, match="not inside the sweep"):
        noise.band_power(FREQUENCY, flicker_and_white(), low, high)


def test_garbled_spectrum_fails():
    density = flicker_and_white()
    density[50] = np.nan
    with pytest.raises(SimulationError):
        noise.band_power(FREQUENCY, density, 20, 20e3)
    with pytest.raises(SimulationError, match="do not rise"):
        noise.band_power(FREQUENCY[::-1], flicker_and_white()[::-1], 20, 20e3)


def test_white_floor_and_flicker_corner():
    density = flicker_and_white(corner=300e3) / np.sqrt(1 + (FREQUENCY / POLE) ** 2)
    white, corner = noise.white_and_corner(FREQUENCY, density, 10e6)
    assert white == pytest.approx(WHITE, rel=0.01)
    assert corner == pytest.approx(300e3, rel=0.03)


@pytest.mark.parametrize("alpha", [0.6, 1.0])
def test_fitted_flicker_gives_the_band_power(alpha):
    density = WHITE * np.sqrt(1 + (300e3 / FREQUENCY) ** alpha)
    k, found = noise.flicker_fit(FREQUENCY, density, WHITE, noise.FIT)
    assert found == pytest.approx(alpha, rel=1e-6)
    exact = noise.band_power(FREQUENCY, density, 78.125, 20e3)
    assert noise.fitted_power(k, found, WHITE, 78.125, 20e3) == pytest.approx(exact, rel=0.01)


def test_fit_without_flicker_fails():
    with pytest.raises(SimulationError, match="no flicker"):
        noise.flicker_fit(FREQUENCY, np.full_like(FREQUENCY, WHITE), WHITE, noise.FIT)


# RAW FILES

ONE_TRANSISTOR = {
    "frequency": [1.0, 10.0, 100.0],
    "inoise_spectrum": [2.017699460056208e-07, 6.863753427324666e-08, 3.333333333333333e-08],
    "onoise_m1": [3.026549190084311e-08, 1.029563014098700e-08, 5.0e-09],
    "onoise_m1_flicker": [3.0e-08, 9.486832980505137e-09, 3.0e-09],
    "onoise_m1_thermal": [4.0e-09, 4.0e-09, 4.0e-09],
    "onoise_spectrum": [3.026549190084311e-08, 1.029563014098700e-08, 5.0e-09],
}


def test_raw_file_is_read(tmp_path):
    write_raw(tmp_path / "spectrum.raw", ONE_TRANSISTOR)
    vectors = noise.rawfile(tmp_path / "spectrum.raw")
    assert list(vectors) == ["frequency", "inoise_spectrum", "onoise_m1", "onoise_m1_flicker",
                             "onoise_m1_thermal", "onoise_spectrum"]
    assert vectors["frequency"] == pytest.approx([1, 10, 100])
    assert vectors["onoise_m1_flicker"] == pytest.approx([3e-8, 9.486833e-9, 3e-9])


@pytest.mark.parametrize("garbled", [True, False])
def test_garbled_or_missing_raw_file_fails(tmp_path, garbled):
    path = tmp_path / "noise.raw"
    if garbled:
        write_raw(path, ONE_TRANSISTOR)
        path.write_text(path.read_text().replace("9.486832980505137e-09", "9.48683e-09nan-ish"))
    with pytest.raises(SimulationError):
        noise.rawfile(path)


def test_raw_file_with_missing_values_fails(tmp_path):
    write_raw(tmp_path / "spectrum.raw", ONE_TRANSISTOR)
    text = (tmp_path / "spectrum.raw").read_text()
    (tmp_path / "short.raw").write_text(text.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(SimulationError, match="numbers, not"):
        noise.rawfile(tmp_path / "short.raw")


@pytest.mark.parametrize("plot, flags, message", [
    ("Integrated Noise", "real", "no noise spectra"), ("Noise Spectral Density Curves", "complex", "complex")])
def test_raw_file_of_another_kind_fails(tmp_path, plot, flags, message):
    write_raw(tmp_path / "other.raw", {"frequency": [1.0, 2.0], "onoise_spectrum": [1e-9, 1e-9]}, plot, flags)
    with pytest.raises(SimulationError, match=message):
        noise.rawfile(tmp_path / "other.raw")


# DEVICES AND PARTS

def test_devices_and_parts_are_told_apart():
    ones = np.ones(3)
    vectors = {"frequency": ones, "onoise_spectrum": ones, "inoise_spectrum": ones,
               "onoise_n.x1.nsg13_lv_pmos": ones, "onoise_n.x1.nsg13_lv_pmos_flicker": ones,
               "onoise_n.x1.nsg13_lv_pmos_igs": ones, "onoise_rrefp": ones, "onoise_rrefp_thermal": ones,
               "onoise_n.xbias.xr1.nr1": ones}
    _, _, _, devices, parts = noise.spectra(vectors)
    assert set(devices) == {"n.x1.nsg13_lv_pmos", "rrefp", "n.xbias.xr1.nr1"}
    assert set(parts) == {"n.x1.nsg13_lv_pmos_flicker", "n.x1.nsg13_lv_pmos_igs", "rrefp_thermal", "n.xbias.xr1.nr1"}


def test_spectra_without_totals_fail():
    with pytest.raises(SimulationError, match="inoise_spectrum"):
        noise.spectra({"frequency": FREQUENCY, "onoise_spectrum": FREQUENCY})


def test_integrated_currents_are_found_by_their_slope():
    parts = {"white": np.full_like(FREQUENCY, WHITE), "flicker": WHITE * np.sqrt(1e3 / FREQUENCY),
             "current": WHITE * 1e3 / FREQUENCY, "current_flicker": WHITE * (1e3 / FREQUENCY) ** 1.5}
    assert noise.current_parts(FREQUENCY, parts) == {"current", "current_flicker"}


def test_clocked_scales_currents_below_the_clock():
    parts = {"m_thermal": np.full_like(FREQUENCY, WHITE), "m_igs": WHITE * 1e3 / FREQUENCY}
    density, devices, scaled, currents = noise.clocked(FREQUENCY, {"m": None}, parts, FCLK)
    assert currents == {"m_igs"}
    low = np.searchsorted(FREQUENCY, 1e3)
    assert scaled["m_igs"][low] == pytest.approx(WHITE * 2 * np.pi * FREQUENCY[low] / FCLK, rel=1e-9)
    assert scaled["m_igs"][-1] == pytest.approx(parts["m_igs"][-1])
    assert scaled["m_thermal"] == pytest.approx(parts["m_thermal"])
    assert devices["m"] == pytest.approx(density)


# ESTIMATE

def spectra_of(gain=noise.GAIN, rppd=1e-12, extra=0.0):
    """Output spectra of a device pair and the poly resistor, input referred through gain."""
    amplifier = flicker_and_white() * gain
    switch = np.full_like(FREQUENCY, 2e-9)
    resistor = np.full_like(FREQUENCY, rppd)
    total = np.sqrt(amplifier ** 2 + switch ** 2 + resistor ** 2)
    devices = {"m1": amplifier, "s1": switch, noise.RPPD: resistor}
    parts = {"m1_flicker": amplifier, "s1": switch, noise.RPPD: resistor}
    return total * (1 + extra), total / gain, devices, parts


def test_estimate_of_a_known_spectrum():
    density, input_density, devices, parts = spectra_of()
    found = noise.estimate(FREQUENCY, density, input_density, devices, parts)
    assert found["gain"] == pytest.approx(noise.GAIN, rel=1e-9)
    inside = noise.band_power(FREQUENCY, density, 20e3, 10e9)
    assert found["sampled_variance"] == pytest.approx(inside / noise.GAIN ** 2, rel=1e-9)
    power = found["in_band"](78.125)
    assert power == pytest.approx(noise.band_power(FREQUENCY, input_density, 78.125, 20e3), rel=1e-9)
    assert 0 < found["rppd_share_in_band"] < 1e-6
    assert max(found["shares_in_band"], key=found["shares_in_band"].get) == "m1"
    assert sum(found["shares_in_band"].values()) == pytest.approx(1, rel=1e-3)
    assert found["flicker_exponent"] == pytest.approx(1, rel=0.05)
    assert found["fitted_in_band"](78.125) == pytest.approx(power, rel=0.05)


def test_estimate_with_twice_the_gain_fails():
    density, input_density, devices, parts = spectra_of()
    with pytest.raises(SimulationError, match="low-frequency gain"):
        noise.estimate(FREQUENCY, density, input_density / 2, devices, parts)


def test_estimate_whose_gain_is_not_flat_fails():
    density, input_density, devices, parts = spectra_of()
    input_density = input_density * np.where(FREQUENCY < 1e3, 1.1, 1)
    with pytest.raises(SimulationError, match="gain varies"):
        noise.estimate(FREQUENCY, density, input_density, devices, parts)


def test_estimate_without_poly_resistor_noise_fails():
    density, input_density, devices, parts = spectra_of(rppd=0.0)
    with pytest.raises(SimulationError, match="makes no noise"):
        noise.estimate(FREQUENCY, density, input_density, devices, parts)
    del devices[noise.RPPD], parts[noise.RPPD]
    with pytest.raises(SimulationError, match="lists no contribution"):
        noise.estimate(FREQUENCY, density, input_density, devices, parts)


def test_estimate_whose_parts_do_not_add_up_fails():
    density, input_density, devices, parts = spectra_of(extra=0.05)
    with pytest.raises(SimulationError, match="do not add up"):
        noise.estimate(FREQUENCY, density, input_density * 1.05, devices, parts)


# HOLD

HOLD = {"cmfb_early": 0.7518, "cmfb_found": 0.7516, "ocm_found": 0.4952, "summing_found": 0.17, "output_cm": 0.4948,
        "output_difference": 2e-5, "summing_cm": 0.1702, "plate_drop": 1e-8, "summing_switch_drop": -5e-9}


def test_hold_at_the_transient_levels_passes():
    noise.check_hold(HOLD)


@pytest.mark.parametrize("name, value, message", [
    ("cmfb_early", 0.748, "did not settle"), ("output_cm", 0.51, "output common mode"),
    ("summing_cm", 0.2, "summing nodes"), ("output_difference", -0.08, "differential output"),
    ("plate_drop", 0.3, "VREFP"), ("summing_switch_drop", 0.01, "summing switch"), ("summing_found", -1, "failed")])
def test_hold_away_from_the_transient_fails(name, value, message):
    with pytest.raises(SimulationError, match=message):
        noise.check_hold(HOLD | {name: value})


def test_deck_uses_no_klu_and_holds_phase_2():
    text = noise.deck(Path("/h.spice"), Path("/c.spice"), FCLK, "out.raw", "held.raw")
    assert "klu" not in text.lower()
    assert "noise v(outp,outn) vrefp_source dec 20 1 1e+10 1" in text
    assert "noise v(held) vrefp_source dec 20 1 1e+10 1" in text
    assert "alter vphi2 dc = $high" in text and "alter vphi1 dc = 0" in text
    assert "alter @vpositive_vrefp_b[pulse] = [ 0 0 0 1n 1n 1u 2u ]" in text
    assert "rdc_p outp xintegrator.ota_inn 1e+10 noisy=0" in text
