import json

import pytest

from reports import datasheet
from reports.datasheet import BEGIN, END, DatasheetError, read_config, read_run, replace_generated, span

ROWS = read_config()[0]
SHEET = f"# Datasheet\n\nhand text\n\n{BEGIN}\nold table\n{END}\n\nmore hand text\n"


def whole_run(folder, **changes):
    report = {"version": "1.6c", "name": "melva", "verdict": "OPEN", "release": False, "not_run": [],
              "figures": {f"spec.{row.name}": 1.0 for row in ROWS}, "checks": {}, "inputs": {}} | changes
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(report))
    (folder / "spec").mkdir(exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row.name},tt,1.0,,schematic" for row in ROWS]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def doc_folder(tmp_path):
    doc = tmp_path / "doc"
    doc.mkdir()
    (doc / "datasheet.md").write_text(SHEET)
    return doc


def test_a_whole_run_is_read(tmp_path):
    run = read_run(whole_run(tmp_path / "run"), ROWS)
    assert run.report["verdict"] == "OPEN"
    assert set(run.values) == {row.name for row in ROWS}


def test_a_missing_report_fails_and_writes_nothing(tmp_path, capsys):
    doc = doc_folder(tmp_path)
    (tmp_path / "run").mkdir()
    assert datasheet.main(["--run", str(tmp_path / "run"), "--doc", str(doc), "--gds", str(tmp_path / "no.gds")]) == 1
    assert "report.json is missing" in capsys.readouterr().err
    assert [path.name for path in doc.iterdir()] == ["datasheet.md"]
    assert (doc / "datasheet.md").read_text() == SHEET


@pytest.mark.parametrize("changes, said", [
    ({"verdict": "PARTIAL"}, "partial run"),
    ({"not_run": ["spec"]}, "left out spec"),
    ({"figures": {f"spec.{row.name}": 1.0 for row in ROWS[1:]}}, f"no figure for {ROWS[0].name}"),
    ({"figures": {f"spec.{row.name}": None for row in ROWS}}, "no figure for"),
])
def test_a_partial_run_fails(tmp_path, changes, said):
    with pytest.raises(DatasheetError, match=said):
        read_run(whole_run(tmp_path / "run", **changes), ROWS)


def test_a_partial_run_fails_through_main_and_writes_nothing(tmp_path, capsys):
    doc = doc_folder(tmp_path)
    run = whole_run(tmp_path / "run", verdict="PARTIAL")
    assert datasheet.main(["--run", str(run), "--doc", str(doc)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "verdict PARTIAL" in error
    assert (doc / "datasheet.md").read_text() == SHEET and len(list(doc.iterdir())) == 1


def test_a_row_without_values_fails(tmp_path):
    folder = whole_run(tmp_path / "run")
    lines = (folder / "spec" / "values.csv").read_text().splitlines()
    (folder / "spec" / "values.csv").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(DatasheetError, match=f"no value for {ROWS[-1].name}"):
        read_run(folder, ROWS)


@pytest.mark.parametrize("values", [
    [("tt", 2.0), ("ss_cold", 1.0), ("ff_hot", 3.0)],
    [("tt", 2.0), ("ss_cold", 3.0), ("ff_hot", 1.0)],
    [("ff_hot", 3.0), ("ss_cold", 1.0), ("tt", 2.0)],
    [("ff_hot", 1.0), ("tt", 2.0), ("ss_cold", 3.0)],
])
def test_span_of_a_row_over_the_corners(values):
    assert span(values) == (1.0, 2.0, 3.0)


def test_span_of_samples_and_of_a_single_value():
    samples = [(f"tt sample {n}", value) for n, value in enumerate([4.0, 1.0, 3.0, 2.0, 5.0], 1)]
    assert span(samples) == (1.0, 3.0, 5.0)
    assert span([("tt, sigma of 30 samples", 3.2)]) == (3.2, 3.2, 3.2)
    assert span([("ss_cold", 2.0), ("ff_hot", 1.0)]) == (1.0, None, 2.0)


def test_a_row_run_over_cases_names_its_corners_and_cases_and_has_no_typical():
    values = [(f"{corner} case={case}", float(case)) for corner in ("tt", "ss_cold", "ff_hot") for case in range(5)]
    assert datasheet.conditions(values) == "ss_cold, tt, ff_hot, case 0 1 2 3 4"
    assert span(values) == (0.0, None, 4.0)


def test_the_generated_part_alone_is_replaced():
    text = replace_generated(SHEET, "new table")
    assert text == SHEET.replace("old table", "new table")
    assert replace_generated(text, "new table") == text


@pytest.mark.parametrize("sheet", [
    SHEET.replace(BEGIN + "\n", ""),
    SHEET.replace(END + "\n", ""),
    SHEET.replace(BEGIN, "@").replace(END, BEGIN).replace("@", END),
    SHEET + BEGIN + "\n",
])
def test_a_missing_marker_fails(sheet):
    with pytest.raises(DatasheetError, match="exactly one line"):
        replace_generated(sheet, "new table")


def test_a_missing_marker_fails_before_anything_is_written(tmp_path, monkeypatch):
    doc = doc_folder(tmp_path)
    (doc / "datasheet.md").write_text(SHEET.replace(END, ""))
    run = whole_run(tmp_path / "run")
    with pytest.raises(DatasheetError, match="exactly one line"):
        datasheet.make(run, doc, tmp_path / "bump_array.gds")
    assert len(list(doc.iterdir())) == 1
