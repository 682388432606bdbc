import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import bench, loop, spectrum  # noqa: E402


def seed_peaks(parameters, seeds, amplitudes_dbfs=bench.AMPLITUDES_DBFS, osr=spectrum.OSR):
    """Each seed's own peak SNDR in dB and its amplitude in dBFS, over the bench's amplitudes."""
    amplitudes = 10 ** (np.array(amplitudes_dbfs) / 20)
    bits, _, _ = loop.run_batch(parameters, spectrum.tones(amplitudes, parameters.reference), seeds)
    peaks = []
    for column in range(len(seeds)):
        sndrs = [spectrum.sndr(bits[record, column], spectrum.CYCLES, osr)[0] for record in range(len(amplitudes))]
        best, amplitude = spectrum.peak(amplitudes, sndrs)
        peaks.append((best, 20 * np.log10(amplitude)))
    return peaks


def main(argv=None):
    parser = argparse.ArgumentParser(description="peak SNDR of the loop model for each seed alone")
    parser.add_argument("parameters", help="parameters.json of a model bench run")
    parser.add_argument("--seeds", type=int, default=10, help="seeds 1 to this")
    args = parser.parse_args(argv)

    parameters = bench.restored(json.loads(Path(args.parameters).read_text()))
    peaks = seed_peaks(parameters, list(range(1, args.seeds + 1)))
    for seed, (best, amplitude) in enumerate(peaks, start=1):
        print(f"seed_{seed}_peak_db = {best:.2f} at {amplitude:g} dBFS")
    values = np.array([best for best, _ in peaks])
    print(f"lowest_db = {values.min():.2f}")
    print(f"highest_db = {values.max():.2f}")
    print(f"median_db = {np.median(values):.2f}")
    print(f"sigma_db = {np.std(values, ddof=1) if len(values) > 1 else 0.0:.2f}")


if __name__ == "__main__":
    main()
