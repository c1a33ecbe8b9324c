import pathlib
import shutil

import pytest

from tools import datasheet_plots as plots
from tools.datasheet_plots import DataError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = pathlib.Path(__file__).parent / "cases" / "datasheet"
RESULTS = CASE / "results"
RECORDS = CASE / "records"
LIMITS = plots.load_limits([ROOT / "signoff" / "aon_vco.limits.toml", ROOT / "signoff" / "aon_vco.toml"])


def values_with(tmp_path, old, new):
    text = (RESULTS / "values.csv").read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new, 1))
    return path


def spec_folder(tmp_path, count=20):
    """A sign-off spec folder with the case values and count draws, every third one without a clock."""
    folder = tmp_path / "spec"
    folder.mkdir()
    shutil.copy(RESULTS / "values.csv", folder)
    for band in plots.RANGES:
        for index in range(1, count + 1):
            draw = folder / f"duty_{band}" / f"tt_sample_{index}"
            draw.mkdir(parents=True)
            if index % 3 == 0:
                text = f"clockmeas: duty_{band}: 0 rising edges between 1.6e-06 s and 2.6e-06 s, at least 3 needed\n"
            else:
                text = f"pct = {40 + index}\n"
            (draw / "post.log").write_text(text)
    return folder


# sign-off values

def test_reads_known_values():
    values = plots.load_values(RESULTS / "values.csv", LIMITS)
    assert len(values) == 11
    found = {(value["row"], value["where"]): value for value in values}
    assert found[("tune_lo_max", "slow temp=70 vdd=1.62")]["value"] == pytest.approx(1.2601)
    assert found[("tune_lo_max", "slow temp=70 vdd=1.62")]["temp_c"] == 70
    assert found[("tune_lo_max", "slow temp=70 vdd=1.62")]["vdd_v"] == pytest.approx(1.62)
    assert found[("tune_lo_max", "slow temp=70 vdd=1.98")]["vdd_v"] == pytest.approx(1.98)
    assert found[("current_hi", "tt")]["value"] == pytest.approx(2.7512)
    assert found[("current_hi", "tt")]["temp_c"] == 27
    assert found[("current_hi", "tt")]["vdd_v"] == pytest.approx(1.8)
    assert found[("duty_lo", "fast")]["corner"] == "fast"


def test_table_puts_worst_first():
    table = plots.results_table(plots.load_values(RESULTS / "values.csv", LIMITS), LIMITS)
    rows = [line for line in table.splitlines() if line.startswith("| tune_lo_max")]
    assert [row.split("|")[2].strip() for row in rows] == ["slow", "slow", "fast", "tt"]
    assert [row.split("|")[4].strip() for row in rows] == ["1.62", "1.98", "1.98", "1.62"]
    duty = [line for line in table.splitlines() if line.startswith("| duty_lo")]
    assert duty[0].split("|")[5].strip() == "53"
    assert duty[0].split("|")[4].strip() == "1.98"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        plots.load_values(tmp_path / "values.csv", LIMITS)


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where,value,netlist", "no column unit"),
    ("2.7512", "2.75x2", "not a number"),
    ("49.9", "nan", "not a finite number"),
    ("slow temp=70", "slow at 70", "is not 'corner'"),
    ("slow temp=70 vdd=1.62", "slow temp=70 vdd=1.6x", "is not 'corner'"),
    ("slow temp=70 vdd=1.62", "slow vdd=1.62 temp=70", "is not 'corner'"),
    ("slow temp=70 vdd=1.98", "slow temp=70 vdd=1.62", "appears twice"),
    ("fast temp=27", "hot temp=27", "not in the limits"),
    ("current_hi,tt,2.7512,uA", "current_top,tt,2.7512,uA", "no spec entry"),
    ("2.7512,uA,", "2.7512,mA,", "unit 'mA'"),
    ("duty_lo,slow,48.2,%,schematic", "duty_lo,slow,48.2,%", "fields where the header"),
    ("duty_lo,slow,", "duty_lo,tt,", "appears twice"),
])
def test_bad_values_fail(tmp_path, old, new, message):
    with pytest.raises(DataError, match=message):
        plots.load_values(values_with(tmp_path, old, new), LIMITS)


# mismatch draws

def test_draws_count_no_clock():
    assert plots.load_draws(RESULTS, "duty_hi", 4) == [pytest.approx(47.3), None, pytest.approx(52.0), None]
    lo = plots.load_draws(RESULTS, "duty_lo", 4)
    assert lo.count(None) == 3
    assert lo[1] == pytest.approx(38.6)


def test_draws_summary_counts():
    draws = {band: plots.load_draws(RESULTS, f"duty_{band}", 4) for band in plots.RANGES}
    text = plots.draws_summary(draws, LIMITS)
    assert "duty_hi_mismatch: 2 of 4 draws give no clock" in text
    assert "duty_lo_mismatch: 3 of 4 draws give no clock" in text
    assert "the other 2 lie between 47.3 and 52% (2 within 45 to 55%)" in text
    assert "the other gives 38.6% (0 within 45 to 55%)" in text


def test_missing_post_log_fails(tmp_path):
    shutil.copytree(RESULTS, tmp_path / "spec")
    (tmp_path / "spec" / "duty_hi" / "tt_sample_3" / "post.log").unlink()
    with pytest.raises(DataError, match="tt_sample_3/post.log: no such file"):
        plots.load_draws(tmp_path / "spec", "duty_hi", 4)


def test_draw_beyond_the_count_fails():
    with pytest.raises(DataError, match="tt_sample_4 beyond"):
        plots.load_draws(RESULTS, "duty_hi", 3)


@pytest.mark.parametrize("text, message", [
    ("", "neither"),
    ("Traceback (most recent call last):\n", "neither"),
    ("pct = 4x.1\n", "not a number"),
    ("pct = inf\n", "not a finite number"),
    ("pct = 47.1\npct = 48.2\n", "2 'pct =' lines"),
])
def test_bad_post_log_fails(tmp_path, text, message):
    shutil.copytree(RESULTS, tmp_path / "spec")
    (tmp_path / "spec" / "duty_lo" / "tt_sample_2" / "post.log").write_text(text)
    with pytest.raises(DataError, match=message):
        plots.load_draws(tmp_path / "spec", "duty_lo", 4)


# model records

def test_reads_synthetic_records():
    records = plots.load_records(RECORDS, LIMITS)
    tuning = records["tuning"]
    assert {point["source"] for point in tuning} == {"model", "extracted"}
    assert {point["corner"] for point in tuning} == {"tt", "slow", "fast"}
    assert all(0.2 <= point["vctrl_v"] <= 1.0 for point in tuning)


def record_with(tmp_path, name, old, new):
    folder = tmp_path / "records"
    shutil.copytree(RECORDS, folder)
    path = folder / f"{name}.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return folder


@pytest.mark.parametrize("name, old, new, message", [
    ("tuning", "# made-up", "made-up", "not a comment"),
    ("current", "vctrl_v,i_ua", "vctrl_v,current", "no column i_ua"),
    ("supply", "tt,0,lo,1.62,1.03430", "tt,0,lo,1.62,1.0z430", "not a number"),
    ("tuning", "tt,0,lo,0.20,", "tt,0,middle,0.20,", "not lo or hi"),
    ("tuning", ",model\n", ",guess\n", "not model or extracted"),
    ("current", "tt,0,lo,0.2,", "nokit,0,lo,0.2,", "not in the limits"),
])
def test_bad_records_fail(tmp_path, name, old, new, message):
    with pytest.raises(DataError, match=message):
        plots.load_records(record_with(tmp_path, name, old, new), LIMITS)


def test_missing_record_fails(tmp_path):
    shutil.copytree(RECORDS, tmp_path / "records")
    (tmp_path / "records" / "supply.csv").unlink()
    with pytest.raises(DataError, match="supply.csv: no such file"):
        plots.load_records(tmp_path / "records", LIMITS)


def test_range_without_points_fails(tmp_path):
    folder = tmp_path / "records"
    shutil.copytree(RECORDS, folder)
    lines = (folder / "current.csv").read_text().splitlines(keepends=True)
    (folder / "current.csv").write_text("".join(line for line in lines if ",hi," not in line))
    with pytest.raises(DataError, match="no points on the high range"):
        plots.load_records(folder, LIMITS)


# supply normalisation

def supply_point(band, vdd, frequency, source="model"):
    return {"corner": "tt", "temp_c": 27.0, "range": band, "vdd_v": vdd, "f_mhz": frequency, "source": source}


def test_supply_spread_per_range():
    low = [supply_point("lo", 1.62, 0.98), supply_point("lo", 1.8, 1.0), supply_point("lo", 1.98, 1.03)]
    high = [supply_point("hi", 1.62, 9.9), supply_point("hi", 1.8, 10.0), supply_point("hi", 1.98, 10.1)]
    assert plots.spread(low) == pytest.approx(5.0)
    assert plots.spread(high) == pytest.approx(2.0)
    shift = plots.relative(low)
    assert shift(("tt", 27.0, "model"), [1.62, 1.8], [0.98, 1.0]) == pytest.approx([-2.0, 0.0])


def test_supply_without_nominal_point_fails():
    points = [supply_point("lo", 1.62, 0.98), supply_point("lo", 1.98, 1.03)]
    with pytest.raises(DataError, match="no 1.8 V point"):
        plots.spread(points)


# figures and command line

def test_plots_are_small(tmp_path):
    records = plots.load_records(RECORDS, LIMITS)
    values = plots.load_values(RESULTS / "values.csv", LIMITS)
    draws = {band: plots.load_draws(RESULTS, f"duty_{band}", 4) for band in plots.RANGES}
    written = [
        plots.plot_tuning(records["tuning"], LIMITS, "Made-up records", tmp_path),
        plots.plot_current(records["current"], LIMITS, "Made-up records", tmp_path),
        plots.plot_supply(records["supply"], LIMITS, "Made-up records", tmp_path),
        plots.plot_duty(values, draws, LIMITS, "case", "made-up records", tmp_path),
    ]
    assert sorted(path.name for path in tmp_path.glob("*.png")) == sorted(path.name for path in written)
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 150 * 1024


def test_command_line_writes_figures_and_table(tmp_path, capsys):
    spec = spec_folder(tmp_path)
    out = tmp_path / "figures"
    status = plots.main(["--spec", str(spec), "--records", str(RECORDS), "--out", str(out),
                         "--run", "case", "--kind", "made-up records"])
    assert status == 0
    assert len(list(out.glob("datasheet_*.png"))) == 4
    printed = capsys.readouterr().out
    assert "| tune_lo_max | slow | 70 | 1.62 | 1.2601 | MHz | at least 1.25 |" in printed
    assert "duty_hi_mismatch: 6 of 20 draws give no clock" in printed


def test_check_writes_nothing(tmp_path, capsys):
    spec = spec_folder(tmp_path)
    out = tmp_path / "figures"
    assert plots.main(["--spec", str(spec), "--records", str(RECORDS), "--out", str(out), "--check"]) == 0
    assert not out.exists()


def test_command_line_fails_on_missing_draw(tmp_path, capsys):
    spec = spec_folder(tmp_path, count=19)
    assert plots.main(["--spec", str(spec), "--records", str(RECORDS), "--check"]) == 1
    assert "tt_sample_20/post.log: no such file" in capsys.readouterr().err


def test_figures_need_run_and_kind(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["--spec", str(tmp_path), "--records", str(RECORDS), "--run", "case"])


def test_records_from_two_runs_fail(tmp_path):
    for name in ("tuning", "current", "supply"):
        text = (RECORDS / f"{name}.csv").read_text()
        if name == "supply":
            text = text.replace("# made-up", "# other run, made-up", 1)
        (tmp_path / f"{name}.csv").write_text(text)
    assert plots.records_origin(RECORDS).startswith("Made-up")
    with pytest.raises(plots.DataError):
        plots.records_origin(tmp_path)
