import argparse
import re
import sys
from pathlib import Path

from classifier.rbf import ROOT

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = *([-+0-9.eE]+) *$", re.MULTILINE)


class RunCostError(RuntimeError):
    pass


def run_seconds(folder):
    """Simulator CPU seconds of one run folder, summed over every ngspice log below it."""
    logs = sorted(Path(folder).rglob("*.log"))
    seconds = [float(value) for log in logs for value in ANALYSIS.findall(log.read_text(errors="replace"))]
    if not seconds:
        raise RunCostError(f"{folder}: no simulator time in any log; a deck needs 'rusage time' in its control section")
    return sum(seconds)


def run_folders(top):
    """(testbench, run folder) for every run that signoff made below top: one folder a corner, sample or case."""
    found = []
    markers = list(Path(top).rglob("run.log.cmd")) + list(Path(top).rglob("command.log"))
    for folder in sorted({marker.parent for marker in markers}):
        parts = folder.relative_to(top).parts
        # a planted fault's own signoff run logs beside its folder, and its testbench runs lie below
        if len(parts) < 3 or parts[-3] != "spec":
            continue
        bench, before = parts[-2], parts[:-3]
        if before[:1] == ("faults",) and len(before) >= 2:
            bench = f"{bench}, fault {before[1]}"
        elif before:
            bench = f"{bench}, {' '.join(before)}"
        found.append((bench, folder))
    if not found:
        raise RunCostError(f"{top}: no run folders")
    return found


def table(top):
    """Rows of (testbench, runs, CPU seconds, longest run's seconds), most expensive first."""
    benches = {}
    for bench, folder in run_folders(top):
        benches.setdefault(bench, []).append(run_seconds(folder))
    rows = [(bench, len(times), sum(times), max(times)) for bench, times in benches.items()]
    return sorted(rows, key=lambda row: (-row[2], row[0]))


def markdown(rows):
    lines = ["| Testbench | Runs | CPU minutes | Longest run, minutes |", "|---|---|---|---|"]
    lines += [f"| `{bench}` | {runs} | {total / 60:.1f} | {longest / 60:.1f} |" for bench, runs, total, longest in rows]
    total = sum(row[2] for row in rows)
    longest = max(row[3] for row in rows)
    lines.append(f"| all | {sum(row[1] for row in rows)} | {total / 60:.1f} | {longest / 60:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="simulator CPU time of each testbench of a signoff run")
    parser.add_argument("folder", nargs="?", type=Path, default=ROOT / "build" / "signoff" / "melva")
    args = parser.parse_args(argv)
    try:
        print(markdown(table(args.folder)))
    except (RunCostError, OSError) as error:
        print(f"runcost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
