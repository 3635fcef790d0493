import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from measure import dead_band
from model.melva_model import (CELLS, NO_CLASS, FitError, Model, Spread, fit_class, fit_error_pct, fit_offsets,
                               model_from_dict, model_to_dict)
from classifier.rbf import CASES, CLASSES, EXCITATION, FEATURES, ROOT, V_HIGH, V_LOW, classify, load_classifier, load_points

SWEEP_DECK = ROOT / "benches" / "model_sweep.sp"
HELD_DECK = ROOT / "benches" / "model_held.sp"
WTA_DECK = ROOT / "benches" / "model_wta.sp"
NOISE_DECK = ROOT / "benches" / "noise.sp"
DEAD_BAND_DECK = ROOT / "benches" / "dead_band.sp"
EXCITATION_DECK = ROOT / "benches" / "model_excitation.sp"
TOP = ROOT / "ip" / "melva.spice"
SET2000 = CASES / "set2000.csv"
MODEL_CASE = CASES / "model_tt.json"
FIRST_SEED = 101
SEEDS = 4
AGREEMENT_SEED = 20261222
HELD = 0.300
POWER_UP = 150e-6
SETTLE = 50e-6
APPROACH = 50e-6
HOLD = 30e-6
RAMP = 200e-6
EDGE = 1e-6
REDUCED_SIGMAS = 1.2
# the whole circuit's power-up, whose last 50 us give the datasheet's power by block
HELD_TIME = 150e-6
# class currents are compared over the last microseconds of both power-ups
COMPARED = 20e-6
SPAN = 0.6
# the ramps are read from this far inside their turns, where the two directions no longer cancel
EDGE_MARGIN = 0.008
CURRENTS = [f"i(vmeas{k})" for k in range(CLASSES)]
BALANCES = ("balance01_pct", "balance23_pct")
LINES = [f"v(cls{k})" for k in range(CLASSES)]
# supply meters of the top level's instances, by the start of the instance name
SUPPLIES = (("xbias", "bias"), ("xbuf", "buffers"), ("xarray", "array"), ("xwta", "wta"), ("xdrv", "drivers"),
            ("xwindow", "window"), ("xready", "ready"))
HELD_NAMES = ["v(s1)", "v(s2)"] + CURRENTS + [f"i(vsup_{group})" for _, group in SUPPLIES]
FAILED = re.compile(r"^\s*(error|.*\berror:|.*timestep too small|.*singular matrix|.*no such vector)", re.IGNORECASE | re.MULTILINE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


# sequence

@dataclass
class Segment:
    name: str
    swept: int          # sensor index
    start: float        # ramp start, s
    turn: float
    end: float


def schedule(means, sigmas, reduced):
    """Sensor resistances and mean pins for the sweeps. The bump that is not swept gets its mean pin on the
    held sensor, so it sits on its peak. The reduced sweep moves each first bump 1.2 trained sigmas off its
    peak, so the second bumps run on part of their input current. Power-up and every change of pins happen
    with both sensors on the held level, where every class conducts, because a class node that starts from
    no current takes hundreds of microseconds to come up."""
    low, high, held = V_LOW / EXCITATION, V_HIGH / EXCITATION, HELD / EXCITATION
    plans = [("x1", 0, means[:, 0], np.full(CLASSES, HELD)),
             ("x2", 1, np.full(CLASSES, HELD), means[:, 1])]
    if reduced:
        plans.append(("reduced", 1, HELD + REDUCED_SIGMAS * sigmas[:, 0], means[:, 1]))

    times, levels, pins, segments = [], [], [], []

    def point(time, level, pin_row):
        times.append(time)
        levels.append(list(level))
        pins.append(pin_row)

    now = 0.0
    for index, (name, swept, first_pins, second_pins) in enumerate(plans):
        pin_row = np.column_stack([first_pins, second_pins]).ravel()
        if index:
            now += EDGE
            point(now, levels[-1], pin_row)
            now += APPROACH
            point(now, (held, held), pin_row)
        else:
            point(0.0, (held, held), pin_row)
        now += SETTLE if index else POWER_UP
        point(now, (held, held), pin_row)
        bottom, top = [held, held], [held, held]
        bottom[swept], top[swept] = low, high
        now += APPROACH
        point(now, bottom, pin_row)
        start = now + HOLD
        turn = start + RAMP
        end = turn + RAMP
        for time, level in ((start, bottom), (turn, top), (end, bottom)):
            point(time, level, pin_row)
        segments.append(Segment(name, swept, start, turn, end))
        now = end
    levels = np.array(levels)
    return np.array(times), levels[:, 0], levels[:, 1], np.array(pins), segments


def pwl(name, node, times, values, digits):
    pairs = " ".join(f"{t * 1e6:.3f}u {v:.{digits}f}" for t, v in zip(times, values))
    return f"{name} {node} 0 pwl({pairs})"


def sequence_netlist(times, r1, r2, pins, segments):
    lines = [pwl("vr1ctl", "r1ctl", times, r1, 0), pwl("vr2ctl", "r2ctl", times, r2, 0)]
    lines += [pwl(f"vdac_vr{cell}", f"dac_vr{cell}", times, pins[:, cell], 5) for cell in range(CELLS)]
    lines.append(f".param tstop={segments[-1].end * 1e6:.3f}u")
    return "\n".join(lines) + "\n"


# runs

def body(deck):
    """A testbench without its title, its own copies of the cells and its end card."""
    lines = Path(deck).read_text().splitlines()[1:]
    kept = [line for line in lines if not re.match(r"^\s*\.include\s+ip/", line, re.IGNORECASE)
            and not re.match(r"^\s*\.end\s*$", line, re.IGNORECASE)]
    # the run folder is not the project's root
    kept = [re.sub(r"^(\s*\.include\s+)(?!/)", lambda m: m.group(1) + str(ROOT) + "/", line, flags=re.IGNORECASE)
            for line in kept]
    return "\n".join(kept) + "\n"


def compose(title, header, netlist, deck, seed=None, extra=""):
    lines = [title]
    if seed is not None:
        # ngspice keeps the first seed option that it reads, so this one goes ahead of the header's, while the
        # mismatch switch must follow the header to override the kit's default
        lines += [f".option seed={seed}", f".include {header}", ".param MC_MM_SWITCH=1"]
    else:
        lines.append(f".include {header}")
    lines += [f".include {netlist}", extra.rstrip("\n"), body(deck), ".end"]
    return "\n".join(line for line in lines if line) + "\n"


def simulate(folder, deck_text):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(deck_text)
    log = folder / "run.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    failed = FAILED.search(text)
    if status or failed:
        reason = failed.group(0).strip() if failed else f"exit status {status}"
        raise BenchError(f"{folder.name}: ngspice failed ({reason}), see {log}")
    return text


def printed(text, name, folder):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{folder.name}: {name} printed {len(found)} times")
    return float(found[0])


def read_table(path, names):
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path}: empty")
    header = lines[0].split()
    if not header or header[0] != "time" or any(name not in header for name in names):
        raise BenchError(f"{path}: header needs time and {', '.join(names)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 10 or any(len(row) != len(header) for row in rows):
        raise BenchError(f"{path}: ragged or short table")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from error
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise BenchError(f"{path}: values that are not finite, or time running backwards")
    return {name: table[:, header.index(name)] for name in ["time"] + list(names)}


SWEEP_NAMES = ["v(s1)", "v(s2)", "v(r1ctl)", "v(r2ctl)"] + [f"v(vr{c})" for c in range(CELLS)] + CURRENTS


# one sweep run: up and down ramps averaged onto one grid of the swept sensor

@dataclass
class Sweep:
    name: str
    v1: np.ndarray
    v2: np.ndarray
    pins: np.ndarray     # (CELLS,) mean pin voltages
    currents: np.ndarray  # (points, CLASSES), sinking into the WTA
    lag_mv: float


def averaged(table, segment, points=301):
    swept = f"v(s{segment.swept + 1})"
    other = f"v(s{2 - segment.swept})"
    time = table["time"]
    up = (time >= segment.start) & (time <= segment.turn)
    down = (time >= segment.turn) & (time <= segment.end)
    if up.sum() < 20 or down.sum() < 20:
        raise BenchError(f"{segment.name}: too few samples on its ramps")
    # the sensor node lags its control, so it still moves on past each turn: keep each ramp from its
    # lowest to its highest sample
    up, down = np.flatnonzero(up), np.flatnonzero(down)
    up = up[np.argmin(table[swept][up]):np.argmax(table[swept][up]) + 1]
    down = down[np.argmax(table[swept][down]):np.argmin(table[swept][down]) + 1][::-1]
    v_up, v_down = table[swept][up], table[swept][down]
    if len(up) < 20 or len(down) < 20 or np.any(np.diff(v_up) <= 0) or np.any(np.diff(v_down) <= 0):
        raise BenchError(f"{segment.name}: the swept sensor does not move monotonically")
    # the span follows the excitation, which sets the sensor node for each resistance
    low, high = max(v_up[0], v_down[0]) + EDGE_MARGIN, min(v_up[-1], v_down[-1]) - EDGE_MARGIN
    if high - low < SPAN * (V_HIGH - V_LOW):
        raise BenchError(f"{segment.name}: the sweep spans only {low:.3f} to {high:.3f} V")
    grid = np.linspace(low, high, points)
    currents = []
    lags = []
    for name in CURRENTS:
        rising = np.interp(grid, v_up, table[name][up])
        falling = np.interp(grid, v_down, table[name][down])
        currents.append(-(rising + falling) / 2)
        peak_up, peak_down = grid[np.argmin(rising)], grid[np.argmin(falling)]
        lags.append(abs(peak_up - peak_down) / 2)
    window = np.concatenate([up, down])
    held = float(np.mean(table[other][window]))
    pins = np.array([float(np.mean(table[f"v(vr{c})"][window])) for c in range(CELLS)])
    sweeps = [grid, np.full_like(grid, held)]
    if segment.swept:
        sweeps.reverse()
    return Sweep(segment.name, sweeps[0], sweeps[1], pins, np.column_stack(currents), 1e3 * max(lags))


def excitation(table, segments):
    """Each sensor's current over the 0.5 uA reference, read while that sensor is held."""
    ratios = []
    for sensor in range(FEATURES):
        segment = next(s for s in segments if s.swept != sensor)
        window = (table["time"] >= segment.start) & (table["time"] <= segment.end)
        node, control = table[f"v(s{sensor + 1})"][window], table[f"v(r{sensor + 1}ctl)"][window]
        ratios.append(float(np.mean(node / control)) / EXCITATION)
    return np.array(ratios)


def stacked(sweeps, klass):
    v1 = np.concatenate([s.v1 for s in sweeps])
    v2 = np.concatenate([s.v2 for s in sweeps])
    vr1 = np.concatenate([np.full(len(s.v1), s.pins[2 * klass]) for s in sweeps])
    vr2 = np.concatenate([np.full(len(s.v1), s.pins[2 * klass + 1]) for s in sweeps])
    current = np.concatenate([s.currents[:, klass] for s in sweeps])
    return v1, v2, vr1, vr2, current


# the whole circuit at the held point

def whole_circuit(path=TOP):
    """The body of .subckt melva as a top level, with a meter on each block's supply and on each class node."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if re.match(r"^\s*\.subckt\s+melva\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise BenchError(f"{path}: no single .subckt melva")
    ends = [n for n, line in enumerate(lines) if n > starts[0] and re.match(r"^\s*\.ends", line, re.IGNORECASE)]
    if not ends:
        raise BenchError(f"{path}: .subckt melva has no .ends")

    kept = [f"vsup_{group} vdd vdd_{group} 0" for _, group in SUPPLIES]
    kept += [f"vmeas{k} ic{k} wta{k} 0" for k in range(CLASSES)]
    metered = set()
    for line in lines[starts[0] + 1:ends[0]]:
        words = ["0" if word == "vss" else word for word in line.split()]
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower().startswith("x"):
            group = next((group for start, group in SUPPLIES if words[0].lower().startswith(start)), None)
            if group is None or len(words) < 3 or words[1] != "vdd":
                raise BenchError(f"{path}: {words[0]} has no supply meter in the model testbench")
            words[1] = f"vdd_{group}"
            metered.add(group)
            # the wta's inputs are moved behind the class meters
            if group == "wta":
                words[2:] = [f"wta{word[2:]}" if re.fullmatch(r"ic\d", word) else word for word in words[2:]]
            # the drivers' inhibit is held low, so the winning line shows during the hold as well
            if group == "drivers":
                if "inhibit" not in words[2:]:
                    raise BenchError(f"{path}: {words[0]} has no inhibit net")
                words[2:] = ["0" if word == "inhibit" else word for word in words[2:]]
        kept.append(" ".join(words))
    missing = [group for _, group in SUPPLIES if group not in metered]
    if missing:
        raise BenchError(f"{path}: no instance for the supply meters of {', '.join(missing)}")
    return "\n".join(kept) + "\n"


def held_table(folder):
    return Path(folder) / "held" / "model_held.txt"


def held_netlist(pins):
    lines = [f"vdac_vr{cell} dac_vr{cell} 0 {pins[cell]:.5f}" for cell in range(CELLS)]
    lines.append(f".param tstop={HELD_TIME * 1e6:.3f}u")
    return "\n".join(lines) + "\n"


def held_error_pct(folder, classes):
    """Largest difference between the class currents of the whole circuit and of the nominal sweep run at the end of
    their power-ups, both sensors at 300 mV, in % of each class height."""
    whole = read_table(held_table(folder), HELD_NAMES)
    blocks = read_table(sweep_folder(folder, None) / "model_sweep.txt", CURRENTS)
    errors = []
    for k, name in enumerate(CURRENTS):
        means = []
        for table, end in ((whole, HELD_TIME), (blocks, POWER_UP)):
            window = (table["time"] >= end - COMPARED) & (table["time"] <= end)
            if window.sum() < 10:
                raise BenchError(f"too few samples in the last {COMPARED * 1e6:.0f} us of a power-up")
            means.append(-float(np.mean(table[name][window])))
        errors.append(100 * abs(means[0] - means[1]) / classes[k].height)
    return max(errors)


# the bench

def sweep_folder(folder, seed):
    return folder / ("nominal" if seed is None else f"seed_{seed}")


def wta_folder(folder, seed):
    return folder / ("wta_nominal" if seed is None else f"wta_{seed}")


def simulate_all(folder, header, netlist, seeds, jobs):
    means, sigmas = load_classifier()
    runs = []
    for seed in [None] + list(seeds):
        times, r1, r2, pins, segments = schedule(means, sigmas, reduced=seed is None)
        title = "MELVA model sweeps" + ("" if seed is None else f", mismatch seed {seed}")
        runs.append((sweep_folder(folder, seed),
                     compose(title, header, netlist, SWEEP_DECK, seed, sequence_netlist(times, r1, r2, pins, segments))))
    runs.append((folder / "held", compose("MELVA model whole circuit at the held point", header, netlist, HELD_DECK,
                                          extra=held_netlist(pins[0]) + whole_circuit())))
    runs.append((folder / "noise", compose("MELVA model buffer noise", header, netlist, NOISE_DECK)))
    runs.append((folder / "dead_band", compose("MELVA model wta dead band", header, netlist, DEAD_BAND_DECK)))
    in_parallel(runs, jobs)

    # the balance points are taken at the class peak of this corner
    table = read_table(sweep_folder(folder, None) / "model_sweep.txt", CURRENTS)
    level = float(np.mean(np.max(-np.column_stack([table[name] for name in CURRENTS]), axis=0)))
    runs = []
    for seed in [None] + list(seeds):
        title = "MELVA model wta balance" + ("" if seed is None else f", mismatch seed {seed}")
        runs.append((wta_folder(folder, seed), compose(title, header, netlist, WTA_DECK, seed, f".param level={level:.4e}")))
    in_parallel(runs, jobs)


def in_parallel(runs, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for result in [pool.submit(simulate, folder, text) for folder, text in runs]:
            result.result()


def read_sweeps(folder, seed, means, sigmas):
    *_, segments = schedule(means, sigmas, reduced=seed is None)
    table = read_table(sweep_folder(folder, seed) / "model_sweep.txt", SWEEP_NAMES)
    return [averaged(table, segment) for segment in segments], excitation(table, segments)


def read_printed(folder, names):
    log = folder / "run.log"
    if not log.exists():
        raise BenchError(f"{log}: missing")
    text = log.read_text(errors="replace")
    return [printed(text, name, folder) for name in names]


def read_dead_band(folder):
    """The dead band in % of the bench's class peak, with the lines read against the run's own supply."""
    table = read_table(folder / "dead_band" / "dead_band.txt", LINES + ["v(vddcore)"])
    lines = np.column_stack([table[name] for name in LINES])
    try:
        return dead_band.dead_band(dead_band.lead_times(table["time"], lines, float(table["v(vddcore)"][-1]),
                                                        dead_band.windows()))
    except ValueError as error:
        raise BenchError(f"dead band: {error}") from error


@dataclass
class Fitted:
    model: Model
    errors: list          # % of peak, each class over every nominal sweep
    sweeps: list          # nominal sweeps
    seeds: list
    lag_mv: float
    dead_band_pct: float
    held_error_pct: float


def sigma_about(values, centre=0.0):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise BenchError("a spread needs at least two samples")
    return float(np.sqrt(np.mean((values - centre) ** 2)))


def analyse(folder, seeds):
    """The model fitted to the runs in one bench folder: shapes, heights and floors from the nominal sweeps,
    the spreads from the seeded runs about the nominal one, noise from .noise."""
    means, sigmas = load_classifier()
    sweeps, ratio = read_sweeps(folder, None, means, sigmas)
    classes = [fit_class(*stacked(sweeps[:2], k), guess_height=np.max(sweeps[0].currents[:, k])) for k in range(CLASSES)]
    errors = [max(fit_error_pct(klass, *stacked([s], k)) for s in sweeps) for k, klass in enumerate(classes)]
    wta_nominal = read_printed(wta_folder(folder, None), BALANCES)

    offsets, buffers, heights, ratios, balances, lags = [], [], [], [], [], [max(s.lag_mv for s in sweeps)]
    for seed in seeds:
        seeded, seeded_ratio = read_sweeps(folder, seed, means, sigmas)
        shifts = np.zeros((CLASSES, FEATURES))
        for k, klass in enumerate(classes):
            height, *shifts[k] = fit_offsets(klass, *stacked(seeded, k))
            heights.append(height / klass.height - 1)
        # what the four bumps of a sensor share is its buffer's offset, the rest is each bump's own
        buffers += list(shifts.mean(axis=0))
        offsets += list(np.ravel(shifts - shifts.mean(axis=0)) * np.sqrt(CLASSES / (CLASSES - 1)))
        ratios.append(seeded_ratio - ratio)
        lags.append(max(s.lag_mv for s in seeded))
        balances += list(np.subtract(read_printed(wta_folder(folder, seed), BALANCES), wta_nominal))
    noise_mv, = read_printed(folder / "noise", ("vn_mv",))
    band = read_dead_band(folder)

    # a pair's balance holds two classes' errors
    spread = Spread(offset=sigma_about(offsets), buffer=sigma_about(buffers), height=sigma_about(heights),
                    wta=sigma_about(balances) / 100 / np.sqrt(2), excitation=ratio,
                    excitation_sigma=sigma_about(np.ravel(ratios)), noise=noise_mv / 1e3)
    model = Model(classes, means.copy(), spread, band / 100 * dead_band.PEAK)
    return Fitted(model, errors, sweeps, list(seeds), max(lags), band, held_error_pct(folder, classes))


def report(fitted, corner, points, float_classes):
    model, spread = fitted.model, fitted.model.spread
    seeds = fitted.seeds
    listed = (f"{seeds[0]} to {seeds[-1]}" if len(seeds) > 2 and seeds == list(range(seeds[0], seeds[-1] + 1))
              else ", ".join(map(str, seeds)))
    print(f"* model at {corner}: nominal sweep run and {len(seeds)} seeded runs (seeds {listed}) of the bias, buffers, "
          f"bump array and wta, whole circuit at the held point, buffer .noise")
    for k, klass in enumerate(model.classes):
        for feature, cell in enumerate((klass.first, klass.second)):
            print(f"* cell {2 * k + feature}: offset {1e3 * cell.offset:+.2f} mV, split {1e3 * cell.split:.1f} mV, "
                  f"slope {1e3 * cell.slope:.1f} mV")
        print(f"* class {k}: height {1e9 * klass.height:.2f} nA, passed floor {1e12 * klass.passed:.1f} pA, "
              f"floor {1e12 * klass.floor:.1f} pA, fit error {fitted.errors[k]:.2f} % of peak")
    print(f"* largest ramp lag {fitted.lag_mv:.2f} mV, cancelled by averaging the up and down ramps")
    print(f"* whole circuit against the sweep run at the held point: class currents within {fitted.held_error_pct:.2f} % "
          f"of their heights")
    print(f"* spread: bump offset {1e3 * spread.offset:.2f} mV, buffer offset {1e3 * spread.buffer:.2f} mV, class height {100 * spread.height:.2f} %, "
          f"wta {100 * spread.wta:.2f} %, excitation {spread.excitation[0]:.4f} and {spread.excitation[1]:.4f} "
          f"with sigma {100 * spread.excitation_sigma:.2f} %, noise {1e3 * spread.noise:.3f} mV rms")
    print(f"offset_sigma_mv = {1e3 * spread.offset:.4f}")
    print(f"buffer_sigma_mv = {1e3 * spread.buffer:.4f}")
    print(f"height_sigma_pct = {100 * spread.height:.4f}")
    print(f"excitation2_ratio = {spread.excitation[1]:.5f}")
    # the same draws decided by a plain argmax, so the cost of the dead band is seen alone
    decided = model.decide(points, np.random.default_rng(AGREEMENT_SEED))
    plain = replace(model, dead_band=0.0).agreement_pct(points, float_classes, AGREEMENT_SEED)
    agree = 100.0 * float(np.mean(decided == float_classes))
    print(f"* dead band {fitted.dead_band_pct:g} % of the {1e9 * dead_band.PEAK:.1f} nA bench peak "
          f"({1e12 * model.dead_band:.0f} pA) leaves {np.sum(decided == NO_CLASS)} of {len(points)} points without a class, "
          f"agreement {agree:.2f} % against {plain:.2f} % by a plain argmax")
    print(f"dead_band_pct = {fitted.dead_band_pct:g}")
    print(f"held_error_pct = {fitted.held_error_pct:.4f}")
    print(f"fit_err_pct = {max(fitted.errors):.4f}")
    print(f"agree_pct = {agree:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the MELVA model bench: block and whole-circuit runs at one corner, "
                                                 "the fitted model, its fit error and its agreement")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="seeded mismatch runs, on seeds counted from 101")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time, one thread each")
    parser.add_argument("--plane", type=int, default=0,
                        help="also agreement over an N by N grid of the whole input plane against the float classifier")
    parser.add_argument("--case", nargs=2, metavar=("FOLDER", "JSON"),
                        help="fit the runs of an earlier bench folder and write the model as a test case; no simulation")
    parser.add_argument("--excitation", action="store_true",
                        help="only a short run of the bias block, whose excitation ratios go into the committed typical fit")
    args = parser.parse_args(argv)
    if args.jobs < 1 or args.plane < 0:
        parser.error("--jobs takes 1 or more, --plane 0 or more")
    if args.case:
        return write_case(Path(args.case[0]), Path(args.case[1]))

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model: {missing} is not set; run through signoff", file=sys.stderr)
        return 2
    points, _, float_classes = load_points(SET2000)
    if args.excitation:
        return excitation_bench(folder, header, netlist, corner, points, float_classes)
    seeds = seed_list(args.seeds)
    try:
        simulate_all(folder, header, netlist, seeds, args.jobs)
        fitted = analyse(folder, seeds)
    except (BenchError, FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    report(fitted, corner, points, float_classes)
    if args.plane:
        print(f"plane_agree_pct = {plane_agreement_pct(fitted.model, args.plane):.2f}")
    return 0


def excitation_agreement_pct(model, ratios, points, float_classes):
    """Agreement of a fitted model whose sensor excitation is replaced by the given ratios."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.shape != (FEATURES,) or not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise ValueError(f"excitation ratios {ratios} are not {FEATURES} positive numbers")
    moved = replace(model, spread=replace(model.spread, excitation=ratios))
    return moved.agreement_pct(points, float_classes, AGREEMENT_SEED)


def excitation_bench(folder, header, netlist, corner, points, float_classes, case=MODEL_CASE):
    try:
        model = model_from_dict(json.loads(Path(case).read_text())["model"])
        run = folder / "excitation"
        text = simulate(run, compose("MELVA model excitation", header, netlist, EXCITATION_DECK))
        ratios = [printed(text, f"excitation{sensor + 1}_ratio", run) for sensor in range(FEATURES)]
        agree = excitation_agreement_pct(model, ratios, points, float_classes)
    except (BenchError, OSError, KeyError, TypeError, ValueError) as error:
        print(f"model excitation: {error}", file=sys.stderr)
        return 1
    print(f"* excitation at {corner} from the bias block, in the typical fit of {Path(case).name} "
          f"(excitation {model.spread.excitation[0]:.5f} and {model.spread.excitation[1]:.5f} there)")
    print(f"excitation1_ratio = {ratios[0]:.5f}")
    print(f"excitation2_ratio = {ratios[1]:.5f}")
    print(f"agree_pct = {agree:.2f}")
    return 0


def plane_agreement_pct(model, count):
    axis = np.linspace(V_LOW, V_HIGH, count)
    plane = np.array(np.meshgrid(axis, axis)).reshape(2, -1).T
    means, sigmas = load_classifier()
    return model.agreement_pct(plane, classify(plane, means, sigmas), AGREEMENT_SEED)


def folder_seeds(folder):
    """The seeds of the seeded runs that a bench folder holds."""
    return sorted(int(path.name[5:]) for path in Path(folder).glob("seed_*") if path.name[5:].isdigit())


def write_case(folder, out):
    seeds = folder_seeds(folder)
    try:
        fitted = analyse(folder, seeds)
    except (BenchError, FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    data = {"generated": f"generated by model/model_bench.py --case from a model bench run with seeds "
                         f"{', '.join(map(str, seeds))}; do not edit",
            "model": model_to_dict(fitted.model), "fit_err_pct": max(fitted.errors), "dead_band_pct": fitted.dead_band_pct}
    out.write_text(json.dumps(data, indent=1) + "\n")
    return 0


def seed_list(count):
    if not 2 <= count <= 200:
        raise SystemExit("model: --seeds takes 2 to 200")
    return list(range(FIRST_SEED, FIRST_SEED + count))


if __name__ == "__main__":
    sys.exit(main())
