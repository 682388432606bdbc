import math
from bisect import bisect_right
from dataclasses import dataclass, field

import numpy as np

from .capacitors import SIDES, coefficients

PERIOD = 1 / 5.12e6
DRAWN_UNITS = {"Cs1": 6, "Ci1": 40, "Cs2": 7, "Cd2": 3, "Ci2": 20}
BLOCK = 4096  # clocks of noisy input prepared at a time in run_batch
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

        # FOR ARRAYS OF LEVELS
        # Each index of bisect_right gets a row of its lower level, span, base gain and gain change. The
        # two ends get a change of zero, so that they hold the end gains.
        rising, table = np.array(levels), np.array(gains)
        self.rows = np.column_stack((np.concatenate(([rising[0]], rising[:-1], [rising[-1]])),
                                     np.concatenate(([1.0], np.diff(rising), [1.0])),
                                     np.concatenate(([table[0]], table[:-1], [table[-1]])),
                                     np.concatenate(([0.0], np.diff(table), [0.0]))))

        # numpy's searchsorted mispredicts a branch at each halving, which made it most of the cost of a
        # batch, so the index starts from buckets of equal width over the level range instead. The bucket
        # of a level never falls as the level rises, so every table level of a lower bucket lies below a
        # level and every one of a higher bucket above it, and steps over the levels of its own bucket
        # give the index of bisect_right exactly. The buckets are half the median spacing wide, so that
        # most hold one level or none.
        self.first = rising[0]
        spacing = np.median(np.diff(rising))
        self.buckets = int(min(2**16, 2 ** np.ceil(np.log2(2 * (rising[-1] - rising[0]) / spacing))))
        self.scale = self.buckets / (rising[-1] - rising[0])
        self.starts = np.searchsorted(self.bucket(rising), np.arange(self.buckets), side="left")
        self.ends = np.append(rising, np.inf)

    def __call__(self, level):
        index = bisect_right(self.levels, level)
        if index == 0:
            return self.gains[0]
        if index == len(self.levels):
            return self.gains[-1]
        lower, upper = self.levels[index - 1], self.levels[index]
        fraction = (level - lower) / (upper - lower)
        return self.gains[index - 1] + fraction * (self.gains[index] - self.gains[index - 1])

    def at(self, levels):
        """The gain at each of an array of levels, with the same arithmetic as a call at one level."""
        index = self.starts.take(self.bucket(levels))
        index += self.ends.take(index) <= levels
        while True:
            below = self.ends.take(index) <= levels
            if not below.any():
                break
            index += below
        lower, span, base, change = self.rows.take(index, axis=0).T
        return base + (levels - lower) / span * change

    def bucket(self, levels):
        return np.minimum(np.maximum((levels - self.first) * self.scale, 0.0), self.buckets - 1).astype(np.intp)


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


# BATCH OF RECORDS

def run_batch(parameters, inputs, seeds, quiet_seeds=()):
    """Bits, I1 and I2 of every input record with every seed, each shaped (records, columns, clocks).

    The columns are the seeds, then the quiet seeds, whose records are run without the input and
    second-stage noise. The clock loop steps arrays over all records at once with the equations of
    run, so that the record of input k and seed s is bit for bit run(parameters, inputs[k], s), and
    that of a quiet seed s is run(parameters, inputs[k], s) with both noise sources at zero. Each
    seed draws the mismatch, the input noise and the second-stage noise in the order of run.
    """
    inputs = np.asarray(inputs, dtype=float)
    columns = [(int(seed), True) for seed in seeds] + [(int(seed), False) for seed in quiet_seeds]
    if inputs.ndim != 2 or inputs.size == 0:
        raise ValueError("a batch needs one or more input records of equal length, one a row")
    if not columns:
        raise ValueError("a batch needs one or more seeds")
    records, count = inputs.shape

    # DRAWS OF EACH SEED
    drawn = []
    input_noise = np.empty((count, len(columns)))
    stage2_noise = np.empty((count, len(columns)))
    for column, (seed, noisy) in enumerate(columns):
        random = np.random.default_rng(seed)
        drawn.append(drawn_coefficients(parameters, random))
        input_noise[:, column] = (parameters.input_noise if noisy else 0.0) * random.standard_normal(count)
        stage2_noise[:, column] = (parameters.stage2_noise if noisy else 0.0) * random.standard_normal(count)

    # FLAT ARRAYS, ONE VALUE A RECORD
    # Record k·columns + c is input k in column c. On arrays this small a numpy operation costs more in
    # broadcasting or in taking a Python number than in its arithmetic, so every value of a column and
    # every constant is an array as long as the batch, and the loop works in place where it can.
    width = records * len(columns)

    def repeated(values):
        return np.tile(np.asarray(values, dtype=float), width // np.size(values))

    input_ratio = repeated([ratios.input for ratios in drawn])
    stage2_ratio = repeated([ratios.stage2 for ratios in drawn])
    dac_share = repeated([ratios.dac2 / ratios.stage2 for ratios in drawn])
    one, minus, zero = repeated(1), repeated(-1), repeated(0)
    reference, offset, half_hysteresis, quadratic, cubic = (repeated(value) for value in (
        parameters.reference, parameters.offset, parameters.hysteresis / 2, parameters.quadratic, parameters.cubic))
    low1, high1, low2, high2 = (repeated(value) for value in
                                (-parameters.clip1, parameters.clip1, -parameters.clip2, parameters.clip2))
    settling = BatchSettling(parameters, width)
    leak1 = BatchLeak(parameters.gain1, input_ratio)
    leak2 = BatchLeak(parameters.gain2, stage2_ratio)
    # with k2 and k3 both zero the factor of the charge is exactly one
    plain_charge = parameters.quadratic == 0 and parameters.cubic == 0

    # CLOCK LOOP
    bits = np.empty((count, width), dtype=np.int8)
    i1 = np.empty((count, width))
    i2 = np.empty((count, width))
    level1, level2, bit = repeated(0), repeated(0), repeated(1)
    decision = np.empty(width)
    for first in range(0, count, BLOCK):
        last = min(first + BLOCK, count)
        sampled_inputs = (inputs[:, first:last].T[:, :, None] + input_noise[first:last, None, :]).reshape(-1, width)
        sampled_noises = np.tile(stage2_noise[first:last], (1, records))
        for sampled_input, sampled_noise, n in zip(sampled_inputs, sampled_noises, range(first, last)):
            # comparator, with the previous bit
            np.add(level2, offset, out=decision)
            decision += half_hysteresis * bit
            bit = np.where(decision >= zero, one, minus)
            v = reference * bit
            bits[n], i1[n], i2[n] = bit, level1, level2

            # stage 1
            step = sampled_input - v
            if not plain_charge:
                step *= one + quadratic * step + cubic * step * step
            p1, g1 = leak1(level1)
            target = p1 * level1
            target += g1 * step
            target -= settling(target - level1)
            next1 = np.minimum(np.maximum(target, low1, out=target), high1, out=target)

            # stage 2
            p2, g2 = leak2(level2)
            sampled = level1 + sampled_noise
            sampled -= dac_share * v
            sampled *= g2
            sampled += p2 * level2
            level2 = np.minimum(np.maximum(sampled, low2, out=sampled), high2, out=sampled)
            level1 = next1

    def records_first(values):
        return np.moveaxis(values.reshape(count, records, len(columns)), 0, -1)

    return records_first(bits), records_first(i1), records_first(i2)


class BatchLeak:
    """p and g of leak for an array of output levels, one a record, with the arithmetic of leak."""

    def __init__(self, gain, ratio):
        self.gain = gain
        self.ratio = ratio
        self.one_plus_ratio = 1 + ratio
        self.one = np.ones(len(ratio))
        self.fixed = None if callable(gain) else leak(gain, ratio)

    def __call__(self, levels):
        if self.fixed is not None:
            return self.fixed
        if isinstance(self.gain, GainTable):
            gain = self.gain.at(levels)
        else:
            gain = np.array([self.gain(level) for level in levels.tolist()])
        denominator = self.one + self.one_plus_ratio / gain
        return (self.one + self.one / gain) / denominator, self.ratio / denominator


class BatchSettling:
    """settling_error of an array of changes, one a record.

    The exponential of a partly slewing step is taken by settling_error one value at a time, because
    numpy's exp differs from math.exp in the last bit for some arguments.
    """

    def __init__(self, parameters, width):
        self.slew_rate = parameters.slew_rate
        self.time_constant = parameters.time_constant
        self.window = parameters.window
        self.linear_limit = parameters.slew_rate * parameters.time_constant
        if parameters.time_constant > 0:
            self.decay = np.full(width, math.exp(-parameters.window / parameters.time_constant))
        self.size = np.empty(width)

    def __call__(self, change):
        if self.time_constant == 0:
            return np.copysign(np.maximum(np.abs(change) - self.slew_rate * self.window, 0.0), change)
        error = change * self.decay
        if np.abs(change, out=self.size).max() > self.linear_limit:
            slewing = self.size > self.linear_limit
            error[slewing] = [settling_error(value, self.slew_rate, self.time_constant, self.window)
                              for value in change[slewing].tolist()]
        return error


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
