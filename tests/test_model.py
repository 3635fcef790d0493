import json

import numpy as np
import pytest

from measure import dead_band
from model.melva_model import (NO_CLASS, Cell, FitError, Klass, Model, Spread, doublet, fit_class, fit_error_pct, fit_offsets,
                         model_from_dict, model_to_dict, pick)
from model import model_bench
from model.model_bench import (AGREEMENT_SEED, FAILED, SET2000, BenchError, compose, excitation_agreement_pct, printed,
                               read_table)
from classifier.rbf import CASES, load_points

MODEL_CASE = CASES / "model_tt.json"

TRUE = Klass(Cell(0.004, 0.030, 0.036), Cell(-0.003, 0.012, 0.034), 40e-9, 0.5e-9, 0.2e-9)
PINS = (0.25, 0.37)


def sweeps(klass, held=0.3):
    """An x1 sweep with the second bump's pin on the held sensor, then the same for x2."""
    grid = np.linspace(0.16, 0.44, 301)
    flat = np.full_like(grid, held)
    v1 = np.concatenate([grid, flat])
    v2 = np.concatenate([flat, grid])
    vr1 = np.concatenate([np.full_like(grid, PINS[0]), flat])
    vr2 = np.concatenate([flat, np.full_like(grid, PINS[1])])
    return v1, v2, vr1, vr2, klass.current(v1, v2, vr1, vr2)


def test_doublet_peaks_at_one_on_its_centre():
    v = np.linspace(-0.2, 0.2, 4001)
    shape = doublet(v, 0.01, 0.03, 0.036)
    assert shape.max() == pytest.approx(1.0, abs=1e-9)
    assert v[np.argmax(shape)] == pytest.approx(0.01, abs=1e-4)


def test_doublet_without_split_is_the_single_pair_bump():
    # 4 p (1 - p) with one logistic is sech^2(v / 2 slope), half height at 2 slope acosh(sqrt 2)
    slope = 0.036
    half = 2 * slope * np.arccosh(np.sqrt(2))
    assert doublet(half, 0.0, 0.0, slope) == pytest.approx(0.5, abs=1e-12)
    assert doublet(half, 0.0, 0.0, 2 * slope) > 0.8
    assert doublet(half, 0.0, 0.0, slope / 2) < 0.15


def test_split_flattens_the_top_and_widens():
    v = np.linspace(-0.2, 0.2, 4001)
    narrow, wide = doublet(v, 0, 0.0, 0.036), doublet(v, 0, 0.04, 0.036)
    assert np.sum(wide > 0.5) > 1.15 * np.sum(narrow > 0.5)
    assert doublet(0.02, 0, 0.04, 0.036) > doublet(0.02, 0, 0.0, 0.036)


def test_class_fit_returns_known_parameters():
    fitted = fit_class(*sweeps(TRUE), guess_height=35e-9)
    assert fitted.height == pytest.approx(TRUE.height, rel=1e-3)
    for got, want in ((fitted.first, TRUE.first), (fitted.second, TRUE.second)):
        assert got.offset == pytest.approx(want.offset, abs=1e-5)
        assert got.slope == pytest.approx(want.slope, rel=1e-2)
        assert got.split == pytest.approx(want.split, abs=5e-4)
    assert fitted.passed == pytest.approx(TRUE.passed, abs=2e-12)
    assert fitted.floor == pytest.approx(TRUE.floor, abs=2e-12)
    assert fit_error_pct(fitted, *sweeps(TRUE)) < 0.05


@pytest.mark.parametrize("wrong", [
    Klass(Cell(-0.004, 0.030, 0.036), TRUE.second, TRUE.height, TRUE.passed, TRUE.floor),
    Klass(Cell(0.004, 0.030, 0.072), TRUE.second, TRUE.height, TRUE.passed, TRUE.floor),
    Klass(TRUE.first, Cell(-0.003, 0.024, 0.034), TRUE.height, TRUE.passed, TRUE.floor),
])
def test_a_wrong_sign_or_doubled_width_is_seen_as_a_fit_error(wrong):
    assert fit_error_pct(wrong, *sweeps(TRUE)) > 1.0


def test_seeded_offsets_are_read_with_their_sign():
    moved = Klass(Cell(0.004 + 0.003, 0.030, 0.036), Cell(-0.003 - 0.002, 0.012, 0.034), 1.05 * TRUE.height,
                  TRUE.passed, TRUE.floor)
    height, first, second = fit_offsets(TRUE, *sweeps(moved))
    assert height / TRUE.height == pytest.approx(1.05, rel=1e-4)
    assert first == pytest.approx(0.003, abs=2e-5)
    assert second == pytest.approx(-0.002, abs=2e-5)


def test_a_fit_on_bad_samples_fails():
    v1, v2, vr1, vr2, current = sweeps(TRUE)
    current = current.copy()
    current[5] = np.nan
    with pytest.raises(FitError):
        fit_class(v1, v2, vr1, vr2, current, guess_height=35e-9)
    with pytest.raises(FitError):
        fit_class(v1[:6], v2[:6], vr1[:6], vr2[:6], current[:6], guess_height=35e-9)


def test_missing_or_garbled_sweep_output_fails(tmp_path):
    names = ["v(s1)", "i(vmeas0)"]
    with pytest.raises(BenchError):
        read_table(tmp_path / "absent.txt", names)
    good = "time v(s1) i(vmeas0)\n" + "".join(f"{t}e-6 0.3 -4e-8\n" for t in range(20))
    path = tmp_path / "sweep.txt"
    path.write_text(good)
    assert len(read_table(path, names)["time"]) == 20
    for garbled in (good.replace("v(s1)", "v(s9)"), good + "21e-6 0.3\n", good.replace("0.3 -4e-8\n", "0.3 nan\n", 1),
                    good.replace("5e-6 0.3", "5e-6 x.3"), "", good.splitlines()[0] + "\n"):
        path.write_text(garbled)
        with pytest.raises(BenchError):
            read_table(path, names)


def test_printed_figure_must_appear_exactly_once(tmp_path):
    assert printed("balance01_pct = -1.25\n", "balance01_pct", tmp_path) == -1.25
    for text in ("", "balance01_pct = \n", "balance01_pct = 1\nbalance01_pct = 2\n"):
        with pytest.raises(BenchError):
            printed(text, "balance01_pct", tmp_path)


def test_ngspice_errors_are_recognised():
    assert FAILED.search("Error: unknown subckt: xtemplates\n")
    assert FAILED.search("doAnalyses: TRAN:  Timestep too small; time = 1e-5\n")
    assert not FAILED.search("Note: Starting dynamic gmin stepping\nvn_mv = 1.4e-01\n")


def test_the_excitation_slip_is_predicted_below_the_agreement_bar():
    # fitted to the tt model bench run; 44 of the 50 excitation units leave x2 at 44/50 of its reading
    data = json.loads(MODEL_CASE.read_text())
    model = model_from_dict(data["model"])
    points, _, float_classes = load_points(SET2000)
    healthy = model.agreement_pct(points, float_classes, AGREEMENT_SEED)
    model.spread.excitation = model.spread.excitation * np.array([1.0, 44 / 50])
    slipped = model.agreement_pct(points, float_classes, AGREEMENT_SEED)
    assert healthy >= 92
    assert slipped <= 92 - 5


def test_the_excitation_run_moves_only_the_excitation_of_the_fit():
    model = model_from_dict(json.loads(MODEL_CASE.read_text())["model"])
    points, _, float_classes = load_points(SET2000)
    kept = model.agreement_pct(points, float_classes, AGREEMENT_SEED)
    assert excitation_agreement_pct(model, model.spread.excitation, points, float_classes) == kept
    assert excitation_agreement_pct(model, [1.0, 1.0], points, float_classes) >= 92
    # either sensor's slip is caught, and the fit itself is left alone
    for slipped in ([1.0, 44 / 50], [44 / 50, 1.0]):
        assert excitation_agreement_pct(model, slipped, points, float_classes) <= 92 - 5
    assert model.agreement_pct(points, float_classes, AGREEMENT_SEED) == kept
    for wrong in ([1.0], [1.0, np.nan], [1.0, 0.0], [1.0, 1.0, 1.0]):
        with pytest.raises(ValueError):
            excitation_agreement_pct(model, wrong, points, float_classes)


def test_the_excitation_run_fails_without_its_fit(tmp_path, capsys):
    points, _, float_classes = load_points(SET2000)
    arguments = (tmp_path, "header.spice", "cells.spice", "tt", points, float_classes)
    assert model_bench.excitation_bench(*arguments, case=tmp_path / "absent.json") == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps({"model": {"classes": []}}))
    assert model_bench.excitation_bench(*arguments, case=garbled) == 1
    assert "agree_pct" not in capsys.readouterr().out


def test_a_seeded_deck_sets_its_seed_ahead_of_the_header(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include ip/bias.spice\nr1 a 0 1k\n.end\n")
    text = compose("seeded", "/run/header.spice", "/run/cells.spice", deck, seed=103).splitlines()
    assert text.index(".option seed=103") < text.index(".include /run/header.spice") < text.index(".param MC_MM_SWITCH=1")
    assert ".include ip/bias.spice" not in text and text.count(".end") == 1
    nominal = compose("nominal", "/run/header.spice", "/run/cells.spice", deck)
    assert "seed" not in nominal and "MC_MM_SWITCH" not in nominal


def test_pick_gives_no_class_to_a_lead_inside_the_dead_band():
    nano = 1e-9
    currents = np.array([[1.0, 20.0, 20.09, 4.0], [1.0, 20.0, 20.11, 4.0], [20.11, 1.0, 4.0, 20.0]]) * nano
    assert pick(currents, 0.1 * nano).tolist() == [NO_CLASS, 2, 0]
    assert pick(currents[:, ::-1], 0.1 * nano).tolist() == [NO_CLASS, 1, 3]
    assert pick(currents).tolist() == [2, 2, 0]


def quiet_model(band):
    """Four classes of one shape, 0 and 1 side by side on x1, and no mismatch or noise."""
    spread = Spread(offset=0.0, buffer=0.0, height=0.0, wta=0.0, excitation=np.ones(2), excitation_sigma=0.0, noise=0.0)
    pins = np.array([[0.25, 0.30], [0.35, 0.30], [0.20, 0.44], [0.44, 0.44]])
    return Model([TRUE] * 4, pins, spread, band)


def test_a_point_just_inside_the_dead_band_is_a_miss():
    # the shapes peak 4 mV above their pins, so 0.304 V ties classes 0 and 1
    points = np.array([[0.306, 0.297], [0.25, 0.30]])
    currents = quiet_model(0.0).currents(points)
    lead = currents[0, 1] - currents[0, 0]
    assert lead > 0 and np.argmax(currents[0]) == 1
    assert quiet_model(0.99 * lead).decide(points).tolist() == [1, 0]
    assert quiet_model(1.01 * lead).decide(points).tolist() == [NO_CLASS, 0]
    assert quiet_model(0.99 * lead).agreement_pct(points, [1, 0], AGREEMENT_SEED) == 100.0
    assert quiet_model(1.01 * lead).agreement_pct(points, [1, 0], AGREEMENT_SEED) == 50.0


def test_the_case_holds_the_measured_dead_band():
    data = json.loads(MODEL_CASE.read_text())
    assert 0 < data["dead_band_pct"] <= max(dead_band.LEADS)
    assert model_from_dict(data["model"]).dead_band == pytest.approx(data["dead_band_pct"] / 100 * dead_band.PEAK)


def test_a_model_without_a_sound_dead_band_fails():
    data = model_to_dict(quiet_model(1e-10))
    assert model_from_dict(data).dead_band == 1e-10
    for wrong in (-1e-10, 1e-6):
        with pytest.raises(ValueError):
            model_from_dict(data | {"dead_band": wrong})
    del data["dead_band"]
    with pytest.raises(KeyError):
        model_from_dict(data)


def test_the_whole_circuit_meters_every_block_and_class():
    netlist = model_bench.whole_circuit().splitlines()
    instances = {line.split()[0]: line.split() for line in netlist if line.startswith("x")}
    assert instances["xbias"][1] == "vdd_bias" and instances["xbuf2"][1] == "vdd_buffers"
    assert instances["xready"][1] == "vdd_ready" and instances["xdrv3"][1] == "vdd_drivers"
    assert "inhibit" in instances["xready"] and instances["xdrv3"][-2:] == ["0", "outdrv"]
    assert instances["xwta"][3:7] == ["wta0", "wta1", "wta2", "wta3"]
    assert instances["xarray"][-5:-1] == ["ic0", "ic1", "ic2", "ic3"]
    assert "vmeas2 ic2 wta2 0" in netlist and "vsup_window vdd vdd_window 0" in netlist
    assert not any("vss" in line.split() for line in netlist)


def test_a_top_level_block_without_a_meter_fails(tmp_path):
    text = model_bench.TOP.read_text()
    for wrong in (text.replace(".subckt melva", ".subckt other"),
                  text.replace("xwindow vdd", "xwindow vss"),
                  text + "\n".join(["", ".subckt melva vdd vss", ".ends"]),
                  text.replace("xready", "xhold"),
                  text.replace("inhibit outdrv", "release outdrv"),
                  text.replace(".ends melva", "")):
        path = tmp_path / "melva.spice"
        path.write_text(wrong)
        with pytest.raises(BenchError):
            model_bench.whole_circuit(path)


def held_tables(folder, whole, blocks):
    """A held run and a nominal sweep run whose class currents sit at the given levels at the end of their power-ups."""
    for name, columns, end, levels in (("held/model_held.txt", model_bench.HELD_NAMES, model_bench.HELD_TIME, whole),
                                       ("nominal/model_sweep.txt", model_bench.SWEEP_NAMES, model_bench.POWER_UP, blocks)):
        time = np.linspace(0, end, 301)
        table = np.zeros((len(time), len(columns)))
        for k, current in enumerate(model_bench.CURRENTS):
            table[:, columns.index(current)] = -np.array(levels)[k]
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(" ".join(["time"] + columns) + "\n" +
                        "\n".join(" ".join(f"{value:.9g}" for value in [t, *row]) for t, row in zip(time, table)) + "\n")


def test_the_held_point_compares_whole_circuit_and_blocks_in_either_order(tmp_path):
    classes = [TRUE] * 4
    nano = 1e-9
    held_tables(tmp_path, [40 * nano, 20 * nano, 30 * nano, 40.8 * nano], [40 * nano, 20 * nano, 30 * nano, 40 * nano])
    assert model_bench.held_error_pct(tmp_path, classes) == pytest.approx(2.0)
    held_tables(tmp_path, [40 * nano, 20 * nano, 30 * nano, 40 * nano], [40 * nano, 20.4 * nano, 30 * nano, 40 * nano])
    assert model_bench.held_error_pct(tmp_path, classes) == pytest.approx(1.0)
    (tmp_path / "held" / "model_held.txt").unlink()
    with pytest.raises(BenchError):
        model_bench.held_error_pct(tmp_path, classes)
