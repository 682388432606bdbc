import math
from bisect import bisect_right
from dataclasses import dataclass, field

import numpy as np

from .capacitors import SIDES, coefficients

PERIOD = 1 / 5.12e6
DRAWN_UNITS = {"Cs1": 6, "Ci1": 40, "Cs2": 7, "Cd2": 3, "Ci2": 20}
STAGE = {"Cs1": 1, "Ci1": 1, "Cs2": 2, "Cd2": 2, "Ci2": 2}


def drawn_units():
    """Units per capacitor and side as drawn in the integrator netlists."""
    return {name: {side: count for side in SIDES} for name, count in DRAWN_UNITS.items()}


class GainTable:
    """Incremental DC gain against the output level in V, linear between points and held beyond the ends."""

    def __init__(self, levels, gains):
        levels = [float(level) for level in levels]
        gains = [float(gain) for gain in gains]
        if len(levels) < 2 or len(levels) != len(gains):
            raise ValueError("a gain table needs two or more levels, each with one gain")
        if any(upper <= lower for lower, upper in zip(levels, levels[1:])):
            raise ValueError("the levels of a gain table must rise")
        if not all(math.isfinite(level) for level in levels) or any(gain <= 0 or math.isnan(gain) for gain in gains):
            raise ValueError("a gain table needs finite levels and positive gains")
        self.levels = levels
        self.gains = gains

    def __call__(self, level):
        index = bisect_right(self.levels, level)
        if index == 0:
            return self.gains[0]
        if index == len(self.levels):
            return self.gains[-1]
        lower, upper = self.levels[index - 1], self.levels[index]
        fraction = (level - lower) / (upper - lower)
        return self.gains[index - 1] + fraction * (self.gains[index] - self.gains[index - 1])


@dataclass
class Parameters:
    # All voltages are differential. The defaults are the ideal loop.
    reference: float = 0.6  # DAC level for a bit of +1, V
    units: dict = field(default_factory=drawn_units)  # units[name][side] of Cs1, Ci1, Cs2, Cd2, Ci2
    gain1: object = math.inf  # first OTA DC gain, a number or a function of I1 such as a GainTable
    gain2: object = math.inf  # second OTA DC gain, a number or a function of I2
    clip1: float = math.inf  # I1 limit, V
    clip2: float = math.inf  # I2 limit, V
    slew_rate: float = math.inf  # of I1, V/s
    time_constant: float = 0.0  # linear settling of I1, s
    window: float = PERIOD / 2  # integrating window of phase 2, s
    quadratic: float = 0.0  # k2 of the first integrator's charge, 1/V
    cubic: float = 0.0  # k3 of the first integrator's charge, 1/V^2
    offset: float = 0.0  # comparator offset at the I2 input, V
    hysteresis: float = 0.0  # comparator hysteresis, full width at the I2 input, V
    mismatch1: float = 0.0  # relative sigma of one stage-1 unit
    mismatch2: float = 0.0  # relative sigma of one stage-2 unit
    input_noise: float = 0.0  # white noise added to the input each clock, V rms
    stage2_noise: float = 0.0  # white noise added to I1 as the second integrator samples it, V rms


# STEP FUNCTIONS

def gain_at(gain, level):
    return gain(level) if callable(gain) else gain


def leak(gain, ratio):
    """p and g of I[n+1] = p·I[n] + g·x for an OTA of DC gain A and a sampling-to-integrating ratio a."""
    denominator = 1 + (1 + ratio) / gain
    return (1 + 1 / gain) / denominator, ratio / denominator


def settling_error(change, slew_rate, time_constant, window):
    """The part of the wanted change of I1 not reached at the end of the window: slewing, then linear settling."""
    if time_constant == 0:
        return math.copysign(max(abs(change) - slew_rate * window, 0.0), change)
    linear_limit = slew_rate * time_constant
    if abs(change) <= linear_limit:
        return change * math.exp(-window / time_constant)
    slewing = (abs(change) - linear_limit) / slew_rate
    if slewing >= window:
        return math.copysign(abs(change) - slew_rate * window, change)
    return math.copysign(linear_limit * math.exp(-(window - slewing) / time_constant), change)


def clip(level, limit):
    return min(max(level, -limit), limit)


def decide(parameters, i2, previous):
    """The bit, +1 or -1, from I2 at the start of phase 1 and the previous bit."""
    return 1 if i2 + parameters.offset + parameters.hysteresis / 2 * previous >= 0 else -1


def stage1(parameters, ratios, i1, step):
    """I1 after phase 2 from I1 and the step that Cs1 transfers, step = u + noise - v.

    I1[n+1] = p·I1[n] + g·x·(1 + k2·x + k3·x²) with x the step, less the settling error, then clipped.
    """
    effective_step = step * (1 + parameters.quadratic * step + parameters.cubic * step * step)
    p, g = leak(gain_at(parameters.gain1, i1), ratios.input)
    target = p * i1 + g * effective_step
    error = settling_error(target - i1, parameters.slew_rate, parameters.time_constant, parameters.window)
    return clip(target - error, parameters.clip1)


def stage2(parameters, ratios, i2, i1, v):
    """I2 after phase 2 from I2, I1 as sampled in phase 1 and the DAC level v.

    I2[n+1] = p·I2[n] + g·(I1[n] - (b2/c2)·v[n]), clipped, since Cs2 and Cd2 both sample I1 and Cd2 alone takes v.
    """
    p, g = leak(gain_at(parameters.gain2, i2), ratios.stage2)
    return clip(p * i2 + g * (i1 - ratios.dac2 / ratios.stage2 * v), parameters.clip2)


# LOOP

def drawn_coefficients(parameters, random):
    """Differential a1, c2 and b2 with every unit drawn as 1 + sigma·z for its stage's sigma."""
    sigma = {1: parameters.mismatch1, 2: parameters.mismatch2}
    units = {name: {side: count + sigma[STAGE[name]] * random.standard_normal(count).sum()
                    for side, count in sides.items()}
             for name, sides in parameters.units.items()}
    return coefficients(units)["differential"]


def nominal_coefficients(parameters):
    return coefficients(parameters.units)["differential"]


def run(parameters, inputs, seed):
    """Bits (+1 or -1), I1 and I2 (V) at each clock, I1 and I2 as they stand at the start of phase 1.

    Inputs are differential volts, one a clock. Both integrators start at zero and the bit before
    the first is taken as +1. The seed draws the mismatch first, then the input noise, then the
    second-stage noise.
    """
    random = np.random.default_rng(seed)
    ratios = drawn_coefficients(parameters, random)
    inputs = np.asarray(inputs, dtype=float)
    count = len(inputs)
    input_noise = parameters.input_noise * random.standard_normal(count)
    stage2_noise = parameters.stage2_noise * random.standard_normal(count)

    bits = np.empty(count, dtype=np.int8)
    i1 = np.empty(count)
    i2 = np.empty(count)
    level1, level2, previous = 0.0, 0.0, 1
    for n, (u, noise1, noise2) in enumerate(zip(inputs.tolist(), input_noise.tolist(), stage2_noise.tolist())):
        bit = decide(parameters, level2, previous)
        v = parameters.reference * bit
        bits[n], i1[n], i2[n] = bit, level1, level2
        level1, level2 = (stage1(parameters, ratios, level1, u + noise1 - v),
                          stage2(parameters, ratios, level2, level1 + noise2, v))
        previous = bit
    return bits, i1, i2


def checked_bits(bits, count):
    bits = np.asarray(bits)
    if len(bits) != count:
        raise ValueError(f"{len(bits)} bits for {count} clocks")
    if not np.all((bits == 1) | (bits == -1)):
        raise ValueError("bits must be +1 or -1")
    return bits.astype(int)


def replay(parameters, inputs, bits, i1_start):
    """I1 (V) at each clock from a recorded bit stream and I1 at the first clock, without mismatch or noise."""
    ratios = nominal_coefficients(parameters)
    inputs = np.asarray(inputs, dtype=float)
    bits = checked_bits(bits, len(inputs))

    i1 = np.empty(len(inputs))
    level = float(i1_start)
    for n, (u, bit) in enumerate(zip(inputs.tolist(), bits.tolist())):
        i1[n] = level
        level = stage1(parameters, ratios, level, u - parameters.reference * bit)
    return i1


def stage2_change(parameters, i1, bits, i2=None):
    """I2[n+1] - I2[n] (V) from recorded I1 and bits, without mismatch or noise.

    A finite second-stage gain needs the recorded I2 as well, since the leak goes with I2.
    """
    ratios = nominal_coefficients(parameters)
    i1 = np.asarray(i1, dtype=float)
    bits = checked_bits(bits, len(i1))
    if i2 is None:
        if math.isfinite(gain_at(parameters.gain2, 0.0)):
            raise ValueError("a finite second-stage gain needs the recorded I2")
        i2 = np.zeros(len(i1))
    i2 = np.asarray(i2, dtype=float)
    if len(i2) != len(i1):
        raise ValueError(f"{len(i2)} values of I2 for {len(i1)} of I1")

    return np.array([stage2(parameters, ratios, level2, level1, parameters.reference * bit) - level2
                     for level1, level2, bit in zip(i1.tolist(), i2.tolist(), bits.tolist())])
