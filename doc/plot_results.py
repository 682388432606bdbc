import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("slow_cold", "typical", "fast_hot")
PROCESSES = {"slow_cold": "ss, wcs passives", "typical": "tt", "fast_hot": "ff, bcs passives"}
TEMPERATURES = {"cold": -40, "room": 27, "hot": 125}
SUPPLIES = {"1v08": 1.08, "1v2": 1.2, "1v32": 1.32}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(path):
    """Every 'name = number' line of a bench log, the last value of each name."""
    path = Path(path)
    if not path.exists():
        sys.exit(f"plot_results: {path} is missing")
    return {name: float(value) for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", path.read_text())}


def corner_log(folder, bench, corner, name):
    return Path(folder) / "spec" / bench / corner / name


# INPUT-PAIR GM
def gm_plot(folder, output):
    figure, axes = plt.subplots(1, 3, figsize=(8, 2.8), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        found = printed(corner_log(folder, "gm_drift", corner, "run.log"))
        reference = found["gm_room_1v2_us"]
        for supply_name, supply in SUPPLIES.items():
            levels = [found[f"gm_{temperature}_{supply_name}_us"] for temperature in TEMPERATURES]
            axis.plot(list(TEMPERATURES.values()), 100 * (np.array(levels) / reference - 1), "o-", label=f"{supply} V")
        axis.axhline(15, color="grey", linestyle=":")
        axis.axhline(-15, color="grey", linestyle=":")
        axis.set_title(f"{PROCESSES[corner]}, {reference:.0f} uS at 27 C, 1.2 V", fontsize=8)
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("gm against 27 C, 1.2 V (%)")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


# SNDR AGAINST AMPLITUDE
def sndr_plot(folder, output):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        path = Path(folder) / "spec" / "model" / corner / "sweep.csv"
        if not path.exists():
            sys.exit(f"plot_results: {path} is missing")
        sweep = np.genfromtxt(path, delimiter=",", names=True)
        missing = {"amplitude_dbfs", "sndr_db", "sndr_check_db"} - set(sweep.dtype.names)
        if missing:
            sys.exit(f"plot_results: {path} has no column {', '.join(sorted(missing))}")
        amplitude, sndr, check = sweep["amplitude_dbfs"], sweep["sndr_db"], sweep["sndr_check_db"]
        best = int(np.argmax(sndr))
        line, = axis.plot(amplitude, sndr, "o-", markersize=3,
                          label=f"{corner}, peak {sndr[best]:.1f} dB at {amplitude[best]:g} dBFS "
                                f"({np.max(check):.1f} dB on seeds 9 to 16)")
        axis.plot(amplitude, check, "--", color=line.get_color(), linewidth=0.8)
    axis.axhline(78, color="grey", linestyle=":")
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR in 20 kHz (dB)")
    axis.set_title("model, parameters from each corner's block simulations, 2^16 clocks,\n"
                   "powers averaged over seeds 1 to 8 (solid) and 9 to 16 (dashed)", fontsize=9)
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


# DC TRANSFER
TRANSFER_BENCHES = {"transfer_minus_70": -0.7, "transfer_minus_47": -0.466667, "transfer_minus_23": -0.233333,
                    "transfer_zero": 0.0, "transfer_plus_23": 0.233333, "transfer_plus_47": 0.466667,
                    "transfer_plus_70": 0.7}


def transfer_plot(folder, output):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, height_ratios=(2, 1))
    line = np.linspace(-0.8, 0.8, 3)
    upper.plot(line, (1 + line) / 2, color="grey", linewidth=0.8, label="(1 + u) / 2")
    for corner, marker in (("typical", "o"), ("slow_cold", "s")):
        inputs, densities = [], []
        for bench, fraction in TRANSFER_BENCHES.items():
            found = printed(corner_log(folder, bench, corner, "command.log"))
            inputs.append(fraction)
            densities.append(found["density"])
        inputs, densities = np.array(inputs), np.array(densities)
        upper.plot(inputs, densities, marker, label=corner, fillstyle="none")
        lower.plot(inputs, densities - (1 + inputs) / 2, marker + "-", label=corner, fillstyle="none")
    upper.set_ylabel("bit density")
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.axhline(0.02, color="grey", linestyle=":")
    lower.axhline(-0.02, color="grey", linestyle=":")
    lower.set_ylabel("error")
    lower.set_xlabel("DC input u (fraction of full scale)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", choices=("gm", "transfer", "sndr"))
    parser.add_argument("folder", help="the --out folder of the signoff sim run")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    {"gm": gm_plot, "transfer": transfer_plot, "sndr": sndr_plot}[args.plot](args.folder, args.output)


if __name__ == "__main__":
    main()
