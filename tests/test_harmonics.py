import numpy as np
import pytest

from model import spectrum

LENGTH = 4096
CYCLES = 5


def tone(amplitudes, phases=(0.3, 1.1, -0.7), length=LENGTH, cycles=CYCLES, offset=0.0):
    phase = 2 * np.pi * cycles * np.arange(length) / length
    return offset + sum(amplitude * np.sin(order * phase + shift)
                        for order, (amplitude, shift) in enumerate(zip(amplitudes, phases), start=1))


def test_known_amplitudes_come_back():
    found = spectrum.harmonics(tone((0.5, 1e-3, 2e-4), offset=0.01), CYCLES)
    assert found == pytest.approx([0.5, 1e-3, 2e-4], rel=1e-9)


@pytest.mark.parametrize("second, third", [(3e-4, 1e-4), (1e-4, 3e-4)])
def test_second_and_third_are_not_swapped(second, third):
    found = spectrum.harmonics(tone((0.5, second, third)), CYCLES)
    assert found[1] == pytest.approx(second, rel=1e-9)
    assert found[2] == pytest.approx(third, rel=1e-9)


def test_a_tone_clear_of_the_window_lobes_is_not_fitted():
    # the window's main lobe spans three bins each side, so a tone at bin 40 leaves bins 5, 10 and 15
    found = spectrum.harmonics(tone((0.5,), cycles=40), CYCLES)
    assert np.all(found < 1e-4)


def test_white_noise_leaves_the_amplitudes_close():
    noise = np.random.default_rng(1).normal(0, 0.3, LENGTH)
    found = spectrum.harmonics(tone((0.5, 0, 1e-2)) + noise, CYCLES)
    assert found[0] == pytest.approx(0.5, abs=0.03)
    assert found[2] == pytest.approx(1e-2, abs=0.03)


def test_a_sequence_of_bits_gives_its_sine():
    # a first-order modulator of a -6 dBFS sine: its bits carry the sine at half of full scale
    wanted = tone((0.5,))
    state, bits = 0.0, []
    for value in wanted:
        bit = 1.0 if state >= 0 else -1.0
        state += value - bit
        bits.append(bit)
    assert spectrum.harmonics(np.array(bits), CYCLES)[0] == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("record", [np.array([1.0, np.nan] * 2048), np.ones(8), np.ones((64, 64))])
def test_a_garbled_record_fails(record):
    with pytest.raises(ValueError):
        spectrum.harmonics(record, CYCLES)


def test_an_order_past_half_the_clock_fails():
    with pytest.raises(ValueError):
        spectrum.harmonics(tone((0.5,), cycles=1000), 1000, orders=3)
