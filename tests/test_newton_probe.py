import math

import pytest

from dogla import newton_probe
from dogla.measure import MeasureError

GROUPS = [["out", "gp", "gn", "q", "q"], ["na", "nb", "gpx", "gny", "gp1"]]


def line(probe, time, values):
    return f"OSDI(debug) nnewton{probe}: ITERATE {probe} {time:.12e} " + " ".join(f"{v:.6e}" for v in values)


def test_names_follow_the_probe_not_the_print_order():
    lines = [line(1, 1e-6, [1, 2, 3, 4, 5]), "noise", line(0, 1e-6, [0.1, 3.3, 0, 1.2, 1.2]),
             "OSDI(debug) nnewton0: OSDI(debug) nnewton1: " + line(1, 2e-6, [5, 4, 3, 2, 1]).split(": ", 1)[1]]
    named = newton_probe.label(newton_probe.parse(lines), GROUPS)
    assert named[0][1]["na"] == 1 and named[0][1]["gp1"] == 5
    assert named[1][1]["gp"] == pytest.approx(3.3)
    assert named[2][1]["na"] == 5


def test_worst_excursion_in_both_orders_and_both_rails():
    low_first = [line(0, 1e-6, [-2.0, 3.3, 0, 0, 0]), line(0, 2e-6, [7.5, 3.3, 0, 0, 0])]
    high_first = list(reversed(low_first))
    for lines in (low_first, high_first):
        worst, nan = newton_probe.excursions(newton_probe.label(newton_probe.parse(lines), GROUPS[:1]), 0, 3.3)
        assert worst["out"][0] == pytest.approx(4.2)
        assert worst["out"][2] == pytest.approx(7.5)
        assert "gp" not in worst and nan is None


def test_first_nan_is_reported_with_its_time():
    lines = [line(0, 1e-6, [0, 3.3, 0, 0, 0]), line(0, 2e-6, [math.nan, 3.3, math.nan, 0, 0]),
             line(0, 3e-6, [math.nan] * 5) + "doAnalyses: TRAN:  Timestep too small; time = 3e-06"]
    _, nan = newton_probe.excursions(newton_probe.label(newton_probe.parse(lines), GROUPS[:1]), 0, 3.3)
    assert nan == (2e-6, "out")


def test_garbled_or_missing_iterates_fail():
    with pytest.raises(MeasureError):
        newton_probe.parse(["OSDI(debug) nnewton0: ITERATE 0 1e-6 x y z"])
    with pytest.raises(MeasureError):
        newton_probe.parse(["nothing here"])
    with pytest.raises(MeasureError):
        newton_probe.parse(["ITERATE 0.5 1e-6 1 2 3 4 5"])
    with pytest.raises(MeasureError):
        newton_probe.label(newton_probe.parse([line(2, 1e-6, [0] * 5)]), GROUPS)
    with pytest.raises(MeasureError):
        newton_probe.label(newton_probe.parse([line(0, 1e-6, [0] * 4)]), GROUPS)


def test_a_run_folder_without_its_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        newton_probe.run(tmp_path, tmp_path / "out", 0.0, GROUPS)
