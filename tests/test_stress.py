import numpy as np
import pytest

from dogla import stress
from dogla.measure import MeasureError

DECK = """Stress test deck
.include "cells.spice"
Xtop a b 0 hv pair
.end
"""

CELLS = """.subckt pair in out vss rail
* low-voltage device with its gate on the input
XMN out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; comment
XMP out in rail rail sg13_hv_pmos
+ w=2u l=0.5u ng=1
.ends pair
"""


def write_raw(path, time, vectors, points=None):
    names = ["time"] + list(vectors)
    header = [
        "Title: test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points if points is not None else len(time)}",
        "Variables:",
    ]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = np.column_stack([time] + [vectors[name] for name in vectors]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


@pytest.fixture
def bench(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    time = np.linspace(0, 1e-6, 101)
    gate = np.where(time > 0.5e-6, 1.2, 0.0)
    drain = np.where(time > 0.5e-6, 0.1, 1.5)
    done = np.where(time > 0.3e-6, 1.2, 0.0)
    write_raw(tmp_path / "stress.raw", time,
              {"v(a)": gate, "v(b)": drain, "v(hv)": np.full_like(time, 3.6),
               "v(cal_done)": done, "v(vdd)": np.full_like(time, 1.2)})
    return tmp_path


def test_devices_follow_ports_and_continuations(bench):
    found = stress.devices(bench / "run.sp")
    assert found == [
        ("xtop.xmn", "sg13_lv_nmos", ["b", "a", "0", "0"]),
        ("xtop.xmp", "sg13_hv_pmos", ["b", "a", "hv", "hv"]),
    ]


def test_peaks_known_answer(bench):
    figures = stress.stress(bench)
    # lv: drain at 1.5 V against source and bulk, gate to drain 1.5 V before the edge
    assert figures["lv_peak_v"] == pytest.approx(1.5)
    # hv pmos: gate 0 against the 3.6 V source, drain 0.1 V against 3.6 V
    assert figures["hv_vgs_peak_v"] == pytest.approx(3.6)
    assert figures["hv_vds_peak_v"] == pytest.approx(3.5)
    assert figures["hv_vgd_peak_v"] == pytest.approx(1.5)


def test_worst_picks_largest_in_both_orders():
    low = ("a", "sg13_lv_nmos", {pair: 0.5 for pair in stress.PAIRS})
    high = ("b", "sg13_lv_nmos", {pair: 1.7 for pair in stress.PAIRS})
    assert stress.worst([low, high], stress.LV_MODELS, ["gs"])[1] == "b"
    assert stress.worst([high, low], stress.LV_MODELS, ["gs"])[1] == "b"


def test_points_before_and_after_the_search(bench):
    figures = stress.stress(bench)
    # 10 ns steps: 130.2 points a PWM period on either side of cal_done at 0.3 us
    assert figures["search_points_per_period"] == pytest.approx(130.2, rel=0.05)
    assert figures["points_per_period"] == pytest.approx(130.2, rel=0.02)


def test_points_need_the_calibration(bench):
    time = np.linspace(0, 1e-6, 101)
    write_raw(bench / "stress.raw", time, {"v(a)": time, "v(b)": time, "v(hv)": time,
                                           "v(cal_done)": np.zeros_like(time), "v(vdd)": np.full_like(time, 1.2)})
    with pytest.raises(MeasureError, match="calibration did not finish"):
        stress.stress(bench)
    write_raw(bench / "stress.raw", time, {"v(a)": time, "v(b)": time, "v(hv)": time})
    with pytest.raises(MeasureError, match="cal_done not in the raw file"):
        stress.stress(bench)


def test_sign_of_swing_counts(bench):
    time = np.linspace(0, 1e-6, 11)
    vectors = {"a": np.zeros_like(time), "b": -np.linspace(0, 2.0, 11), "hv": np.zeros_like(time)}
    result = stress.peaks(time, vectors, stress.devices(bench / "run.sp"))
    assert result[0][2]["ds"] == pytest.approx(2.0)


def test_missing_node_fails(bench):
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="not in the raw file"):
        stress.peaks(time, {"a": time}, stress.devices(bench / "run.sp"))


def test_garbled_raw_fails(bench):
    raw = bench / "stress.raw"
    raw.write_bytes(raw.read_bytes()[:-16])
    with pytest.raises(MeasureError, match="values, expected"):
        stress.stress(bench)
    raw.write_text("Title: test\nNo. Points: 3\n")
    with pytest.raises(MeasureError, match="not a binary raw file"):
        stress.stress(bench)


def test_missing_raw_fails(bench):
    (bench / "stress.raw").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        stress.stress(bench)


def test_port_count_mismatch_fails(tmp_path):
    (tmp_path / "run.sp").write_text("t\n.include \"cells.spice\"\nXtop a b pair\n.end\n")
    (tmp_path / "cells.spice").write_text(CELLS)
    with pytest.raises(MeasureError, match="ports of pair"):
        stress.devices(tmp_path / "run.sp")


def test_load_current_either_sign():
    time = np.linspace(0, 1e-6, 5)
    assert stress.load_current(time, {"i(lcoil)": np.array([0, 1e-3, -3e-3, 2e-3, 0])}) == pytest.approx(3e-3)
    assert stress.load_current(time, {"lcoil#branch": np.array([0, 4e-3, -3e-3, 2e-3, 0])}) == pytest.approx(4e-3)
    with pytest.raises(MeasureError, match="no coil current"):
        stress.load_current(time, {"a": time})
