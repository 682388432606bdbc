import argparse
import sys
from collections import defaultdict
from pathlib import Path


class RunError(Exception):
    pass


def duration(command):
    """Seconds from the writing of a run's command file to the last write of its log."""
    log = command.with_suffix("")
    if not log.is_file():
        raise RunError(f"{command} has no log {log.name}")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise RunError(f"{log} is older than its command")
    return seconds


def bench_times(folder):
    """Seconds of every bench run and every planted fault of a sign-off's folder, summed by bench.

    A bench run is a folder under spec/ with a run.log or command.log and its command file. A fault
    counts as the whole of its rerun, faults/NAME/run.log.
    """
    folder = Path(folder)
    spec = folder / "spec"
    if not spec.is_dir():
        raise RunError(f"{folder} holds no spec folder of a sign-off run")
    times = defaultdict(float)
    runs = defaultdict(int)
    for command in sorted(spec.glob("*/**/*.log.cmd")):
        if command.name not in ("run.log.cmd", "command.log.cmd"):
            continue
        bench = command.relative_to(spec).parts[0]
        times[bench] += duration(command)
        runs[bench] += 1
    for command in sorted(folder.glob("faults/*/run.log.cmd")):
        name = f"fault {command.parent.name}"
        times[name] += duration(command)
        runs[name] += 1
    if not times:
        raise RunError(f"{folder} holds no bench run")
    return dict(times), dict(runs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="summed run time of a sign-off's benches and faults")
    parser.add_argument("folders", nargs="+", help="sign-off folders, such as build/signoff/chudsm")
    args = parser.parse_args(argv)
    total = 0.0
    try:
        for folder in args.folders:
            times, runs = bench_times(folder)
            for name in sorted(times, key=times.get, reverse=True):
                print(f"{folder}: {name}: {runs[name]} runs, {times[name] / 60:.1f} min")
            total += sum(times.values())
    except RunError as error:
        print(f"bench_time: {error}", file=sys.stderr)
        return 1
    print(f"benches and faults: {total / 60:.1f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
