import pathlib

import numpy as np
import pytest

from tools import clockmeas
from tools.clockmeas import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"


def square(frequency, duty, stop, step=None, delay=0.0, low=0.0, high=1.8):
    step = step or 1 / frequency / 400
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1
    value = np.where((time >= delay) & (phase < duty), high, low)
    return time, value




# reading

def test_reads_committed_square_wave():
    wave = clockmeas.load(CASES / "square_10mhz_40pct.txt")
    rate = clockmeas.frequency(wave["time"], wave["v(clk)"], 0.9, 0.2e-6, 2e-6)
    assert rate == pytest.approx(10e6, rel=1e-3)
    assert clockmeas.duty(wave["time"], wave["v(clk)"], 0.9, 0.2e-6, 2e-6) == pytest.approx(0.40, abs=0.005)


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "short_row.txt", "no_header.txt", "missing.txt"])
def test_bad_files_fail(name):
    with pytest.raises(MeasureError):
        clockmeas.load(CASES / name)


# frequency and duty

def test_frequency_known_and_not_doubled():
    time, value = square(12.5e6, 0.5, 3e-6)
    rate = clockmeas.frequency(time, value, 0.9, 0.5e-6, 3e-6)
    assert rate == pytest.approx(12.5e6, rel=2e-3)


def test_duty_tells_high_from_low():
    time, value = square(1e6, 0.3, 20e-6)
    assert clockmeas.duty(time, value, 0.9, 2e-6, 20e-6) == pytest.approx(0.30, abs=0.003)
    assert clockmeas.duty(time, 1.8 - value, 0.9, 2e-6, 20e-6) == pytest.approx(0.70, abs=0.003)


def test_too_few_edges_fail():
    time, value = square(1e6, 0.5, 2.5e-6)
    with pytest.raises(MeasureError):
        clockmeas.frequency(time, value, 0.9, 0, 2.5e-6, least=5)


def test_flat_signal_fails():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(MeasureError):
        clockmeas.frequency(time, np.full_like(time, 0.9), 0.9, 0, 1e-6)


def test_swing_of_partial_swing_clock():
    time, value = square(10e6, 0.5, 2e-6, low=0.3, high=1.5)
    assert clockmeas.swing(time, value, 0.9, 0.2e-6, 2e-6) == pytest.approx(1.2, abs=1e-6)


def test_average_current():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, 1e-6, 3e-6)
    assert clockmeas.average(time, current, 0, 1e-6) == pytest.approx(2e-6, rel=1e-2)


# start-up

def test_startup_time_known():
    time, value = square(10e6, 0.5, 6e-6, delay=1.3e-6)
    assert clockmeas.startup(time, value, 1.8, 0.5e-6) == pytest.approx(0.8e-6, abs=2e-9)


def test_startup_ignores_small_swing_edges():
    time, value = square(10e6, 0.5, 6e-6, delay=0.6e-6)
    small = (time < 2e-6)
    value = np.where(small, 0.7 + (value > 0.9) * 0.4, value)
    assert clockmeas.startup(time, value, 1.8, 0.5e-6) == pytest.approx(1.5e-6, abs=0.11e-6)


def test_startup_skips_an_early_burst():
    time, value = square(10e6, 0.5, 8e-6, delay=0.6e-6)
    value = np.where((time > 1.0e-6) & (time < 2.0e-6), 0.0, value)
    assert clockmeas.startup(time, value, 1.8, 0.5e-6) == pytest.approx(1.5e-6, abs=0.11e-6)


def test_startup_fails_when_clock_stops():
    time, value = square(10e6, 0.5, 8e-6, delay=0.6e-6)
    value = np.where(time > 6e-6, 0.0, value)
    with pytest.raises(MeasureError):
        clockmeas.startup(time, value, 1.8, 0.5e-6)


# gaps and worst-of picks

def test_gap_fails_and_steady_clock_passes():
    time, value = square(10e6, 0.5, 4e-6)
    clockmeas.check_gaps(time, value, 0.9, 0.5e-6, 4e-6, 0.15e-6)
    value = np.where((time > 2e-6) & (time < 2.5e-6), 0.0, value)
    with pytest.raises(MeasureError):
        clockmeas.check_gaps(time, value, 0.9, 0.5e-6, 4e-6, 0.15e-6)


@pytest.mark.parametrize("values, expected", [([47.0, 52.0], 47.0), ([52.0, 47.0], 47.0),
                                               ([53.0, 48.0], 53.0), ([48.0, 53.0], 53.0)])
def test_farthest_from_fifty_in_both_orders(values, expected):
    assert clockmeas.farthest(values, 50) == expected


def test_farthest_of_nothing_fails():
    with pytest.raises(MeasureError):
        clockmeas.farthest([], 50)


# benches

def save(folder, name, columns):
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    body = "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows)
    (folder / name).write_text(" ".join(names) + "\n" + body + "\n")


def test_supply_shift_from_three_files(tmp_path):
    for level, rate in (("1.62", 9.8e6), ("1.8", 10e6), ("1.98", 10.3e6)):
        time, value = square(rate, 0.5, 4e-6, high=float(level))
        save(tmp_path, f"supply_{level}.txt", {"time": time, "v(clk)": value})
    assert clockmeas.bench_supply(tmp_path, 1.5e-6)["shift_pct"] == pytest.approx(5.0, abs=0.1)


def save_currents(folder, frequency, stop, amps):
    """current_{hi,lo}_{0.2,0.6,1.0}.txt: a square clock and a supply current of amps(control, time)
    on the high range, with the low range ten times slower and ten times smaller."""
    for band, scale in (("hi", 1), ("lo", 10)):
        for control in ("0.2", "0.6", "1.0"):
            time, value = square(frequency / scale, 0.5, stop * scale)
            current = amps(control, time / scale) / scale
            save(folder, f"current_{band}_{control}.txt", {"time": time, "v(clk)": value, "i(vdd)": -current})


def test_current_takes_worst_of_three(tmp_path):
    levels = {"0.2": 1e-6, "0.6": 2.5e-6, "1.0": 2e-6}
    save_currents(tmp_path, 10e6, 4e-6, lambda control, time: np.full_like(time, levels[control]))
    result = clockmeas.bench_current(tmp_path, {"hi": 1.5e-6, "lo": 15e-6}, 1.8)
    assert result["hi_ua"] == pytest.approx(2.5, rel=1e-3)
    assert result["lo_ua"] == pytest.approx(0.25, rel=1e-3)


@pytest.mark.parametrize("order", [(3e-6, 1e-6, 2e-6), (1e-6, 2e-6, 3e-6)])
def test_current_takes_worst_in_either_order(tmp_path, order):
    levels = dict(zip(("0.2", "0.6", "1.0"), order))
    save_currents(tmp_path, 10e6, 4e-6, lambda control, time: np.full_like(time, levels[control]))
    result = clockmeas.bench_current(tmp_path, {"hi": 1.5e-6, "lo": 15e-6}, 1.8)
    assert result["hi_ua"] == pytest.approx(3.0, rel=1e-3)
    assert result["lo_ua"] == pytest.approx(0.3, rel=1e-3)


def test_current_leaves_out_the_start(tmp_path):
    # 10 uA before the settling time, 1 uA after: only the second counts
    save_currents(tmp_path, 10e6, 3e-6, lambda control, time: np.where(time < 1e-6, 10e-6, 1e-6))
    result = clockmeas.bench_current(tmp_path, {"hi": 1.2e-6, "lo": 12e-6}, 1.8)
    assert result["hi_ua"] == pytest.approx(1.0, rel=1e-3)
    assert result["lo_ua"] == pytest.approx(0.1, rel=1e-3)


def test_current_needs_one_whole_period(tmp_path):
    # a single rising edge after settling is no period to average over
    save_currents(tmp_path, 1e6, 1.6e-6, lambda control, time: np.full_like(time, 1e-6))
    with pytest.raises(MeasureError):
        clockmeas.bench_current(tmp_path, {"hi": 0.8e-6, "lo": 8e-6}, 1.8)


def chirp(low, high, hold, top, stop, step=0.5e-9):
    """A clock at low until hold, rising linearly in frequency to high at top, then held."""
    time = np.arange(0, stop, step)
    rate = np.interp(time, [0, hold, top, stop], [low, low, high, high])
    phase = np.cumsum(rate) * step
    return time, np.where(phase % 1 < 0.5, 1.8, 0.0)


def test_tune_finds_both_ends(tmp_path):
    time, value = chirp(3e6, 15e6, 2.2e-6, 4.2e-6, 5e-6)
    save(tmp_path, "tune.txt", {"time": time, "v(clk)": value})
    result = clockmeas.bench_tune(tmp_path, 0.7e-6, 2.2e-6, 4.2e-6, 5e-6, 1.8)
    assert result["fmin_mhz"] == pytest.approx(3.0, rel=0.01)
    assert result["fmax_mhz"] == pytest.approx(15.0, rel=0.02)


def test_tune_takes_the_ends_in_either_order(tmp_path):
    time, value = chirp(15e6, 3e6, 2.2e-6, 4.2e-6, 6e-6)
    save(tmp_path, "tune.txt", {"time": time, "v(clk)": value})
    result = clockmeas.bench_tune(tmp_path, 0.7e-6, 2.2e-6, 4.2e-6, 6e-6, 1.8)
    assert result["fmin_mhz"] == pytest.approx(3.0, rel=0.01)
    assert result["fmax_mhz"] == pytest.approx(15.0, rel=0.02)


def test_tune_ignores_an_overshoot_in_the_ramp(tmp_path):
    time = np.arange(0, 5e-6, 0.5e-9)
    rate = np.interp(time, [0, 2.2e-6, 3.8e-6, 4.2e-6, 5e-6], [3e6, 3e6, 18e6, 15e6, 15e6])
    value = np.where(np.cumsum(rate) * 0.5e-9 % 1 < 0.5, 1.8, 0.0)
    save(tmp_path, "tune.txt", {"time": time, "v(clk)": value})
    result = clockmeas.bench_tune(tmp_path, 0.7e-6, 2.2e-6, 4.2e-6, 5e-6, 1.8)
    assert result["fmax_mhz"] == pytest.approx(15.0, rel=0.02)


def test_tune_fails_on_a_stall_in_the_ramp(tmp_path):
    time, value = chirp(3e6, 15e6, 2.2e-6, 4.2e-6, 5e-6)
    value = np.where((time > 3.0e-6) & (time < 3.8e-6), 0.0, value)
    save(tmp_path, "tune.txt", {"time": time, "v(clk)": value})
    with pytest.raises(MeasureError):
        clockmeas.bench_tune(tmp_path, 0.7e-6, 2.2e-6, 4.2e-6, 5e-6, 1.8)


def test_duty_bench_picks_worse_end(tmp_path):
    for control, share in (("0.2", 0.53), ("1.0", 0.46)):
        time, value = square(10e6, share, 4e-6)
        save(tmp_path, f"duty_{control}.txt", {"time": time, "v(clk)": value})
    assert clockmeas.bench_duty(tmp_path, 1.5e-6, 1.8)["pct"] == pytest.approx(46.0, abs=0.3)


def test_missing_bench_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        clockmeas.bench_supply(tmp_path, 1.5e-6)


def test_command_line_fails_without_waveforms(tmp_path):
    windows = "settle_hi=0.8e-6,settle_lo=8e-6"
    assert clockmeas.main(["main", "--folder", str(tmp_path), "--vdd", "1.8", "--windows", windows]) == 1


def test_command_line_reads_windows(tmp_path):
    time, value = square(10e6, 0.5, 3e-6)
    save(tmp_path, "duty_0.2.txt", {"time": time, "v(clk)": value})
    time, value = square(10e6, 0.47, 3e-6)
    save(tmp_path, "duty_1.0.txt", {"time": time, "v(clk)": value})
    assert clockmeas.run_bench("duty_hi", tmp_path, 1.8, "settle=0.5e-6")["pct"] == pytest.approx(47.0, abs=0.3)


@pytest.mark.parametrize("windows", ["", "settle", "settle=soon", "settle=1e-6,stop=2e-6", "hold=1e-6"])
def test_windows_missing_extra_or_garbled_fail(windows):
    with pytest.raises(MeasureError):
        clockmeas.parse_windows(windows, ("settle",))


# restorer start-up

def test_started_inside_and_outside_three_periods():
    time, value = square(10e6, 0.5, 3e-6, delay=1.05e-6)
    assert clockmeas.started(time, value, 1.8, 1e-6, 1.3e-6) == 1
    time, value = square(10e6, 0.5, 3e-6, delay=1.35e-6)
    assert clockmeas.started(time, value, 1.8, 1e-6, 1.3e-6) == 0


def test_started_needs_full_swing():
    time, value = square(10e6, 0.5, 3e-6, delay=1.05e-6, low=0.4, high=1.5)
    assert clockmeas.started(time, value, 1.8, 1e-6, 1.3e-6) == 0


def restorer_wave(folder, delay, columns=None):
    """A 10 MHz ring from 1 us and CKP following it from delay; 0.25 uA and 4 uA supplies."""
    time, ckp = square(10e6, 0.5, 3e-6, delay=delay)
    _, ring = square(10e6, 0.5, 3e-6, delay=1.0e-6, low=1.0, high=1.3)
    wave = {"time": time, "v(ckp)": np.where(time < delay, 0.0, ckp), "v(bp)": ring, "v(bn)": 2.3 - ring,
            "i(vrestorer)": np.full_like(time, -0.25e-6), "i(vcore)": np.full_like(time, -4e-6)}
    save(folder, "restorer.txt", {name: wave[name] for name in (columns or wave)})


def test_restorer_bench_current(tmp_path):
    restorer_wave(tmp_path, 1.05e-6)
    result = clockmeas.bench_restorer(tmp_path, 1e-6, 1.8)
    assert result["started"] == 1
    assert result["current_ua"] == pytest.approx(0.25, rel=1e-3)
    assert result["core_ua"] == pytest.approx(4.0, rel=1e-3)
    assert result["ring_mhz"] == pytest.approx(10.0, rel=1e-3)


def test_restorer_bench_late_start(tmp_path):
    restorer_wave(tmp_path, 1.45e-6)
    assert clockmeas.bench_restorer(tmp_path, 1e-6, 1.8)["started"] == 0


@pytest.mark.parametrize("missing", ["v(bp)", "i(vrestorer)", "i(vcore)"])
def test_restorer_bench_needs_every_column(tmp_path, missing):
    names = ["time", "v(ckp)", "v(bp)", "v(bn)", "i(vrestorer)", "i(vcore)"]
    restorer_wave(tmp_path, 1.05e-6, [name for name in names if name != missing])
    with pytest.raises(MeasureError):
        clockmeas.bench_restorer(tmp_path, 1e-6, 1.8)


# ring alone

def save_ring(folder, name, frequency, duty, stop, swap=False):
    time, high = square(frequency, duty, stop, low=1.0, high=1.3)
    low = 2.3 - high
    bp, bn = (low, high) if swap else (high, low)
    save(folder, name, {"time": time, "v(bp)": bp, "v(bn)": bn, "i(vdd)": np.full_like(time, -0.5e-6)})


def test_ring_point_known(tmp_path):
    save_ring(tmp_path, "ring_vdd_1.8.txt", 6e6, 0.45, 6e-6)
    row = clockmeas.ring_point(tmp_path / "ring_vdd_1.8.txt", 2.4e-6)
    assert row["f_mhz"] == pytest.approx(6.0, rel=1e-3)
    assert row["duty_pct"] == pytest.approx(45.0, abs=0.3)
    assert row["swing_v"] == pytest.approx(0.3, abs=1e-6)
    assert row["current_ua"] == pytest.approx(0.5, rel=1e-6)


def test_ring_duty_follows_the_phase(tmp_path):
    save_ring(tmp_path, "ring_vdd_1.8.txt", 6e6, 0.45, 6e-6, swap=True)
    assert clockmeas.ring_point(tmp_path / "ring_vdd_1.8.txt", 2.4e-6)["duty_pct"] == pytest.approx(55.0, abs=0.3)


def test_ring_record_needs_files_and_columns(tmp_path):
    with pytest.raises(MeasureError):
        clockmeas.ring_record(tmp_path, 2.4e-6)
    time, value = square(6e6, 0.5, 6e-6)
    save(tmp_path, "ring_vdd_1.8.txt", {"time": time, "v(bp)": value, "v(bn)": value})
    with pytest.raises(MeasureError):
        clockmeas.ring_record(tmp_path, 2.4e-6)


# CMOS pin levels

def write_pins(folder, cmos_hi=10e6, cmos_lo=1e6, idle=False):
    for band, rail, cmos, enable in (("hi", 10e6, cmos_hi, 0.2e-6), ("lo", 1e6, cmos_lo, 2e-6)):
        for drive, rate in (("rail", rail), ("cmos", cmos)):
            time, value = square(rate, 0.5, 30 / rail, step=1 / rail / 200, delay=enable + 0.1 / rail)
            if idle and drive == "cmos" and band == "lo":
                value = np.where(time < enable, square(rate, 0.5, 30 / rail, step=1 / rail / 200)[1], value)
            save(folder, f"pins_{drive}_{band}.txt", {"time": time, "v(clk)": value})


PIN_WINDOWS = "settle_hi=0.5e-6,settle_lo=5e-6,enable_hi=0.2e-6,enable_lo=2e-6"


@pytest.mark.parametrize("cmos_hi, cmos_lo, expected", [(10.2e6, 1e6, 2.0), (10e6, 0.97e6, 3.0),
                                                        (9.9e6, 1.005e6, 1.0), (10e6, 1.005e6, 0.5)])
def test_pins_bench_takes_the_larger_shift(tmp_path, cmos_hi, cmos_lo, expected):
    write_pins(tmp_path, cmos_hi, cmos_lo)
    result = clockmeas.run_bench("pins", tmp_path, 1.8, PIN_WINDOWS)
    assert result["shift_pct"] == pytest.approx(expected, abs=0.05)
    assert result["idle_edges"] == 0


def test_pins_bench_counts_edges_while_disabled(tmp_path):
    write_pins(tmp_path, idle=True)
    # the low range's idle clock rises once, at 1 us, before EN at 2 us
    assert clockmeas.run_bench("pins", tmp_path, 1.8, PIN_WINDOWS)["idle_edges"] == 1


def test_pins_bench_needs_all_four_runs(tmp_path):
    write_pins(tmp_path)
    (tmp_path / "pins_cmos_lo.txt").unlink()
    with pytest.raises(MeasureError):
        clockmeas.run_bench("pins", tmp_path, 1.8, PIN_WINDOWS)
