import os

import pytest

from goorc import DesignError, budget, cli

START_NS = 1_700_000_000 * 10**9


def run_folder(kit_folder, relative, seconds, start_ns=START_NS):
    """A run folder whose run.log was last written the given seconds after its run.sp."""
    place = kit_folder / relative
    place.mkdir(parents=True)
    (place / "run.sp").write_text("* deck\n")
    (place / "run.log").write_text("log\n")
    os.utime(place / "run.sp", ns=(start_ns, start_ns))
    end_ns = start_ns + round(seconds * 1e9)
    os.utime(place / "run.log", ns=(end_ns, end_ns))
    return place


def test_two_runs_are_summed(tmp_path):
    run_folder(tmp_path, "spec/detect/tt", 12.5)
    run_folder(tmp_path, "spec/detect/ss", 20.0)
    totals = budget.tally(budget.runs(tmp_path))
    assert totals["total"]["runs"] == 2
    assert totals["total"]["seconds"] == pytest.approx(32.5)


def test_runs_are_grouped_by_bench_and_fault(tmp_path):
    run_folder(tmp_path, "spec/detect/tt", 20.0)
    run_folder(tmp_path, "spec/reject/tt_sample_1", 10.0)
    run_folder(tmp_path, "spec/reject/ff_sample_2", 12.0)
    run_folder(tmp_path, "faults/wide_load/run/spec/reject/tt", 30.0)
    run_folder(tmp_path, "faults/narrow_reset/run/spec/reset/ss", 8.0)
    totals = budget.tally(budget.runs(tmp_path))
    assert {name: (entry["runs"], entry["seconds"]) for name, entry in totals["groups"].items()} == \
        {"spec detect": (1, 20.0), "spec reject": (2, 22.0), "faults wide_load": (1, 30.0), "faults narrow_reset": (1, 8.0)}
    assert {name: (entry["runs"], entry["seconds"]) for name, entry in totals["checks"].items()} == {"spec": (3, 42.0), "faults": (2, 38.0)}
    assert (totals["total"]["runs"], totals["total"]["seconds"]) == (5, 80.0)


def test_a_faults_own_run_log_is_no_run(tmp_path):
    run_folder(tmp_path, "faults/wide_load/run/spec/reject/tt", 30.0)
    (tmp_path / "faults" / "wide_load" / "run.log").write_text("fault log\n")
    assert [run["folder"] for run in budget.runs(tmp_path)] == ["faults/wide_load/run/spec/reject/tt"]


@pytest.mark.parametrize("seconds", [(5.0, 9.0), (9.0, 5.0)])
def test_longest_run_is_reported_in_either_order(tmp_path, seconds):
    run_folder(tmp_path, "spec/reject/a", seconds[0])
    run_folder(tmp_path, "spec/reject/b", seconds[1])
    longest = "spec/reject/b" if seconds[1] > seconds[0] else "spec/reject/a"
    found = budget.runs(tmp_path)
    for order in (found, found[::-1]):
        totals = budget.tally(order)
        for entry in (totals["groups"]["spec reject"], totals["checks"]["spec"], totals["total"]):
            assert entry["longest"]["folder"] == longest
            assert entry["longest"]["seconds"] == pytest.approx(9.0)
    assert any(longest in line and "| 9.0 |" in line for line in budget.lines("nokit", budget.tally(found)))


def test_missing_run_log_fails(tmp_path):
    run_folder(tmp_path, "spec/detect/tt", 20.0)
    (run_folder(tmp_path, "spec/detect/ss", 20.0) / "run.log").unlink()
    with pytest.raises(DesignError, match="spec/detect/ss: run.sp without run.log"):
        budget.runs(tmp_path)


def test_no_run_folder_fails(tmp_path):
    (tmp_path / "spec" / "detect").mkdir(parents=True)
    (tmp_path / "faults" / "wide_load").mkdir(parents=True)
    (tmp_path / "faults" / "wide_load" / "run.log").write_text("fault log\n")
    with pytest.raises(DesignError, match="no run folder"):
        budget.runs(tmp_path)


def test_missing_signoff_folder_fails(tmp_path):
    with pytest.raises(DesignError, match="no sign-off folder"):
        budget.runs(tmp_path / "nokit")


def test_run_log_older_than_its_deck_fails(tmp_path):
    run_folder(tmp_path, "spec/detect/tt", 20.0)
    run_folder(tmp_path, "spec/reset/tt", -0.001)
    with pytest.raises(DesignError, match="spec/reset/tt: run.log is 0.001 s older than run.sp"):
        budget.runs(tmp_path)


def test_run_of_no_time_is_counted(tmp_path):
    run_folder(tmp_path, "spec/reset/tt", 0.0)
    assert budget.tally(budget.runs(tmp_path))["total"]["seconds"] == 0.0


def test_sum_matches_a_hand_count(tmp_path):
    # 7.25 + 13.5 + 21.0 = 41.75 s, each exact in binary
    run_folder(tmp_path, "spec/detect/tt", 7.25, START_NS)
    run_folder(tmp_path, "spec/reject/tt_sample_1", 13.5, START_NS + 3 * 10**9)
    run_folder(tmp_path, "spec/reset/ff", 21.0, START_NS + 60 * 10**9)
    totals = budget.tally(budget.runs(tmp_path))
    assert totals["total"]["runs"] == 3
    assert totals["total"]["seconds"] == 41.75


def test_goorc_run_seconds_prints_the_table(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path / "build" / "signoff" / "sky130", "spec/detect/tt", 20.0)
    run_folder(tmp_path / "build" / "signoff" / "sky130", "faults/wide_load/run/spec/reject/tt", 30.0)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["run-seconds", "sky130"]) == 0
    printed = capsys.readouterr().out
    assert "| total | 2 | 50.0 | 25.0 | 30.0 | faults/wide_load/run/spec/reject/tt |" in printed
    assert "| all of spec | 1 | 20.0 |" in printed


def test_goorc_run_seconds_of_an_unsigned_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["run-seconds", "sg13g2"]) == 1
    assert "build/signoff/sg13g2: no sign-off folder" in capsys.readouterr().err


def test_goorc_run_seconds_of_an_unknown_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["run-seconds", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
