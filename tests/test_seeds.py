import pathlib
import shutil

import numpy as np
import pytest

from dogla import seeds
from dogla.measure import MeasureError
from test_post import offset_case, write

CASES = pathlib.Path(__file__).parent / "cases" / "seeds"
GRID = np.arange(0, 43e-6, 5e-9)


def make_sample(root, number, offset_mv=None, log="end.log", out_mv=0.0, x_mv=0.0, sum_mv=0.0):
    """One sample folder as signoff leaves it, with waves whose load offset is offset_mv."""
    folder = root / "spec" / "offset" / f"ss_cold_sample_{number}"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "run.sp", folder / "run.sp")
    shutil.copy(CASES / log, folder / "run.log")
    if offset_mv is not None:
        time, waves = offset_case(GRID)
        waves[2] = waves[2] + (offset_mv + 7.0) * 1e-3  # offset_case gives -7 mV on recv
        waves[1] = waves[1] + out_mv * 1e-3
        waves[7] = waves[7] + sum_mv * 1e-3
        waves[9] = waves[9] + x_mv * 1e-3
        write(folder / "offset.txt", time, waves)
    return folder


# READING SAMPLES

def test_offsets_of_two_folders(tmp_path):
    make_sample(tmp_path / "ci", 1, 3.0)
    make_sample(tmp_path / "ci", 2, -13.0)
    make_sample(tmp_path / "new", 20001, 6.0)
    samples = seeds.collect(tmp_path / "ci") + seeds.collect(tmp_path / "new")
    assert [s.run for s in samples] == ["ss_cold_sample_1", "ss_cold_sample_2", "ss_cold_sample_20001"]
    assert [s.offset_mv for s in samples] == pytest.approx([3.0, -13.0, 6.0], abs=0.1)
    assert samples[0].seconds == pytest.approx(892.869)


def test_parts_of_out_minus_mid(tmp_path):
    make_sample(tmp_path / "base", 1, 0.0)
    make_sample(tmp_path / "moved", 1, 0.0, out_mv=4.0, x_mv=2.0, sum_mv=0.5)
    base = seeds.collect(tmp_path / "base")[0].parts
    moved = seeds.collect(tmp_path / "moved")[0].parts
    assert moved["out"] - base["out"] == pytest.approx(4.0, abs=0.01)
    assert moved["replica"] - base["replica"] == pytest.approx(2.0, abs=0.01)
    assert moved["ota1"] - base["ota1"] == pytest.approx(-2.9, abs=0.01)
    assert moved["rest"] - base["rest"] == pytest.approx(4.9, abs=0.02)


def test_stopped_sample_has_no_parts(tmp_path):
    make_sample(tmp_path, 1, log="stop.log")
    assert seeds.collect(tmp_path)[0].parts is None


def test_samples_sort_by_number(tmp_path):
    make_sample(tmp_path, 10, 1.0)
    make_sample(tmp_path, 9, 2.0)
    assert [s.run for s in seeds.collect(tmp_path)] == ["ss_cold_sample_9", "ss_cold_sample_10"]


def test_stop_names_time_and_node(tmp_path):
    make_sample(tmp_path, 1, log="stop.log")
    (sample,) = seeds.collect(tmp_path)
    assert sample.offset_mv is None
    assert sample.stop == 'stop at 16.03 us, trouble with node "xdut.xfilter.xccmp.fire_s"'
    assert sample.seconds == pytest.approx(726.133)


def test_stop_without_cause(tmp_path):
    make_sample(tmp_path, 1, log="unrecorded.log")
    assert seeds.collect(tmp_path)[0].stop == "stop at 9.31 us, cause unrecorded"


def test_run_that_did_not_end(tmp_path):
    make_sample(tmp_path, 1, log="killed.log")
    (sample,) = seeds.collect(tmp_path)
    assert sample.offset_mv is None
    assert "did not end" in sample.stop


# MISSING OR GARBLED INPUT

def test_folder_without_samples_fails(tmp_path):
    with pytest.raises(MeasureError, match="no offset samples"):
        seeds.collect(tmp_path)


def test_ended_run_without_waves_fails(tmp_path):
    make_sample(tmp_path, 1)
    with pytest.raises(MeasureError, match="no such file"):
        seeds.collect(tmp_path)


def test_garbled_waves_fail(tmp_path):
    folder = make_sample(tmp_path, 1, 2.0)
    (folder / "offset.txt").write_text("0 1 2\nabc\n")
    with pytest.raises(MeasureError):
        seeds.collect(tmp_path)


def test_deck_without_vdd_fails(tmp_path):
    folder = make_sample(tmp_path, 1, 2.0)
    (folder / "run.sp").write_text("* run at tt\n.end\n")
    with pytest.raises(MeasureError, match="no vdd"):
        seeds.collect(tmp_path)


def test_missing_log_fails(tmp_path):
    folder = make_sample(tmp_path, 1, 2.0)
    (folder / "run.log").unlink()
    with pytest.raises(MeasureError, match="no run.log"):
        seeds.collect(tmp_path)


# WORST AND GOAL

def sample(offset_mv, run="ss_cold_sample_1", stop=None):
    return seeds.Sample("runs", run, offset_mv, stop, 60.0)


@pytest.mark.parametrize("values", [(-9.0, 6.0), (6.0, -9.0), (2.0, -1.0, 8.5), (8.5, -1.0, 2.0)])
def test_worst_in_both_orders(values):
    samples = [sample(v, f"ss_cold_sample_{k}") for k, v in enumerate(values)]
    assert seeds.worst(samples).offset_mv == max(values, key=abs)


def test_worst_skips_stopped_samples():
    samples = [sample(None, stop="stop at 16.03 us"), sample(-4.0, "ss_cold_sample_2")]
    assert seeds.worst(samples).offset_mv == -4.0
    lines, met = seeds.summary(samples)
    assert not met
    assert "1 of 2 samples measured" in lines[-2]
    assert lines[-1] == "goal met by the measured samples, not judged over every sample"


def test_worst_needs_a_figure():
    samples = [sample(None, stop="stop at 16.03 us")]
    with pytest.raises(MeasureError, match="no sample"):
        seeds.worst(samples)
    lines, met = seeds.summary(samples)
    assert not met
    assert lines[-1] == "no sample has an offset figure"
    assert "| runs | ss_cold_sample_1 | stop at 16.03 us |  | | |  | 1.0 |" in lines


@pytest.mark.parametrize("value", [12.5, -12.5])
def test_goal_is_12_mv_not_the_limit(value):
    lines, met = seeds.summary([sample(value), sample(1.0, "ss_cold_sample_2")])
    assert not met
    assert f"beyond the goal: {value:+.2f} mV (runs ss_cold_sample_1)" in lines
    assert lines[-1] == "goal not met"


def test_goal_met_inside():
    lines, met = seeds.summary([sample(-11.5), sample(3.0, "ss_cold_sample_2")])
    assert met
    assert lines[-1] == "goal met"
    assert "| runs | ss_cold_sample_1 | -11.50 mV |  | | |  | 1.0 |" in lines


def test_exit_codes(tmp_path, capsys):
    make_sample(tmp_path / "met", 1, 4.0)
    make_sample(tmp_path / "missed", 1, -14.0)
    assert seeds.main(["seeds", str(tmp_path / "met")]) == 0
    assert seeds.main(["seeds", str(tmp_path / "met"), str(tmp_path / "missed")]) == 1
    assert seeds.main(["seeds"]) == 2
    assert "-14.00 mV" in capsys.readouterr().out
