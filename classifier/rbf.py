import json
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CLASSIFIER = CASES / "classifier.json"

V_LOW, V_HIGH = 0.150, 0.450
EXCITATION = 0.5e-6
CLASSES = 4
FEATURES = 2


def log_scores(points, means, sigmas):
    # equal class heights, so no 1/sigma factor
    points = np.atleast_2d(points)[:, None, :]
    return -np.sum((points - means[None]) ** 2 / (2.0 * sigmas[None] ** 2), axis=2)


def classify(points, means, sigmas):
    return np.argmax(log_scores(points, means, sigmas), axis=1)


def resistance(volts):
    return np.asarray(volts) / EXCITATION


def load_classifier(path=CLASSIFIER):
    data = json.loads(Path(path).read_text())
    means = np.array(data["means"], dtype=float)
    sigmas = np.array(data["sigmas"], dtype=float)
    if means.shape != (CLASSES, FEATURES) or sigmas.shape != means.shape or np.any(sigmas <= 0):
        raise ValueError(f"{path}: classifier needs {CLASSES}x{FEATURES} means and positive sigmas")
    return means, sigmas


def load_points(path):
    table = np.loadtxt(path, delimiter=",", comments="#", ndmin=2)
    if table.shape[1] != 4:
        raise ValueError(f"{path}: expected columns x1, x2, label, float_class")
    labels = table[:, 2].astype(int)
    predicted = table[:, 3].astype(int)
    if np.any((labels < 0) | (labels >= CLASSES)) or np.any((predicted < 0) | (predicted >= CLASSES)):
        raise ValueError(f"{path}: class out of range")
    return table[:, :2], labels, predicted
