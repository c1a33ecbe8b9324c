import pathlib

import numpy as np
import pytest

from tools import model_records
from tools.clockmeas import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"


def stepped_clock(rates, hold, supply=1.8, current=2e-6):
    """A clock that holds rates[k] over hold k, with a constant supply current."""
    step = 1 / max(rates) / 200
    time = np.arange(0, hold * len(rates), step)
    rate = np.array(rates)[np.minimum((time // hold).astype(int), len(rates) - 1)]
    phase = np.cumsum(rate) * step
    clock = np.where(phase % 1 < 0.5, 0.0, supply)
    return {"time": time, "v(clk)": clock, "v(supply_node)": np.full_like(time, supply),
            "i(vdd)": np.full_like(time, -current)}


def test_staircase_words():
    assert model_records.staircase([0.2, 0.3, 0.4], 1e-6) == "0 0.2 1e-06 0.2 1.001e-06 0.3 2e-06 0.3 2.001e-06 0.4"


def test_holds_read_each_level_in_order():
    rates = [5e6, 10e6, 7e6]
    points = model_records.holds(stepped_clock(rates, 2e-6), 2e-6, 3)
    assert [point[0] for point in points] == pytest.approx(rates, rel=0.01)
    assert [point[1] for point in points] == pytest.approx([2e-6] * 3, rel=1e-6)


def test_holds_follow_the_supply_level():
    # a clock swinging to 1.62 V is read at 0.81 V, not at a fixed 0.9 V
    points = model_records.holds(stepped_clock([8e6, 8e6], 2e-6, supply=1.62), 2e-6, 2)
    assert points[0][0] == pytest.approx(8e6, rel=0.01)


def test_holds_without_clock_fail():
    wave = stepped_clock([8e6, 8e6], 2e-6)
    wave["v(clk)"][:] = 0
    with pytest.raises(MeasureError):
        model_records.holds(wave, 2e-6, 2)


def test_slowest_needs_nine_points():
    card = ".model aon_vco_card aon_vco\n+ " + " ".join(f"fhi{k}={5e6 + k * 1e6:g}" for k in range(9))
    assert model_records.slowest(card, "hi") == 5e6
    with pytest.raises(MeasureError):
        model_records.slowest(card, "lo")


def test_corner_of_header(tmp_path):
    (tmp_path / "header.spice").write_text("* slow\n.option seed=1\n.temp 70\n.param vdd=1.62\n")
    assert model_records.corner_of(tmp_path) == ("slow", 1.62, 70.0)
    (tmp_path / "header.spice").write_text("* slow\n.param vdd=1.62\n")
    with pytest.raises(MeasureError):
        model_records.corner_of(tmp_path)


def test_block_points_need_their_header(tmp_path):
    (tmp_path / "model_tables.csv").write_text((CASES / "garbled.txt").read_text())
    with pytest.raises(MeasureError):
        model_records.block_points(tmp_path)


def test_no_runs_fail(tmp_path):
    assert model_records.main([str(tmp_path), "--run", "case", "--out", str(tmp_path / "out")]) == 1


def test_one_missing_run_fails(tmp_path):
    # eight of nine runs present: the records must not be written without the ninth
    for corner in ("tt", "slow", "fast"):
        for temp in ("0.0", "27.0", "70.0"):
            if (corner, temp) != ("fast", "70.0"):
                folder = tmp_path / "spec" / "model" / f"{corner}_temp_{temp}"
                folder.mkdir(parents=True)
                (folder / "aon_vco_card.spice").write_text("* card\n")
    assert model_records.main([str(tmp_path), "--run", "case", "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()
