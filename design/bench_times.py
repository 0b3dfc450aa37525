import argparse
import sys
from collections import defaultdict
from pathlib import Path

# A run's ngspice (or command) starts once its .cmd file is written, and the last file it or its
# post script writes closes it. Each run is one thread, so this is its CPU time as long as the
# sign-off does not start more runs than there are cores.


class TimesError(Exception):
    pass


def run_seconds(folder):
    starts = [path.stat().st_mtime for path in folder.glob("*.cmd")]
    if not starts:
        raise TimesError(f"{folder} holds no command file")
    end = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return end - min(starts)


def corner_of(run):
    return run.split("_sample_")[0]


def collect(root):
    """Seconds and run count for each bench and corner under one sign-off folder."""
    spec = root / "spec"
    if not spec.is_dir():
        raise TimesError(f"{spec} does not exist")
    table = defaultdict(lambda: [0.0, 0])
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            cell = table[bench.name, corner_of(run.name)]
            cell[0] += run_seconds(run)
            cell[1] += 1
    if not table:
        raise TimesError(f"{spec} holds no run")
    return dict(table)


def render(name, table):
    corners = sorted({corner for _, corner in table}, key=lambda c: (c != "tt", c))
    lines = [f"{name}: seconds per bench and corner, one thread a run (runs in brackets where more than one)",
             "  " + f"{'bench':<16}" + "".join(f"{corner:>16}" for corner in corners) + f"{'total':>10}"]
    for bench in sorted({bench for bench, _ in table}):
        cells, total = [], 0.0
        for corner in corners:
            seconds, runs = table.get((bench, corner), (0.0, 0))
            total += seconds
            text = "" if not runs else f"{seconds:.0f}" + (f" ({runs})" if runs > 1 else "")
            cells.append(f"{text:>16}")
        lines.append("  " + f"{bench:<16}" + "".join(cells) + f"{total:>10.0f}")
    return "\n".join(lines)


def main():
    options = argparse.ArgumentParser(description="Run time of each bench and corner of a sign-off run.")
    options.add_argument("folders", nargs="+", type=Path, help="build/signoff/NAME folders")
    args = options.parse_args()
    try:
        for folder in args.folders:
            print(render(folder.name, collect(folder)))
    except (TimesError, OSError) as error:
        sys.exit(f"bench_times: {error}")


if __name__ == "__main__":
    main()
