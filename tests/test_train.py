import json
import re

import numpy as np
import pytest

from classifier import rbf
from classifier import train
from stimulus import widthlaw


def test_committed_data_sets_are_what_the_generator_writes(tmp_path):
    assert train.main(["--out", str(tmp_path)]) == 0
    for name in ("train.csv", "set40.csv", "set2000.csv", "classifier.json"):
        assert (tmp_path / name).read_text() == (rbf.CASES / name).read_text(), name


def test_trained_widths_lie_inside_the_measured_range():
    law = widthlaw.load_widthlaw()
    _, sigmas = rbf.load_classifier()
    assert np.all(sigmas >= 1.1 * law["sigma_nat"])
    assert np.all(sigmas <= 0.9 * law["sigma_max"])


def test_float_accuracy_inside_the_window():
    accuracy = json.loads(rbf.CLASSIFIER.read_text())["float_accuracy_pct"]
    assert 70 <= accuracy <= 85
    points, labels, predicted = rbf.load_points(rbf.CASES / "set2000.csv")
    assert 100 * np.mean(labels == predicted) == pytest.approx(accuracy, abs=0.01)


def test_set40_changes_float_class_at_every_point():
    points, labels, predicted = rbf.load_points(rbf.CASES / "set40.csv")
    assert len(points) == 40
    assert np.bincount(labels).tolist() == [10, 10, 10, 10]
    assert np.all(predicted[1:] != predicted[:-1])
    means, sigmas = rbf.load_classifier()
    assert np.array_equal(rbf.classify(points, means, sigmas), predicted)
    assert np.all((points >= rbf.V_LOW) & (points <= rbf.V_HIGH))


def test_alternate_orders_and_refuses_a_majority():
    order = train.alternate([0, 0, 1, 1, 2, 0])
    classes = [[0, 0, 1, 1, 2, 0][i] for i in order]
    assert sorted(order) == list(range(6))
    assert all(a != b for a, b in zip(classes, classes[1:]))
    with pytest.raises(ValueError):
        train.alternate([0, 0, 0, 1])


def test_bound_clips_each_width_to_its_own_end():
    low, high = train.reachable(0.050, 0.092)
    assert (low, high) == pytest.approx((0.055, 0.0828))
    sigmas = np.array([[0.050, 0.070], [0.090, 0.056]])
    assert train.bound(sigmas, low, high).ravel().tolist() == pytest.approx([0.055, 0.070, 0.0828, 0.056])
    with pytest.raises(ValueError):
        train.reachable(0.070, 0.080)


def test_check_accuracy_flags_both_ends():
    assert train.check_accuracy(75.0) == []
    assert len(train.check_accuracy(69.0)) == 1
    assert len(train.check_accuracy(86.0)) == 1


@pytest.mark.parametrize("seed", [777, 2718, 9001, 31337])
def test_other_seeds_of_the_recipe_train_inside_the_reachable_range(seed, tmp_path, capsys):
    assert train.main(["--seed", str(seed), "--out", str(tmp_path)]) == 0
    law = widthlaw.load_widthlaw()
    _, sigmas = rbf.load_classifier(tmp_path / "classifier.json")
    assert np.all(sigmas >= 1.1 * law["sigma_nat"])
    assert np.all(sigmas <= 0.9 * law["sigma_max"])
    assert json.loads((tmp_path / "classifier.json").read_text())["seed"] == seed
    printed = re.search(r"moves (\d) of 8 widths and costs (-?\d+\.\d+) % of float accuracy "
                        r"\((\d+\.\d+) % against (\d+\.\d+) % unbounded\)", capsys.readouterr().out)
    assert printed and int(printed[1]) >= 1
    assert float(printed[2]) == pytest.approx(float(printed[4]) - float(printed[3]), abs=0.006)


def test_classify_picks_the_nearest_equal_height_class():
    means = np.array([[0.2, 0.2], [0.4, 0.2], [0.2, 0.4], [0.4, 0.4]])
    sigmas = np.full((4, 2), 0.05)
    assert rbf.classify(np.array([[0.39, 0.41], [0.21, 0.38]]), means, sigmas).tolist() == [3, 2]
    # a wider class wins a point equally far from two means
    sigmas[1] = 0.08
    assert rbf.classify(np.array([[0.3, 0.2]]), means, sigmas).tolist() == [1]


def test_garbled_points_fail(tmp_path):
    path = tmp_path / "bad.csv"
    path.write_text("0.2,0.3,5,0\n")
    with pytest.raises(ValueError):
        rbf.load_points(path)
    path.write_text("0.2,0.3,1\n")
    with pytest.raises(ValueError):
        rbf.load_points(path)
