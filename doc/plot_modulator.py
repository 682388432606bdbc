import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from modulator import DISCARDED, end_of_phase1, read_table  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="modulator.table of a modulator bench run")
    parser.add_argument("output")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--clocks", type=int, default=40, help="clocks shown after the discarded ones")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    time, waves = read_table(args.table)
    instants = end_of_phase1(time, waves["phi1"], args.vdd, 1e-9)[DISCARDED:DISCARDED + args.clocks]
    start, stop = instants[0] - 100e-9, instants[-1] + 100e-9
    inside = (time >= start) & (time <= stop)
    sampled = np.interp(instants, time, waves["i1"])
    bit = np.interp(instants, time, waves["bit"]) > args.vdd / 2

    # I1 and the bit
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4), sharex=True, height_ratios=(3, 1))
    upper.plot(time[inside] * 1e6, waves["i1"][inside] * 1e3, linewidth=0.8, label="I1")
    upper.plot(instants * 1e6, sampled * 1e3, "o", markersize=3, label="I1 at the end of phase 1")
    upper.set_ylabel("I1 (mV, differential)")
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(alpha=0.3)
    lower.step(instants * 1e6, bit.astype(int), where="post", linewidth=1)
    lower.set_ylabel("bit")
    lower.set_yticks([0, 1])
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    if args.title:
        upper.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
