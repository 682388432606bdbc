import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks  # noqa: E402
from model.spice import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 5.12e6
SUPPLY = 1.2
VREFN = 0.2


# UNIT CAPACITANCE

def test_capacitances_in_the_order_of_the_sizes():
    log = (CASES / "blocks_capacitance.log").read_text()
    assert blocks.capacitances(log, 2) == pytest.approx([2.4803e-13, 3.9277e-14], rel=1e-12)


def test_capacitance_deck_drives_the_upper_plate_of_each_size():
    deck = blocks.capacitance_deck("header.spice", "cells.spice", [(12.86e-6, 12.86e-6), (5.11e-6, 4e-6)])
    assert "xunit0 plate0 0 cap_cmim w=1.286e-05 l=1.286e-05" in deck
    assert "xunit1 plate1 0 cap_cmim w=5.11e-06 l=4e-06" in deck
    assert "let capacitance1 = -imag(i(vdrive1)) / (2 * pi * 1e+06)" in deck


def test_negative_capacitance_fails():
    with pytest.raises(SimulationError, match="not positive"):
        blocks.capacitances("capacitance0 = 2.5e-13\ncapacitance1 = -4e-14\n", 2)


def test_missing_capacitance_fails():
    with pytest.raises(SimulationError, match="capacitance1"):
        blocks.capacitances("capacitance0 = 2.5e-13\n", 2)


def test_garbled_capacitance_fails():
    with pytest.raises(SimulationError):
        blocks.capacitances("capacitance0 = 2.5e-13\ncapacitance1 = nan\n", 2)


# OTA TRANSFER

def clipped(difference, gain, positive, negative):
    """A tanh transfer with the small-signal gain and the output limits given for each side."""
    limit = np.where(difference > 0, positive, negative)
    return limit * np.tanh(gain * difference / limit)


def sweep():
    """The input difference in V at the points of the bench's sweep."""
    u = np.arange(-blocks.SWEEP_END, blocks.SWEEP_END + blocks.SWEEP_STEP / 2, blocks.SWEEP_STEP)
    return 1e-3 * blocks.SWEEP_SCALE_MV * np.sinh(u)


@pytest.mark.parametrize("positive, negative", [(0.8, 0.6), (0.6, 0.8)])
def test_transfer_of_a_known_clip(positive, negative):
    difference = sweep()
    found = blocks.transfer(difference, clipped(difference, 3000, positive, negative))
    clip = np.sqrt(1 - blocks.CLIP_GAIN / 3000)
    assert found.gain_at_zero == pytest.approx(3000, rel=1e-4)
    assert found.clip_positive == pytest.approx(positive * clip, abs=2e-4)
    assert found.clip_negative == pytest.approx(-negative * clip, abs=2e-4)
    assert found.extreme_positive == pytest.approx(positive, abs=1e-6)
    assert found.extreme_negative == pytest.approx(-negative, abs=1e-6)
    assert np.interp(0.5 * positive, found.output, found.gain) == pytest.approx(3000 * (1 - 0.25), rel=1e-3)


def test_gain_at_zero_output_with_an_offset():
    difference = sweep()
    output = clipped(difference - 2e-3, 1000, 0.7, 0.7)
    found = blocks.transfer(difference, output)
    assert found.gain_at_zero == pytest.approx(1000, rel=1e-4)
    assert found.clip_positive == pytest.approx(0.7 * np.sqrt(1 - 0.01), abs=2e-4)


def test_inverting_transfer_fails():
    difference = sweep()
    with pytest.raises(SimulationError, match="not positive"):
        blocks.transfer(difference, -clipped(difference, 3000, 0.8, 0.8))


def test_transfer_that_never_clips_fails():
    difference = np.linspace(-1e-3, 1e-3, 2001)
    with pytest.raises(SimulationError, match="never falls"):
        blocks.transfer(difference, 3000 * difference)


def write_sweep(path, u, columns):
    with open(path, "w") as stream:
        for index, level in enumerate(u):
            stream.write(" ".join(f"{level:.10e} {column[index]:.10e}" for column in columns) + "\n")


def test_read_transfers_joins_both_sweeps(tmp_path):
    for name, sign in (("transfer_positive", 1), ("transfer_negative", -1)):
        u = sign * np.arange(0, 3.01, 0.5)
        millivolts = blocks.SWEEP_SCALE_MV * np.sinh(u)
        write_sweep(tmp_path / f"{name}.table", u, [millivolts, 2 * millivolts, -3 * millivolts])
    difference, ota1, ota2 = blocks.read_transfers(tmp_path)
    assert len(difference) == 13
    assert np.all(np.diff(difference) > 0)
    assert difference[6] == 0
    assert difference[-1] == pytest.approx(1e-3 * blocks.SWEEP_SCALE_MV * np.sinh(3), rel=1e-9)
    assert ota1 == pytest.approx(2e3 * difference, rel=1e-9)
    assert ota2 == pytest.approx(-3e3 * difference, rel=1e-9)


def test_missing_sweep_fails(tmp_path):
    write_sweep(tmp_path / "transfer_positive.table", [0, 1], [[0, 1], [0, 1], [0, 1]])
    with pytest.raises(SimulationError, match="missing"):
        blocks.read_transfers(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    write_sweep(tmp_path / "transfer_negative.table", [0, -1], [[0, -1], [0, -1], [0, -1]])
    (tmp_path / "transfer_positive.table").write_text((CASES / "blocks_garbled.table").read_text())
    with pytest.raises(SimulationError, match="not a row of numbers"):
        blocks.read_transfers(tmp_path)


# CHARGE FIT

@pytest.mark.parametrize("steps", [(0.6, 0.3, -0.6, -0.3), (-0.3, 0.6, 0.3, -0.6)])
def test_charge_fit_of_a_known_cubic(steps):
    steps = np.array(steps)
    changes = 0.2997 * steps + 2e-4 * steps ** 2 - 5e-4 * steps ** 3
    coefficients, residual = blocks.charge_fit(steps, changes)
    assert coefficients == pytest.approx((0.2997, 2e-4, -5e-4), abs=1e-12)
    assert residual < 1e-14


def test_charge_fit_needs_three_steps():
    with pytest.raises(SimulationError):
        blocks.charge_fit([0.6, -0.6, 0.6], [0.18, -0.18, 0.18])


# SETTLING

KICK = 3
SLEW_RATE = 4e7
CHARGE = {0.6: 0.17995, 0.3: 0.08998, -0.6: -0.17993, -0.3: -0.08997}
OFFSET = 1.2e-5


def transient(time, onset, change, time_constant):
    """I1 moved from its start towards start + change: a kick away by KICK times the change over
    1 ns, slewing at SLEW_RATE, then an exponential tail whose slope matches the slew rate."""
    size = abs(change)
    slewing = onset + 1e-9 + (KICK * size - SLEW_RATE * time_constant) / SLEW_RATE
    after = time - onset
    tail = SLEW_RATE * time_constant * np.exp(-np.clip(time - slewing, 0, None) / time_constant)
    error = np.where(after < 1e-9, size + (KICK - 1) * size * np.clip(after, 0, None) / 1e-9,
                     np.where(time < slewing, KICK * size - SLEW_RATE * (after - 1e-9), tail))
    return np.where(after < 0, 0.0, change - np.sign(change) * error), slewing


def synthetic_run(time_constants=(5e-9, 5e-9), step=0.1e-9):
    """Waves of the step run on the bench's schedule, and for each fast step its onset, slewing
    end, sampling instant and error left there. time_constants are for positive and negative changes."""
    clocks = blocks.step_schedule()
    begin = blocks.LEAD + blocks.starts(clocks) * PERIOD
    time = np.arange(0, begin[-1] + 10e-9, step)
    corners = [(0.0, 0.0)]
    i1 = np.zeros_like(time)
    expected = {}
    for index, clock in enumerate(clocks):
        rise = begin[index] + clock.periods * PERIOD / 2 + 2e-9
        fall = begin[index + 1] + 1e-9
        corners += [(rise, 0.0), (rise + 0.5e-9, SUPPLY), (fall, SUPPLY), (fall + 0.5e-9, 0.0)]
        change = CHARGE.get(clock.step, 0.0) if clock.role != "back" else -CHARGE[-clock.step]
        if clock.role in ("warm", "neutral"):
            change = OFFSET
        onset = rise + 1e-9
        time_constant = time_constants[0] if change > 0 else time_constants[1]
        if clock.role in ("fast", "slow"):
            moved, slewing = transient(time, onset, change, time_constant)
        else:
            moved, slewing = change * (1 - np.exp(-np.clip(time - onset, 0, None) / time_constant)), onset
        i1 += moved
        sample = fall + 0.05e-9 - blocks.SAMPLE_LEAD
        left = SLEW_RATE * time_constant * np.exp(-(sample - slewing) / time_constant)
        if clock.role == "fast":
            expected[clock.step] = (onset, slewing, sample, left, rise + 0.25e-9, fall + 0.25e-9)
    corners = np.array(corners)
    phi2 = np.interp(time, corners[:, 0], corners[:, 1])
    waves = {"i1": i1, "common": np.full_like(time, 0.5), "summing": np.full_like(time, VREFN), "phi2": phi2}
    return time, waves, expected


@pytest.fixture(scope="module")
def known_run():
    return synthetic_run()


def test_settling_of_a_known_step(known_run):
    time, waves, expected = known_run
    onset, slewing, sample, left, rise, fall = expected[0.6]
    start = np.interp(onset - 2e-9, time, waves["i1"])
    slew_rate, time_constant, slewing_end, error = blocks.settling(time, waves["i1"], rise, sample, start, CHARGE[0.6], 0.0)
    assert slew_rate == pytest.approx(SLEW_RATE, rel=1e-6)
    assert time_constant == pytest.approx(5e-9, rel=1e-3)
    assert slewing_end == pytest.approx(slewing + 5e-9 * np.log(1 / blocks.SLEW_FRACTION), abs=5e-12)
    assert error == pytest.approx(-left, rel=1e-2)


def test_settling_of_a_negative_step(known_run):
    time, waves, expected = known_run
    onset, slewing, sample, left, rise, fall = expected[-0.6]
    start = np.interp(onset - 2e-9, time, waves["i1"])
    slew_rate, time_constant, slewing_end, error = blocks.settling(time, waves["i1"], rise, sample, start, CHARGE[-0.6], 0.0)
    assert slew_rate == pytest.approx(SLEW_RATE, rel=1e-6)
    assert time_constant == pytest.approx(5e-9, rel=1e-3)
    assert slewing_end == pytest.approx(slewing + 5e-9 * np.log(1 / blocks.SLEW_FRACTION), abs=5e-12)
    assert error == pytest.approx(left, rel=1e-2)


def test_settling_against_a_wrong_level_fails(known_run):
    time, waves, expected = known_run
    onset, slewing, sample, left, rise, fall = expected[0.6]
    start = np.interp(onset - 2e-9, time, waves["i1"])
    with pytest.raises(SimulationError, match="decade"):
        blocks.settling(time, waves["i1"], rise, sample, start, 1.01 * CHARGE[0.6], 0.0)


def test_settling_in_noise_fails(known_run):
    time, waves, expected = known_run
    onset, slewing, sample, left, rise, fall = expected[0.6]
    start = np.interp(onset - 2e-9, time, waves["i1"])
    with pytest.raises(SimulationError, match="decade"):
        blocks.settling(time, waves["i1"], rise, sample, start, CHARGE[0.6], 1e-5)


def test_step_response_of_a_known_run(known_run):
    time, waves, expected = known_run
    found = blocks.step_response(time, waves, PERIOD, SUPPLY, VREFN)
    steps = np.array(blocks.OUT_STEPS)
    settled = np.array([CHARGE[step] for step in steps])
    left = np.array([expected[step][3] for step in steps])
    assert found.change_slow == pytest.approx(settled, abs=1e-12)
    assert found.change_fast == pytest.approx(settled - np.sign(settled) * left, abs=1e-11)
    assert found.change_zero == pytest.approx(OFFSET, abs=1e-12)
    assert found.error_pct == pytest.approx(100 * left / np.abs(0.3 * steps), rel=1e-2)
    assert found.phase_error_pct == pytest.approx(100 * max(left[0], left[2]) / 0.18, rel=1e-2)
    assert found.charge_coefficients == pytest.approx(blocks.charge_fit(steps, settled)[0], abs=1e-12)
    assert found.slew_rate == pytest.approx(SLEW_RATE, rel=1e-6)
    assert found.time_constant == pytest.approx(5e-9, rel=1e-3)
    onset, slewing, sample, _, rise, fall = expected[0.6]
    assert found.window == pytest.approx(fall - rise, abs=1e-12)
    end = slewing + 5e-9 * np.log(1 / blocks.SLEW_FRACTION)
    assert found.slewing_times[0] == pytest.approx(end - rise, abs=5e-12)
    assert found.effective_times[0] == pytest.approx(sample - end, abs=5e-12)


@pytest.mark.parametrize("time_constants", [(5e-9, 5.5e-9), (5.5e-9, 5e-9)])
def test_step_response_takes_the_worst_of_both_signs(time_constants):
    time, waves, expected = synthetic_run(time_constants)
    found = blocks.step_response(time, waves, PERIOD, SUPPLY, VREFN)
    assert found.time_constants == pytest.approx(time_constants, rel=1e-3)
    assert found.time_constant == pytest.approx(5.5e-9, rel=1e-3)
    worst = max(expected[0.6][3], expected[-0.6][3])
    assert found.settling_error_pct == pytest.approx(100 * worst / 0.18, rel=1e-3)
    assert found.effective_time == pytest.approx(min(found.effective_times))


def test_step_response_with_phi2_inverted_fails(known_run):
    time, waves, expected = known_run
    with pytest.raises(SimulationError, match="phi2"):
        blocks.step_response(time, waves | {"phi2": SUPPLY - waves["phi2"]}, PERIOD, SUPPLY, VREFN)


def test_step_response_checks_the_summing_nodes(known_run):
    time, waves, expected = known_run
    with pytest.raises(SimulationError, match="summing"):
        blocks.step_response(time, waves | {"summing": waves["summing"] + 0.04}, PERIOD, SUPPLY, VREFN)


def test_step_response_checks_the_common_mode(known_run):
    time, waves, expected = known_run
    with pytest.raises(SimulationError, match="common mode"):
        blocks.step_response(time, waves | {"common": waves["common"] - 0.04}, PERIOD, SUPPLY, VREFN)


def test_step_response_with_the_charge_far_from_ideal_fails(known_run):
    time, waves, expected = known_run
    with pytest.raises(SimulationError, match="ideal"):
        blocks.step_response(time, waves | {"i1": 1.1 * waves["i1"]}, PERIOD, SUPPLY, VREFN)


def test_missing_step_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        blocks.read_steps(tmp_path)


def test_garbled_step_table_fails(tmp_path):
    (tmp_path / "int1_step.table").write_text((CASES / "blocks_garbled.table").read_text())
    with pytest.raises(SimulationError):
        blocks.read_steps(tmp_path)


def test_failed_measure_fails():
    with pytest.raises(SimulationError, match="control_found1"):
        blocks.check_measures("meas tran control_found1 avg v(cmfb1) from=7.6u to=8u failed!\n")


# SCHEDULE

def test_every_measured_step_follows_a_neutral_clock():
    clocks = blocks.step_schedule()
    measured = [index for index, clock in enumerate(clocks) if clock.role in ("fast", "slow")]
    assert len(measured) == 2 * len(blocks.OUT_STEPS)
    assert all(clocks[index - 1] == blocks.Clock(1, 0.0, "neutral") for index in measured)
    assert all(clocks[index].periods == (blocks.RATIO if clocks[index].role == "slow" else 1) for index in measured)
    assert all(clocks[index + 1].step == -clocks[index].step for index in measured[:-1])


def test_input_levels_against_the_reference_of_the_bit():
    assert blocks.input_level(0.6) == "{vrefn + 0.6}"
    assert blocks.input_level(-0.3) == "{vrefp - 0.3}"
    assert blocks.input_level(0.0) == "{vrefp - 0}"
