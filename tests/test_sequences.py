import json

import numpy as np
import pytest

from measure import waves
from stimulus import sequences

MEANS = np.array([[0.2, 0.2], [0.4, 0.2], [0.2, 0.4], [0.4, 0.4]])
SIGMAS = np.full((4, 2), 0.06)


def test_margins_are_the_lead_over_the_runner_up():
    currents = np.array([[1.0, 0.5, 0.1, 0.0], [0.2, 0.8, 0.6, 0.1]])
    assert sequences.margins(currents) == pytest.approx([0.5, 0.25])


def point_index(points, end):
    return int(np.nonzero(np.all(points == end, axis=1))[0][0])


def test_step_list_covers_means_low_currents_and_close_calls():
    points = np.array([[0.30, 0.30], [0.31, 0.20], [0.20, 0.32], [0.35, 0.35], [0.21, 0.21], [0.45, 0.15], [0.15, 0.45],
                       [0.302, 0.2], [0.2, 0.303], [0.299, 0.4], [0.25, 0.25], [0.38, 0.38]])
    steps = sequences.step_list(MEANS, SIGMAS, points)
    assert len(steps) == 12 + 3 + 6
    lead = sequences.margins(sequences.relative_currents(points, MEANS, SIGMAS))
    contested, close = steps[15:18], steps[18:]
    assert all(s[3] is None for s in contested)
    for start, end, what, _ in contested:
        assert lead[point_index(points, end)] >= sequences.CLOSE_CALL_MARGIN
    # the close calls are the three smallest leads under the margin
    under = sorted(v for v in lead if v < sequences.CLOSE_CALL_MARGIN)[:3]
    got = sorted(lead[point_index(points, s[1])] for s in close)
    assert got == pytest.approx(under)


def test_close_calls_start_on_neither_class_of_their_pair():
    points = np.array([[0.295, 0.2], [0.2, 0.2], [0.4, 0.4], [0.2, 0.4], [0.4, 0.2], [0.2, 0.297], [0.31, 0.305]])
    currents = sequences.relative_currents(points, MEANS, SIGMAS)
    lead = sequences.margins(currents)
    steps = sequences.step_list(MEANS, SIGMAS, points)
    close = [s for s in steps[15:] if lead[point_index(points, s[1])] < sequences.CLOSE_CALL_MARGIN]
    assert len(close) == 3
    for start, end, what, accepted in close:
        index = point_index(points, end)
        pair = set(np.argsort(currents[index])[-2:].tolist())
        first = int(np.nonzero(np.all(MEANS == start, axis=1))[0][0])
        assert first not in pair, what
        assert set(accepted) == pair, what


def test_close_call_starts_on_the_farthest_third_mean():
    points = np.array([[0.295, 0.2], [0.2, 0.2], [0.4, 0.4], [0.2, 0.4], [0.4, 0.2]])
    start, end, what, accepted = sequences.step_list(MEANS, SIGMAS, points)[-1]
    assert np.allclose(end, points[0])
    assert accepted == [0, 1]
    assert np.allclose(start, MEANS[3])


def test_step_windows_carry_the_close_pair(tmp_path, monkeypatch):
    monkeypatch.setattr(sequences, "BENCHES", tmp_path)
    means, sigmas = sequences.load_classifier()
    sequences.step(means, sigmas)
    windows = json.loads((tmp_path / "step_seq.json").read_text())["windows"]
    paired = [w for w in windows if "accepted" in w]
    assert len(paired) == 3
    for window in paired:
        assert len(window["accepted"]) == 2 and window["expected"] in window["accepted"]
    assert all("gating" not in w for w in windows)


def test_schedule_edges_and_ends():
    times, r1, r2, ends = sequences.schedule(np.array([[0.15, 0.45], [0.45, 0.15]]), [100e-6, 50e-6], first_hold=20e-6)
    assert ends == pytest.approx([120e-6, 170e-6])
    assert r1[0] == pytest.approx(300e3) and r2[0] == pytest.approx(900e3)
    assert times[1:3] == pytest.approx([120e-6, 121e-6])
    assert r1[1:3] == pytest.approx([300e3, 900e3])


def test_far_points_pick_the_clearest_corners():
    means = np.array([[0.16, 0.16], [0.30, 0.30], [0.31, 0.30], [0.30, 0.31]])
    far = sequences.far_points(means, SIGMAS)
    assert np.allclose(far[0], [0.15, 0.15])


def test_committed_sequences_are_what_the_generator_writes(tmp_path, monkeypatch):
    names = [f"{name}_seq.{kind}" for name in ["agree40", "step", "power", "onehot", "faults", "fault_clear", "fault_window",
                                                "supply_step", "supply_dip", "powerup"] for kind in ("spice", "json")] + ["offset_seq.spice"]
    before = {name: (sequences.BENCHES / name).read_text() for name in names}
    monkeypatch.setattr(sequences, "BENCHES", tmp_path)
    assert sequences.main([]) == 0
    for name in names:
        assert (tmp_path / name).read_text() == before[name], name


def test_broken_sensor_windows_expect_the_fault_line_and_allow_the_held_class(tmp_path, monkeypatch):
    monkeypatch.setattr(sequences, "BENCHES", tmp_path)
    means, sigmas = sequences.load_classifier()
    sequences.faults(means, sigmas)
    windows = json.loads((tmp_path / "faults_seq.json").read_text())["windows"]
    events = [w["event"] for w in windows]
    assert events == ["hold", "open", "return", "open", "return", "short", "return", "short", "return"]
    for before, window in zip(windows, windows[1:]):
        assert window["allowed"] == [before["expected"]]
        assert (window["expected"] == sequences.FAULT_LINE) == (window["event"] in ("open", "short"))
    returns = [w["expected"] for w in windows if w["event"] == "return"]
    assert len(set(returns)) >= 3


def test_broken_resistances():
    point = np.array([0.2, 0.4])
    assert sequences.broken(0, 0, "open", point) == pytest.approx((1e9, 800e3))
    assert sequences.broken(0, 1, "short", point) == pytest.approx((400e3, 1e3))


def test_window_holds_straddle_the_window_pins():
    low, high = sequences.V_LOW - 0.030, sequences.V_HIGH + 0.030
    for point in sequences.RANGE_ENDS:
        assert all(low < v < high for v in point)
    for point in sequences.OUTSIDE:
        assert any(v < low or v > high for v in point)


def test_mean_tour_takes_every_ordered_pair_once_in_one_walk():
    tour = sequences.mean_tour(4)
    assert sorted(tour) == [(a, b) for a in range(4) for b in range(4) if a != b]
    assert all(first[1] == second[0] for first, second in zip(tour, tour[1:]))


def test_step_windows_follow_each_other_or_a_preset(tmp_path, monkeypatch):
    monkeypatch.setattr(sequences, "BENCHES", tmp_path)
    means, sigmas = sequences.load_classifier()
    sequences.step(means, sigmas)
    windows = json.loads((tmp_path / "step_seq.json").read_text())["windows"]
    assert all(w["end"] - w["start"] == pytest.approx(sequences.STEP_WINDOW) for w in windows)
    gaps = [later["start"] - earlier["end"] for earlier, later in zip(windows, windows[1:])]
    assert all(gap == pytest.approx(0) or gap == pytest.approx(sequences.STEP_PRESET) for gap in gaps)
    # the twelve steps between means run back to back, and each other step has its own preset
    assert sum(gap == pytest.approx(0) for gap in gaps) >= 11


def test_the_faults_deck_reads_its_clamps_in_the_open_windows():
    deck = (sequences.BENCHES.parent / "benches" / "faults.sp").read_text()
    assert "open1_from={end0+5u}" in deck and "open1_to={end1}" in deck
    assert "open2_from={end2+5u}" in deck and "open2_to={end3}" in deck
    windows = json.loads((sequences.BENCHES / "faults_seq.json").read_text())["windows"]
    assert [w["event"] for w in windows[:4]] == ["hold", "open", "return", "open"]
    text = (sequences.BENCHES / "faults_seq.spice").read_text()
    r1 = text.split("vr1ctl r1ctl 0 pwl(")[1].split(")")[0].split()
    r2 = text.split("vr2ctl r2ctl 0 pwl(")[1].split(")")[0].split()

    def at(pairs, seconds):
        times = [float(t[:-1]) * 1e-6 for t in pairs[::2]]
        values = [float(v) for v in pairs[1::2]]
        return np.interp(seconds, times, values)

    middle1 = (windows[1]["start"] + windows[1]["end"]) / 2
    middle3 = (windows[3]["start"] + windows[3]["end"]) / 2
    assert at(r1, middle1) == sequences.OPEN and at(r2, middle1) < sequences.OPEN
    assert at(r2, middle3) == sequences.OPEN and at(r1, middle3) < sequences.OPEN


def test_the_offset_ramp_turns_and_ends_where_its_deck_measures():
    text = (sequences.BENCHES / "offset_seq.spice").read_text()
    pwl = text.split("vsweep sweep 0 pwl(")[1].split(")")[0].replace("+", " ").split()
    times = [float(t[:-1]) * 1e-3 for t in pwl[::2]]
    values = [float(v) for v in pwl[1::2]]
    turn = times[int(np.argmax(values))]
    deck = (sequences.BENCHES / "offset.sp").read_text()
    assert f"tran 1m {times[-1] * 1e3:g}m" in deck
    assert f"from=0 to={turn * 1e3:g}m" in deck and f"from={turn * 1e3:g}m to={times[-1] * 1e3:g}m" in deck


def test_supply_dips_cover_depth_length_and_edge_time():
    settings = json.loads((sequences.BENCHES / "supply_dip_seq.json").read_text())
    dips = [dip for case in settings["cases"] for dip in case["dips"]]
    lows = {dip["low"] for dip in dips}
    assert min(lows) == 0.0 and max(lows) < settings["level"] and any(0.4 < low < waves.SUPPLY_FLOOR for low in lows)
    assert min(dip["length"] for dip in dips) <= 1e-6 and max(dip["length"] for dip in dips) >= 1e-3
    edges = [edge for dip in dips for edge in (dip["fall"], dip["rise"])]
    assert min(edges) <= 1e-6 and max(edges) >= 100e-6
    # each return is watched for 1.2 times the power-up row's 300 us
    for dip in dips:
        assert dip["end"] - (dip["start"] + dip["fall"] + dip["length"] + dip["rise"]) >= 1.2 * 300e-6 - 1e-9
