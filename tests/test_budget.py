import math
import subprocess

import numpy as np
import pytest

from reports import budget
from reports import crossings

LOG = """Doing analysis at TEMP = 0.000000
low_in              =  1.500707e-01 from=  8.000000e-05 to=  1.000000e-04
low_mv = 9.9e+00
low_mv = 2.4945000000e+00
mid_mv = -1.2549000000e+00
"""

DECK = """* run at ss, 1.62 V, 0 C, res high, cap high
.include /pdk/libs.tech/combined/corners/ss.spice
.temp 0
.param vdd=1.62
"""
FF_DECK = DECK.replace("ss", "ff").replace("1.62", "1.98").replace(" 0 C", " 70 C").replace(".temp 0", ".temp 70")


def test_figures_take_the_last_printed_value_with_its_sign():
    figures = budget.parse_figures(LOG, ["low_mv", "mid_mv"])
    assert figures["low_mv"] == pytest.approx(2.4945)
    assert figures["mid_mv"] == pytest.approx(-1.2549)


def test_missing_or_garbled_figures_fail():
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.parse_figures(LOG, ["high_mv"])
    with pytest.raises(budget.BudgetError, match="not a number"):
        budget.parse_figures("low_mv = 2.49e+0x\n", ["low_mv"])
    with pytest.raises(budget.BudgetError):
        budget.parse_figures("", ["low_mv"])


def test_corner_line_gives_process_supply_and_temperature():
    assert budget.parse_header(DECK) == ("ss", 1.62, 0.0)
    assert budget.parse_header(FF_DECK) == ("ff", 1.98, 70.0)
    for broken in (DECK.split("\n", 1)[1], DECK.replace("1.62 V", "one V"), DECK.replace(".temp 0", ".temp 70"),
                   DECK.replace("vdd=1.62", "vdd=1.98"), DECK.replace("corners/ss", "corners/tt")):
        with pytest.raises(budget.BudgetError):
            budget.parse_header(broken)


def test_worst_settle_picks_the_slowest_in_either_order():
    assert budget.worst_settle({"settle_us": 10.0, "tie_settle_c_us": 20.0, "two_high_us": 99.0}) == ("tie_settle_c_us", 20.0)
    assert budget.worst_settle({"settle_us": 20.0, "tie_settle_c_us": 10.0}) == ("settle_us", 20.0)
    with pytest.raises(budget.BudgetError):
        budget.worst_settle({"two_high_us": 1.0})


def test_steepest_flank_of_a_68_mv_template():
    assert budget.steepest_mv(0.0683) == pytest.approx(1.1261, abs=1e-3)


def test_lead_and_margin_of_a_known_pair():
    means = np.array([[0.0, 0.0], [0.3, 0.0]])
    sigmas = np.full((2, 2), 0.1)
    lead = budget.leads_pct(np.array([[0.1, 0.0]]), means, sigmas)[0]
    assert lead == pytest.approx(100 * (math.exp(-0.5) - math.exp(-2.0)))
    points = np.array([[0.1, 0.0]] * 19 + [[0.15, 0.0]])
    assert budget.margin_pct(points, means, sigmas) == pytest.approx(0.95 * lead)


def test_follower_shift_moves_each_input_up_by_its_error():
    moved = budget.follower_shift(np.array([[0.15, 0.225]]), np.array([2.5, 1.25, 0.37]))
    assert moved[0, 0] == pytest.approx(0.1525)
    assert moved[0, 1] == pytest.approx(0.225 + 1.875e-3)


def test_height_sigma_counts_classes_apart_and_ignores_a_common_move():
    assert budget.height_sigma_pct([[1.02, 2.04], [0.98, 1.96]], [1.0, 2.0]) == pytest.approx(0.0, abs=1e-9)
    apart = budget.height_sigma_pct([[1.02, 1.96], [0.98, 2.04]], [1.0, 2.0])
    assert apart == pytest.approx(2.83, abs=0.01)
    with pytest.raises(budget.BudgetError):
        budget.height_sigma_pct([[1.0]], [1.0])
    with pytest.raises(budget.BudgetError):
        budget.sample_sigma([1.0])


def test_width_drift_counts_only_the_difference_between_templates():
    assert budget.differential_drift([50.0, 55.0], [66.0, 72.6], 50.0, 66.0) == pytest.approx(0.0, abs=1e-12)
    assert budget.differential_drift([50.0, 55.0], [66.0, 72.0], 50.0, 66.0) == pytest.approx(1 - 72 / 72.6)
    assert budget.drift_pct(0.01) == pytest.approx(0.7358, abs=1e-3)


def fake_signoff(tmp_path, monkeypatch, deck=DECK, log=LOG, said="row x, measured: 1\n"):
    monkeypatch.setattr(budget, "OUT", tmp_path)

    def run(words, **kwargs):
        folder = tmp_path / "budget_buffer_ss_cold" / "spec" / "budget_buffer" / "ss_cold"
        folder.mkdir(parents=True)
        (tmp_path / "budget_buffer_ss_cold" / "netlists").mkdir()
        (tmp_path / "budget_buffer_ss_cold" / "netlists" / "buffer.schematic.spice").write_text("* buffer\n")
        (folder / "run.sp").write_text(deck)
        (folder / "run.log").write_text(log)
        return subprocess.CompletedProcess(words, 0, said + "Not a sign-off. Schematic of bias, buffer; runs in x\n", "")

    monkeypatch.setattr(budget.subprocess, "run", run)


CORNERS = {"ss_cold": ("ss", 1.62, 0.0)}


def test_simulate_reads_a_good_run(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch)
    result = budget.simulate(budget.Job("budget_buffer", "ss_cold", ("low_mv",)), CORNERS)
    assert result.nominal("low_mv") == pytest.approx(2.4945)
    assert result.netlist == "schematic of buffer"


@pytest.mark.parametrize("change", [
    {"said": "budget_buffer ss_cold: ngspice: Error: unknown subckt\n"},
    {"said": "row x, not measured: 1 of 1 runs gave no value\n"},
    {"deck": FF_DECK},
    {"log": "Note: nothing printed\n"},
])
def test_simulate_fails_on_a_failed_wrong_or_empty_run(tmp_path, monkeypatch, change):
    fake_signoff(tmp_path, monkeypatch, **change)
    with pytest.raises(budget.BudgetError):
        budget.simulate(budget.Job("budget_buffer", "ss_cold", ("low_mv",)), CORNERS)


def test_crossing_rows_are_read_with_their_status():
    said = ("row buffer_pm, met on the schematic: 85.1 deg (at least 55) at ff_hot vdd=1.62\n"
            "row power_tt, missed on the schematic: 12 uW (at most 10) at tt temp=70.0\n"
            "pm ff_hot: pm_deg=85.1\n")
    assert crossings.parse_rows(said) == [
        ("buffer_pm", "met", "85.1 deg (at least 55) at ff_hot vdd=1.62"),
        ("power_tt", "missed", "12 uW (at most 10) at tt temp=70.0"),
    ]


def test_perturbed_agreement_runs_from_all_to_chance():
    means = np.array([[0.2, 0.2], [0.4, 0.4]])
    sigmas = np.full((2, 2), 0.06)
    points = np.random.default_rng(1).uniform(0.15, 0.45, (400, 2))
    assert budget.perturbed_agreement_pct(points, means, sigmas, 0.0) == 100.0
    assert budget.perturbed_agreement_pct(points, means, sigmas, 1e4) == pytest.approx(50.0, abs=5.0)
    small = budget.perturbed_agreement_pct(points, means, sigmas, 2.0)
    large = budget.perturbed_agreement_pct(points, means, sigmas, 20.0)
    assert 50.0 < large < small < 100.0


def test_gaussian_floor_two_sigma_from_each_mean():
    means = np.array([[0.25, 0.25]])
    sigmas = np.array([[0.1, 0.05]])
    leak = {"far1": "0.45", "far2": "0.35"}
    assert budget.gaussian_floor_pct(means, sigmas, leak) == pytest.approx(100 * math.exp(-4.0))


def test_crossing_misses_name_the_row_the_failure_and_a_wrong_winner():
    good = crossings.Outcome("buffer", "pm", "ss_1v62_0c", [], rows=[("buffer_pm", "met", "85 deg")])
    power = crossings.Outcome("whole circuit", "power", "tt_1v8_70c", [], rows=[("power_tt", "missed", "12 uW")])
    broken = crossings.Outcome("bias", "bias", "ff_1v62_70c", [], problem="iref_v not printed")
    wrong = crossings.Outcome("whole circuit", "classify", "ss_1v98_0c", [], figures={"winner": 2.0})
    found = crossings.misses([good, power, broken, wrong], expected_class=0, restricted={"power_tt": ["tt"]})
    assert len(found) == 3
    assert "power_tt" in found[0] and "binds at tt alone" in found[0] and "tt, 1.8 V, 70 C" in found[0]
    assert "iref_v not printed" in found[1]
    assert "winner 2" in found[2] and "float class 0" in found[2]
    assert crossings.misses([good], expected_class=0, restricted={}) == []


def test_netlists_say_which_cells_are_extracted(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "bias.schematic.spice").write_text("* bias\n")
    (tmp_path / "netlists" / "wta.schematic.spice").write_text("* wta\n")
    (tmp_path / "netlists" / "bump_array.spice").write_text("* bump_array, extracted by Magic\n")
    assert budget.describe_netlists(tmp_path) == "extracted layout of bump_array; schematic of bias, wta"
    with pytest.raises(budget.BudgetError):
        budget.describe_netlists(tmp_path / "nowhere")
