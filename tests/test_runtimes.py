import pytest

from dogla import runtimes
from dogla.measure import MeasureError


def make_run(root, bench, run, text):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_sums_by_bench(tmp_path):
    make_run(tmp_path, "loop", "tt", "x\nTotal elapsed time (seconds) = 120\n")
    make_run(tmp_path, "loop", "ff_hot", "Total elapsed time (seconds) = 60\n")
    make_run(tmp_path, "cal", "tt", "Total elapsed time (seconds) = 30.5\n")
    benches = runtimes.collect(tmp_path)
    assert sorted(benches["loop"]) == [("ff_hot", 60.0), ("tt", 120.0)]
    text, total = runtimes.table(benches)
    assert total == pytest.approx(210.5)
    assert "| loop | 2 | 3.0 | 2.0 |" in text
    assert "| cal | 1 | 0.5 | 0.5 |" in text


def test_fault_runs_are_their_own_lines(tmp_path):
    make_run(tmp_path, "power", "tt", "Total elapsed time (seconds) = 120\n")
    make_run(tmp_path / "faults" / "gate_drv_sense_swap" / "run", "power", "tt", "stopped\n")
    benches = runtimes.collect(tmp_path)
    assert benches["power"] == [("tt", 120.0)]
    assert benches["power, fault gate_drv_sense_swap"] == [("tt", None)]
    text, _ = runtimes.table(benches)
    assert "runs without an rusage line: power, fault gate_drv_sense_swap/tt" in text


def test_last_rusage_line_counts(tmp_path):
    make_run(tmp_path, "ac", "tt", "Total elapsed time (seconds) = 1\nTotal elapsed time (seconds) = 4\n")
    assert runtimes.collect(tmp_path)["ac"] == [("tt", 4.0)]


def test_elapsed_time_counts_not_the_last_analysis(tmp_path):
    log = "Total elapsed time (seconds) = 354\nTotal analysis time (seconds) = 23\n"
    make_run(tmp_path, "calcmp", "tt", log)
    assert runtimes.collect(tmp_path)["calcmp"] == [("tt", 354.0)]


def test_analysis_time_alone_is_listed(tmp_path):
    make_run(tmp_path, "calcmp", "tt", "Total analysis time (seconds) = 23\n")
    text, total = runtimes.table(runtimes.collect(tmp_path))
    assert total == 0
    assert "runs without an rusage line: calcmp/tt" in text


def test_run_without_rusage_is_listed(tmp_path):
    make_run(tmp_path, "bias", "tt", "Total elapsed time (seconds) = abc\n")
    text, total = runtimes.table(runtimes.collect(tmp_path))
    assert total == 0
    assert "runs without an rusage line: bias/tt" in text


def test_no_logs_fail(tmp_path):
    with pytest.raises(MeasureError, match="no run logs"):
        runtimes.collect(tmp_path)
