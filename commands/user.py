import argparse
import re
import subprocess
import sys

import numpy as np

from stimulus.pins import CELLS, cell_pins
from classifier.rbf import EXCITATION, ROOT, load_classifier, resistance
from stimulus.widthlaw import load_widthlaw

CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot", "ss_cold": "ss_cold", "ff_hot": "ff_hot"}
# a shorted sensor reads about 1 kOhm and an open one 1 GOhm; outside 300k to 900k the fault line rises
R_RANGE = (1e3, 1e9)
TEMP_RANGE = (0.0, 70.0)
SUFFIX = {"": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}
LINE_NAMES = {-1: "no line", 4: "fault"}


class UsageError(ValueError):
    pass


def ohms(text):
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?|\.\d+)\s*(k|meg|g)?\s*", str(text).lower())
    if not match:
        raise UsageError(f"resistance {text!r} is not a number of ohms such as 600k")
    value = float(match[1]) * SUFFIX[match[2] or ""]
    if not R_RANGE[0] <= value <= R_RANGE[1]:
        raise UsageError(f"resistance {text} lies outside 1k to 1g")
    return value


def corner(name):
    if name not in CORNERS:
        raise UsageError(f"corner {name!r} is not one of tt, ss, ff")
    return CORNERS[name]


def temperature(text):
    if text in ("", None):
        return None
    try:
        value = float(text)
    except ValueError:
        raise UsageError(f"temperature {text!r} is not a number") from None
    if not TEMP_RANGE[0] <= value <= TEMP_RANGE[1]:
        raise UsageError(f"temperature {text} C lies outside 0 to 70 C")
    return value


def cell(text):
    if not re.fullmatch(r"\d+", str(text)) or not 0 <= int(text) < CELLS:
        raise UsageError(f"cell {text!r} is not 0 to {CELLS - 1}")
    return int(text)


def start_point(r1, r2, means):
    """The class mean farthest from the target, so the step crosses the plane."""
    target = np.array([r1, r2]) * EXCITATION
    far = means[int(np.argmax(np.linalg.norm(means - target, axis=1)))]
    return resistance(far)


def classify_args(r1, r2, corner_name, temp):
    r1, r2, name, degrees = ohms(r1), ohms(r2), corner(corner_name), temperature(temp)
    means, _ = load_classifier()
    start1, start2 = start_point(r1, r2, means)
    args = ["classify", "--corner", name, "--at", f"r1={r1:.0f}", "--at", f"r2={r2:.0f}",
            "--at", f"r1start={start1:.0f}", "--at", f"r2start={start2:.0f}"]
    return args + (["--at", f"temp={degrees:g}"] if degrees is not None else [])


def bump_args(cell_text, corner_name, temp):
    number, name, degrees = cell(cell_text), corner(corner_name), temperature(temp)
    means, sigmas = load_classifier()
    law = load_widthlaw()
    vr, vw = cell_pins(means, sigmas, law)[number]
    args = ["bump", "--corner", name, "--at", f"vr={vr:.5f}", "--at", f"vw={vw:.5f}", "--at", f"vfw={law['vfw']:.5f}"]
    return args + (["--at", f"temp={degrees:g}"] if degrees is not None else [])


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a MELVA user bench through signoff sim")
    parser.add_argument("bench", choices=["classify", "bump"])
    parser.add_argument("--r1", default="600k")
    parser.add_argument("--r2", default="400k")
    parser.add_argument("--cell", default="0")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", default="")
    args = parser.parse_args(argv)
    try:
        if args.bench == "classify":
            sim = classify_args(args.r1, args.r2, args.corner, args.temp)
        else:
            sim = bump_args(args.cell, args.corner, args.temp)
    except UsageError as error:
        print(f"melva: {error}", file=sys.stderr)
        return 2
    run = subprocess.run(["signoff", "sim", "signoff/melva.toml", *sim], cwd=ROOT, capture_output=True, text=True)
    print(run.stdout, end="")
    print(run.stderr, end="", file=sys.stderr)
    if run.returncode == 0 and args.bench == "classify":
        try:
            print(outcome(run.stdout))
        except UsageError as error:
            print(f"melva: {error}", file=sys.stderr)
            return 1
    return run.returncode


def outcome(printed):
    """The state of the output lines, in words, from what signoff sim printed for the classify testbench."""
    winner = re.search(r"\bwinner=(-?\d+)", printed)
    settle = re.search(r"\bsettle_us=([-+.\deE]+)", printed)
    if not winner or not settle:
        raise UsageError("signoff sim printed no winner and settling time")
    line = int(winner[1])
    name = LINE_NAMES.get(line, f"cls{line}")
    if line == -1:
        return "melva: no line"
    return f"melva: {name}, settled {float(settle[1]):.1f} us after the step"


if __name__ == "__main__":
    sys.exit(main())
