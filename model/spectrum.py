import numpy as np

from .loop import run

LENGTH = 2**16
OSR = 128
CYCLES = 37  # prime, 2.89 kHz at 5.12 MHz, with its third and fifth harmonics in the band
LOBE = 2  # bins either side of a coherent tone's bin that the Blackman window spreads it over


def sine(amplitude, cycles, length, full_scale=0.6):
    """A sine in V of amplitude times full scale with a whole number of cycles in the record."""
    return amplitude * full_scale * np.sin(2 * np.pi * cycles * np.arange(length) / length)


def blackman(length):
    """The periodic Blackman window: a coherent tone falls exactly into the five bins around its own."""
    return np.blackman(length + 1)[:-1]


def sndr(output, cycles, osr):
    """SNDR in dB of a coherent tone, and the in-band noise power in the output's units squared.

    The power of each bin is scaled so that a sine of amplitude A sums to A²/2 over its main lobe
    and white noise of variance s² gives s²·2/N per bin. Bits of +1 or -1 give powers in full
    scale squared.
    """
    output = np.asarray(output, dtype=float)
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
    signal = power[signal_bins].sum()
    noise = power[noise_bins].sum()
    if signal == 0:
        return -np.inf, noise
    return 10 * np.log10(signal / noise), noise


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


def sweep(parameters, amplitudes, seed, cycles=CYCLES, length=LENGTH, osr=OSR):
    """SNDR in dB at each amplitude, a fraction of full scale, with the same seed for every run."""
    sndrs = []
    for amplitude in amplitudes:
        bits, _, _ = run(parameters, sine(amplitude, cycles, length, parameters.reference), seed)
        sndrs.append(sndr(bits, cycles, osr)[0])
    return np.array(sndrs)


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
