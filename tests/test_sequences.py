import numpy as np
import pytest

import sequences

MEANS = np.array([[0.2, 0.2], [0.4, 0.2], [0.2, 0.4], [0.4, 0.4]])
SIGMAS = np.full((4, 2), 0.06)


def test_margins_are_the_lead_over_the_runner_up():
    currents = np.array([[1.0, 0.5, 0.1, 0.0], [0.2, 0.8, 0.6, 0.1]])
    assert sequences.margins(currents) == pytest.approx([0.5, 0.25])


def test_step_list_covers_means_low_currents_and_close_calls():
    points = np.array([[0.30, 0.30], [0.31, 0.20], [0.20, 0.32], [0.35, 0.35], [0.21, 0.21], [0.45, 0.15], [0.15, 0.45],
                       [0.302, 0.2], [0.2, 0.303], [0.299, 0.4], [0.25, 0.25], [0.38, 0.38]])
    steps = sequences.step_list(MEANS, SIGMAS, points)
    assert len(steps) == 12 + 3 + 6
    currents = sequences.relative_currents(points, MEANS, SIGMAS)
    lead = sequences.margins(currents)
    close = steps[15:]
    gating = [s for s in close if s[3]]
    assert len(gating) == 3
    for start, end, what, _ in gating:
        index = int(np.nonzero(np.all(points == end, axis=1))[0][0])
        assert lead[index] >= sequences.CLOSE_CALL_MARGIN
    # the timed-only close calls are the three smallest leads under the margin
    ungated = sorted(v for v in lead if v < sequences.CLOSE_CALL_MARGIN)[:3]
    ends = [s[1] for s in close[3:]]
    got = sorted(lead[int(np.nonzero(np.all(points == e, axis=1))[0][0])] for e in ends)
    assert got == pytest.approx(ungated)


def test_close_calls_start_at_the_runner_up_mean():
    points = np.array([[0.295, 0.2], [0.2, 0.2], [0.4, 0.4], [0.2, 0.4], [0.4, 0.2]])
    steps = sequences.step_list(MEANS, SIGMAS, points)
    assert [s[3] for s in steps[15:]] == [True, True, True, False]
    start, end, what, gates = steps[-1]
    assert np.allclose(end, points[0])
    assert np.allclose(start, MEANS[1])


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
    names = ["agree40", "step", "power", "onehot"]
    before = {name: (sequences.BENCHES / f"{name}_seq.spice").read_text() for name in names}
    before["offset"] = (sequences.BENCHES / "offset_seq.spice").read_text()
    monkeypatch.setattr(sequences, "BENCHES", tmp_path)
    assert sequences.main([]) == 0
    for name in names:
        assert (tmp_path / f"{name}_seq.spice").read_text() == before[name], name
    assert (tmp_path / "offset_seq.spice").read_text() == before["offset"]
