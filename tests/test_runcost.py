import pytest

from reports import runcost


def run(top, bench, name, *seconds, log="run.log"):
    folder = top / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / log).write_text("".join(f"x = 1\nTotal analysis time (seconds) = {s}\n\nTotal elapsed time (seconds) = 9\n"
                                      for s in seconds))
    return folder


def test_runs_are_summed_per_bench_and_the_longest_kept(tmp_path):
    run(tmp_path, "step", "tt", 60)
    run(tmp_path, "step", "ss_cold", 240)
    run(tmp_path, "bias", "tt", 6)
    rows = runcost.table(tmp_path)
    assert rows == [("step", 2, 300.0, 240.0), ("bias", 1, 6.0, 6.0)]


def test_longest_run_in_either_order(tmp_path):
    run(tmp_path, "a", "tt_sample_1", 30)
    run(tmp_path, "a", "tt_sample_2", 90)
    run(tmp_path, "b", "tt_sample_1", 90)
    run(tmp_path, "b", "tt_sample_2", 30)
    rows = dict((row[0], row) for row in runcost.table(tmp_path))
    assert rows["a"][3] == rows["b"][3] == 90.0


def test_a_command_bench_sums_its_own_simulations(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    (folder / "sweep").mkdir(parents=True)
    (folder / "command.log").write_text("agree_pct = 97\n")
    (folder / "sweep" / "ngspice.log").write_text("Total analysis time (seconds) = 100\n")
    (folder / "noise.log").write_text("Total analysis time (seconds) = 20\n")
    assert runcost.table(tmp_path) == [("model", 1, 120.0, 120.0)]


def test_a_run_without_simulator_time_fails(tmp_path):
    run(tmp_path, "step", "tt", 60)
    folder = run(tmp_path, "power", "tt")
    (folder / "run.log").write_text("power_uw = 4.6\n")
    with pytest.raises(runcost.RunCostError):
        runcost.table(tmp_path)
    assert runcost.main([str(tmp_path)]) == 1


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(runcost.RunCostError):
        runcost.table(tmp_path)


def test_markdown_gives_minutes_and_the_total(tmp_path):
    text = runcost.markdown([("step", 2, 300.0, 240.0), ("bias", 1, 6.0, 6.0)])
    assert "| `step` | 2 | 5.0 | 4.0 |" in text
    assert text.splitlines()[-1] == "| all | 3 | 5.1 | 4.0 |"


def test_a_fault_run_is_named_for_its_fault(tmp_path):
    run(tmp_path, "corr_edge", "tt", 3)
    fault = tmp_path / "faults" / "single_unit"
    fault.mkdir(parents=True)
    (fault / "run.log.cmd").write_text("signoff run ...\n")
    (fault / "run.log").write_text("FAIL spec\n")
    run(fault / "run", "corr_edge", "tt", 2)
    assert runcost.table(tmp_path) == [("corr_edge", 1, 3.0, 3.0), ("corr_edge, fault single_unit", 1, 2.0, 2.0)]
