import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop, spectrum  # noqa: E402

LENGTH = 2**16
CYCLES = 37
OSR = 128
IDEAL = loop.Parameters()
DBFS = np.arange(-8.0, -0.5, 1.0)


def with_units(**counts):
    return loop.Parameters(units={**loop.drawn_units(), **{name: {"positive": count, "negative": count}
                                                          for name, count in counts.items()}})


def tone(dbfs, length=LENGTH):
    return spectrum.sine(10 ** (dbfs / 20), CYCLES, length)


def noise_bins(length=LENGTH, osr=OSR, cycles=CYCLES):
    bins = np.arange(length // (2 * osr) + 1)
    return bins[(bins > 2) & (np.abs(bins - cycles) > 2)]


# SPECTRUM

def test_pure_tone_is_held_in_its_main_lobe():
    found, noise = spectrum.sndr(0.5 * np.sin(2 * np.pi * CYCLES * np.arange(LENGTH) / LENGTH) + 0.1, CYCLES, OSR)
    assert found > 250
    assert noise < 1e-25


def test_harmonic_in_band_counts_as_distortion():
    time = np.arange(LENGTH) / LENGTH
    output = 0.5 * np.sin(2 * np.pi * CYCLES * time) + 0.5e-3 * np.sin(2 * np.pi * 3 * CYCLES * time)
    assert spectrum.sndr(output, CYCLES, OSR)[0] == pytest.approx(60.0, abs=0.01)


def test_tone_above_the_band_is_left_out():
    time = np.arange(LENGTH) / LENGTH
    output = 0.5 * np.sin(2 * np.pi * CYCLES * time) + 0.1 * np.sin(2 * np.pi * 300 * time)
    assert spectrum.sndr(output, CYCLES, OSR)[0] > 250


@pytest.mark.parametrize("osr", [OSR, 16])
def test_tone_with_white_noise(osr):
    sigma = 1e-3
    noise = sigma * np.random.default_rng(5).standard_normal(LENGTH)
    output = 0.5 * np.sin(2 * np.pi * CYCLES * np.arange(LENGTH) / LENGTH) + noise
    expected_noise = sigma**2 * 2 / LENGTH * len(noise_bins(osr=osr))
    found, noise = spectrum.sndr(output, CYCLES, osr)
    assert found == pytest.approx(10 * np.log10(0.125 / expected_noise), abs=0.5)
    assert 10 * np.log10(noise / expected_noise) == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("cycles", [4, 255, 300])
def test_tone_outside_the_band_fails(cycles):
    with pytest.raises(ValueError, match="not clear of DC"):
        spectrum.sndr(np.ones(LENGTH), cycles, OSR)


def test_output_that_is_not_finite_fails():
    output = np.ones(LENGTH)
    output[7] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        spectrum.sndr(output, CYCLES, OSR)


# AVERAGE OVER SEEDS
# At OSR 16 the band holds about 2000 noise bins, so that the noise of one record of white noise is
# known to about 0.15 dB (one sigma) and that of eight to about 0.05 dB.

WIDE = 16


def sine_records(amplitude, sigmas, seed=7):
    """A coherent tone plus white noise of the given sigma in each record, the noise of each its own."""
    random = np.random.default_rng(seed)
    clean = amplitude * np.sin(2 * np.pi * CYCLES * np.arange(LENGTH) / LENGTH)
    return [clean + sigma * random.standard_normal(LENGTH) for sigma in sigmas]


def expected_sndr(amplitude, variance):
    return 10 * np.log10(amplitude**2 / 2 / (variance * 2 / LENGTH * len(noise_bins(osr=WIDE))))


def test_average_of_eight_records_gives_the_known_sndr():
    found, noise = spectrum.averaged_sndr(sine_records(0.5, [1e-3] * 8), CYCLES, WIDE)
    assert found == pytest.approx(expected_sndr(0.5, 1e-6), abs=0.2)
    assert 10 * np.log10(noise / (1e-6 * 2 / LENGTH * len(noise_bins(osr=WIDE)))) == pytest.approx(0, abs=0.2)


def test_average_catches_a_doubled_noise_power():
    found, _ = spectrum.averaged_sndr(sine_records(0.5, [np.sqrt(2) * 1e-3] * 8), CYCLES, WIDE)
    assert found == pytest.approx(expected_sndr(0.5, 1e-6) - 10 * np.log10(2), abs=0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_average_is_of_powers_and_not_of_decibels(order):
    # variances of 1 and 16 average to 8.5 in power, while the mean of their decibels is 4 (6.0 dB)
    sigmas = [1e-3, 4e-3] * 4
    found, _ = spectrum.averaged_sndr(sine_records(0.5, sigmas[::order]), CYCLES, WIDE)
    assert found == pytest.approx(expected_sndr(0.5, 8.5e-6), abs=0.2)


def test_average_in_the_band_of_osr_128():
    # eight records of about 250 noise bins each: 0.15 dB is one sigma there, so the bound is 0.5 dB
    found, _ = spectrum.averaged_sndr(sine_records(0.5, [1e-3] * 8), CYCLES, OSR)
    assert found == pytest.approx(10 * np.log10(0.125 / (1e-6 * 2 / LENGTH * len(noise_bins()))), abs=0.5)


def test_average_of_one_record_is_its_sndr():
    record = sine_records(0.5, [1e-3])[0]
    assert spectrum.averaged_sndr([record], CYCLES, OSR) == spectrum.sndr(record, CYCLES, OSR)


def test_average_of_a_two_dimensional_array_is_by_rows():
    records = sine_records(0.5, [1e-3, 2e-3, 3e-3])
    assert spectrum.averaged_sndr(np.array(records), CYCLES, OSR) == spectrum.averaged_sndr(records, CYCLES, OSR)


@pytest.mark.parametrize("records, message", [
    ([], "no records"),
    ([np.ones(LENGTH), np.ones(LENGTH // 2)], "unequal lengths"),
    ([np.ones(LENGTH // 2), np.ones(LENGTH)], "unequal lengths"),
    ([np.ones(LENGTH), np.r_[np.ones(LENGTH - 1), np.nan]], "not finite"),
    ([np.ones((2, LENGTH))], "one row"),
])
def test_garbled_records_fail(records, message):
    with pytest.raises(ValueError, match=message):
        spectrum.averaged_sndr(records, CYCLES, OSR)


def test_a_single_record_in_place_of_a_list_fails():
    with pytest.raises(ValueError, match="one row"):
        spectrum.averaged_sndr(np.ones(LENGTH), CYCLES, OSR)


def test_averaged_sweep_takes_each_amplitude_apart():
    # the same noise under two amplitudes 20 dB apart
    amplitudes = [0.5, 0.05]
    bits = np.array([sine_records(amplitude, [1e-3] * 8, seed=3) for amplitude in amplitudes])
    sndrs, noises = spectrum.averaged_sweep(bits, CYCLES, WIDE)
    assert sndrs == pytest.approx([expected_sndr(0.5, 1e-6), expected_sndr(0.05, 1e-6)], abs=0.2)
    # the noise in the tone's own bins moves the difference by less than 0.001 dB
    assert sndrs[0] - sndrs[1] == pytest.approx(20, abs=1e-3)
    assert noises[0] == pytest.approx(noises[1], rel=1e-9)


def test_averaged_sweep_of_garbled_bits_fails():
    with pytest.raises(ValueError, match="shaped"):
        spectrum.averaged_sweep(np.ones((4, LENGTH)), CYCLES, OSR)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_peak_in_either_order(order):
    amplitudes = np.array([0.1, 0.2, 0.4, 0.6, 0.8])
    sndrs = np.array([70.0, 81.0, 76.5, 79.0, 60.0])
    assert spectrum.peak(amplitudes[order], sndrs[order]) == (81.0, 0.2)


@pytest.mark.parametrize("sndrs", [[70.0, 80.0], [70.0, np.nan, 75.0]])
def test_peak_of_garbled_lists_fails(sndrs):
    with pytest.raises(ValueError):
        spectrum.peak([0.1, 0.2, 0.3], sndrs)


# IDEAL LOOP

def test_ideal_peak_sqnr():
    found, amplitude = spectrum.peak(DBFS, spectrum.sweep(IDEAL, 10 ** (DBFS / 20), [1]))
    assert found == pytest.approx(85.5, abs=1.5)
    assert -6 <= amplitude <= -3


def test_ideal_noise_transfer_is_second_order():
    # v[n+2] = u[n] + e[n+2] - 2e[n+1] + e[n] with e = v - I2/(c2·a1), which holds only when b2 = 2·c2·a1
    inputs = tone(-6, 2**14)
    bits, _, i2 = loop.run(IDEAL, inputs, 1)
    v = IDEAL.reference * bits
    error = v - i2 / (0.5 * 0.15)
    assert np.max(np.abs(v[2:] - inputs[:-2] - (error[2:] - 2 * error[1:-1] + error[:-2]))) < 1e-9


def test_bits_follow_a_dc_input():
    bits, _, _ = loop.run(IDEAL, np.full(4000, 0.25 * 0.6), 1)
    assert np.mean(bits[40:] > 0) == pytest.approx(0.625, abs=0.002)


# COEFFICIENT ERRORS

def test_cd2_of_one_unit_loses_the_noise_shaping():
    found, _ = spectrum.peak(DBFS, spectrum.sweep(with_units(Cd2=1), 10 ** (DBFS / 20), [1]))
    assert found < 20


def test_doubled_a1_loses_the_noise_shaping():
    found, _ = spectrum.peak(DBFS, spectrum.sweep(with_units(Cs1=12), 10 ** (DBFS / 20), [1]))
    assert found < 60


# FINITE GAIN

def test_leak_of_a_finite_gain():
    p, g = loop.leak(100.0, 0.15)
    assert p == pytest.approx(0.998517054, abs=1e-9)
    assert g == pytest.approx(0.148294612, abs=1e-9)
    assert loop.leak(math.inf, 0.15) == (1.0, 0.15)


def test_leaky_first_integrator_settles_at_gain_times_step():
    parameters = loop.Parameters(gain1=100.0)
    coefficients = loop.nominal_coefficients(parameters)
    level = 0.0
    for _ in range(20000):
        level = loop.stage1(parameters, coefficients, level, 1e-3)
    assert level == pytest.approx(0.1, abs=1e-9)


def test_leaky_second_integrator_settles_at_gain_times_its_input():
    parameters = loop.Parameters(gain2=200.0)
    coefficients = loop.nominal_coefficients(parameters)
    level = 0.0
    for _ in range(20000):
        level = loop.stage2(parameters, coefficients, level, 0.02, 0.6)
    # I2 = A·(I1 - (b2/c2)·v) = 200·(0.02 - 0.3·0.6)
    assert level == pytest.approx(-32.0, rel=1e-9)


def test_gain_table_is_read_at_the_output_level():
    table = loop.GainTable([-0.2, 0.0, 0.2], [100.0, 1000.0, 100.0])
    assert table(0.1) == pytest.approx(550.0)
    assert table(-0.5) == table(0.5) == 100.0
    parameters = loop.Parameters(gain1=table)
    coefficients = loop.nominal_coefficients(parameters)
    p, g = loop.leak(550.0, 0.15)
    assert loop.stage1(parameters, coefficients, 0.1, 0.2) == pytest.approx(p * 0.1 + g * 0.2, rel=1e-12)


@pytest.mark.parametrize("levels, gains", [([0.0], [100.0]), ([0.1, 0.0], [100.0, 100.0]), ([0.0, 0.1], [100.0, -5.0])])
def test_garbled_gain_table_fails(levels, gains):
    with pytest.raises(ValueError):
        loop.GainTable(levels, gains)


# SETTLING, NONLINEARITY AND CLIP

SLEW_RATE = 1e7
TIME_CONSTANT = 10e-9
WINDOW = 88e-9


@pytest.mark.parametrize("change, error", [
    (0.05, 7.53665e-6),  # linear: 0.05·exp(-8.8)
    (0.3, 1.113775e-4),  # slews 20 ns, then 0.1·exp(-6.8)
    (-0.3, -1.113775e-4),
    (1.0, 0.12),  # slews through the window: 1 - 0.88
])
def test_settling_error(change, error):
    assert loop.settling_error(change, SLEW_RATE, TIME_CONSTANT, WINDOW) == pytest.approx(error, rel=1e-5)


def test_settling_error_is_continuous_where_slewing_fills_the_window():
    edge = SLEW_RATE * (WINDOW + TIME_CONSTANT)
    below = loop.settling_error(edge * (1 - 1e-9), SLEW_RATE, TIME_CONSTANT, WINDOW)
    above = loop.settling_error(edge * (1 + 1e-9), SLEW_RATE, TIME_CONSTANT, WINDOW)
    assert below == pytest.approx(SLEW_RATE * TIME_CONSTANT, rel=1e-6)
    assert above == pytest.approx(SLEW_RATE * TIME_CONSTANT, rel=1e-6)


def test_ideal_settling_leaves_no_error():
    assert loop.settling_error(0.7, math.inf, 0.0, WINDOW) == 0.0


def test_first_integrator_keeps_the_settling_error():
    parameters = loop.Parameters(slew_rate=SLEW_RATE, time_constant=TIME_CONSTANT, window=WINDOW)
    coefficients = loop.nominal_coefficients(parameters)
    assert loop.stage1(parameters, coefficients, 0.1, 2.0) == pytest.approx(0.1 + 0.3 - 1.113775e-4, rel=1e-7)


@pytest.mark.parametrize("step, change", [(0.5, 0.0825), (-0.5, -0.075)])
def test_charge_nonlinearity(step, change):
    # ΔI1 = a1·x·(1 + k2·x + k3·x²) with k2 = 0.1 and k3 = 0.2
    parameters = loop.Parameters(quadratic=0.1, cubic=0.2)
    coefficients = loop.nominal_coefficients(parameters)
    assert loop.stage1(parameters, coefficients, 0.0, step) == pytest.approx(change, rel=1e-12)


def test_clip_holds_both_integrators():
    bits, i1, i2 = loop.run(loop.Parameters(clip1=0.1, clip2=0.08), tone(-3, 2**14), 1)
    assert np.max(i1) == 0.1 and np.min(i1) == -0.1
    assert np.max(i2) == 0.08 and np.min(i2) == -0.08


# COMPARATOR

@pytest.mark.parametrize("offset, hysteresis, i2, previous, bit", [
    (0.0, 0.0, 0.0, -1, 1),
    (0.01, 0.0, -0.005, -1, 1),
    (0.01, 0.0, -0.015, 1, -1),
    (-0.01, 0.0, 0.005, 1, -1),
    (0.0, 0.02, -0.005, 1, 1),
    (0.0, 0.02, -0.005, -1, -1),
    (0.0, 0.02, 0.005, -1, -1),
    (0.0, 0.02, -0.015, 1, -1),
    (0.0, 0.02, 0.015, -1, 1),
])
def test_decision(offset, hysteresis, i2, previous, bit):
    assert loop.decide(loop.Parameters(offset=offset, hysteresis=hysteresis), i2, previous) == bit


def test_bit_before_the_first_is_taken_as_one():
    bits, _, _ = loop.run(loop.Parameters(hysteresis=0.02, offset=-0.005), np.zeros(4), 1)
    assert bits[0] == 1


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_loop_takes_up_the_offset_in_i2(offset):
    inputs = tone(-6, 2**14)
    _, _, reference = loop.run(IDEAL, inputs, 1)
    _, _, i2 = loop.run(loop.Parameters(offset=offset), inputs, 1)
    assert np.mean(i2) - np.mean(reference) == pytest.approx(-offset, abs=0.003)


def test_hysteresis_holds_the_bit_longer():
    inputs = tone(-6, 2**14)
    plain, _, _ = loop.run(IDEAL, inputs, 1)
    held, _, _ = loop.run(loop.Parameters(hysteresis=0.2), inputs, 1)
    assert np.count_nonzero(np.diff(held)) < 0.5 * np.count_nonzero(np.diff(plain))


# MISMATCH AND NOISE

def test_no_mismatch_gives_the_drawn_coefficients():
    found = loop.drawn_coefficients(IDEAL, np.random.default_rng(3))
    assert (found.input, found.stage2, found.dac2) == (0.15, 0.5, 0.15)


def test_mismatch_spread_of_the_coefficients():
    # relative sigma of a1 = s·sqrt(1/6 + 1/40)/sqrt(2), of c2 = s·sqrt(1/10 + 1/20)/sqrt(2)
    random = np.random.default_rng(4)
    parameters = loop.Parameters(mismatch1=0.01, mismatch2=0.02)
    draws = [loop.drawn_coefficients(parameters, random) for _ in range(2000)]
    assert np.std([draw.input for draw in draws]) / 0.15 == pytest.approx(0.0030957, rel=0.08)
    assert np.std([draw.stage2 for draw in draws]) / 0.5 == pytest.approx(0.02 * 0.2738613, rel=0.08)


def in_band_noise(parameters, seeds):
    inputs = tone(-6)
    return np.mean([spectrum.sndr(loop.run(parameters, inputs, seed)[0], CYCLES, OSR)[1] for seed in seeds])


def test_input_noise_reaches_the_output_unshaped():
    sigma = 3e-3
    quantization = in_band_noise(IDEAL, [1])
    found = in_band_noise(loop.Parameters(input_noise=sigma), [1, 2, 3, 4]) - quantization
    expected = (sigma / 0.6) ** 2 * 2 / LENGTH * len(noise_bins())
    assert 10 * np.log10(found / expected) == pytest.approx(0, abs=0.75)


def test_second_stage_noise_is_shaped_once():
    # referred to the input, noise n at I1 is n·(1 - z^-1)/a1
    sigma = 0.08
    quantization = in_band_noise(IDEAL, [1])
    found = in_band_noise(loop.Parameters(stage2_noise=sigma), [1, 2, 3, 4]) - quantization
    shaping = 4 * np.sin(np.pi * noise_bins() / LENGTH) ** 2
    expected = (sigma / (0.15 * 0.6)) ** 2 * 2 / LENGTH * np.sum(shaping)
    assert 10 * np.log10(found / expected) == pytest.approx(0, abs=0.75)


# BATCH OF RECORDS

NOISY = loop.Parameters(gain1=loop.GainTable([-0.1, 0.0, 0.1], [200.0, 400.0, 150.0]),
                        gain2=loop.GainTable([-0.05, 0.02, 0.08], [300.0, 500.0, 90.0]),
                        clip1=0.2, clip2=0.15, slew_rate=SLEW_RATE, time_constant=TIME_CONSTANT, window=WINDOW,
                        quadratic=0.01, cubic=0.02, offset=0.004, hysteresis=0.002,
                        mismatch1=0.002, mismatch2=0.005, input_noise=3e-3, stage2_noise=4e-3)
# with no linear settling, a slew of 1 V/us leaves part of every step above 0.088 V
SLEWING = replace(NOISY, gain1=900.0, slew_rate=1e6, time_constant=0.0)
BATCH_DBFS = (-12, -4, -1)
BATCH_SEEDS = (3, 1, 12)


@pytest.mark.parametrize("parameters", [IDEAL, NOISY, SLEWING], ids=["ideal", "noisy", "slewing"])
def test_batch_gives_the_records_of_run(parameters):
    inputs = [tone(dbfs, 3000) for dbfs in BATCH_DBFS]
    bits, i1, i2 = loop.run_batch(parameters, inputs, BATCH_SEEDS)
    assert bits.shape == i1.shape == i2.shape == (3, 3, 3000)
    for record, inputs_of_record in enumerate(inputs):
        for column, seed in enumerate(BATCH_SEEDS):
            alone = loop.run(parameters, inputs_of_record, seed)
            assert np.array_equal(alone[0], bits[record, column])
            assert np.array_equal(alone[1], i1[record, column])
            assert np.array_equal(alone[2], i2[record, column])


# These two make sure that the records above are not the same because a branch never ran.
@pytest.mark.parametrize("parameters, slewing", [(NOISY, 0.1), (SLEWING, 0.088)])
def test_batch_records_slew(parameters, slewing):
    _, i1, _ = loop.run_batch(parameters, [tone(-1, 3000)], [1])
    assert np.max(np.abs(np.diff(i1))) > slewing


def test_batch_records_clip_and_leave_the_gain_tables():
    _, i1, i2 = loop.run_batch(NOISY, [tone(-1, 3000)], [1])
    assert np.max(i1) == 0.2 and np.min(i1) == -0.2
    assert np.max(i2) == 0.15 and np.min(i2) == -0.15
    # both integrators swing beyond the ends of their gain tables and between their points
    assert np.any(np.abs(i1) < 0.1) and np.any(np.abs(i2) < 0.05)


def test_seeds_of_a_batch_differ():
    bits, _, _ = loop.run_batch(NOISY, [tone(-4, 3000)], [1, 2])
    assert not np.array_equal(bits[0, 0], bits[0, 1])


@pytest.mark.parametrize("levels", [
    [-0.2, 0.0, 0.05, 0.2],
    [-1.0, -0.999, -0.998, 0.0, 1e-6, 0.5],
    # so close that the buckets run out and several steps go through one bucket
    [0.0, 1e-9, 2e-9, 3e-9, 1.0],
], ids=["even", "uneven", "crowded"])
def test_gain_table_at_an_array_is_its_call_at_each_level(levels):
    table = loop.GainTable(levels, np.linspace(100.0, 900.0, len(levels))[::-1] + 50 * np.arange(len(levels)) ** 2)
    edges = np.array(levels)
    found = np.concatenate((np.linspace(-1.5, 1.5, 3001), edges, np.nextafter(edges, -np.inf), np.nextafter(edges, np.inf),
                            np.random.default_rng(2).uniform(-1e-9, 4e-9, 1000)))
    assert np.array_equal(table.at(found), [table(level) for level in found.tolist()])


def test_crowded_gain_table_has_several_levels_in_a_bucket():
    table = loop.GainTable([0.0, 1e-9, 2e-9, 3e-9, 1.0], [1.0, 2.0, 3.0, 4.0, 5.0])
    assert np.max(np.bincount(table.bucket(np.array(table.levels)))) > 2


def test_quiet_seeds_run_without_noise():
    inputs = [tone(-4, 3000), tone(-1, 3000)]
    quiet = replace(NOISY, input_noise=0.0, stage2_noise=0.0)
    bits, i1, _ = loop.run_batch(NOISY, inputs, [2], quiet_seeds=[2, 5])
    assert bits.shape == (2, 3, 3000)
    for record, inputs_of_record in enumerate(inputs):
        assert np.array_equal(loop.run(NOISY, inputs_of_record, 2)[0], bits[record, 0])
        for column, seed in ((1, 2), (2, 5)):
            alone = loop.run(quiet, inputs_of_record, seed)
            assert np.array_equal(alone[0], bits[record, column])
            assert np.array_equal(alone[1], i1[record, column])
    assert not np.array_equal(bits[0, 0], bits[0, 1])


def test_batch_with_a_gain_function():
    parameters = replace(NOISY, gain1=lambda level: 300.0 + 1000.0 * level**2)
    inputs = [tone(-4, 2000)]
    bits, i1, i2 = loop.run_batch(parameters, inputs, [1])
    alone = loop.run(parameters, inputs[0], 1)
    assert np.array_equal(alone[1], i1[0, 0]) and np.array_equal(alone[2], i2[0, 0])


@pytest.mark.parametrize("inputs, seeds", [(np.zeros((0, 10)), [1]), (np.zeros(10), [1]), (np.zeros((2, 10)), [])])
def test_garbled_batch_fails(inputs, seeds):
    with pytest.raises(ValueError, match="a batch needs"):
        loop.run_batch(IDEAL, inputs, seeds)


def test_batch_of_unequal_records_fails():
    with pytest.raises(ValueError):
        loop.run_batch(IDEAL, [np.zeros(10), np.zeros(12)], [1])


def test_sweep_averages_the_seeds():
    amplitudes = 10 ** (np.array([-6.0, -3.0]) / 20)
    parameters = loop.Parameters(input_noise=2e-3)
    records = [[spectrum.sndr(loop.run(parameters, spectrum.sine(amplitude, CYCLES, LENGTH), seed)[0], CYCLES, OSR)
                for seed in (4, 5)] for amplitude in amplitudes]
    expected = [10 * np.log10(np.mean([10 ** (found / 10) * noise for found, noise in pair])
                              / np.mean([noise for _, noise in pair])) for pair in records]
    assert spectrum.sweep(parameters, amplitudes, [4, 5]) == pytest.approx(expected, abs=1e-9)


# REPLAY

NONIDEAL = loop.Parameters(gain1=loop.GainTable([-0.3, 0.0, 0.3], [200.0, 400.0, 150.0]), gain2=300.0,
                           clip1=0.2, clip2=0.15, slew_rate=SLEW_RATE, time_constant=TIME_CONSTANT, window=WINDOW,
                           quadratic=0.01, cubic=0.02, offset=0.004, hysteresis=0.002)


@pytest.mark.parametrize("parameters", [IDEAL, NONIDEAL])
def test_replay_gives_the_run_i1(parameters):
    inputs = tone(-4, 4000)
    bits, i1, _ = loop.run(parameters, inputs, 1)
    assert np.array_equal(loop.replay(parameters, inputs[40:], bits[40:], i1[40]), i1[40:])


@pytest.mark.parametrize("parameters", [IDEAL, NONIDEAL])
def test_stage2_change_gives_the_run_i2_steps(parameters):
    bits, i1, i2 = loop.run(parameters, tone(-4, 4000), 1)
    assert np.array_equal(loop.stage2_change(parameters, i1, bits, i2)[:-1], np.diff(i2))


def test_stage2_change_without_i2_for_an_infinite_gain():
    bits, i1, i2 = loop.run(IDEAL, tone(-4, 4000), 1)
    assert np.allclose(loop.stage2_change(IDEAL, i1, bits)[:-1], np.diff(i2), rtol=0, atol=1e-12)


def test_stage2_change_needs_i2_for_a_finite_gain():
    bits, i1, _ = loop.run(NONIDEAL, tone(-4, 400), 1)
    with pytest.raises(ValueError, match="needs the recorded I2"):
        loop.stage2_change(NONIDEAL, i1, bits)


def test_bits_of_zero_and_one_fail():
    with pytest.raises(ValueError, match=r"\+1 or -1"):
        loop.replay(IDEAL, np.zeros(4), [1, 0, 1, 0], 0.0)
