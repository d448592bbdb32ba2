import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import sim_work  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "sim_work"

# COUNTS OF THE CASE LOGS
SHORT = {"accepted": 2049, "rejected": 17, "iterations": 4410}
LONG = {"accepted": 52067, "rejected": 11942, "iterations": 218187}


def place(folder, path, case):
    """A run's deck and, from the case, its log, as signoff or a command bench leaves them."""
    log = folder / path
    log.parent.mkdir(parents=True, exist_ok=True)
    log.with_suffix(".sp").write_text("* deck\n.end\n")
    shutil.copy(CASES / f"{case}.log", log)


def row(counts, runs=1):
    return {"runs": runs, **counts}


def test_a_pair_of_logs_gives_their_sums(tmp_path, capsys):
    place(tmp_path, "spec/cal/tt/run.log", "short")
    place(tmp_path, "spec/cal/slow_cold/run.log", "long")
    rows, errors = sim_work.collect(tmp_path)
    assert errors == []
    assert rows == {"cal": {"runs": 2, "accepted": 54116, "rejected": 11959, "iterations": 222597}}

    assert sim_work.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[2].split() == ["cal", "2", "54116", "11959", "222597", "4.11"]
    assert lines[3].split() == ["total", "2", "54116", "11959", "222597", "4.11"]


@pytest.mark.parametrize("first, second", [("short", "long"), ("long", "short")])
def test_benches_keep_their_own_counts(tmp_path, first, second):
    counts = {"short": SHORT, "long": LONG}
    place(tmp_path, "spec/agnd_loop/tt/run.log", first)
    place(tmp_path, "spec/levels/tt/offset.log", second)
    rows, errors = sim_work.collect(tmp_path)
    assert errors == []
    assert rows == {"agnd_loop": row(counts[first]), "levels": row(counts[second])}


def test_logs_of_other_tools_are_left_out(tmp_path):
    place(tmp_path, "spec/model/tt/params_array.log", "short")
    for name in ("command.log", "post.log", "tone_compile.log"):
        shutil.copy(CASES / "no_counters.log", tmp_path / "spec/model/tt" / name)
    rows, errors = sim_work.collect(tmp_path)
    assert errors == []
    assert rows == {"model": row(SHORT)}


def test_a_fault_rerun_has_its_own_row(tmp_path):
    place(tmp_path, "spec/agnd_loop/tt/run.log", "short")
    place(tmp_path, "faults/agnd_miller_multiplier/run/spec/agnd_loop/tt/run.log", "long")
    shutil.copy(CASES / "no_counters.log", tmp_path / "faults/agnd_miller_multiplier/run.log")
    rows, errors = sim_work.collect(tmp_path)
    assert errors == []
    assert rows == {"agnd_loop": row(SHORT), "agnd_loop (fault agnd_miller_multiplier)": row(LONG)}


@pytest.mark.parametrize("case, reason", [
    ("no_counters", "no counters"),
    ("garbled", "line 22 is not a counter"),
    ("two_reports", "2 'Accepted timepoints' lines"),
])
def test_a_log_it_cannot_count_fails(tmp_path, capsys, case, reason):
    place(tmp_path, "spec/cal/tt/run.log", "long")
    place(tmp_path, "spec/switch/tt/run.log", case)
    assert sim_work.main([str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert f"spec/switch/tt/run.log: {reason}" in err
    assert "switch" not in out
    assert out.split("\n")[3].split() == ["total", "(incomplete)", "1", "52067", "11942", "218187", "4.19"]


def test_a_deck_without_a_log_fails(tmp_path, capsys):
    place(tmp_path, "spec/cal/tt/run.log", "long")
    (tmp_path / "spec/cal/tt/run.log").unlink()
    assert sim_work.main([str(tmp_path)]) == 1
    assert "spec/cal/tt/run.sp: a deck with no log" in capsys.readouterr().err


def test_an_empty_folder_fails(tmp_path, capsys):
    (tmp_path / "spec/rtl_bench/tt").mkdir(parents=True)
    shutil.copy(CASES / "no_counters.log", tmp_path / "spec/rtl_bench/tt/command.log")
    assert sim_work.main([str(tmp_path)]) == 1
    assert "no ngspice log" in capsys.readouterr().err
    assert sim_work.main([str(tmp_path / "absent")]) == 1
