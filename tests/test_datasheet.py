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


def write_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_rows_left_out_are_read_from_their_runs(tmp_path):
    row = {"name": "offset", "max": 1, "unit": "mV", "figure": "cds_offset.offset_abs_mv"}
    write_run(tmp_path / "cds_offset/typ_1p20V_27C_sample_1", "offset_abs_mv = 0.02\n")
    write_run(tmp_path / "cds_offset/typ_1p20V_27C_sample_2", "run stopped at 2e-05 s\n")
    write_run(tmp_path / "cds_offset/typ_1p20V_27C_sample_3", "offset_abs_mv = 0.05\noffset_abs_mv = 0.04\n")
    write_run(tmp_path / "cds_offset/slow_1p08V_0C_sample_1", "timestep too small\n")
    found = datasheet.run_values(tmp_path, row)
    assert found == {"typ_1p20V_27C": ([0.02, 0.04], 1), "slow_1p08V_0C": ([], 1)}
    assert datasheet.table({"offset": row}, {}, tmp_path) == [
        "| offset | at most 1 mV | 0.04 (1 of 3 runs stopped) | stopped | not run | extracted |"]


def test_garbled_run_value_fails(tmp_path):
    row = {"name": "mean", "min": 0.49, "max": 0.51, "figure": "modulator.bitstream_mean"}
    write_run(tmp_path / "modulator/typ_1p20V_27C", "bitstream_mean = nan?\n")
    with pytest.raises(ValueError):
        datasheet.run_values(tmp_path, row)
