import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from tools import model_bench
from tools.clockmeas import MeasureError, load

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent


def staircase_wave(range_name, rates, core, buffer, vdd=1.8):
    """A clock whose frequency holds rates[k] over hold k, with constant supply currents."""
    scale = model_bench.SCALE[range_name]
    stop = (model_bench.FIRST + 8 * model_bench.HOLD) * scale
    step = 1 / max(rates) / 200
    time = np.arange(0, stop, step)
    ends = [(model_bench.FIRST + k * model_bench.HOLD) * scale for k in range(9)]
    rate = np.array([rates[min(np.searchsorted(ends, moment), 8)] for moment in time])
    phase = np.cumsum(rate) * step
    clock = np.where(phase % 1 < 0.5, vdd, 0.0)
    return {"time": time, "v(clk)": clock, "i(vcore)": np.full_like(time, -core), "i(vbuf)": np.full_like(time, -buffer)}


# staircase tables

@pytest.mark.parametrize("range_name, base", [("hi", 5e6), ("lo", 0.5e6)])
def test_staircase_reads_each_hold(range_name, base):
    rates = [base * (1 + 0.1 * k) for k in range(9)]
    rows = model_bench.staircase_table(staircase_wave(range_name, rates, 1.2e-6, 0.3e-6), 1.8, range_name)
    assert [row["vctrl"] for row in rows] == model_bench.CONTROLS
    for row, rate in zip(rows, rates):
        assert row["f"] == pytest.approx(rate, rel=0.01)
        assert row["i_core"] == pytest.approx(1.2e-6, rel=1e-6)
        assert row["q_buf"] == pytest.approx(0.3e-6 / rate, rel=0.01)


def test_staircase_falling_table_is_not_reversed():
    rates = [10e6 / (1 + 0.1 * k) for k in range(9)]
    rows = model_bench.staircase_table(staircase_wave("hi", rates, 1e-6, 1e-7), 1.8, "hi")
    assert rows[0]["f"] > rows[-1]["f"]
    assert rows[0]["f"] == pytest.approx(10e6, rel=0.01)


def test_staircase_needs_its_columns():
    wave = staircase_wave("hi", [5e6] * 9, 1e-6, 1e-7)
    del wave["i(vbuf)"]
    with pytest.raises(MeasureError):
        model_bench.staircase_table(wave, 1.8, "hi")


def test_staircase_without_clock_fails():
    wave = staircase_wave("hi", [5e6] * 9, 1e-6, 1e-7)
    wave["v(clk)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        model_bench.staircase_table(wave, 1.8, "hi")


# edges

def test_edge_time_known_rise_and_fall():
    step = 0.05e-9
    time = np.arange(0, 2e-6, step)
    period, rise, fall = 100e-9, 2e-9, 4e-9
    phase = time % period
    ramp_up = np.clip(phase / rise, 0, 1)
    ramp_down = np.clip((phase - period / 2) / fall, 0, 1)
    value = 1.8 * np.where(phase < period / 2, ramp_up, 1 - ramp_down)
    # 10 to 90% of a linear ramp is 80% of it
    assert model_bench.edge_time(time, value, 1.8, 0.1e-6, 1.9e-6) == pytest.approx(0.8 * (rise + fall) / 2, rel=0.02)


# fits

@pytest.mark.parametrize("slope, curvature", [(0.05, 0.2), (-0.05, -0.2)])
def test_supply_fit_known_terms(slope, curvature):
    rates = {supply: 9e6 * (1 + slope * (supply - 1.8) + curvature * (supply - 1.8) ** 2) for supply in (1.62, 1.8, 1.98)}
    assert model_bench.supply_fit(rates, 1.8) == pytest.approx((slope, curvature), rel=1e-6)


def test_supply_fit_about_another_supply():
    rates = {supply: 9e6 * (1 + 0.1 * (supply - 1.62)) for supply in (1.62, 1.8, 1.98)}
    slope, curvature = model_bench.supply_fit(rates, 1.62)
    assert slope == pytest.approx(0.1, rel=1e-6)
    assert curvature == pytest.approx(0, abs=1e-9)


def test_supply_fit_needs_three_points():
    with pytest.raises(MeasureError):
        model_bench.supply_fit({1.62: 9e6, 1.8: 9.1e6}, 1.8)


@pytest.mark.parametrize("at, expected", [(100e-9, 0.55), (110e-9, 0.55 + 0.04 * math.log(1.1))])
def test_reference_fit_known_diode(at, expected):
    currents = [90e-9, 100e-9, 110e-9]
    volts = [0.55 + 0.04 * math.log(current / 100e-9) for current in currents]
    assert model_bench.reference_fit(currents, volts, at) == pytest.approx((expected, 0.04), rel=1e-6)


def test_reference_fit_rejects_falling_voltage():
    with pytest.raises(MeasureError):
        model_bench.reference_fit([90e-9, 110e-9], [0.56, 0.54], 100e-9)


@pytest.mark.parametrize("name", ["missing_sweep.txt", "garbled.txt", "empty.txt", "short_row.txt", "square_10mhz_40pct.txt"])
def test_bad_sweep_files_fail(name):
    # a sweep file's scale is the swept source, so a transient's file is refused too
    with pytest.raises(MeasureError):
        load(CASES / name, scale="i-sweep")


# agreement

def test_agreement_takes_worse_range_in_both_orders():
    transistors = {"hi": 10e6, "lo": 1e6}
    assert model_bench.agreement({"hi": 10.3e6, "lo": 1.01e6}, transistors) == pytest.approx(3.0)
    assert model_bench.agreement({"hi": 10.1e6, "lo": 0.97e6}, transistors) == pytest.approx(3.0)


def test_agreement_needs_both_ranges():
    with pytest.raises(MeasureError):
        model_bench.agreement({"hi": 10e6}, {"hi": 10e6, "lo": 1e6})


# the model itself

needs_tools = pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("openvaf") is None,
                                 reason="ngspice and openvaf are needed")


def known_card():
    # disabled current 1 nA a step on the high range, 2 nA on the low, so 5 and 10 nA at 0.6 V
    tables = {name: [{"f": base * 1.1 ** k, "i_core": current, "q_buf": 50e-15, "i_off": off * (k + 1)} for k in range(9)]
              for name, base, current, off in (("hi", 6e6, 1.5e-6, 1e-9), ("lo", 0.6e6, 0.2e-6, 2e-9))}
    return model_bench.card_parameters(tables, 1.8, {"hi": (0.0, 0.0), "lo": (0.0, 0.0)}, (100e-9, 0.55, 0.04), 1e-9)


@needs_tools
def test_model_runs_at_its_table(tmp_path):
    # f at 0.6 V is the fifth point, 6 MHz * 1.1^4 and 0.6 MHz * 1.1^4, because the bench's pin
    # current is the card's i_ref0 (100 nA; the source's 1 Tohm adds 1.25 pA at 0.55 V)
    (tmp_path / "aon_vco_card.spice").write_text(model_bench.model_card(known_card()))
    osdi = model_bench.compile_model(tmp_path)
    parts = [".control", f"pre_osdi {osdi}", ".endc", ".param vdd=1.8", ".temp 27", f".include {tmp_path / 'aon_vco_card.spice'}"]
    rates, currents = model_bench.compare(tmp_path / "model", parts, "NDUT vdd 0 iref vctrl en range clk aon_vco_card", 1.8)
    assert rates["hi"] == pytest.approx(6e6 * 1.1 ** 4, rel=0.002)
    assert rates["lo"] == pytest.approx(0.6e6 * 1.1 ** 4, rel=0.002)
    assert currents["hi"] == pytest.approx(1.5e-6 + 50e-15 * rates["hi"], rel=0.01)
    assert currents["lo"] == pytest.approx(0.2e-6 + 50e-15 * rates["lo"], rel=0.01)

    # EN is low for the first 0.2 us (2 us on the low range): CLK low and each range's disabled current
    for name, stop, current in (("hi", 0.19e-6, 5e-9), ("lo", 1.9e-6, 10e-9)):
        wave = load(tmp_path / "model" / f"clock_{name}.txt")
        before = wave["time"] < stop
        assert np.max(wave["v(clk)"][before]) < 0.01
        assert -np.mean(wave["i(vdd)"][before]) == pytest.approx(current, rel=0.01)


@needs_tools
def test_bench_fails_on_a_failed_simulation(tmp_path):
    # a netlist without the blocks' subcircuits: the first ngspice run must void the bench
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.temp 27\n")
    status = subprocess.run(["python3", str(ROOT / "tools" / "model_bench.py"), "--folder", str(tmp_path / "run"),
                             "--header", str(header), "--netlist", str(CASES / "garbled.txt"),
                             "--vdd", "1.8", "--temp", "27"], capture_output=True, text=True)
    assert status.returncode != 0
    assert "ngspice failed" in status.stderr


@pytest.mark.parametrize("range_name", ["hi", "lo"])
def test_disabled_table_reads_each_hold(range_name):
    scale = model_bench.SCALE[range_name]
    time = np.linspace(0, (model_bench.FIRST + 8 * model_bench.HOLD) * scale, 20001)
    ends = [(model_bench.FIRST + k * model_bench.HOLD) * scale for k in range(9)]
    level = np.array([min(np.searchsorted(ends, moment), 8) for moment in time])
    wave = {"time": time, "i(vcore)": -(0.4e-6 + 0.1e-6 * level), "i(vbuf)": np.full_like(time, -0.01e-6)}
    rows = model_bench.disabled_table(wave, range_name)
    assert rows == pytest.approx([0.41e-6 + 0.1e-6 * k for k in range(9)], rel=0.01)


def test_disabled_table_needs_its_columns():
    with pytest.raises(MeasureError):
        model_bench.disabled_table({"time": np.linspace(0, 1, 10), "i(vcore)": np.zeros(10)}, "hi")
