import re

import numpy as np
import pytest

from measure import dead_band
from model import model_bench
from classifier.rbf import ROOT

VDD = 1.8
DECK = ROOT / "benches" / "dead_band.sp"
COLUMNS = ["v(cls0)", "v(cls1)", "v(cls2)", "v(cls3)", "v(vddcore)"]


def lines_for(settles, wrong=()):
    """Class lines of the bench: a third class high before each window, then the leader high from
    start + settle (None: no line at all). A window listed in wrong raises the runner-up instead."""
    time = np.arange(0, 720.5e-6, 0.25e-6)
    lines = np.zeros((len(time), 4))
    for index, (window, settle) in enumerate(zip(dead_band.windows(), settles)):
        # the third class's line rises a microsecond after the previous window ends, as on the bench
        before = (time >= window["start"] - dead_band.PRE + 1e-6) & (time < window["start"])
        lines[before, 2 + index % 2] = VDD
        if settle is not None:
            line = 1 - window["expected"] if index in wrong else window["expected"]
            lines[(time >= window["start"] + settle) & (time <= window["end"]), line] = VDD
    return time, lines


def write(path, time, lines):
    table = np.column_stack([time, lines, np.full(len(time), VDD)])
    path.write_text(" ".join(["time"] + COLUMNS) + "\n" + "\n".join(" ".join(f"{v:.9g}" for v in row) for row in table) + "\n")
    return path


def band(settles, wrong=()):
    time, lines = lines_for(settles, wrong)
    return dead_band.dead_band(dead_band.lead_times(time, lines, VDD, dead_band.windows()))


def test_windows_alternate_the_leader_every_140_us():
    windows = dead_band.windows()
    assert [w["lead"] for w in windows] == [0.25, 0.5, 1.0, 1.5, 2.0]
    assert [w["expected"] for w in windows] == [0, 1, 0, 1, 0]
    assert [round(w["start"] * 1e6) for w in windows] == [60, 200, 340, 480, 620]
    assert all(round((w["end"] - w["start"]) * 1e6) == 100 for w in windows)


def test_the_deck_holds_the_same_peak_leads_and_windows():
    text = DECK.read_text()
    assert re.search(r"^\.param peak=41\.7n$", text, re.MULTILINE) and dead_band.PEAK == pytest.approx(41.7e-9)
    leads = dict(re.findall(r"(lead\d)=(\S+)", re.search(r"^\.param lead1=.*$", text, re.MULTILINE)[0]))
    assert [float(leads[f"lead{k}"]) for k in range(1, 6)] == list(dead_band.LEADS)
    assert float(re.search(r"^\.tran \S+ (\d+)u", text, re.MULTILINE)[1]) == pytest.approx(dead_band.windows()[-1]["end"] * 1e6)

    # class currents at the middle of each window, from the deck's own pwl sources
    values = {"peak": 1.0} | {name: float(value) for name, value in leads.items()}
    sources = {}
    for name, body in re.findall(r"^(iclass\d) \S+ 0 pwl\((.*?)\)$", re.sub(r"\n\+", "", text), re.MULTILINE | re.DOTALL):
        pairs = re.findall(r"(\S+)u (\{[^}]*\}|0)", body)
        times = [float(t) * 1e-6 for t, _ in pairs]
        levels = [eval(level.strip("{}"), {}, values) for _, level in pairs]
        sources[name] = (times, levels)
    assert sorted(sources) == ["iclass0", "iclass1", "iclass2", "iclass3"]
    for window in dead_band.windows():
        middle = (window["start"] + window["end"]) / 2
        current = [np.interp(middle, *sources[f"iclass{k}"]) for k in range(4)]
        leader = window["expected"]
        assert current[leader] - current[1 - leader] == pytest.approx(window["lead"] / 100)
        assert current[leader] == pytest.approx(0.5 + window["lead"] / 200)
        assert current[2] == current[3] == pytest.approx(0.1)
        # a third class wins just before the window
        before = [np.interp(window["start"] - 5e-6, *sources[f"iclass{k}"]) for k in range(4)]
        assert np.argmax(before) == 2 + leader


def test_the_smallest_settled_lead_is_the_band():
    assert band([5e-6] * 5) == 0.25
    assert band([None, 60e-6, 20e-6, 10e-6, 5e-6]) == 1.0
    # 30 us settles, twice that does not
    assert band([30e-6] * 5) == 0.25
    assert band([60e-6, 30e-6, 30e-6, 30e-6, 30e-6]) == 0.5


def test_a_lead_that_settles_below_a_failing_one_does_not_count():
    assert band([5e-6, None, 5e-6, 5e-6, 5e-6]) == 1.0


def test_the_runner_up_winning_is_no_decision():
    assert band([5e-6] * 5, wrong=(0,)) == 0.5
    assert band([5e-6] * 5, wrong=(1,)) == 1.0


def test_a_lead_with_two_windows_needs_both_in_either_order():
    passing, failing = 10e-6, 80e-6
    for first, second in ((passing, failing), (failing, passing)):
        times = {(0.5, 0): first, (0.5, 1): second, (1.0, 0): passing, (1.0, 1): passing}
        assert dead_band.dead_band(times) == 1.0


def test_no_settled_lead_fails():
    with pytest.raises(ValueError):
        band([None] * 5)
    with pytest.raises(ValueError):
        band([5e-6, 5e-6, 5e-6, 5e-6, None])


def test_a_short_run_fails():
    time, lines = lines_for([5e-6] * 5)
    inside = time < 650e-6
    with pytest.raises(ValueError):
        dead_band.lead_times(time[inside], lines[inside], VDD, dead_band.windows())


def test_main_prints_the_band_and_fails_on_bad_input(tmp_path, capsys):
    good = write(tmp_path / "dead_band.txt", *lines_for([None, 30e-6, 8e-6, 6e-6, 5e-6]))
    assert dead_band.main(["--waves", str(good), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "dead_band_pct = 0.5\n" in out
    assert "lead 0.25 %, class 0 ahead: not one-hot" in out
    assert dead_band.main(["--waves", str(tmp_path / "absent.txt"), "--vdd", "1.8"]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace("v(cls1)", "v(clsX)"))
    assert dead_band.main(["--waves", str(garbled), "--vdd", "1.8"]) == 1
    garbled.write_text(good.read_text()[:-40] + "\n")
    assert dead_band.main(["--waves", str(garbled), "--vdd", "1.8"]) == 1


def test_the_model_bench_reads_the_band_against_the_run_supply(tmp_path):
    (tmp_path / "dead_band").mkdir()
    write(tmp_path / "dead_band" / "dead_band.txt", *lines_for([None, None, 8e-6, 6e-6, 5e-6]))
    assert model_bench.read_dead_band(tmp_path) == 1.0
    (tmp_path / "dead_band" / "dead_band.txt").unlink()
    with pytest.raises(model_bench.BenchError):
        model_bench.read_dead_band(tmp_path)
