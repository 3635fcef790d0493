import numpy as np
import pytest

from commands import user


def test_ohms_reads_suffixes():
    assert user.ohms("600k") == pytest.approx(600e3)
    assert user.ohms("0.45meg") == pytest.approx(450e3)
    assert user.ohms("900000") == pytest.approx(900e3)
    assert user.ohms("1g") == pytest.approx(1e9)
    assert user.ohms("1k") == pytest.approx(1e3)


@pytest.mark.parametrize("text", ["999", "0.9k", "1.1g", "abc", "", "-400k", "6e5"])
def test_ohms_refuses_out_of_range_or_garbled(text):
    with pytest.raises(user.UsageError):
        user.ohms(text)


def test_corner_names():
    assert user.corner("ss") == "ss_cold"
    assert user.corner("ff") == "ff_hot"
    assert user.corner("tt") == "tt"
    with pytest.raises(user.UsageError):
        user.corner("nokit")


@pytest.mark.parametrize("text", ["8", "-1", "x", "1.5"])
def test_cell_refuses(text):
    with pytest.raises(user.UsageError):
        user.cell(text)


def test_temperature_window():
    assert user.temperature("") is None
    assert user.temperature("70") == 70
    for text in ("71", "-5", "hot"):
        with pytest.raises(user.UsageError):
            user.temperature(text)


def test_start_point_is_the_farthest_mean():
    means = np.array([[0.2, 0.2], [0.4, 0.2], [0.2, 0.4], [0.4, 0.4]])
    start = user.start_point(420e3, 400e3, means)
    assert start == pytest.approx([800e3, 800e3])
    start = user.start_point(780e3, 800e3, means)
    assert start == pytest.approx([400e3, 400e3])


@pytest.mark.parametrize("args", [["classify", "--r1", "2g"], ["classify", "--corner", "nokit"],
                                  ["bump", "--cell", "9"], ["classify", "--temp", "100"]])
def test_bad_arguments_run_nothing(args, monkeypatch, capsys):
    monkeypatch.setattr(user.subprocess, "run", lambda *a, **k: pytest.fail("signoff was started"))
    assert user.main(args) == 2
    err = capsys.readouterr().err.strip()
    assert err.startswith("melva: ") and "\n" not in err


@pytest.mark.parametrize("printed, words", [("classify tt: winner=2, settle_us=18.85", "melva: cls2, settled 18.9 us after the step"),
                                            ("classify tt: winner=4, settle_us=3.5", "melva: fault, settled 3.5 us after the step"),
                                            ("classify tt: winner=-1, settle_us=100", "melva: no line")])
def test_outcome_names_the_line(printed, words):
    assert user.outcome(printed) == words


def test_outcome_without_figures_fails():
    with pytest.raises(user.UsageError):
        user.outcome("classify tt: the post of bench classify exited with 1")
