from dataclasses import asdict, dataclass, field

import numpy as np
from scipy.optimize import curve_fit
from scipy.special import expit

from classifier.rbf import CLASSES, FEATURES

CELLS = CLASSES * FEATURES
SPLIT_MAX = 0.3
SLOPE_RANGE = (0.005, 0.2)
NO_CLASS = -1


class FitError(RuntimeError):
    pass


# bump cell

def doublet(v, centre, split, slope):
    """Bump shape, 1 at its peak: p is the share of the tail current on the input side, summed over the
    two pairs whose wells shift them by +split and -split, and the correlator passes 4 p (1 - p)."""
    p = 0.5 * (expit((v - centre + split) / slope) + expit((v - centre - split) / slope))
    return 4.0 * p * (1.0 - p)


@dataclass
class Cell:
    offset: float      # peak position against the mean pin, V
    split: float       # half the shift between the two pairs, V
    slope: float       # logistic slope, V

    def shape(self, v, vr):
        return doublet(v, vr + self.offset, self.split, self.slope)


@dataclass
class Klass:
    """Class current I = H g1 g2 + P g2 + F: the first bump's floor P passes the second bump like its signal,
    the second bump's own floor F does not."""
    first: Cell
    second: Cell
    height: float      # A, both bumps at their peaks
    passed: float      # A, first bump's floor seen through the second
    floor: float       # A, on the class node: leakage and what the doublet leaves of the far tails

    def current(self, v1, v2, vr1, vr2, height_error=0.0, offsets=(0.0, 0.0)):
        g1 = self.first.shape(v1, vr1 + offsets[0])
        g2 = self.second.shape(v2, vr2 + offsets[1])
        return self.height * (1.0 + height_error) * g1 * g2 + self.passed * g2 + self.floor


# fits

def fit_class(v1, v2, vr1, vr2, current, guess_height, guess_slope=0.036):
    """All nine parameters of one class from sweeps that cross both of its bumps."""
    def function(sample, height, offset1, split1, slope1, offset2, split2, slope2, passed, floor):
        v1, v2, vr1, vr2 = sample
        cell = Klass(Cell(offset1, split1, slope1), Cell(offset2, split2, slope2), height, passed, floor)
        return cell.current(v1, v2, vr1, vr2)

    # currents in units of the guessed height, so that volts and amperes weigh alike in the fit
    sample = np.vstack([v1, v2, vr1, vr2])
    start = [1.0, 0.0, 0.02, guess_slope, 0.0, 0.02, guess_slope, 0.0, 0.0]
    low = [0.2, -0.1, 0.0, SLOPE_RANGE[0], -0.1, 0.0, SLOPE_RANGE[0], -0.2, -0.2]
    high = [5.0, 0.1, SPLIT_MAX, SLOPE_RANGE[1], 0.1, SPLIT_MAX, SLOPE_RANGE[1], 0.5, 0.5]
    values = _curve_fit(function, sample, np.asarray(current) / guess_height, start, (low, high))
    height, offset1, split1, slope1, offset2, split2, slope2, passed, floor = values
    return Klass(Cell(offset1, split1, slope1), Cell(offset2, split2, slope2), height * guess_height,
                 passed * guess_height, floor * guess_height)


def fit_offsets(nominal, v1, v2, vr1, vr2, current):
    """Height and the two peak shifts of a mismatched class, its shapes and floors held at nominal."""
    scale = nominal.height

    def function(sample, height, offset1, offset2):
        v1, v2, vr1, vr2 = sample
        return Klass(Cell(offset1, nominal.first.split, nominal.first.slope),
                     Cell(offset2, nominal.second.split, nominal.second.slope),
                     height, nominal.passed / scale, nominal.floor / scale).current(v1, v2, vr1, vr2)

    sample = np.vstack([v1, v2, vr1, vr2])
    start = [1.0, nominal.first.offset, nominal.second.offset]
    bounds = ([0.2, -0.1, -0.1], [5.0, 0.1, 0.1])
    height, offset1, offset2 = _curve_fit(function, sample, np.asarray(current) / scale, start, bounds)
    return height * scale, offset1 - nominal.first.offset, offset2 - nominal.second.offset


def _curve_fit(function, sample, current, start, bounds):
    current = np.asarray(current, dtype=float)
    if current.size < 2 * len(start) or not np.all(np.isfinite(current)) or not np.all(np.isfinite(sample)):
        raise FitError(f"{current.size} samples, or values that are not finite, cannot fix {len(start)} parameters")
    try:
        values, _ = curve_fit(function, sample, current, p0=start, bounds=bounds, method="trf", max_nfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(str(error)) from error
    return values


def fit_error_pct(klass, v1, v2, vr1, vr2, current):
    """Largest model error over a sweep, in % of the class's peak."""
    return float(100.0 * np.max(np.abs(klass.current(v1, v2, vr1, vr2) - current)) / klass.height)


# mismatch and noise

@dataclass
class Spread:
    offset: float                # V sigma of each bump's own peak offset
    buffer: float                # V sigma of the offset that a sensor's buffer gives all four of its bumps
    height: float                # relative sigma of a class height at the array
    wta: float                   # relative sigma of a class at the WTA input
    excitation: np.ndarray       # mean ratio of each sensor's excitation to the 0.5 uA reference
    excitation_sigma: float      # sigma of that ratio
    noise: float                 # V rms at each sensor node


@dataclass
class Model:
    classes: list
    pins: np.ndarray             # (CLASSES, FEATURES) mean pin voltages
    spread: Spread = field(default=None)
    dead_band: float = 0.0       # A, a lead below this raises no class line

    def currents(self, sensors, rng=None):
        """Class currents at ideal sensor voltages (0.5 uA times each resistance); with rng, one chip and
        one noise sample are drawn for every point."""
        sensors = np.atleast_2d(sensors)
        points = len(sensors)
        excitation = np.broadcast_to(self.spread.excitation if self.spread else np.ones(FEATURES), (points, FEATURES))
        offsets = np.zeros((points, CELLS))
        height_errors = np.zeros((points, CLASSES))
        noise = np.zeros((points, FEATURES))
        if rng is not None:
            spread = self.spread
            excitation = excitation + rng.normal(0.0, spread.excitation_sigma, (points, FEATURES))
            buffers = rng.normal(0.0, spread.buffer, (points, FEATURES))
            offsets = rng.normal(0.0, spread.offset, (points, CELLS)) + np.tile(buffers, CLASSES)
            height_errors = rng.normal(0.0, np.hypot(spread.height, spread.wta), (points, CLASSES))
            noise = rng.normal(0.0, spread.noise, (points, FEATURES))
        nodes = excitation * sensors + noise
        return np.column_stack([
            klass.current(nodes[:, 0], nodes[:, 1], self.pins[k, 0], self.pins[k, 1], height_errors[:, k],
                          (offsets[:, 2 * k], offsets[:, 2 * k + 1]))
            for k, klass in enumerate(self.classes)])

    def decide(self, sensors, rng=None):
        """The winner-take-all picks the largest class current, and no class (-1) inside its dead band."""
        return pick(self.currents(sensors, rng), self.dead_band)

    def agreement_pct(self, sensors, float_classes, seed):
        decided = self.decide(sensors, np.random.default_rng(seed))
        return float(100.0 * np.mean(decided == np.asarray(float_classes)))


def pick(currents, dead_band=0.0):
    currents = np.atleast_2d(currents)
    ranked = np.sort(currents, axis=1)
    winners = np.argmax(currents, axis=1)
    return np.where(ranked[:, -1] - ranked[:, -2] < dead_band, NO_CLASS, winners)


def model_to_dict(model):
    data = asdict(model)
    data["pins"] = np.asarray(model.pins).tolist()
    data["spread"]["excitation"] = np.asarray(model.spread.excitation).tolist()
    return data


def model_from_dict(data):
    classes = [Klass(Cell(**klass["first"]), Cell(**klass["second"]), klass["height"], klass["passed"], klass["floor"])
               for klass in data["classes"]]
    spread = dict(data["spread"])
    spread["excitation"] = np.array(spread["excitation"], dtype=float)
    if len(classes) != CLASSES or spread["excitation"].shape != (FEATURES,):
        raise ValueError(f"a model needs {CLASSES} classes and {FEATURES} excitation ratios")
    dead_band = float(data["dead_band"])
    if not 0 <= dead_band < min(klass.height for klass in classes):
        raise ValueError(f"a dead band of {dead_band:.3g} A is negative or above a class height")
    return Model(classes, np.array(data["pins"], dtype=float), Spread(**spread), dead_band)
