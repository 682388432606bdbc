import math
import os
import sys
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import bench, loop, spectrum  # noqa: E402


# GAIN TABLE

def test_gain_table_keeps_a_rising_output_only():
    transfer = SimpleNamespace(output=np.array([-0.8, -0.5, 0.0, 0.5, 0.4, 0.45, 0.6, 0.7]),
                               gain=np.array([5.0, 900, 3000, 900, 1.0, 1.0, 50, 5]))
    table = bench.gain_table(transfer)
    assert table.levels == [-0.8, -0.5, 0.0, 0.5, 0.6, 0.7]
    assert table(0.0) == 3000


def test_gain_table_drops_a_gain_that_is_not_positive():
    transfer = SimpleNamespace(output=np.array([-0.5, 0.0, 0.5, 0.7]), gain=np.array([100, 3000, 100, -2.0]))
    assert bench.gain_table(transfer).levels == [-0.5, 0.0, 0.5]


# SETTLING WINDOW

def test_window_is_the_measured_time_when_the_equation_does_not_slew():
    step = SimpleNamespace(change_slow=np.array([0.18, -0.18]), slew_rate=42e6, time_constant=6e-9,
                           effective_time=73e-9)
    assert bench.settling_window(step) == pytest.approx(73e-9)


def test_window_adds_back_the_slewing_that_the_equation_works_out():
    step = SimpleNamespace(change_slow=np.array([0.1, -0.3]), slew_rate=20e6, time_constant=5e-9,
                           effective_time=60e-9)
    assert bench.settling_window(step) == pytest.approx(60e-9 + (0.3 - 0.1) / 20e6)


# NOISE BUDGET

def test_sampling_noise_is_two_kt_over_cs1_and_its_band_share():
    capacitance = {"Cs1": 1.5e-12, "Cs2": 0.28e-12, "Cd2": 0.12e-12}
    integrating = {"sampled_variance": 2e-8, "fitted_in_band": lambda low, high: 5e-10}
    budget = bench.noise_budget(300.0, capacitance, integrating, 5.12e6, 128, 2**16)
    kt = 1.380649e-23 * 300.0
    assert budget["sampling"] == pytest.approx((2 * kt / 1.5e-12, 2 * kt / 1.5e-12 / 128))
    assert budget["integrating_wideband"] == pytest.approx((2e-8, 2e-8 / 128))
    assert budget["integrating_in_band"] == pytest.approx((5e-10 * 128, 5e-10))
    assert budget["stage2"][0] == pytest.approx(4 * kt / 0.4e-12)


def test_in_band_noise_is_integrated_from_the_lowest_bin_to_the_band_edge():
    seen = []
    integrating = {"sampled_variance": 0.0, "fitted_in_band": lambda low, high: seen.append((low, high)) or 0.0}
    bench.noise_budget(300.0, {"Cs1": 1e-12, "Cs2": 1e-13, "Cd2": 1e-13}, integrating, 5.12e6, 128, 2**16)
    assert seen == [(pytest.approx(78.125), 20e3)]


def test_full_scale_sine_is_zero_dbfs():
    assert bench.dbfs(0.6 ** 2 / 2) == pytest.approx(0.0)
    assert bench.dbfs(0.6 ** 2 / 2 / 100) == pytest.approx(-20.0)


# CAPACITOR MATCHING

def test_unit_mismatch_falls_with_the_square_root_of_area():
    assert bench.unit_mismatch((10e-6, 10e-6)) == pytest.approx(0.001)
    assert bench.unit_mismatch((5e-6, 5e-6)) == pytest.approx(0.002)


# RECORD

def test_saved_parameters_come_back_equal():
    parameters = loop.Parameters(gain1=loop.GainTable([-0.7, 0.0, 0.7], [20, 3000, 20]),
                                 gain2=loop.GainTable([-0.8, 0.0, 0.8], [30, 4000, 30]),
                                 clip1=0.7, offset=-0.004, input_noise=3e-4)
    back = bench.restored(bench.saved(parameters))
    assert back.gain1(0.35) == parameters.gain1(0.35) and back.gain2(-0.4) == parameters.gain2(-0.4)
    assert (back.clip1, back.offset, back.input_noise) == (0.7, -0.004, 3e-4)
    assert math.isinf(back.clip2)


# FAILURES

def test_the_bench_fails_without_the_corner(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() == 1


def test_the_bench_fails_when_ngspice_fails(monkeypatch, tmp_path):
    ngspice = tmp_path / "ngspice"
    ngspice.write_text("#!/bin/sh\necho 'Error: no such subcircuit'\nexit 0\n")
    ngspice.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    for name, value in (("HEADER", "header.spice"), ("NETLIST", "cells.spice"), ("DIR", str(tmp_path)),
                        ("TEMP", "27"), ("VREFP", "0.8"), ("VREFN", "0.2"), ("FCLK", "5.12e6")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert bench.main() == 1


# AMPLITUDE SWEEP

def test_amplitude_sweep_columns_are_seeds_1_to_8_then_9_to_16_then_1_to_8_quiet():
    parameters = loop.Parameters(input_noise=2e-3, mismatch1=0.002)
    found = bench.amplitude_sweep(parameters, 128, amplitudes_dbfs=(-6, -3))
    assert found["bits"].shape == (2, 24, 2**16)
    tone = spectrum.sine(10 ** (-3 / 20), spectrum.CYCLES, spectrum.LENGTH)
    assert np.array_equal(found["bits"][1, 8], loop.run(parameters, tone, 9)[0])
    assert np.array_equal(found["bits"][1, 16], loop.run(replace(parameters, input_noise=0.0), tone, 1)[0])
    for name, columns in (("sndr", slice(0, 8)), ("check_sndr", slice(8, 16)), ("quiet_sndr", slice(16, 24))):
        assert found[name][1] == spectrum.averaged_sndr(found["bits"][1, columns], spectrum.CYCLES, 128)[0]


def test_amplitude_sweep_peak_and_spread():
    found = bench.amplitude_sweep(loop.Parameters(input_noise=2e-3), 128, amplitudes_dbfs=(-6, -3))
    # the input noise sets the SNDR, so 3 dB more signal gives 3 dB more SNDR
    assert found["sndr"][1] - found["sndr"][0] == pytest.approx(3, abs=0.3)
    assert found["at_peak"] == 1 and found["peak"] == found["sndr"][1]
    assert found["peak_amplitude"] == pytest.approx(10 ** (-3 / 20))
    assert abs(found["peak"] - found["check_peak"]) < 0.5
    assert np.all(found["quiet_sndr"] > found["sndr"] + 10)
    assert np.all(found["quantization"] < found["noise"] / 10)
