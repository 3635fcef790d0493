import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from stimulus.pins import cell_pins
from classifier.rbf import CASES, ROOT, V_HIGH, V_LOW, classify, load_classifier, load_points, log_scores
from stimulus.widthlaw import load_widthlaw

CONFIG = "reports/budget.toml"
LIMITS = ROOT / "signoff" / "melva.limits.toml"
OUT = ROOT / "build" / "budget"
SET2000 = CASES / "set2000.csv"
CORNERS = ("tt", "ss_cold", "ff_hot")
PARALLEL = 2

SAMPLES = {"offset": 6, "budget_buffer": 20, "budget_height": 6, "budget_wta": 8}
WIDTH_TEMPS = {"tt": (0, 27, 70), "ss_cold": (0, 70), "ff_hot": (0, 70)}
REFERENCE_TEMP = 27
KT_RATIO = 343.15 / 273.15
SHARE = 0.95
FOLLOWER_LEVELS = np.array([0.150, 0.300, 0.450])

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
HEADER = re.compile(r"^\*\s*run at (\w+), (\S+) V, (\S+) C\b", re.MULTILINE)
SAMPLE = re.compile(r"_sample_(\d+)$")
FAILED = re.compile(r"(: ngspice: |not measured|gave no value|SIGNOFF ERROR|Traceback)")


class BudgetError(RuntimeError):
    pass


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# reading runs

def parse_figures(text, names):
    """The last value printed as 'name = number' for each name; a missing or unreadable one raises."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not values:
            raise BudgetError(f"{name} is missing from the log")
        if not NUMBER.fullmatch(values[-1]):
            raise BudgetError(f"{name} = {values[-1]} is not a number")
        found[name] = float(values[-1])
    return found


def parse_header(text):
    """Process, supply and temperature of a run, from signoff's corner line, checked against the deck's own lines."""
    match = HEADER.search(text)
    if not match or not NUMBER.fullmatch(match[2]) or not NUMBER.fullmatch(match[3]):
        raise BudgetError("the deck has no readable '* run at PROCESS, VDD V, TEMP C' line")
    process, vdd, temp = match[1], float(match[2]), float(match[3])
    temps = re.findall(r"^\.temp\s+(\S+)\s*$", text, re.MULTILINE)
    supplies = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    kits = set(re.findall(r"^\.include\s+\S*/corners/(\w+)\.spice\s*$", text, re.MULTILINE))
    if (len(temps) != 1 or not NUMBER.fullmatch(temps[0]) or float(temps[0]) != temp
            or not supplies or any(not NUMBER.fullmatch(s) or float(s) != vdd for s in supplies)
            or kits != {process}):
        raise BudgetError(f"the deck's .temp, .param vdd and corner library do not all carry {process}, {vdd} V, {temp} C")
    return process, vdd, temp


@dataclass
class Run:
    folder: Path
    process: str
    vdd: float
    temp: float
    sample: int | None
    figures: dict = field(default_factory=dict)


def parse_matching(text, pattern):
    """Every figure printed as 'name = number' whose name fits the pattern."""
    names = sorted(set(re.findall(rf"^\s*({pattern})\s*=\s*\S+\s*$", text, re.MULTILINE)))
    return parse_figures(text, names) if names else {}


def read_run(folder, names, pattern=None):
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise BudgetError(f"{shown(path)} is missing")
    text = log.read_text(errors="replace")
    post = folder / "post.log"
    if post.is_file():
        text += "\n" + post.read_text(errors="replace")
    process, vdd, temp = parse_header(deck.read_text(errors="replace"))
    match = SAMPLE.search(folder.name)
    try:
        figures = parse_figures(text, names)
        if pattern:
            figures |= parse_matching(text, pattern)
    except BudgetError as error:
        raise BudgetError(f"{shown(log)}: {error}") from None
    return Run(folder, process, vdd, temp, int(match[1]) if match else None, figures)


def describe_netlists(out):
    """Which cells a run simulated as schematic and which from an extracted layout, from its netlists folder."""
    kinds = {}
    for path in sorted((Path(out) / "netlists").glob("*.spice")):
        cell = path.name.split(".")[0]
        if ".schematic." in path.name:
            kinds.setdefault("schematic", []).append(cell)
        elif "extracted" in path.read_text(errors="replace").split("\n", 1)[0].lower():
            kinds.setdefault("extracted layout", []).append(cell)
        else:
            kinds.setdefault("netlist as configured", []).append(cell)
    if not kinds:
        raise BudgetError(f"{shown(out)} holds no netlists")
    return "; ".join(f"{kind} of {', '.join(cells)}" for kind, cells in sorted(kinds.items()))


def corner_table(path=LIMITS):
    corners = tomllib.loads(Path(path).read_text())["corner"]
    return {c["name"]: (c["process"], float(c["vdd"]), float(c["temp"])) for c in corners}


def check_corner(run, process, vdd, temps):
    if run.process != process or abs(run.vdd - vdd) > 1e-6 or not any(abs(run.temp - t) < 1e-6 for t in temps):
        raise BudgetError(f"{shown(run.folder)} ran at {run.process}, {run.vdd} V, {run.temp} C, "
                          f"not {process}, {vdd} V and {', '.join(f'{t:g}' for t in temps)} C")


# simulations

@dataclass
class Job:
    bench: str
    corner: str
    names: tuple
    samples: int | None = None
    pattern: str | None = None
    at: dict = field(default_factory=dict)
    schematic: bool = False
    config: str = CONFIG

    @property
    def out(self):
        return OUT / f"{self.bench}_{self.corner}"

    def command(self):
        words = ["signoff", "sim", self.config, self.bench, "--corner", self.corner, "-j", "1", "--out", str(self.out)]
        if self.samples is not None:
            words += ["--samples", str(self.samples)]
        for name, values in self.at.items():
            words += ["--at", f"{name}={values}"]
        return words + (["--schematic"] if self.schematic else [])


@dataclass
class Result:
    job: Job
    runs: list
    netlist: str

    def nominal(self, name, temp=None):
        runs = [r for r in self.runs if r.sample is None and (temp is None or abs(r.temp - temp) < 1e-6)]
        if len(runs) != 1:
            raise BudgetError(f"{self.job.bench} at {self.job.corner}: {len(runs)} nominal runs where one was expected")
        return runs[0].figures[name]

    def sampled(self, name):
        values = [r.figures[name] for r in self.runs if r.sample is not None]
        if len(values) != self.job.samples:
            raise BudgetError(f"{self.job.bench} at {self.job.corner}: {len(values)} of {self.job.samples} samples")
        return np.array(values)


def simulate(job, corners):
    done = subprocess.run(job.command(), cwd=ROOT, capture_output=True, text=True)
    said = done.stdout + done.stderr
    failed = [line for line in said.splitlines() if FAILED.search(line)]
    if done.returncode != 0 or failed:
        raise BudgetError(f"{' '.join(job.command())} failed:\n" + "\n".join(failed or said.splitlines()[-5:]))
    folders = sorted(p for p in (job.out / "spec" / job.bench).glob(f"{job.corner}*") if p.is_dir())
    if not folders:
        raise BudgetError(f"{job.bench} at {job.corner} left no run folder in {shown(job.out)}")
    runs = [read_run(folder, job.names, job.pattern) for folder in folders]
    process, vdd, temp = corners[job.corner]
    temps = [float(t) for t in str(job.at["temp"]).split(",")] if "temp" in job.at else [temp]
    for run in runs:
        check_corner(run, process, vdd, temps)
    missing = [t for t in temps if not any(abs(r.temp - t) < 1e-6 for r in runs)]
    if missing:
        raise BudgetError(f"{job.bench} at {job.corner} has no run at {', '.join(f'{t:g}' for t in missing)} C")
    return Result(job, runs, describe_netlists(job.out))


def run_all(jobs, corners):
    results = {}
    with ThreadPoolExecutor(PARALLEL) as pool:
        futures = {pool.submit(simulate, job, corners): job for job in jobs}
        finished, _ = wait(futures, return_when=FIRST_EXCEPTION)
        errors = [f.exception() for f in finished if f.exception()]
        if errors:
            for future in futures:
                future.cancel()
            raise errors[0]
        for future, job in futures.items():
            results[(job.bench, job.corner)] = future.result()
    return results


def plan(corner_names, samples, widest, leak):
    """Every simulation, the longest first, so that two at a time finish together."""
    width_at = {"vrwide": f"{widest['vr']:.5f}", "vwwide": f"{widest['vw']:.5f}", "vfw": f"{widest['vfw']:.5f}"}
    jobs = []
    for make in (
        lambda c: Job("offset", c, ("offset_mv",), samples["offset"]),
        lambda c: Job("budget_wta", c, ("balance_pct",), samples["budget_wta"]),
        lambda c: Job("wtastep", c, (), pattern=r"(?:tie_)?settle(?:_[a-z])?_us"),
        lambda c: Job("budget_height", c, tuple(f"height{k}_na" for k in range(4)), samples["budget_height"]),
        lambda c: Job("budget_width", c, ("natural_mv", "wide_mv"),
                      at={"temp": ",".join(str(t) for t in WIDTH_TEMPS[c])} | width_at),
        lambda c: Job("budget_buffer", c, ("low_mv", "mid_mv", "high_mv"), samples["budget_buffer"]),
        lambda c: Job("budget_leak", c, ("floor_pa", "floor_pct", "second_pa", "second_pct"), at=leak,
                      schematic=True),
        lambda c: Job("noise", c, ("vn_mv",)),
    ):
        jobs += [make(corner) for corner in corner_names]
    return jobs


# the float classifier's side

def scores(points, means, sigmas):
    return np.exp(log_scores(points, means, sigmas))


def leads_pct(points, means, sigmas):
    """The winner's lead over the runner-up, in % of the class peak current."""
    ordered = np.sort(scores(points, means, sigmas), axis=1)
    return 100.0 * (ordered[:, -1] - ordered[:, -2])


def margin_pct(points, means, sigmas, share=SHARE):
    """The lead that the given share of the points exceeds."""
    return float(np.percentile(leads_pct(points, means, sigmas), 100.0 * (1.0 - share)))


def perturbed_agreement_pct(points, means, sigmas, sigma_pct, draws=20, seed=20261221):
    """Agreement when every class current moves by its own normal error of the given sigma, in % of peak."""
    rng = np.random.default_rng(seed)
    base = scores(points, means, sigmas)
    reference = np.argmax(base, axis=1)
    hits = [np.mean(np.argmax(base + rng.normal(0.0, sigma_pct / 100.0, base.shape), axis=1) == reference)
            for _ in range(draws)]
    return 100.0 * float(np.mean(hits))


def steepest_mv(sigma_volts):
    """Sensor-node millivolts per 1 % of peak on the steepest flank of a Gaussian, at one sigma."""
    return sigma_volts * 1e3 * math.sqrt(math.e) / 100.0


def agreement_pct(points, means, sigmas, moved_points=None, moved_sigmas=None):
    reference = classify(points, means, sigmas)
    moved = classify(points if moved_points is None else moved_points, means,
                     sigmas if moved_sigmas is None else moved_sigmas)
    return 100.0 * float(np.mean(moved == reference))


def follower_shift(points, errors_mv):
    """Each sensor voltage moved by the buffer's error at its level, interpolated between the measured levels."""
    return points + 1e-3 * np.interp(points, FOLLOWER_LEVELS, errors_mv)


def drifted_sigmas(sigmas, reference, ratios):
    """Template widths scaled by the measured drift, interpolated between the natural and the widest width."""
    return sigmas * np.interp(sigmas, reference, ratios)


def differential_drift(natural, wide, natural_ref, wide_ref):
    """Worst change of the widest width against the natural one, relative to the mapping corner."""
    return max(abs((w / wide_ref) / (n / natural_ref) - 1.0) for n, w in zip(natural, wide))


def drift_pct(delta):
    # a width error delta moves a class current by k^2 delta exp(-k^2/2) of peak at k sigma, worst at k^2 = 2
    return 100.0 * 2.0 * delta / math.e


def sample_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise BudgetError("a sigma needs at least two samples")
    return float(np.std(values, ddof=1))


def height_sigma_pct(samples, nominal):
    """Sigma of one class height against the others of its own sample, in %; samples is (runs, classes).

    A draw that moves every class together, such as the shared sink reference, leaves the winner unchanged,
    so each sample's mean log height is taken out and the pooled variance has classes - 1 degrees of freedom.
    """
    logs = np.log(np.asarray(samples, dtype=float) / np.asarray(nominal, dtype=float))
    runs, classes = logs.shape
    if runs < 1 or classes < 2:
        raise BudgetError("a height sigma needs at least one sample of two classes")
    spread = logs - logs.mean(axis=1, keepdims=True)
    return 100.0 * math.sqrt(float(np.sum(spread ** 2)) / (runs * (classes - 1)))


def worst_settle(figures):
    """The slowest of the wta step times, with its name."""
    times = {k: v for k, v in figures.items() if re.fullmatch(r"(tie_)?settle(_[a-z])?_us", k)}
    if not times:
        raise BudgetError("no settling time among the wta figures")
    name = max(times, key=times.get)
    return name, times[name]


def root_sum_squares(terms):
    return math.sqrt(sum(t * t for t in terms))


# the table

def budget(results, corner_names, classifier, points, widest):
    means, sigmas = classifier
    margin = margin_pct(points, means, sigmas)
    per_mv = steepest_mv(widest["sigma"])
    rows, totals = [], {}

    def to_pct(millivolts):
        return millivolts / per_mv
    columns = {corner: {} for corner in corner_names}

    reference = results.get(("budget_width", "tt"))
    if reference is None:
        raise BudgetError("the width drift is referred to tt at 27 C, so tt must run")
    natural_ref = reference.nominal("natural_mv", REFERENCE_TEMP)
    wide_ref = reference.nominal("wide_mv", REFERENCE_TEMP)

    for corner in corner_names:
        def get(bench):
            return results[(bench, corner)]

        c = columns[corner]
        c["buffer_offset"] = sample_sigma(get("budget_buffer").sampled("mid_mv"))
        c["bump_offset"] = sample_sigma(get("offset").sampled("offset_mv"))
        height = get("budget_height")
        nominal = [height.nominal(f"height{k}_na") for k in range(4)]
        c["height"] = height_sigma_pct(np.column_stack([height.sampled(f"height{k}_na") for k in range(4)]), nominal)
        c["wta"] = sample_sigma(get("budget_wta").sampled("balance_pct")) / math.sqrt(2.0)

        leak = get("budget_leak")
        c["floor"] = leak.nominal("floor_pct")
        c["floor_pa"] = leak.nominal("floor_pa")
        c["second_pa"] = leak.nominal("second_pa")
        c["second_pct"] = leak.nominal("second_pct")

        c["noise"] = get("noise").nominal("vn_mv")

        width = get("budget_width")
        temps = (min(WIDTH_TEMPS[corner]), max(WIDTH_TEMPS[corner]))
        natural = [width.nominal("natural_mv", t) for t in temps]
        wide = [width.nominal("wide_mv", t) for t in temps]
        c["natural"], c["wide"] = natural, wide
        c["natural_ratio"], c["wide_ratio"] = natural[1] / natural[0], wide[1] / wide[0]
        c["drift"] = drift_pct(differential_drift(natural, wide, natural_ref, wide_ref))
        c["drift_agree"] = min(
            agreement_pct(points, means, sigmas, moved_sigmas=drifted_sigmas(
                sigmas, np.array([natural_ref, wide_ref]) * 1e-3, np.array([n / natural_ref, w / wide_ref])))
            for n, w in zip(natural, wide))

        c["slowest_name"], c["slowest"] = worst_settle(get("wtastep").runs[0].figures)

        buffer = get("budget_buffer")
        errors = np.array([buffer.nominal(n) for n in ("low_mv", "mid_mv", "high_mv")])
        c["follower"] = errors[0]
        c["follower_agree"] = agreement_pct(points, means, sigmas, moved_points=follower_shift(points, errors))

        terms = [to_pct(c["bump_offset"]), c["height"], c["wta"], c["floor"], to_pct(c["noise"]), c["drift"],
                 to_pct(c["follower"])]
        c["rss"] = root_sum_squares(terms)
        c["rss_agree"] = perturbed_agreement_pct(points, means, sigmas, c["rss"])
        totals[corner] = c["rss"]

    def row(term, unit, key, bench, digits=2, fmt=None):
        cells = []
        for corner in corner_names:
            value = columns[corner][key] if fmt is None else fmt(columns[corner])
            cells.append(value if isinstance(value, str) else f"{value:.{digits}f}")
        rows.append([term, unit, *cells, bench])

    def pct_of(key):
        return lambda c: f"{c[key]:.2f} mV, {to_pct(c[key]):.2f} %"

    row("Buffer offset, sigma (part of the bump peak offset)", "mV", "buffer_offset", "`budget_buffer`")
    row("Bump peak offset, sigma, buffer included", "mV, % of peak", None, "`offset`", fmt=pct_of("bump_offset"))
    row("Class height, class cell at its peak, sigma between classes", "% of peak", "height", "`budget_height`")
    row("Class height, wta input mirror and core, sigma", "% of peak", "wta", "`budget_wta`")
    row("Class floor far from both templates", "% of peak", "floor", "`budget_leak`", 3)
    ideal = gaussian_floor_pct(means, sigmas, leak_point(means))
    row("Class floor far from both templates", "pA", "floor_pa", "`budget_leak`", 1)
    row("Ideal Gaussian class floor there", "% of peak", None, "Python", fmt=lambda c: f"{ideal:.4f}")
    row("Second bump input current there", "pA", "second_pa", "`budget_leak`", 0)
    row("Second bump input current there", "% of class bias", "second_pct", "`budget_leak`")
    row("Buffer input noise, 1 Hz to 100 kHz (.noise)", "mV, % of peak", None, "`noise`", fmt=pct_of("noise"))
    row("Natural width at 0 and 70 C", "mV", None, "`budget_width`",
        fmt=lambda c: f"{c['natural'][0]:.1f}, {c['natural'][1]:.1f}")
    row("Widest template width at 0 and 70 C", "mV", None, "`budget_width`",
        fmt=lambda c: f"{c['wide'][0]:.1f}, {c['wide'][1]:.1f}")
    row(f"Width ratio 70 C over 0 C, natural and widest (kT/q gives {KT_RATIO:.3f})", "", None, "`budget_width`",
        fmt=lambda c: f"{c['natural_ratio']:.3f}, {c['wide_ratio']:.3f}")
    row("Width drift between templates, worst point", "% of peak", "drift", "`budget_width`")
    row("Agreement with the templates drifted", "%", "drift_agree", "`budget_width`, Python", 1)
    row("WTA and drivers alone, slowest step", "us", None, "`wtastep`",
        fmt=lambda c: f"{c['slowest']:.1f} ({c['slowest_name']})")
    row("Buffer follower error at 150 mV, systematic", "mV, % of peak", None, "`budget_buffer`",
        fmt=pct_of("follower"))
    row("Agreement with the inputs moved by the follower error", "%", "follower_agree", "`budget_buffer`, Python", 1)
    row("Root sum of squares of the error terms", "% of peak", None, "",
        fmt=lambda c: f"**{c['rss']:.2f}** ({c['rss'] * per_mv:.2f} mV)")
    row("Lead error between two classes, 1.41 times the root sum of squares", "% of peak", None, "",
        fmt=lambda c: f"{math.sqrt(2.0) * c['rss']:.2f}")
    row(f"Margin, the lead that {SHARE:.0%} of the 2,000-point set exceeds", "% of peak", None, "Python",
        fmt=lambda c: f"**{margin:.2f}** ({margin * per_mv:.2f} mV)")
    row("Agreement with each class current moved by the root sum of squares, 20 seeded draws", "%", "rss_agree",
        "Python", 1)
    return rows, totals, margin


def markdown(rows, corner_names, results, margin, totals, widest, seconds):
    lines = ["| Term | Unit | " + " | ".join(corner_names) + " | Testbench |",
             "|---|---|" + "---|" * len(corner_names) + "---|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    worst = max(totals, key=totals.get)
    lead = math.sqrt(2.0) * totals[worst]
    lines += ["",
              f"The lead between two classes carries 1.41 times the root sum of squares. At the worst corner, {worst}, "
              f"that is {lead:.2f} % of peak against the {margin:.2f} % margin, "
              f"{'inside' if lead < margin else 'beyond'} it.",
              f"Millivolts convert to % of peak on the steepest flank of the widest template "
              f"(cell {widest['cell']}, sigma {widest['sigma'] * 1e3:.1f} mV), "
              f"so 1 % of peak is {steepest_mv(widest['sigma']):.3f} mV.",
              "The root sum of squares takes one class's share of each term: the bump peak offset, both class "
              "height sigmas, the class floor, the noise, the width drift and the follower error. "
              "The bump peak offset includes the buffer offset, so the buffer row is not added again.",
              "The class floor comes from a DC sweep on the schematic, which reads the bump input currents "
              "by device name.",
              "",
              "Netlists of each testbench:", ""]
    seen = {}
    for (bench, _), result in results.items():
        seen.setdefault(bench, result.netlist)
    lines += [f"- `{bench}`: {netlist}" for bench, netlist in seen.items()]
    lines += ["", f"Generated by reports/budget.py with `signoff sim {CONFIG}`, one run folder a testbench and corner "
                  f"under build/budget/, in {seconds / 60:.1f} minutes."]
    return "\n".join(lines) + "\n"


def widest_template(classifier, law):
    means, sigmas = classifier
    cell = int(np.argmax(sigmas.ravel()))
    vr, vw = cell_pins(means, sigmas, law)[cell]
    return {"cell": cell, "vr": vr, "vw": vw, "vfw": law["vfw"], "sigma": float(sigmas.ravel()[cell])}


def gaussian_floor_pct(means, sigmas, leak):
    """Class 0's ideal Gaussian at the far point of the leakage sweep, in % of its peak."""
    far = np.array([float(leak["far1"]), float(leak["far2"])])
    return 100.0 * math.exp(-float(np.sum((far - means[0]) ** 2 / (2.0 * sigmas[0] ** 2))))


def leak_point(means):
    """Class 0's means and, for each sensor, the end of the range farther from its mean."""
    far = [V_HIGH if m < (V_LOW + V_HIGH) / 2 else V_LOW for m in means[0]]
    return {"mean1": f"{means[0, 0]:.5f}", "mean2": f"{means[0, 1]:.5f}", "far1": f"{far[0]:.3f}", "far2": f"{far[1]:.3f}"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="MELVA error budget per block at each corner")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="default: every corner")
    args = parser.parse_args(argv)
    corner_names = tuple(args.corner or CORNERS)
    if "tt" not in corner_names:
        corner_names = ("tt", *corner_names)

    started = time.monotonic()
    table_path = OUT / "table.md"
    table_path.unlink(missing_ok=True)
    try:
        corners = corner_table()
        missing = [c for c in corner_names if c not in corners]
        if missing:
            raise BudgetError(f"{shown(LIMITS)} defines no corner {', '.join(missing)}")
        classifier = load_classifier()
        points, _, _ = load_points(SET2000)
        widest = widest_template(classifier, load_widthlaw())
        results = run_all(plan(corner_names, SAMPLES, widest, leak_point(classifier[0])), corners)
        rows, totals, margin = budget(results, corner_names, classifier, points, widest)
    except (BudgetError, OSError, ValueError, KeyError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    text = markdown(rows, corner_names, results, margin, totals, widest, time.monotonic() - started)
    OUT.mkdir(parents=True, exist_ok=True)
    table_path.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
