import json

import numpy as np
import pytest

import measure

VDD = 1.8


def waves(path, time, lines):
    header = "time " + " ".join(measure.LINES)
    rows = "\n".join(" ".join(f"{v:.9g}" for v in [t, *row]) for t, row in zip(time, lines))
    path.write_text(header + "\n" + rows + "\n")
    return path


def one_hot(time, switch, before, after):
    lines = np.zeros((len(time), 4))
    lines[time < switch, before] = VDD
    lines[time >= switch, after] = VDD
    return lines


def test_settling_time_is_the_last_entry_into_the_correct_state():
    time = np.linspace(0, 100e-6, 1001)
    lines = one_hot(time, 37e-6, 1, 2)
    window = {"start": 10e-6, "end": 100e-6, "expected": 2}
    assert measure.settling_time(time, lines, VDD, window) == pytest.approx(27e-6, abs=0.2e-6)


def test_settling_time_is_the_window_when_the_wrong_line_wins():
    time = np.linspace(0, 100e-6, 1001)
    lines = one_hot(time, 37e-6, 1, 3)
    window = {"start": 10e-6, "end": 100e-6, "expected": 2}
    assert measure.settling_time(time, lines, VDD, window) == pytest.approx(90e-6)


def test_a_glitch_after_settling_counts():
    time = np.linspace(0, 100e-6, 1001)
    lines = one_hot(time, 20e-6, 1, 2)
    lines[(time > 60e-6) & (time < 62e-6), 0] = VDD
    window = {"start": 10e-6, "end": 100e-6, "expected": 2}
    assert measure.settling_time(time, lines, VDD, window) == pytest.approx(52e-6, abs=0.2e-6)


def test_half_swing_is_not_settled():
    time = np.linspace(0, 100e-6, 1001)
    lines = one_hot(time, 20e-6, 1, 2)
    lines[:, 2] *= 0.7
    window = {"start": 10e-6, "end": 100e-6, "expected": 2}
    assert measure.settling_time(time, lines, VDD, window) == pytest.approx(90e-6)


def test_agreement_counts_only_one_hot_matches():
    time = np.linspace(0, 600e-6, 6001)
    lines = np.zeros((len(time), 4))
    lines[time < 150e-6, 0] = VDD          # point 0 agrees
    lines[(time >= 150e-6) & (time < 300e-6), 1] = VDD   # point 1 expects 2: miss
    lines[(time >= 300e-6) & (time < 450e-6), 2] = VDD   # point 2 two lines high: miss
    lines[(time >= 300e-6) & (time < 450e-6), 3] = VDD
    lines[time >= 450e-6, 3] = VDD         # point 3 agrees
    windows = [{"start": 150e-6 * i, "end": 150e-6 * (i + 1), "expected": k} for i, k in enumerate([0, 2, 2, 3])]
    percent, hits = measure.agreement(time, lines, VDD, windows)
    assert percent == pytest.approx(50.0)
    assert hits == [True, False, False, True]


def test_count_high_finds_zero_one_and_two():
    time = np.linspace(0, 300e-6, 3001)
    lines = np.zeros((len(time), 4))
    lines[(time >= 100e-6) & (time < 200e-6), 1] = VDD
    lines[time >= 200e-6, 0] = VDD
    lines[time >= 200e-6, 3] = VDD
    windows = [{"start": 100e-6 * i, "end": 100e-6 * (i + 1), "expected": 0} for i in range(3)]
    assert measure.count_high(time, lines, VDD, windows) == [0, 1, 2]


def test_final_winner_and_its_time(tmp_path):
    time = np.linspace(0, 150e-6, 1501)
    lines = one_hot(time, 45e-6, 0, 3)
    assert measure.final_winner(time, lines, VDD, 20e-6) == (3, pytest.approx(25e-6, abs=0.2e-6))
    lines[-1, 1] = VDD
    assert measure.final_winner(time, lines, VDD, 20e-6)[0] == -1


@pytest.mark.parametrize("winner", [1, 2])
def test_close_pair_settles_on_either_line(winner):
    time = np.linspace(0, 100e-6, 1001)
    lines = one_hot(time, 41e-6, 0, winner)
    for expected in (1, 2):
        window = {"start": 10e-6, "end": 100e-6, "expected": expected, "accepted": [expected, 3 - expected]}
        assert measure.settling_time(time, lines, VDD, window) == pytest.approx(31e-6, abs=0.2e-6)


def test_close_pair_that_stays_on_the_start_line_is_the_window():
    time = np.linspace(0, 100e-6, 1001)
    lines = one_hot(time, 0, 0, 0)
    window = {"start": 10e-6, "end": 100e-6, "expected": 1, "accepted": [1, 2]}
    assert measure.settling_time(time, lines, VDD, window) == pytest.approx(90e-6)


def test_close_pair_ending_with_both_lines_high_is_the_window():
    time = np.linspace(0, 100e-6, 1001)
    lines = one_hot(time, 30e-6, 0, 1)
    lines[time >= 70e-6, 2] = VDD
    window = {"start": 10e-6, "end": 100e-6, "expected": 1, "accepted": [1, 2]}
    assert measure.settling_time(time, lines, VDD, window) == pytest.approx(90e-6)


def test_hand_over_inside_a_close_pair_counts_from_the_last_line():
    time = np.linspace(0, 100e-6, 1001)
    lines = one_hot(time, 20e-6, 0, 1)
    lines[time >= 55e-6, 1] = 0
    lines[time >= 55e-6, 2] = VDD
    window = {"start": 10e-6, "end": 100e-6, "expected": 1, "accepted": [1, 2]}
    assert measure.settling_time(time, lines, VDD, window) == pytest.approx(45e-6, abs=0.2e-6)


@pytest.mark.parametrize("close, plain, worst, slowest", [(145e-6, 320e-6, 45, "a"), (115e-6, 340e-6, 40, "b")])
def test_step_main_gates_close_pairs_with_the_rest(tmp_path, monkeypatch, capsys, close, plain, worst, slowest):
    time = np.linspace(0, 400e-6, 4001)
    lines = one_hot(time, close, 1, 2)
    lines[time >= plain, 2] = 0
    lines[time >= plain, 3] = VDD
    sequence = {"windows": [{"start": 100e-6, "end": 200e-6, "expected": 1, "accepted": [1, 2], "what": "a"},
                            {"start": 300e-6, "end": 400e-6, "expected": 3, "what": "b"}]}
    monkeypatch.setattr(measure, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "step_seq.json").write_text(json.dumps(sequence))
    waves(tmp_path / "step.txt", time, lines)
    assert measure.main(["step", "--waves", str(tmp_path / "step.txt"), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert f"\nsettle_us = {worst:.3f}" in out
    assert f"* slowest: {slowest}" in out
    assert "tie_settle_us" not in out


@pytest.mark.parametrize("accepted", [[2], [1, 4], "12", [1.0, 2.0]])
def test_garbled_close_pair_fails(tmp_path, accepted):
    path = tmp_path / "step_seq.json"
    path.write_text(json.dumps({"windows": [{"start": 0, "end": 1e-4, "expected": 1, "accepted": accepted, "what": "a"}]}))
    with pytest.raises(ValueError):
        measure.read_windows(path)


def test_read_waves_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    lines = np.outer(np.linspace(0, 1, 11), [1, 2, 3, 4])
    got_time, got_lines = measure.read_waves(waves(tmp_path / "w.txt", time, lines))
    assert np.allclose(got_time, time)
    assert np.allclose(got_lines[:, 3], 4 * np.linspace(0, 1, 11))


@pytest.mark.parametrize("text", ["", "time v(cls0) v(cls1)\n0 0 0\n", "time v(cls0) v(cls1) v(cls2) v(cls3)\n0 0 0 0\n",
                                  "time v(cls0) v(cls1) v(cls2) v(cls3)\n0 0 0 0 x\n"])
def test_garbled_waves_fail(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_waves(path)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_waves(tmp_path / "none.txt")


def test_sample_outside_the_run_fails():
    time = np.linspace(0, 100e-6, 11)
    with pytest.raises(ValueError):
        measure.lines_at(time, np.zeros((11, 4)), 200e-6)
