import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from reports.budget import FAILED, BudgetError, corner_table, describe_netlists, read_run
from classifier.rbf import EXCITATION, ROOT, classify, load_classifier
from commands.user import start_point

CONFIG = "signoff/melva.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
PARALLEL = 4
ROW = re.compile(r"^row (\S+), (measured|met|missed|not measured)( on the schematic)?: (.*)$")

# process, supply and temperature that each crossing must carry, and the corner it starts from
CROSSINGS = (
    ("ss_1v62_0c", "ss_cold", {}, ("ss", 1.62, 0.0)),
    ("ff_1v62_70c", "ff_hot", {"vdd": "1.62"}, ("ff", 1.62, 70.0)),
    ("ss_1v98_0c", "ss_cold", {"vdd": "1.98"}, ("ss", 1.98, 0.0)),
    ("tt_1v8_0c", "tt", {"temp": "0"}, ("tt", 1.8, 0.0)),
    ("tt_1v8_70c", "tt", {"temp": "70"}, ("tt", 1.8, 70.0)),
)

CLASSIFY_POINT = (600e3, 400e3)
# the supply-dip case whose shallow dip lies nearest the falling trip, and which also cuts to 0 V
DIP_CASE = {"case": "0"}

BLOCKS = (
    ("bias", "bias", ("iref_v", "exc_err_pct", "bias_ua")),
    ("buffer", "pm", ("pm_deg", "ugf_khz", "gain_db")),
    ("bump", "bump", ("peak_na", "mean_mv", "width_mv", "gain", "floor_pct")),
    ("wta and outdrv", "wtastep", ("overshoot_pct", "settle_us", "tie_settle_c_us", "two_high_us", "t2_vds_mv",
                                   "ic_v_min")),
    ("window", "window", ("lo_trip_mv", "lo_clear_mv", "hi_trip_mv", "hi_clear_mv", "t_open_us", "t_short_us",
                          "t_return_us", "i_window_na")),
    ("hold", "ready", ("trip_rise_v", "trip_fall_v", "t_hold_us", "t_rearm_us", "i_quiet_na", "fault_edge_ns")),
    ("hold", "supply_dip", ("clear_us", "early_lines", "return_us", "lines_high_max", "unheld_dips")),
    ("buffer clamp and inhibit", "faults", ("clamp_v", "open_us", "short_us", "return_us", "stray_lines",
                                            "lines_high_max")),
    ("whole circuit", "power", ("power_uw",)),
    ("whole circuit", "classify", ("winner", "settle_us")),
)


@dataclass
class Outcome:
    block: str
    bench: str
    crossing: str
    command: list
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    netlist: str = ""
    carried: tuple = ()
    problem: str = ""


def label(carried):
    process, vdd, temp = carried
    return f"{process}, {vdd:g} V, {temp:g} C"


LABELS = {key: label(expected) for key, _, _, expected in CROSSINGS}


def classify_at(r1, r2):
    means, sigmas = load_classifier()
    start1, start2 = start_point(r1, r2, means)
    expected = int(classify(np.array([[r1, r2]]) * EXCITATION, means, sigmas)[0])
    at = {"r1": f"{r1:.0f}", "r2": f"{r2:.0f}", "r1start": f"{start1:.0f}", "r2start": f"{start2:.0f}"}
    return at, expected


def command(bench, key, corner, at):
    out = (OUT / f"{bench}_{key}").relative_to(ROOT)
    # one nominal run a crossing, also for a testbench with mismatch rows
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    for name, value in at.items():
        words += ["--at", f"{name}={value}"]
    return words


def parse_rows(text):
    """(row, status, detail) for every row line that signoff sim prints."""
    rows = []
    for line in text.splitlines():
        match = ROW.match(line)
        if match:
            rows.append((match[1], match[2], match[4]))
    return rows


def judge(outcome, said, folder, names, expected):
    failed = [line for line in said.splitlines() if FAILED.search(line)]
    if failed:
        outcome.problem = "; ".join(failed)
        return
    runs = [p for p in folder.glob("*") if p.is_dir()]
    if len(runs) != 1:
        outcome.problem = f"{len(runs)} run folders where one was expected"
        return
    run = read_run(runs[0], names)
    outcome.carried = (run.process, run.vdd, run.temp)
    if outcome.carried[0] != expected[0] or any(abs(a - b) > 1e-6 for a, b in zip(outcome.carried[1:], expected[1:])):
        outcome.problem = f"ran at {label(outcome.carried)}, not {label(expected)}"
        return
    outcome.figures = run.figures
    outcome.rows = parse_rows(said)
    outcome.netlist = describe_netlists(folder.parent.parent)


def run_one(block, bench, names, key, corner, at, expected):
    outcome = Outcome(block, bench, key, command(bench, key, corner, at))
    try:
        done = subprocess.run(outcome.command, cwd=ROOT, capture_output=True, text=True)
        said = done.stdout + done.stderr
        if done.returncode != 0:
            outcome.problem = f"signoff sim exited {done.returncode}: " + " ".join(said.splitlines()[-2:])
            return outcome
        judge(outcome, said, OUT / f"{bench}_{key}" / "spec" / bench, names, expected)
    except (OSError, BudgetError) as error:
        outcome.problem = str(error)
    return outcome


def restricted_rows(path=ROOT / CONFIG):
    """Rows that bind at some corners only, from the configuration and the files that it includes."""
    config = tomllib.loads(Path(path).read_text())
    rows = {row["name"]: row["corners"] for row in config.get("spec", []) if "corners" in row}
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows |= restricted_rows(ROOT / name)
    return rows


def misses(outcomes, expected_class, restricted=None):
    restricted = restricted_rows() if restricted is None else restricted
    found = []
    for o in outcomes:
        if o.problem:
            found.append(f"`{o.bench}` at {LABELS[o.crossing]}: {o.problem}")
        for name, status, detail in o.rows:
            if status in ("missed", "not measured"):
                note = f" (the row binds at {', '.join(restricted[name])} alone)" if name in restricted else ""
                found.append(f"`{o.bench}` at {LABELS[o.crossing]}: row `{name}` {status}, {detail}{note}")
        if o.bench == "classify" and "winner" in o.figures and int(o.figures["winner"]) != expected_class:
            found.append(f"`classify` at {LABELS[o.crossing]}: winner {o.figures['winner']:g}, float class {expected_class}")
    return found


def number(value):
    return f"{value:.4g}"


def document(outcomes, expected_class):
    keys = [key for key, *_ in CROSSINGS]
    carried = LABELS
    by = {(o.bench, o.crossing): o for o in outcomes}
    lines = [
        "# Crossings",
        "",
        "The corners of the sign-off tie process to supply and temperature (tt at 1.8 V and 27 C, ss at 1.62 V "
        "and 0 C, ff at 1.98 V and 70 C). The crossings below pull them apart within the ranges of the MELVA "
        "specification, 1.62 to 1.98 V and 0 to 70 C, so that a block that only works at its own corner is found. "
        "Each block's shortest testbench runs once at each crossing, outside CI.",
        "",
        "MELVA holds no kit resistor or capacitor inside the IP, so it has no crossing of passives against "
        "transistors. The sensor resistors, the template DAC and the line capacitors belong to the testbenches.",
        "",
        "## Results",
        "",
        "| Block | Testbench | Figure | " + " | ".join(carried[k] for k in keys) + " |",
        "|---|---|---|" + "---|" * len(keys),
    ]
    for block, bench, names in BLOCKS:
        for name in names:
            cells = []
            for key in keys:
                o = by.get((bench, key))
                if o is None:
                    cells.append("not run")
                elif name in o.figures:
                    cells.append(number(o.figures[name]))
                else:
                    cells.append("no value")
            lines.append(f"| {block} | `{bench}` | {name} | " + " | ".join(cells) + " |")
    lines += ["", f"`classify` steps the sensors to R1 = {CLASSIFY_POINT[0] / 1e3:.0f}k and "
                  f"R2 = {CLASSIFY_POINT[1] / 1e3:.0f}k, whose float class is {expected_class}.", ""]

    found = misses(outcomes, expected_class)
    lines += ["## Misses", ""]
    if found:
        lines += ["These testbenches stopped working or missed a row of the configuration at a crossing:", ""]
        lines += [f"- {item}" for item in found]
    else:
        lines.append("Every block worked and met every row of the configuration at every crossing.")

    netlists = {}
    for o in outcomes:
        if o.netlist:
            netlists.setdefault(o.bench, o.netlist)
    lines += ["", "## Runs", "",
              "Every figure was made by `signoff sim`. The deck of each run carried the process, supply and "
              "temperature in its column's heading, which reports/crossings.py checks in the corner line, the .temp "
              "and .param vdd lines and the corner library of every deck. The netlists were these:", ""]
    lines += [f"- `{bench}`: {netlist}" for bench, netlist in netlists.items()]
    lines += ["",
              "| Crossing | Command, with the testbench in place of BENCH |",
              "|---|---|"]
    for key, corner, at, expected in CROSSINGS:
        words = command("BENCH", key, corner, at)
        lines.append(f"| {label(expected)} | `{' '.join(words)}` |")
    lines += ["", "`classify` adds " + " ".join(f"`--at {k}={v}`" for k, v in classify_at(*CLASSIFY_POINT)[0].items())
              + ", and `supply_dip` adds " + " ".join(f"`--at {k}={v}`" for k, v in DIP_CASE.items()) + ".", "",
              "Generated by reports/crossings.py."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="each MELVA block's shortest testbench at the crossings of the ranges")
    parser.add_argument("--out", type=Path, default=DOC)
    args = parser.parse_args(argv)

    corners = corner_table()
    for key, corner, at, expected in CROSSINGS:
        if corner not in corners:
            print(f"crossings: signoff/melva.limits.toml defines no corner {corner}", file=sys.stderr)
            return 1
    classify_extra, expected_class = classify_at(*CLASSIFY_POINT)
    jobs = []
    for block, bench, names in BLOCKS:
        for key, corner, at, expected in CROSSINGS:
            extra = {"classify": classify_extra, "supply_dip": DIP_CASE}.get(bench, {})
            jobs.append((block, bench, names, key, corner, at | extra, expected))
    with ThreadPoolExecutor(PARALLEL) as pool:
        outcomes = list(pool.map(lambda job: run_one(*job), jobs))

    args.out.write_text(document(outcomes, expected_class))
    found = misses(outcomes, expected_class)
    for item in found:
        print(f"crossings: {item.replace('`', '')}")
    print(f"crossings: {len(outcomes)} runs, {len(found)} misses, written to {args.out.relative_to(ROOT)}")
    return 1 if any(o.problem for o in outcomes) else 0


if __name__ == "__main__":
    sys.exit(main())
