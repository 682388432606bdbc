import functools

import numpy as np

from .loop import run_batch

LENGTH = 2**16
OSR = 128
CYCLES = 37  # prime, 2.89 kHz at 5.12 MHz, with its third and fifth harmonics in the band
LOBE = 2  # bins either side of a coherent tone's bin that the Blackman window spreads it over


def sine(amplitude, cycles, length, full_scale=0.6):
    """A sine in V of amplitude times full scale with a whole number of cycles in the record."""
    return amplitude * full_scale * np.sin(2 * np.pi * cycles * np.arange(length) / length)


def tones(amplitudes, full_scale, cycles=CYCLES, length=LENGTH):
    """One coherent sine record for each amplitude, a fraction of full scale."""
    return [sine(amplitude, cycles, length, full_scale) for amplitude in amplitudes]


@functools.lru_cache(maxsize=4)
def blackman(length):
    """The periodic Blackman window: a coherent tone falls exactly into the five bins around its own."""
    window = np.blackman(length + 1)[:-1]
    window.flags.writeable = False
    return window


def band_powers(output, cycles, osr):
    """Power of a coherent tone and the in-band noise power, both in the output's units squared.

    The power of each bin is scaled so that a sine of amplitude A sums to A²/2 over its main lobe
    and white noise of variance s² gives s²·2/N per bin. Bits of +1 or -1 give powers in full
    scale squared.
    """
    output = np.asarray(output, dtype=float)
    if output.ndim != 1:
        raise ValueError(f"a record must be one row of values, not of shape {output.shape}")
    length = len(output)
    band = length // (2 * osr)
    if not 2 * LOBE < cycles <= band - LOBE:
        raise ValueError(f"a tone at bin {cycles} is not clear of DC and inside the band of {band} bins")
    if not np.all(np.isfinite(output)):
        raise ValueError("the output has a value that is not finite")

    weights = blackman(length)
    transform = np.fft.rfft(output * weights)[:band + 1]
    power = 2 * np.abs(transform) ** 2 / (length * np.sum(weights**2))

    # DC leaks into bins 1 and 2, which are left out
    bins = np.arange(band + 1)
    signal_bins = np.abs(bins - cycles) <= LOBE
    noise_bins = (bins > LOBE) & ~signal_bins
    return power[signal_bins].sum(), power[noise_bins].sum()


def averaged_sndr(records, cycles, osr):
    """SNDR in dB of a coherent tone with the tone's power and the in-band noise power each averaged
    over the records, one a seed, and the averaged noise power.

    Powers are averaged and not decibels, so that the figure is the SNDR of the mean noise power,
    which a longer record would approach.
    """
    records = [np.asarray(record, dtype=float) for record in records]
    if not records:
        raise ValueError("no records to average")
    lengths = sorted({record.size for record in records})
    if len(lengths) > 1:
        raise ValueError(f"records of unequal lengths {lengths}")
    signal, noise = np.mean([band_powers(record, cycles, osr) for record in records], axis=0)
    if signal == 0:
        return -np.inf, noise
    return 10 * np.log10(signal / noise), noise


def sndr(output, cycles, osr):
    """SNDR in dB of a coherent tone in one record, and the in-band noise power in the output's units squared."""
    return averaged_sndr([output], cycles, osr)


def peak(amplitudes, sndrs):
    """The highest SNDR and the amplitude that gives it."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    sndrs = np.asarray(sndrs, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != sndrs.shape or len(amplitudes) == 0:
        raise ValueError(f"{amplitudes.size} amplitudes for {sndrs.size} values of SNDR")
    if np.any(np.isnan(sndrs)):
        raise ValueError("an SNDR is not a number")
    best = int(np.argmax(sndrs))
    return float(sndrs[best]), float(amplitudes[best])


def averaged_sweep(bits, cycles=CYCLES, osr=OSR):
    """SNDR in dB and in-band noise power at each amplitude of bits shaped (amplitudes, seeds, clocks),
    with the powers averaged over the seeds."""
    bits = np.asarray(bits)
    if bits.ndim != 3:
        raise ValueError(f"bits of a sweep must be shaped (amplitudes, seeds, clocks), not {bits.shape}")
    found = np.array([averaged_sndr(records, cycles, osr) for records in bits])
    return found[:, 0], found[:, 1]


def sweep(parameters, amplitudes, seeds, cycles=CYCLES, length=LENGTH, osr=OSR):
    """SNDR in dB at each amplitude, a fraction of full scale, with the powers averaged over the seeds.

    Every amplitude runs with every seed in one batch of the loop.
    """
    bits, _, _ = run_batch(parameters, tones(amplitudes, parameters.reference, cycles, length), seeds)
    return averaged_sweep(bits, cycles, osr)[0]


def harmonics(output, cycles, orders=3):
    """Amplitudes of the tone and its harmonics up to the given order, by a least-squares fit at their
    known frequencies, with the record and every fitted wave weighted by the Blackman window.

    The fit holds a constant and a cosine and a sine at each order. Bits of +1 or -1 give amplitudes in
    full scale, so a full-scale sine has an amplitude of 1.
    """
    output = np.asarray(output, dtype=float)
    length = len(output)
    if output.ndim != 1 or length < 4 * orders + 2:
        raise ValueError(f"a record of {length} values is too short for {orders} orders")
    if not np.all(np.isfinite(output)):
        raise ValueError("the output has a value that is not finite")
    if not 0 < cycles * orders < length / 2:
        raise ValueError(f"order {orders} of a tone at bin {cycles} is not below half the clock")
    weights = blackman(length)
    phase = 2 * np.pi * cycles * np.arange(length) / length
    waves = [np.ones(length)]
    for order in range(1, orders + 1):
        waves += [np.cos(order * phase), np.sin(order * phase)]
    basis = np.column_stack(waves) * weights[:, None]
    coefficients, *_ = np.linalg.lstsq(basis, output * weights, rcond=None)
    return np.hypot(coefficients[1::2], coefficients[2::2])
