import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LINES = ("v(cls0)", "v(cls1)", "v(cls2)", "v(cls3)")
SAMPLE_BEFORE_END = 1e-6
HIGH, LOW = 0.9, 0.1


def read_waves(path):
    """time and the four class lines from an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    text = Path(path).read_text().split("\n")
    names = text[0].split()
    if len(names) < 5 or names[0] != "time" or any(line not in names for line in LINES):
        raise ValueError(f"{path}: header needs time and {', '.join(LINES)}")
    rows = [line.split() for line in text[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: ragged or empty table")
    table = np.array(rows, dtype=float)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    lines = np.column_stack([table[:, names.index(line)] for line in LINES])
    return time, lines


def read_windows(path):
    windows = json.loads(Path(path).read_text())["windows"]
    for window in windows:
        accepted = window.get("accepted", [window["expected"]])
        if not (window["start"] < window["end"] and 0 <= window["expected"] < len(LINES)
                and isinstance(accepted, list) and window["expected"] in accepted
                and all(isinstance(k, int) and 0 <= k < len(LINES) for k in accepted)):
            raise ValueError(f"{path}: bad window {window}")
    return windows


def lines_at(time, lines, at):
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"sample at {at * 1e6:.1f} us lies outside the run, {time[0] * 1e6:.1f} to {time[-1] * 1e6:.1f} us")
    return np.array([np.interp(at, time, lines[:, k]) for k in range(lines.shape[1])])


def high_lines(levels, vdd):
    return [k for k, level in enumerate(levels) if level > vdd / 2]


def agreement(time, lines, vdd, windows):
    """Percent of windows that end with exactly one line high, the expected one."""
    hits = []
    for window in windows:
        high = high_lines(lines_at(time, lines, window["end"] - SAMPLE_BEFORE_END), vdd)
        hits.append(high == [window["expected"]])
    return 100.0 * sum(hits) / len(hits), hits


def settled(levels, vdd, expected):
    want = np.arange(levels.shape[1]) == expected
    return np.all(np.where(want, levels > HIGH * vdd, levels < LOW * vdd), axis=1)


def settling_time(time, lines, vdd, window):
    """Time from the window's start until a one-hot output on an accepted line holds to its end, else the window's length.

    The accepted lines default to the expected one.
    """
    inside = (time >= window["start"]) & (time <= window["end"])
    t, levels = time[inside], lines[inside]
    length = window["end"] - window["start"]
    if len(t) < 2:
        raise ValueError(f"window at {window['start'] * 1e6:.1f} us holds too few samples")
    final = [k for k in window.get("accepted", [window["expected"]]) if settled(levels[-1:], vdd, k)[0]]
    if not final:
        return length
    bad = np.nonzero(~settled(levels, vdd, final[0]))[0]
    if len(bad) == 0:
        return 0.0
    return float(t[bad[-1] + 1] - window["start"])


def count_high(time, lines, vdd, windows):
    return [len(high_lines(lines_at(time, lines, w["end"] - SAMPLE_BEFORE_END), vdd)) for w in windows]


def final_winner(time, lines, vdd, start):
    """The class whose line is high at the end, -1 unless exactly one is, and when that output settled."""
    window = {"start": start, "end": float(time[-1]), "expected": 0}
    high = high_lines(lines[-1], vdd)
    if len(high) != 1:
        return -1, window["end"] - start
    window["expected"] = high[0]
    return high[0], settling_time(time, lines, vdd, window)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the MELVA system benches from their class-line waveforms")
    parser.add_argument("bench", choices=["agree40", "step", "onehot", "classify"])
    parser.add_argument("--waves", type=Path, help="default: BENCH.txt in $SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--start", type=float, default=200e-6, help="classify: time of the sensor step (s)")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves = args.waves or folder / f"{args.bench}.txt"
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    time, lines = read_waves(waves)

    if args.bench == "classify":
        winner, settle = final_winner(time, lines, vdd, args.start)
        print(f"winner = {winner}")
        print(f"settle_us = {settle * 1e6:.3f}")
        return 0

    windows = read_windows(ROOT / "benches" / f"{args.bench}_seq.json")
    if args.bench == "agree40":
        percent, hits = agreement(time, lines, vdd, windows)
        misses = [w["what"] for w, hit in zip(windows, hits) if not hit]
        print(f"agree_pct = {percent:.3f}")
        print(f"misses = {len(misses)}")
    elif args.bench == "step":
        times = [settling_time(time, lines, vdd, w) for w in windows]
        for index, (window, seconds) in enumerate(zip(windows, times)):
            print(f"step_{index}_us = {seconds * 1e6:.3f}")
        worst = int(np.argmax(times))
        print(f"settle_us = {times[worst] * 1e6:.3f}")
        print(f"* slowest: {windows[worst]['what']}")
    else:
        counts = count_high(time, lines, vdd, windows)
        print(f"lines_high_min = {min(counts)}")
        print(f"lines_high_max = {max(counts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
