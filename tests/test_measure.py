import json

import numpy as np
import pytest

from measure import waves

VDD = 1.8


def write_waves(path, time, lines, columns=waves.OUTPUTS):
    if lines.shape[1] < len(columns):
        lines = np.column_stack([lines, np.zeros((len(time), len(columns) - lines.shape[1]))])
    header = "time " + " ".join(columns)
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
    assert waves.settling_time(time, lines, VDD, window) == pytest.approx(27e-6, abs=0.2e-6)


def test_settling_time_is_the_window_when_the_wrong_line_wins():
    time = np.linspace(0, 100e-6, 1001)
    lines = one_hot(time, 37e-6, 1, 3)
    window = {"start": 10e-6, "end": 100e-6, "expected": 2}
    assert waves.settling_time(time, lines, VDD, window) == pytest.approx(90e-6)


def test_a_glitch_after_settling_counts():
    time = np.linspace(0, 100e-6, 1001)
    lines = one_hot(time, 20e-6, 1, 2)
    lines[(time > 60e-6) & (time < 62e-6), 0] = VDD
    window = {"start": 10e-6, "end": 100e-6, "expected": 2}
    assert waves.settling_time(time, lines, VDD, window) == pytest.approx(52e-6, abs=0.2e-6)


def test_half_swing_is_not_settled():
    time = np.linspace(0, 100e-6, 1001)
    lines = one_hot(time, 20e-6, 1, 2)
    lines[:, 2] *= 0.7
    window = {"start": 10e-6, "end": 100e-6, "expected": 2}
    assert waves.settling_time(time, lines, VDD, window) == pytest.approx(90e-6)


def test_agreement_counts_only_one_hot_matches():
    time = np.linspace(0, 600e-6, 6001)
    lines = np.zeros((len(time), 4))
    lines[time < 150e-6, 0] = VDD          # point 0 agrees
    lines[(time >= 150e-6) & (time < 300e-6), 1] = VDD   # point 1 expects 2: miss
    lines[(time >= 300e-6) & (time < 450e-6), 2] = VDD   # point 2 two lines high: miss
    lines[(time >= 300e-6) & (time < 450e-6), 3] = VDD
    lines[time >= 450e-6, 3] = VDD         # point 3 agrees
    windows = [{"start": 150e-6 * i, "end": 150e-6 * (i + 1), "expected": k} for i, k in enumerate([0, 2, 2, 3])]
    percent, hits = waves.agreement(time, lines, VDD, windows)
    assert percent == pytest.approx(50.0)
    assert hits == [True, False, False, True]


def test_count_high_finds_zero_one_and_two():
    time = np.linspace(0, 300e-6, 3001)
    lines = np.zeros((len(time), 4))
    lines[(time >= 100e-6) & (time < 200e-6), 1] = VDD
    lines[time >= 200e-6, 0] = VDD
    lines[time >= 200e-6, 3] = VDD
    windows = [{"start": 100e-6 * i, "end": 100e-6 * (i + 1), "expected": 0} for i in range(3)]
    assert waves.count_high(time, lines, VDD, windows) == [0, 1, 2]


def test_final_winner_and_its_time(tmp_path):
    time = np.linspace(0, 150e-6, 1501)
    lines = one_hot(time, 45e-6, 0, 3)
    assert waves.final_winner(time, lines, VDD, 20e-6) == (3, pytest.approx(25e-6, abs=0.2e-6))
    lines[-1, 1] = VDD
    assert waves.final_winner(time, lines, VDD, 20e-6)[0] == -1


@pytest.mark.parametrize("winner", [1, 2])
def test_close_pair_settles_on_either_line(winner):
    time = np.linspace(0, 100e-6, 1001)
    lines = one_hot(time, 41e-6, 0, winner)
    for expected in (1, 2):
        window = {"start": 10e-6, "end": 100e-6, "expected": expected, "accepted": [expected, 3 - expected]}
        assert waves.settling_time(time, lines, VDD, window) == pytest.approx(31e-6, abs=0.2e-6)


def test_close_pair_that_stays_on_the_start_line_is_the_window():
    time = np.linspace(0, 100e-6, 1001)
    lines = one_hot(time, 0, 0, 0)
    window = {"start": 10e-6, "end": 100e-6, "expected": 1, "accepted": [1, 2]}
    assert waves.settling_time(time, lines, VDD, window) == pytest.approx(90e-6)


def test_close_pair_ending_with_both_lines_high_is_the_window():
    time = np.linspace(0, 100e-6, 1001)
    lines = one_hot(time, 30e-6, 0, 1)
    lines[time >= 70e-6, 2] = VDD
    window = {"start": 10e-6, "end": 100e-6, "expected": 1, "accepted": [1, 2]}
    assert waves.settling_time(time, lines, VDD, window) == pytest.approx(90e-6)


def test_hand_over_inside_a_close_pair_counts_from_the_last_line():
    time = np.linspace(0, 100e-6, 1001)
    lines = one_hot(time, 20e-6, 0, 1)
    lines[time >= 55e-6, 1] = 0
    lines[time >= 55e-6, 2] = VDD
    window = {"start": 10e-6, "end": 100e-6, "expected": 1, "accepted": [1, 2]}
    assert waves.settling_time(time, lines, VDD, window) == pytest.approx(45e-6, abs=0.2e-6)


@pytest.mark.parametrize("close, plain, worst, slowest", [(145e-6, 320e-6, 45, "a"), (115e-6, 340e-6, 40, "b")])
def test_step_main_gates_close_pairs_with_the_rest(tmp_path, monkeypatch, capsys, close, plain, worst, slowest):
    time = np.linspace(0, 400e-6, 4001)
    lines = one_hot(time, close, 1, 2)
    lines[time >= plain, 2] = 0
    lines[time >= plain, 3] = VDD
    sequence = {"windows": [{"start": 100e-6, "end": 200e-6, "expected": 1, "accepted": [1, 2], "what": "a"},
                            {"start": 300e-6, "end": 400e-6, "expected": 3, "what": "b"}]}
    monkeypatch.setattr(waves, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "step_seq.json").write_text(json.dumps(sequence))
    write_waves(tmp_path / "step.txt", time, lines)
    assert waves.main(["step", "--waves", str(tmp_path / "step.txt"), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert f"\nsettle_us = {worst:.3f}" in out
    assert f"* slowest: {slowest}" in out
    assert "tie_settle_us" not in out


@pytest.mark.parametrize("accepted", [[2], [1, 4], "12", [1.0, 2.0]])
def test_garbled_close_pair_fails(tmp_path, accepted):
    path = tmp_path / "step_seq.json"
    path.write_text(json.dumps({"windows": [{"start": 0, "end": 1e-4, "expected": 1, "accepted": accepted, "what": "a"}]}))
    with pytest.raises(ValueError):
        waves.read_windows(path)


def test_read_waves_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    lines = np.outer(np.linspace(0, 1, 11), [1, 2, 3, 4])
    got_time, got_lines = waves.read_waves(write_waves(tmp_path / "w.txt", time, lines))
    assert np.allclose(got_time, time)
    assert np.allclose(got_lines[:, 3], 4 * np.linspace(0, 1, 11))


@pytest.mark.parametrize("text", ["", "time v(cls0) v(cls1)\n0 0 0\n", "time v(cls0) v(cls1) v(cls2) v(cls3)\n0 0 0 0\n",
                                  "time v(cls0) v(cls1) v(cls2) v(cls3)\n0 0 0 0 x\n"])
def test_garbled_waves_fail(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        waves.read_waves(path)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        waves.read_waves(tmp_path / "none.txt")


def test_sample_outside_the_run_fails():
    time = np.linspace(0, 100e-6, 11)
    with pytest.raises(ValueError):
        waves.lines_at(time, np.zeros((11, 4)), 200e-6)


def test_levels_follow_the_supply_at_each_moment():
    lines = np.array([[0.5, 0.3], [0.5, 0.9], [0.2, 0.2]])
    supply = np.array([0.8, 1.6, 0.3])
    assert waves.logic_levels(lines, supply).tolist() == [[True, False], [False, True], [False, False]]


def test_overlap_shorter_than_a_transition_is_not_two_lines():
    time = np.linspace(0, 100e-6, 10001)
    lines = one_hot(time, 40e-6, 0, 1)
    lines[(time >= 39.6e-6) & (time < 40e-6), 1] = VDD
    assert waves.most_lines_high(time, lines, VDD, 0) == 1
    lines[(time >= 38e-6) & (time < 40e-6), 1] = VDD
    assert waves.most_lines_high(time, lines, VDD, 0) == 2


def fault_waves(time, events):
    """Five lines, each (line, from, to) high in that stretch; to of 1 s runs to the end."""
    lines = np.zeros((len(time), 5))
    for line, first, last in events:
        lines[(time >= first) & (time < last), line] = VDD
    return lines


def test_open_event_settles_on_the_fault_line_and_counts_strays():
    time = np.linspace(0, 200e-6, 20001)
    window = {"start": 100e-6, "end": 200e-6, "expected": 4, "event": "open", "allowed": [2]}
    lines = fault_waves(time, [(2, 0, 105e-6), (4, 103e-6, 1.0)])
    worst, stray = waves.event_figures(time, lines, VDD, [window])
    assert worst["open"] == pytest.approx(5.0, abs=0.05) and stray == 0
    assert waves.most_lines_high(time, lines, VDD, 0) == 2

    lines = fault_waves(time, [(2, 0, 101e-6), (0, 101e-6, 130e-6), (4, 125e-6, 1.0)])
    worst, stray = waves.event_figures(time, lines, VDD, [window])
    assert worst["open"] == pytest.approx(30.0, abs=0.05) and stray == 1


def test_fault_that_falls_while_open_is_the_window():
    time = np.linspace(0, 200e-6, 20001)
    window = {"start": 100e-6, "end": 200e-6, "expected": 4, "event": "short", "allowed": [1]}
    lines = fault_waves(time, [(1, 0, 102e-6), (4, 102e-6, 180e-6), (1, 180e-6, 1.0)])
    worst, _ = waves.event_figures(time, lines, VDD, [window])
    assert worst["short"] == pytest.approx(100.0)


def test_unknown_event_fails(tmp_path):
    path = tmp_path / "faults_seq.json"
    path.write_text(json.dumps({"windows": [{"start": 0, "end": 1e-4, "expected": 4, "event": "cut", "what": "a"}]}))
    with pytest.raises(ValueError):
        waves.read_events(path)


def ramp(time, start, length, top=VDD):
    return np.clip((time - start) / length, 0, 1) * top


@pytest.mark.parametrize("rise, early", [(150e-6, False), (60e-6, True)])
def test_first_output_counts_from_the_supply_and_sees_early_lines(rise, early):
    time = np.linspace(0, 400e-6, 40001)
    supply = ramp(time, 0, 10e-6)
    lines = fault_waves(time, [(3, rise, 1.0)])
    if early:
        lines[(time >= 30e-6) & (time < 40e-6), 1] = VDD
    lines = np.minimum(lines, supply[:, None])
    seconds, seen = waves.first_output(time, lines, supply, 3, 0.0, 1.62)
    assert seconds == pytest.approx(rise - 9e-6, abs=0.05e-6)
    assert seen == early


def test_first_output_of_the_wrong_line_is_the_rest_of_the_run():
    time = np.linspace(0, 400e-6, 4001)
    supply = ramp(time, 0, 10e-6)
    lines = np.minimum(fault_waves(time, [(2, 150e-6, 1.0)]), supply[:, None])
    seconds, seen = waves.first_output(time, lines, supply, 4, 0.0, 1.62)
    assert seconds == pytest.approx(391e-6, abs=0.2e-6) and seen


def test_first_output_counts_from_the_last_rise_after_a_cut():
    time = np.linspace(0, 600e-6, 60001)
    supply = ramp(time, 0, 10e-6) - ramp(time, 300e-6, 1e-6) + ramp(time, 321e-6, 10e-6)
    lines = np.minimum(fault_waves(time, [(0, 150e-6, 300e-6), (0, 450e-6, 1.0)]), supply[:, None])
    seconds, seen = waves.first_output(time, lines, supply, 0, 300e-6, 1.62)
    assert seconds == pytest.approx(450e-6 - 330e-6, abs=0.05e-6) and not seen


def test_supply_that_never_arrives_fails():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(ValueError):
        waves.first_output(time, np.zeros((101, 5)), np.full(101, 1.0), 0, 0.0, 1.62)


def test_changes_count_every_edge_after_the_start():
    time = np.linspace(0, 100e-6, 1001)
    supply = np.full(len(time), VDD)
    lines = fault_waves(time, [(1, 0, 60e-6), (1, 70e-6, 1.0), (2, 60e-6, 70e-6)])
    assert waves.changes(time, lines, supply, 10e-6) == 2
    assert waves.changes(time, lines, supply, 65e-6) == 1


def test_a_plain_step_may_pass_a_third_class_but_a_return_may_not():
    time = np.linspace(0, 200e-6, 20001)
    lines = fault_waves(time, [(2, 0, 110e-6), (0, 110e-6, 114e-6), (1, 114e-6, 1.0)])
    for event, strays in (("hold", 0), ("return", 1)):
        window = {"start": 100e-6, "end": 200e-6, "expected": 1, "event": event, "allowed": [2]}
        assert waves.event_figures(time, lines, VDD, [window])[1] == strays



def dipped(time, dips):
    """The supply at VDD with dips of (start, low, length), 1 us edges."""
    supply = np.full(len(time), VDD)
    for start, low, length in dips:
        supply -= (VDD - low) * (ramp(time, start, 1e-6, 1.0) - ramp(time, start + 1e-6 + length, 1e-6, 1.0))
    return supply


def falls_below(start, low, level=1.10):
    return start + 1e-6 * (VDD - level) / (VDD - low)


def comes_back(start, low, length, back=1.62):
    return start + 1e-6 + length + 1e-6 * (back - low) / (VDD - low)


def dip_entry(start, length, window=360e-6):
    return {"start": start, "end": start + 2e-6 + length + window}


def dip_run(events, dips, stop=900e-6):
    time = np.linspace(0, stop, int(round(stop / 0.05e-6)) + 1)
    supply = dipped(time, dips)
    lines = np.minimum(fault_waves(time, events), supply[:, None])
    return time, lines, supply


def test_dip_clears_and_returns_on_the_held_line():
    time, lines, supply = dip_run([(2, 0, 103e-6), (2, 290e-6, 1.0)], [(100e-6, 1.07, 1e-6)])
    clear, early, returns, unheld = waves.dip_figures(time, lines, supply, 2, [dip_entry(100e-6, 1e-6)], 1.10, 1.62)
    assert clear == pytest.approx(103e-6 - falls_below(100e-6, 1.07), abs=0.06e-6)
    assert returns == pytest.approx(290e-6 - comes_back(100e-6, 1.07, 1e-6), abs=0.06e-6)
    assert (early, unheld) == (0, 0)


def test_a_held_line_that_never_falls_fails_both_times():
    time, lines, supply = dip_run([(2, 0, 1.0)], [(100e-6, 1.07, 1e-6)])
    entry = dip_entry(100e-6, 1e-6)
    clear, _, returns, _ = waves.dip_figures(time, lines, supply, 2, [entry], 1.10, 1.62)
    assert clear == pytest.approx(entry["end"] - falls_below(100e-6, 1.07), abs=0.06e-6)
    assert returns == pytest.approx(entry["end"] - comes_back(100e-6, 1.07, 1e-6), abs=0.06e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_slower_dip_sets_each_figure(order):
    starts = [100e-6, 470e-6]
    clears = [2e-6, 6e-6]
    settles = [200e-6, 120e-6]
    falls = [falls_below(s, 1.07) for s in starts]
    backs = [comes_back(s, 1.07, 1e-6) for s in starts]
    events = [(2, 0, falls[0] + clears[order[0]]), (2, backs[0] + settles[order[0]], falls[1] + clears[order[1]]),
              (2, backs[1] + settles[order[1]], 1.0)]
    time, lines, supply = dip_run(events, [(s, 1.07, 1e-6) for s in starts])
    entries = [dip_entry(s, 1e-6) for s in starts]
    clear, early, returns, unheld = waves.dip_figures(time, lines, supply, 2, entries, 1.10, 1.62)
    assert clear == pytest.approx(6e-6, abs=0.1e-6)
    assert returns == pytest.approx(200e-6, abs=0.1e-6)
    assert (early, unheld) == (0, 0)


def test_lines_before_the_next_output_are_early_and_a_dip_must_start_held():
    # class 0 shows after the return and the held line glitches before it settles
    events = [(2, 50e-6, 101e-6), (0, 150e-6, 160e-6), (2, 200e-6, 205e-6), (2, 290e-6, 1.0)]
    time, lines, supply = dip_run(events, [(100e-6, 1.07, 1e-6)])
    clear, early, returns, unheld = waves.dip_figures(time, lines, supply, 2, [dip_entry(100e-6, 1e-6)], 1.10, 1.62)
    assert (early, unheld) == (2, 0)
    assert returns == pytest.approx(290e-6 - comes_back(100e-6, 1.07, 1e-6), abs=0.06e-6)
    unheld = waves.dip_figures(time, lines, supply, 2, [dip_entry(40e-6, 1e-6)], 1.10, 1.62)[3]
    assert unheld == 1


def test_a_line_below_the_floor_is_not_judged_but_above_it_is():
    time, lines, supply = dip_run([(2, 0, 100.5e-6), (2, 290e-6, 1.0)], [(100e-6, 0.0, 1e-6)])
    lines[(time > 101e-6) & (time < 102e-6), 1] = 0.3
    figures = waves.dip_figures(time, lines, supply, 2, [dip_entry(100e-6, 1e-6)], 1.10, 1.62)
    assert figures[0] == pytest.approx(100.5e-6 - falls_below(100e-6, 0.0), abs=0.06e-6) and figures[1] == 0
    lines[(time > 101e-6) & (time < 102e-6), 1] = 0.0
    lines[(time > 102.7e-6) & (time < 103e-6), 1] = 1.4
    assert waves.dip_figures(time, lines, supply, 2, [dip_entry(100e-6, 1e-6)], 1.10, 1.62)[1] == 1


def test_a_dip_that_misses_the_level_or_the_run_fails():
    time, lines, supply = dip_run([(2, 0, 1.0)], [(100e-6, 1.2, 1e-6)])
    with pytest.raises(ValueError):
        waves.dip_figures(time, lines, supply, 2, [dip_entry(100e-6, 1e-6)], 1.10, 1.62)
    with pytest.raises(ValueError):
        waves.dip_figures(time, lines, supply, 2, [dip_entry(700e-6, 1e-6)], 1.10, 1.62)


def test_supply_dip_main_reads_its_case(tmp_path, monkeypatch, capsys):
    settings = json.loads((waves.ROOT / "benches" / "supply_dip_seq.json").read_text())
    case = settings["cases"][0]
    expected = settings["expected"]
    dips = case["dips"]
    events = [(expected, 200e-6, dips[0]["start"] + 1e-6)]
    for dip, after in zip(dips, dips[1:] + [None]):
        events.append((expected, dip["start"] + 200e-6, after["start"] + 1e-6 if after else 1.0))
    stop = case["stop"]
    time = np.linspace(0, stop, int(round(stop / 0.05e-6)) + 1)
    supply = dipped(time, [(d["start"], d["low"], d["length"]) for d in dips])
    lines = np.minimum(fault_waves(time, events), supply[:, None])
    write_waves(tmp_path / "supply_dip.txt", time, np.column_stack([lines, supply]), waves.OUTPUTS + (waves.SUPPLY,))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CASE", "0")
    assert waves.main(["supply_dip"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    slowest = max(200e-6 + d["start"] - comes_back(d["start"], d["low"], d["length"]) for d in dips)
    assert float(printed["return_us"]) == pytest.approx(slowest * 1e6, abs=0.1)
    assert float(printed["clear_us"]) < 1.5
    assert (printed["early_lines"], printed["lines_high_max"], printed["unheld_dips"]) == ("0", "1", "0")
