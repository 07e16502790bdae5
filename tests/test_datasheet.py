import pytest

from celtam import datasheet, sweeps
from celtam.measure import MeasurementError


# ROW JUDGEMENT

@pytest.mark.parametrize("order", [1, -1])
def test_floor_row_takes_the_lowest_corner_in_either_order(order):
    entries = [("tt", 12.6, "dB"), ("fast_hot", 12.1, "dB"), ("slow_cold", 12.9, "dB")][::order]
    value, where, margin, status = datasheet.judge({"name": "gain", "min": 12}, entries)
    assert (value, where, status) == (12.1, "fast_hot", "met")
    assert margin == pytest.approx(0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_ceiling_row_takes_the_highest_corner_and_misses(order):
    entries = [("tt", 0.4, "dB"), ("slow_hot", 1.3, "dB")][::order]
    value, where, margin, status = datasheet.judge({"name": "model_agreement", "max": 1.0}, entries)
    assert (value, where, status) == (1.3, "slow_hot", "unmet")
    assert margin == pytest.approx(-0.3)


def test_row_without_figures_is_not_measured():
    assert datasheet.judge({"name": "dynamic_range", "min": 32}, [("tt", None, "dB")])[3] == "not measured"


def test_stretch_row_says_so():
    assert datasheet.judge({"name": "x", "min": 200, "stretch": True}, [("tt", 161.0, "mV")])[3] == "unmet (stretch)"


def test_values_file_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,twelve,dB,schematic\n")
    with pytest.raises(MeasurementError):
        datasheet.read_values(path)
    path.write_text("a,b\n1,2\n")
    with pytest.raises(MeasurementError):
        datasheet.read_values(path)


def test_values_file_known_rows(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,12.6,dB,schematic\ngain,fast_hot,12.1,dB,schematic\n"
                    "dynamic_range,tt,,dB,schematic\n")
    values = datasheet.read_values(path)
    assert values["gain"] == [("tt", 12.6, "dB"), ("fast_hot", 12.1, "dB")]
    assert values["dynamic_range"] == [("tt", None, "dB")]


# SWEEP LOGS

def test_sweep_log_figures_and_error(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("point   25.00 mV   +0.00 %\nruns = 7\nrange_mv = 161.40\nerror: ngspice failed on x.sp (exit 1)\n")
    found, error = sweeps.figures(log)
    assert found == {"runs": 7.0, "range_mv": 161.4}
    assert error == "ngspice failed on x.sp (exit 1)"


def test_sweep_log_missing_is_a_failure(tmp_path):
    assert sweeps.failure(tmp_path / "command.log") == "failed: no command.log"


# MISMATCH

def test_mismatch_section_per_corner_with_three_sigma():
    rows = [{"corner": "tt", "sample": str(k), "range_mv": str(value), "status": "ok"}
            for k, value in enumerate((158.0, 160.0, 162.0), 1)]
    rows += [{"corner": "slow_hot", "sample": "1", "range_mv": "151.0", "status": "ok"},
             {"corner": "slow_hot", "sample": "2", "range_mv": "149.0", "status": "ok"},
             {"corner": "slow_hot", "sample": "3", "range_mv": "", "status": "failed: ngspice exit 1"}]
    lines = datasheet.mismatch_section(rows, ["command: make sweeps-mismatch", "source: extracted"])
    assert "| tt | 3 | 3 | 160.0 mV | 2.00 mV | 158.0 mV | 154.0 mV | 0 |" in lines
    assert "| slow_hot | 3 | 2 | 150.0 mV | 1.41 mV | 149.0 mV | 145.8 mV | 1 |" in lines
    assert any("failed: ngspice exit 1" in line for line in lines)


def test_mismatch_section_old_record_is_of_tt_and_missing_corner_says_so():
    rows = [{"sample": "1", "range_mv": "160.0", "status": "ok"}, {"sample": "2", "range_mv": "162.0", "status": "ok"}]
    lines = datasheet.mismatch_section(rows, [])
    assert any(line.startswith("| tt | 2 | 2 | 161.0 mV") for line in lines)
    assert "| slow_hot | not recorded |||||||" in lines


def test_mismatch_record_of_an_earlier_design_says_so():
    rows = [{"sample": "1", "range_mv": "160.0", "status": "ok"}, {"sample": "2", "range_mv": "162.0", "status": "ok"}]
    earlier = datasheet.mismatch_section(rows, ["source: extracted core"], design_source="extracted core, buffer")
    current = datasheet.mismatch_section(rows, ["source: extracted core"], design_source="extracted core")
    assert any("earlier design" in line for line in earlier)
    assert not any("earlier design" in line for line in current)


# POWER-DOWN

def test_power_section_gives_each_corner_and_its_failure():
    good = {name: "1.5" for name, _, _ in datasheet.POWER_COLUMNS}
    rows = [{"corner": "tt", **good, "status": "ok"},
            {"corner": "fast_hot", **{name: "" for name in good}, "status": "failed: ngspice exit 1"}]
    lines = datasheet.power_section(rows, ["command: make sweeps-power", "source: extracted"])
    assert lines[2] == "| tt | " + " | ".join("1.5" for _ in datasheet.POWER_COLUMNS) + " |"
    assert lines[3].startswith("| fast_hot | failed: ngspice exit 1 |")
    assert lines[3].count("|") == lines[2].count("|")


@pytest.mark.parametrize("argument", ["celtam", "celtam_top=build/values.csv", "celtam="])
def test_values_argument_garbled_fails(argument):
    with pytest.raises(SystemExit):
        datasheet.main(["--values", argument])


def test_values_missing_config_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.build({"celtam": tmp_path / "values.csv"})
