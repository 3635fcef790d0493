import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LINES = ("v(cls0)", "v(cls1)", "v(cls2)", "v(cls3)")
FAULT = "v(fault)"
SUPPLY = "v(vdd)"
OUTPUTS = LINES + (FAULT,)
FAULT_LINE = len(LINES)
SAMPLE_BEFORE_END = 1e-6
HIGH, LOW = 0.9, 0.1
# two lines crossing in a hand-over overlap for a fraction of a microsecond on their 5 pF loads
TRANSITION = 1e-6
# lines are defined for supplies of 0.7 V and above: below it no pull-down takes a 5 pF line under half the supply in time
SUPPLY_FLOOR = 0.7


def read_waves(path, columns=LINES):
    """time and the named columns from an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    text = Path(path).read_text().split("\n")
    names = text[0].split()
    if len(names) < 2 or names[0] != "time" or any(column not in names for column in columns):
        raise ValueError(f"{path}: header needs time and {', '.join(columns)}")
    rows = [line.split() for line in text[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: ragged or empty table")
    table = np.array(rows, dtype=float)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return time, np.column_stack([table[:, names.index(column)] for column in columns])


def read_windows(path):
    """Windows of a bench sequence; a window expects a class line or, where a sensor is broken, the fault line."""
    windows = json.loads(Path(path).read_text())["windows"]
    for window in windows:
        expected = window["expected"]
        accepted = window.get("accepted", [expected])
        close_pair = "accepted" in window
        if not (window["start"] < window["end"] and isinstance(expected, int) and 0 <= expected <= FAULT_LINE
                and isinstance(accepted, list) and expected in accepted
                and all(isinstance(k, int) and 0 <= k < (len(LINES) if close_pair else FAULT_LINE + 1) for k in accepted)):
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
    """The line that is high at the end (the fault line counts), -1 unless exactly one is, and when that output settled."""
    window = {"start": start, "end": float(time[-1]), "expected": 0}
    high = high_lines(lines[-1], vdd)
    if len(high) != 1:
        return -1, window["end"] - start
    window["expected"] = high[0]
    return high[0], settling_time(time, lines, vdd, window)


def logic_levels(lines, supply):
    """Each line read as high or low against half of the supply at that moment, and low below SUPPLY_FLOOR."""
    supply = np.asarray(supply, dtype=float).reshape(-1, 1)
    return (lines > supply / 2) & (supply >= SUPPLY_FLOOR)


def lasting(time, flags):
    """Keep only the stretches of a flag that last at least one transition time."""
    kept = np.zeros_like(flags)
    edges = np.flatnonzero(np.diff(np.concatenate([[0], flags.astype(int), [0]])))
    for first, after in zip(edges[::2], edges[1::2]):
        if time[after - 1] - time[first] >= TRANSITION:
            kept[first:after] = True
    return kept


def most_lines_high(time, lines, vdd, start):
    """The largest number of lines high together for at least a transition time, from start on."""
    inside = time >= start
    t, high = time[inside], logic_levels(lines[inside], vdd)
    count = high.sum(axis=1)
    most = 0
    for level in range(1, lines.shape[1] + 1):
        if lasting(t, count >= level).any():
            most = level
    return most


def stray_lines(time, lines, vdd, window):
    """Lines other than the window's allowed ones that are high for at least a transition time inside it."""
    inside = (time >= window["start"]) & (time <= window["end"])
    t, high = time[inside], logic_levels(lines[inside], vdd)
    allowed = set(window.get("allowed", [])) | set(window.get("accepted", [window["expected"]]))
    return [k for k in range(lines.shape[1]) if k not in allowed and lasting(t, high[:, k]).any()]


def read_events(path):
    windows = read_windows(path)
    for window in windows:
        if window.get("event") not in ("hold", "open", "short", "return"):
            raise ValueError(f"{path}: window without a known event: {window}")
        allowed = window.get("allowed", [])
        if not (isinstance(allowed, list) and all(isinstance(k, int) and 0 <= k <= FAULT_LINE for k in allowed)):
            raise ValueError(f"{path}: bad allowed lines in {window}")
    return windows


def event_figures(time, lines, vdd, windows):
    """Worst settling time of each kind of event, in us, and the count of stray lines after breaks and returns.

    A plain step between held points may pass through a third class on its way, as in the settling testbench,
    so its window counts no strays."""
    worst, stray = {}, 0
    for window in windows:
        seconds = settling_time(time, lines, vdd, window)
        worst[window["event"]] = max(worst.get(window["event"], 0.0), seconds * 1e6)
        if window["event"] != "hold":
            stray += len(stray_lines(time, lines, vdd, window))
    return worst, stray


def first_output(time, lines, supply, expected, start, level):
    """Time from the last rise of the supply through level until the expected line alone holds high to the end,
    and whether any line was high after start before that.

    expected is a class line or FAULT_LINE. A run that never settles gives its remaining length."""
    rises = np.flatnonzero((supply[:-1] < level) & (supply[1:] >= level))
    if len(rises) == 0 or time[rises[-1]] < start:
        raise ValueError(f"the supply never rises through {level:.3f} V after {start * 1e6:.1f} us")
    reference = time[rises[-1] + 1]
    high = logic_levels(lines, supply)
    want = np.arange(lines.shape[1]) == expected
    right = np.all(high == want, axis=1)
    good = right & (lines[:, expected] > HIGH * supply)
    if not good[-1]:
        return float(time[-1] - reference), True
    bad = np.flatnonzero(~good)
    settled_at = time[bad[-1] + 1] if len(bad) else time[0]
    wrong = np.flatnonzero(~right)
    arrived = time[wrong[-1] + 1] if len(wrong) else time[0]
    early = bool(np.any(high[(time >= start) & (time < arrived)]))
    return float(settled_at - reference), early


def changes(time, lines, supply, start):
    """Times any line changes its logic level after start."""
    inside = time >= start
    high = logic_levels(lines[inside], supply[inside])
    return int(np.sum(np.any(high[1:] != high[:-1], axis=1)))


def dip_figures(time, lines, supply, expected, dips, level, back):
    """Worst clearing time and return time, in seconds, and counts of early lines and unheld dips, over supply dips
    under a held class, each dip judged until the end of its window.

    A dip clears when every line is low, counted from the supply falling below level; if it never clears, the time
    to the window's end. Early lines are those other than the held class that are high from the dip's start until
    it falls below level, and any line high between the clearing and the arrival of the next output. The return
    time runs from the supply rising back through back to the settled held class, and is the window's length if
    that never settles. Lines are judged only where the supply is at SUPPLY_FLOOR or above."""
    high = logic_levels(lines, supply)
    own = np.arange(lines.shape[1]) == expected
    good = settled(lines, supply.reshape(-1, 1), expected)
    right = np.all(high == own, axis=1)
    quiet = ~np.any(high, axis=1)
    index = np.arange(len(time))
    clear, early, returns, unheld = 0.0, 0, 0.0, 0
    for dip in dips:
        start, end = dip["start"], dip["end"]
        if not time[0] < start < end <= time[-1]:
            raise ValueError(f"dip at {start * 1e6:.1f} us does not fit the run")
        unheld += int(not good[index[time < start][-1]])
        below = index[(time >= start) & (supply < level)]
        if len(below) == 0:
            raise ValueError(f"dip at {start * 1e6:.1f} us never falls below {level:.3f} V")
        cross = below[0]
        up = index[(index > cross) & (supply >= back)]
        if len(up) == 0 or time[up[0]] > end:
            raise ValueError(f"dip at {start * 1e6:.1f} us never returns through {back:.3f} V")
        ret = up[0]
        early += int(np.sum(np.any(high[(time >= start) & (index < cross)][:, ~own], axis=0)))
        last = index[time <= end][-1]
        cleared = index[(index >= cross) & (index <= last) & quiet]
        if len(cleared) == 0:
            clear = max(clear, float(end - time[cross]))
            returns = max(returns, float(end - time[ret]))
            continue
        first = cleared[0]
        clear = max(clear, float(time[first] - time[cross]))
        if good[last]:
            bad = index[(index >= first) & (index <= last) & ~good]
            out = bad[-1] + 1
            returns = max(returns, float(time[out] - time[ret]), 0.0)
        else:
            out = last + 1
            returns = max(returns, float(end - time[ret]))
        wrong = index[(index >= first) & (index < out) & ~right]
        arrived = wrong[-1] + 1 if len(wrong) else first
        early += int(np.sum(np.any(high[first:arrived], axis=0)))
    return clear, early, returns, unheld


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the MELVA system benches from their class-line waveforms")
    parser.add_argument("bench", choices=["agree40", "step", "onehot", "classify", "faults", "fault_window", "fault_clear",
                                          "powerup", "supply_step", "supply_dip"])
    parser.add_argument("--waves", type=Path, help="default: BENCH.txt in $SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--start", type=float, default=200e-6, help="classify: time of the sensor step (s)")
    parser.add_argument("--case", type=int, default=0, help="powerup, supply_dip: the case, where SIGNOFF_CASE is not set")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves = args.waves or folder / f"{args.bench}.txt"
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])

    if args.bench == "supply_dip":
        time, table = read_waves(waves, OUTPUTS + (SUPPLY,))
        lines, supply = table[:, :-1], table[:, -1]
        settings = json.loads((ROOT / "benches" / "supply_dip_seq.json").read_text())
        case = settings["cases"][int(float(os.environ.get("SIGNOFF_CASE", args.case)))]
        clear, early, returns, unheld = dip_figures(time, lines, supply, settings["expected"], case["dips"],
                                                    settings["level"], settings["back"])
        first = case["dips"][0]["start"]
        print(f"clear_us = {clear * 1e6:.3f}")
        print(f"early_lines = {early}")
        print(f"return_us = {returns * 1e6:.3f}")
        print(f"lines_high_max = {int(logic_levels(lines, supply)[time >= first].sum(axis=1).max())}")
        print(f"unheld_dips = {unheld}")
        print(f"* {case['what']}")
        return 0

    if args.bench in ("powerup", "supply_step"):
        time, table = read_waves(waves, OUTPUTS + (SUPPLY,))
        lines, supply = table[:, :-1], table[:, -1]
        settings = json.loads((ROOT / "benches" / f"{args.bench}_seq.json").read_text())
        if args.bench == "powerup":
            case = settings["cases"][int(float(os.environ.get("SIGNOFF_CASE", args.case)))]
            seconds, early = first_output(time, lines, supply, case["expected"], case["start"], settings["level"])
            print(f"first_us = {seconds * 1e6:.3f}")
            print(f"early_lines = {int(early)}")
            print(f"* {case['what']}")
        else:
            expected, start = settings["expected"], settings["start"]
            at_start = logic_levels(lines_at(time, lines, start)[None], [np.interp(start, time, supply)])[0]
            wrong = int(not np.array_equal(at_start, np.arange(lines.shape[1]) == expected))
            print(f"line_changes = {changes(time, lines, supply, start) + wrong}")
        return 0

    time, lines = read_waves(waves, OUTPUTS)

    if args.bench == "classify":
        winner, settle = final_winner(time, lines, vdd, args.start)
        print(f"winner = {winner}")
        print(f"settle_us = {settle * 1e6:.3f}")
        return 0

    if args.bench in ("faults", "fault_clear"):
        windows = read_events(ROOT / "benches" / f"{args.bench}_seq.json")
        worst, stray = event_figures(time, lines, vdd, windows)
        for event in sorted(set(worst) - {"hold"}):
            print(f"{event}_us = {worst[event]:.3f}")
        print(f"stray_lines = {stray}")
        print(f"lines_high_max = {most_lines_high(time, lines, vdd, windows[0]['start'])}")
        return 0

    windows = read_windows(ROOT / "benches" / f"{args.bench}_seq.json")
    if args.bench == "fault_window":
        errors = [w["what"] for w in windows if (FAULT_LINE in high_lines(lines_at(time, lines, w["end"] - SAMPLE_BEFORE_END), vdd))
                  != (w["expected"] == FAULT_LINE)]
        print(f"window_errors = {len(errors)}")
        for what in errors:
            print(f"* wrong fault line at {what}")
    elif args.bench == "agree40":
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
        events = [w for w in windows if "event" in w]
        print(f"lines_high_min = {min(counts)}")
        print(f"lines_high_max = {max(max(counts), most_lines_high(time, lines, vdd, windows[0]['start']))}")
        print(f"stray_lines = {sum(len(stray_lines(time, lines, vdd, w)) for w in events)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
