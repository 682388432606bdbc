import argparse
import dataclasses
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop, spectrum  # noqa: E402
from model.bench import restored  # noqa: E402

AMPLITUDE = 0.5
CYCLES = 5
LEAD = 100
OSR = 128
CLOCK = 5.12e6


def transistor_bits(folder):
    path = Path(folder) / "samples.txt"
    if not path.exists():
        sys.exit(f"plot_spectrum: {path} is missing")
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 4:
        sys.exit(f"plot_spectrum: {path} is not a table of clock, bit, I1 and I2")
    return 2 * table[:, 1] - 1


def model_bits(folder, length, seed=1, noise=True):
    """The model's bits on the same input and length, with or without its noise sources."""
    path = Path(folder) / "parameters.json"
    if not path.exists():
        sys.exit(f"plot_spectrum: {path} is missing")
    parameters = restored(json.loads(path.read_text()))
    if not noise:
        parameters = dataclasses.replace(parameters, input_noise=0.0, stage2_noise=0.0)
    tone = spectrum.sine(AMPLITUDE, CYCLES, length, parameters.reference)
    bits, _, _ = loop.run(parameters, np.concatenate((tone[-LEAD:], tone)), seed)
    return bits[LEAD:]


def density(bits):
    """Power of each bin in dB against a full-scale sine, Blackman window."""
    weights = spectrum.blackman(len(bits))
    power = 2 * np.abs(np.fft.rfft(bits * weights)) ** 2 / (len(bits) * np.sum(weights ** 2))
    return 10 * np.log10(np.maximum(power, 1e-30) / 0.5)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("sine", help="run folder of the sine bench, with samples.txt")
    parser.add_argument("model", help="run folder of the model bench at the same corner, with parameters.json")
    parser.add_argument("output")
    args = parser.parse_args(argv)

    circuit = transistor_bits(args.sine)
    length = len(circuit)
    model = model_bits(args.model, length)
    silent = model_bits(args.model, length, noise=False)
    frequency = np.arange(length // 2 + 1) * CLOCK / length
    for name, bits in (("transistors", circuit), ("model", model), ("model_without_noise", silent)):
        sndr, noise = spectrum.sndr(bits, CYCLES, OSR)
        fundamental, second, third = spectrum.harmonics(bits, CYCLES)
        print(f"{name}_sndr_db = {sndr:.2f}")
        print(f"{name}_in_band_noise_dbfs = {10 * np.log10(noise / 0.5):.2f}")
        print(f"{name}_fundamental_dbfs = {20 * np.log10(fundamental):.2f}")
        print(f"{name}_second_dbc = {20 * np.log10(second / fundamental):.2f}")
        print(f"{name}_third_dbc = {20 * np.log10(third / fundamental):.2f}")
    print(f"clocks = {length}")

    figure, axis = plt.subplots(figsize=(7, 3.6))
    axis.semilogx(frequency[1:], density(model)[1:], linewidth=0.7, label="model, same input and length")
    axis.semilogx(frequency[1:], density(silent)[1:], linewidth=0.7, color="grey", label="model without noise")
    axis.semilogx(frequency[1:], density(circuit)[1:], linewidth=0.7, label="transistors, extracted OTA")
    axis.axvline(CLOCK / (2 * OSR), color="grey", linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power per bin (dBFS)")
    axis.set_title(f"-6 dBFS sine at {CYCLES * CLOCK / length:.0f} Hz, {length} clocks, typical, Blackman window",
                   fontsize=9)
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
