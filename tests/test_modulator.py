import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import modulator  # noqa: E402
from model import loop  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 5.12e6
VDD = 1.2


def waves(pattern, clocks, i1_phase1=0.1, i1_phase2=0.3, current=100e-6):
    """A clean run: phi1 high for the first half of each clock, the bit set just after phi1 rises,
    I1 held during phase 1 and moved during phase 2."""
    step = PERIOD / 400
    time = np.arange(0, (clocks + 0.9) * PERIOD, step)
    position = (time / PERIOD) % 1
    clock = np.floor(time / PERIOD).astype(int)
    phi1 = np.where((position > 0.01) & (position < 0.49), VDD, 0.0)
    pattern = np.asarray(pattern)
    bit = np.where(pattern[clock % len(pattern)] > 0, VDD, 0.0)
    bit[position < 0.03] = np.where(pattern[(clock[position < 0.03] - 1) % len(pattern)] > 0, VDD, 0.0)
    i1 = np.where(position < 0.5, i1_phase1, i1_phase2)
    idd = np.full_like(time, current)
    i2 = 0.01 * (clock % 3) - 0.01
    return time, {"phi1": phi1, "bit": bit, "i1": i1, "i2": i2, "idd": idd}


def write_table(path, time, columns):
    with open(path, "w") as stream:
        for index, moment in enumerate(time):
            stream.write(" ".join(f"{moment:.9e} {columns[name][index]:.9e}" for name in modulator.COLUMNS) + "\n")


# DENSITY

def test_density_of_a_known_stream():
    time, found = waves([1, 1, 0, 1, 0, 1, 1, 0], 96)
    figures = modulator.measure(time, found, VDD, 96, 16)
    assert figures["density"] == pytest.approx(0.625, abs=1e-12)
    assert figures["clocks_counted"] == 80


def test_density_is_not_inverted():
    time, found = waves([1, 0, 0, 0], 48)
    assert modulator.measure(time, found, VDD, 48, 8)["density"] == pytest.approx(0.25, abs=1e-12)


def test_discarded_clocks_are_left_out():
    pattern = [0] * 8 + [1] * 40
    time, found = waves(pattern, 48)
    assert modulator.measure(time, found, VDD, 48, 8)["density"] == pytest.approx(1.0)


# SAMPLING EDGE

def test_i1_is_read_at_the_end_of_phase1():
    time, found = waves([1, 0], 32, i1_phase1=0.1, i1_phase2=0.3)
    figures = modulator.measure(time, found, VDD, 32, 4)
    assert figures["i1_rms_v"] == pytest.approx(0.1, rel=1e-6)


def test_bit_is_read_after_the_strobe_not_before():
    pattern = [1, 0, 0, 0]
    time, found = waves(pattern, 32)
    bit_levels = modulator.bits(time, found["bit"], modulator.end_of_phase1(time, found["phi1"], VDD, 1e-9), VDD)
    assert list(bit_levels[:8]) == pattern * 2


# SUPPLY CURRENT

@pytest.mark.parametrize("current", [100e-6, 250e-6])
def test_mean_supply_current(current):
    time, found = waves([1, 0], 24, current=current)
    assert modulator.measure(time, found, VDD, 24, 4)["idd_ua"] == pytest.approx(current * 1e6, rel=1e-9)


def test_mean_supply_current_weights_time_not_points():
    time = np.array([0, 1e-9, 2e-9, 10e-9])
    current = np.array([1e-3, 1e-3, 0.0, 0.0])
    assert modulator.mean_current(time, current, 0, 10e-9) == pytest.approx(1.5e-3 / 10, rel=1e-9)


# PEAK PICKS THE WORST OF BOTH SIGNS

@pytest.mark.parametrize("first, second", [(0.12, -0.05), (-0.05, 0.12), (-0.12, 0.05), (0.05, -0.12)])
def test_peak_takes_the_larger_magnitude_in_either_order(first, second):
    time, found = waves([1, 0], 24)
    position = (time / PERIOD) % 1
    clock = np.floor(time / PERIOD).astype(int)
    found["i1"] = np.where(clock % 2 == 0, first, second) * (position < 0.5)
    peak = modulator.measure(time, found, VDD, 24, 4)["i1_peak_v"]
    assert peak == (first if abs(first) > abs(second) else second)


# BAD INPUT

def test_a_bit_between_levels_fails():
    time, found = waves([1, 0], 24)
    found["bit"][:] = VDD / 2
    with pytest.raises(modulator.MeasurementError, match="not a logic level"):
        modulator.measure(time, found, VDD, 24, 4)


def test_too_few_clocks_fails():
    time, found = waves([1, 0], 24)
    with pytest.raises(modulator.MeasurementError, match="fewer than"):
        modulator.measure(time, found, VDD, 40, 4)


def test_table_round_trip(tmp_path):
    time, found = waves([1, 1, 0], 12)
    write_table(tmp_path / "run.table", time, found)
    read_time, read = modulator.read_table(tmp_path / "run.table")
    assert np.allclose(read_time, time) and np.allclose(read["bit"], found["bit"])


@pytest.mark.parametrize("case", ["garbled.table", "short_row.table", "empty.table", "absent.table"])
def test_a_broken_table_fails(case):
    with pytest.raises(modulator.MeasurementError):
        modulator.read_table(CASES / case)


def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.fixture
def bench_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text()
                               for cell in ("cgm_bias", "ota", "comparator", "clock_gen", "dac_drive")))
    for name, value in (("HEADER", "header.spice"), ("NETLIST", str(cells)), ("DIR", str(tmp_path)),
                        ("VDD", "1.2"), ("FCLK", "5.12e6"), ("VICM", "0.5"), ("VREFP", "0.8"), ("VREFN", "0.2")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    return tmp_path


@pytest.mark.parametrize("body", ["exit 1\n", "echo 'Error: no such subcircuit'\nexit 0\n", "exit 0\n"])
def test_a_failed_simulation_fails_the_bench(bench_environment, body):
    fake_ngspice(bench_environment, body)
    assert modulator.main(["--clocks", "24", "--discarded", "4"]) == 1


def test_a_missing_corner_setting_fails(bench_environment, monkeypatch):
    fake_ngspice(bench_environment, "exit 0\n")
    monkeypatch.delenv("SIGNOFF_FCLK")
    assert modulator.main([]) == 1


# TRANSFER

@pytest.mark.parametrize("density, fraction, expected, error", [
    (0.625, 0.25, 0.625, 0.0),
    (0.36, -0.25, 0.375, -0.015),
    (0.85, 0.7, 0.85, 0.0),
    (0.5, 0.0, 0.5, 0.0),
])
def test_transfer_known_answers(density, fraction, expected, error):
    assert modulator.transfer(density, fraction) == pytest.approx((expected, error), abs=1e-12)


def test_transfer_catches_a_swapped_sign():
    assert modulator.transfer(0.375, 0.25)[1] == pytest.approx(-0.25)


def test_transfer_catches_a_halved_slope():
    assert modulator.transfer(0.5 + 0.25 / 4, 0.25)[1] == pytest.approx(-0.0625)


def fake_run(folder, table, peak=1.2, beyond=0):
    """An ngspice that writes a prepared table where the deck asks for it, and a Newton watch report.

    The fake replaces itself before it exits, so that the preloaded watch does not overwrite the report."""
    report = (f"descriptors = 5\\nevaluations = 1000\\nlimit_v = 3\\nbeyond_limit = {beyond}\\npeak_v = {peak}\\n"
              f"peak_time_s = 1e-06\\npeak_instance = n.xdut.x1\\n")
    fake_ngspice(folder, f"cp {table} {folder / 'modulator.table'}\necho 'Transient timepoints = 1000'\n"
                 f"printf '{report}' > \"$NEWTON_WATCH_REPORT\"\nexec env -u LD_PRELOAD true\n")


@pytest.mark.parametrize("pattern, fraction, status", [
    ([1, 1, 0, 1, 0, 1, 1, 0], 0.25, 0),
    ([1, 1, 0, 1, 0, 1, 1, 0], 0.22, 0),
    ([1, 1, 0, 1, 0, 1, 1, 0], 0.28, 0),
    ([1, 1, 0, 1, 0, 1, 1, 0], 0.2, 1),
    ([1, 1, 0, 1, 0, 1, 1, 0], 0.3, 1),
    ([1, 1, 0, 1, 0, 1, 1, 0], -0.25, 1),
    ([1, 0], 0.0, 0),
    ([1, 0, 0, 0], -0.5, 0),
    ([1, 0, 0, 0], 0.5, 1),
])
def test_transfer_check_sets_the_status(bench_environment, capsys, pattern, fraction, status):
    time, found = waves(pattern, 48)
    write_table(bench_environment / "prepared.table", time, found)
    fake_run(bench_environment, bench_environment / "prepared.table")
    argv = ["--clocks", "48", "--discarded", "8", "--fraction", str(fraction), "--check-transfer"]
    assert modulator.main(argv) == status
    printed = capsys.readouterr().out
    assert f"expected_density = {(1 + fraction) / 2:.6g}" in printed
    assert "density_error = " in printed


def test_without_the_check_a_far_density_passes(bench_environment):
    time, found = waves([1, 0, 0, 0], 48)
    write_table(bench_environment / "prepared.table", time, found)
    fake_run(bench_environment, bench_environment / "prepared.table")
    assert modulator.main(["--clocks", "48", "--discarded", "8", "--fraction", "0.5"]) == 0


def test_the_fraction_reaches_the_deck(bench_environment):
    fake_ngspice(bench_environment, "exit 0\n")
    modulator.main(["--clocks", "24", "--discarded", "4", "--fraction", "-0.5"])
    text = (bench_environment / "modulator.sp").read_text()
    assert "{vicm + -0.15}" in text and "{vicm - -0.15}" in text


@pytest.mark.parametrize("fraction", ["abc", "", "1", "-1.2", "nan"])
def test_a_garbled_or_out_of_range_fraction_fails(bench_environment, fraction):
    fake_ngspice(bench_environment, "exit 0\n")
    with pytest.raises(SystemExit) as stop:
        modulator.main(["--fraction", fraction])
    assert stop.value.code == 2


def test_a_failed_simulation_fails_the_transfer_check(bench_environment):
    fake_ngspice(bench_environment, "echo 'doAnalyses: TRAN:  Timestep too small'\nexit 0\n")
    assert modulator.main(["--clocks", "24", "--discarded", "4", "--fraction", "0.25", "--check-transfer"]) == 1


# TIME-STEP GUARD

def test_the_guard_follows_the_clock(bench_environment):
    fake_ngspice(bench_environment, "exit 0\n")
    modulator.main(["--clocks", "24", "--discarded", "4"])
    text = (bench_environment / "modulator.sp").read_text()
    line = next(line for line in text.splitlines() if line.startswith(".model step_guard_model"))
    words = dict(word.split("=") for word in line.split()[3:])
    assert float(words["period"]) == pytest.approx(PERIOD, rel=1e-12)
    assert float(words["delay"]) == modulator.RAMP
    assert f"pulse(0 1.2 {modulator.RAMP} " in text


def test_the_guard_watches_the_gates(bench_environment):
    fake_ngspice(bench_environment, "exit 0\n")
    modulator.main(["--clocks", "24", "--discarded", "4"])
    text = (bench_environment / "modulator.sp").read_text()
    words = next(line for line in text.splitlines() if line.startswith("nguard")).split()
    assert words[1:3] == ["clk", "vdd"] and words[-1] == "step_guard_model"
    logic, slow = words[3:3 + modulator.GUARD_LOGIC], words[3 + modulator.GUARD_LOGIC:-1]
    assert len(slow) == modulator.GUARD_SLOW
    assert {"clk", "bit", "xdut.xcomparator.set_b", "xdut.xcomparator.reset_b", "xdut.xclock.nand1",
            "xdut.phi2d", "xdut.negative_vrefp_b"} <= set(logic)
    assert slow[:2] == ["xdut.xclock.phase1_rc_b", "xdut.xclock.phase2_rc_b"] and slow[2:] == ["0", "0"]
    assert "xdut.xcomparator.q_stack" not in logic


def test_a_watched_node_that_is_gone_fails(bench_environment, capsys):
    cells = bench_environment / "cells.spice"
    cells.write_text(cells.read_text().replace("set_b", "latch_b"))
    fake_ngspice(bench_environment, "exit 0\n")
    assert modulator.main(["--clocks", "24", "--discarded", "4"]) == 1
    assert "set_b" in capsys.readouterr().err


def test_a_missing_netlist_fails(bench_environment, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(bench_environment / "absent.spice"))
    fake_ngspice(bench_environment, "exit 0\n")
    assert modulator.main(["--clocks", "24", "--discarded", "4"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_the_settings_reach_the_netlist(bench_environment):
    fake_ngspice(bench_environment, "exit 0\n")
    modulator.main(["--clocks", "24", "--discarded", "4"])
    text = (bench_environment / "modulator.sp").read_text()
    assert f".options {modulator.DECK.options}\n" in text
    assert f".tran {modulator.DECK.print_step:.6g} " in text
    guard = next(line for line in text.splitlines() if line.startswith(".model step_guard_model"))
    words = dict(word.split("=") for word in guard.split()[3:])
    for name, value in modulator.DECK.guard.items():
        assert float(words[name]) == pytest.approx(value, rel=1e-6)


def test_a_run_without_the_newton_report_fails(bench_environment, capsys):
    time, found = waves([1, 1, 0, 1, 0, 1, 1, 0], 48)
    write_table(bench_environment / "prepared.table", time, found)
    fake_ngspice(bench_environment, f"cp {bench_environment / 'prepared.table'} {bench_environment / 'modulator.table'}\n"
                 "exec env -u LD_PRELOAD true\n")
    assert modulator.main(["--clocks", "48", "--discarded", "8"]) == 1
    assert "Newton watch" in capsys.readouterr().err


@pytest.mark.parametrize("peak, beyond", [(2.2, 0), (7.5, 12)])
def test_the_newton_figures_are_printed(bench_environment, capsys, peak, beyond):
    time, found = waves([1, 1, 0, 1, 0, 1, 1, 0], 48)
    write_table(bench_environment / "prepared.table", time, found)
    fake_run(bench_environment, bench_environment / "prepared.table", peak, beyond)
    assert modulator.main(["--clocks", "48", "--discarded", "8"]) == 0
    printed = capsys.readouterr().out
    assert f"newton_peak_v = {peak:.6g}" in printed
    assert f"newton_beyond_limit = {beyond}" in printed


# AGREEMENT WITH THE MODEL

def ideal_record(fraction=0.25, clocks=200):
    """Bits as 0 or 1, I1 and I2 of the ideal loop at a DC input, with the drawn capacitors."""
    inputs = np.full(clocks, fraction * 0.6)
    bits, i1, i2 = loop.run(loop.Parameters(), inputs, seed=1)
    return (bits + 1) // 2, i1, i2, inputs


def test_the_ideal_loop_agrees_with_itself():
    stream, i1, i2, inputs = ideal_record()
    found = modulator.agreement(stream, i1, i2, inputs, 0.6, loop.drawn_units())
    assert found["int1_replay_error_pct"] == pytest.approx(0, abs=1e-9)
    assert found["int2_change_error_pct"] == pytest.approx(0, abs=1e-9)


def test_a_doubled_change_of_i2_is_a_50_percent_error():
    stream, i1, i2, inputs = ideal_record()
    doubled = np.concatenate(([i2[0]], i2[0] + 2 * np.cumsum(np.diff(i2))))
    found = modulator.agreement(stream, i1, doubled, inputs, 0.6, loop.drawn_units())
    assert found["int2_change_error_pct"] == pytest.approx(50, rel=1e-9)
    assert found["int1_rms_error_pct"] == pytest.approx(50, rel=1e-9)


def test_an_input_off_by_a_tenth_of_full_scale_shows_in_i1():
    stream, i1, i2, inputs = ideal_record()
    found = modulator.agreement(stream, i1, i2, inputs + 0.06, 0.6, loop.drawn_units())
    drift = i1[0] + np.arange(len(i1)) * 0.15 * 0.06
    assert found["int1_replay_error_pct"] > 50
    assert found["model_i1_rms_v"] == pytest.approx(modulator.rms(i1 + drift - i1[0]), rel=1e-9)


@pytest.mark.parametrize("i1_scale, i2_scale", [(1.3, 1.1), (1.1, 1.3)])
def test_the_worse_of_the_two_errors_is_reported(i1_scale, i2_scale):
    stream, i1, i2, inputs = ideal_record()
    record_i1 = i1[0] + (i1 - i1[0]) * i1_scale
    record_i2 = i2[0] + (i2 - i2[0]) * i2_scale
    found = modulator.agreement(stream, record_i1, record_i2, inputs, 0.6, loop.drawn_units())
    assert found["int1_rms_error_pct"] == max(found["int1_replay_error_pct"], found["int2_change_error_pct"])
    larger = "int1_replay_error_pct" if i1_scale > i2_scale else "int2_change_error_pct"
    assert found["int1_rms_error_pct"] == found[larger]


def test_swapped_bits_are_far_from_the_model():
    stream, i1, i2, inputs = ideal_record()
    found = modulator.agreement(1 - stream, i1, i2, inputs, 0.6, loop.drawn_units())
    assert found["int1_rms_error_pct"] > 100


def test_a_flat_record_cannot_be_compared():
    stream, i1, i2, inputs = ideal_record()
    with pytest.raises(modulator.MeasurementError):
        modulator.agreement(stream, i1, np.zeros_like(i2), inputs, 0.6, loop.drawn_units())


# THE STEP BENCH'S COPY OF THE GUARD

def test_the_step_bench_watches_the_same_nodes(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text()
                               for cell in ("cgm_bias", "ota", "comparator", "clock_gen", "dac_drive")))
    paths = {"clock_gen": "xdut.xclock.", "comparator": "xdut.xcomparator.", "chudsm": "xdut."}
    logic, slow = modulator.guard_nodes((cells, ROOT / "circuits" / "chudsm.sp"), paths, top=("clk", "bit"))
    expected = modulator.guard_lines(modulator.DECK, PERIOD, logic, slow).splitlines()[0].split()
    text = (ROOT / "benches" / "step.sp").read_text().replace("\n+", " ")
    found = next(line for line in text.splitlines() if line.startswith("nguard")).split()
    assert found == expected
    assert f".options {modulator.DECK.options}" in text
