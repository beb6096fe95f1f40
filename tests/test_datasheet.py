import pytest

from tools import datasheet

MAX_ROW = {"name": "power", "max": 100, "unit": "uW", "figure": "modulator.supply_uw"}
MIN_ROW = {"name": "gain", "min": 60, "unit": "dB", "figure": "ota1.gain_db"}
BAND_ROW = {"name": "mean", "min": 0.48, "max": 0.52}


@pytest.mark.parametrize("values", [[10.0, 90.0, 30.0], [90.0, 30.0, 10.0]])
def test_worst_of_a_maximum_is_the_largest(values):
    assert datasheet.worst(MAX_ROW, values) == 90.0


@pytest.mark.parametrize("values", [[88.0, 61.0, 75.0], [61.0, 88.0, 75.0]])
def test_worst_of_a_minimum_is_the_smallest(values):
    assert datasheet.worst(MIN_ROW, values) == 61.0


@pytest.mark.parametrize("values", [[0.505, 0.488], [0.488, 0.505]])
def test_worst_of_a_band_is_nearest_an_edge(values):
    assert datasheet.worst(BAND_ROW, values) == 0.488


def test_values_grouped_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "gain,typ_1p20V_27C,80,dB,schematic\n"
                    "gain,slow_1p08V_0C sample 3,70,dB,schematic\n"
                    "gain,slow_1p08V_0C sample 4,65,dB,schematic\n")
    values = datasheet.read_values(path)
    assert values == {"gain": {"typ_1p20V_27C": [80.0], "slow_1p08V_0C": [70.0, 65.0]}}
    assert datasheet.table({"gain": MIN_ROW}, values) == ["| gain | at least 60 dB | 80 | 65 | not run | extracted |"]


@pytest.mark.parametrize("text", ["", "row,where\n", "row,where,value\ngain,typ_1p20V_27C,\n",
                                  "row,where,value\ngain,typ_1p20V_27C,fast\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(OSError):
        datasheet.read_values(tmp_path / "values.csv")


def test_unknown_bench_has_no_view():
    with pytest.raises(ValueError):
        datasheet.view({"name": "gain", "figure": "nobench.gain_db"})
