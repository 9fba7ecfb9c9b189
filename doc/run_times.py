#!/usr/bin/env python3
"""Core-minutes of each bench in a sign-off run folder, for the design notes' table.

Every run of a bench has a folder of its own under spec/BENCH/ (corner, range, sample in its
name) and runs one ngspice thread at a time, so its time from its first written file (the
netlist that signoff writes before it starts the command) to its last is the core time it
held. The table sums those times per bench. It is read from file times, so it is as good
as the run folder is untouched since the run.
"""
import argparse
import sys
from pathlib import Path

from records import RUN_FOLDER


def run_seconds(folder):
    times = [p.stat().st_mtime for p in folder.rglob("*") if p.is_file()]
    if len(times) < 2:
        raise SystemExit(f"{folder}: fewer than two files, so the run's time is unknown")
    return max(times) - min(times)


def bench_rows(spec):
    rows = []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        corners, bands, samples, seconds, longest = set(), set(), set(), 0.0, 0.0
        runs = [p for p in bench.iterdir() if p.is_dir()]
        if not runs:
            raise SystemExit(f"{bench}: no run folder")
        for run in runs:
            match = RUN_FOLDER.match(run.name)
            if not match:
                raise SystemExit(f"{run}: run folder name not understood")
            corners.add(match["corner"])
            # a folder without a range in its name runs the one range that its bench sets
            bands.add(match["band"])
            if match["sample"]:
                samples.add(match["sample"])
            t = run_seconds(run)
            seconds += t
            longest = max(longest, t)
        rows.append((bench.name, len(corners), len(bands), len(samples), len(runs), seconds, longest))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+",
                        help="sign-off run folders, such as build/signoff/nicaf or build/signoff/nicaf/faults/NAME/run")
    args = parser.parse_args()
    rows = []
    for folder in args.folders:
        spec = Path(folder) / "spec"
        if not spec.is_dir():
            raise SystemExit(f"{spec}: no such folder")
        path = Path(folder)
        # a planted fault's run lies in CONFIG/faults/FAULT/run
        name = f"{path.parents[2].name}, fault {path.parent.name}" if path.name == "run" else path.name
        rows += [(name,) + row for row in bench_rows(spec)]
    rows.sort(key=lambda r: -r[6])
    print("| Configuration | Bench | Corners | Ranges | Samples | Runs | CPU-minutes | Longest run, minutes |")
    print("|---|---|---|---|---|---|---|---|")
    total = 0.0
    for config, bench, corners, bands, samples, runs, seconds, longest in rows:
        total += seconds
        print(f"| {config} | {bench} | {corners} | {bands} | {samples} | {runs} | "
              f"{seconds / 60:.1f} | {longest / 60:.1f} |")
    print(f"| all | | | | | {sum(r[5] for r in rows)} | {total / 60:.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
