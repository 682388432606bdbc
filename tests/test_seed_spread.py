import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
from model import loop, spectrum  # noqa: E402
import seed_spread  # noqa: E402

NOISY = loop.Parameters(input_noise=2e-3, mismatch1=0.002)


def test_each_seed_gets_its_own_peak():
    peaks = seed_spread.seed_peaks(NOISY, [3, 1], amplitudes_dbfs=(-6, -3))
    for (best, amplitude), seed in zip(peaks, [3, 1]):
        sndrs = [spectrum.sndr(loop.run(NOISY, spectrum.sine(10 ** (dbfs / 20), spectrum.CYCLES, spectrum.LENGTH), seed)[0],
                               spectrum.CYCLES, spectrum.OSR)[0] for dbfs in (-6, -3)]
        assert best == max(sndrs)
        assert amplitude == pytest.approx((-6, -3)[int(np.argmax(sndrs))])
    assert peaks[0][0] != peaks[1][0]


def test_a_missing_parameters_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        seed_spread.main([str(tmp_path / "parameters.json")])


def test_no_seeds_fails():
    with pytest.raises(ValueError):
        seed_spread.seed_peaks(NOISY, [], amplitudes_dbfs=(-6, -3))
