import pytest

from tools import plots

HEADER = "cycle y2_v y1_v bs\n"


def test_reads_cycles(tmp_path):
    path = tmp_path / "cycles.txt"
    path.write_text(HEADER + "0 0.1 -0.2 1\n1 -0.05 0.1 0\n")
    rows = plots.read_cycles(path)
    assert rows == [(0, 0.1, -0.2, 1), (1, -0.05, 0.1, 0)]


@pytest.mark.parametrize("text", ["", HEADER, HEADER + "0 0.1 1\n", HEADER + "0 0.1 0.2 2\n",
                                  "cycle y1_v y2_v bs\n0 0.1 0.2 1\n"])
def test_garbled_cycles_fail(tmp_path, text):
    path = tmp_path / "cycles.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.read_cycles(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        plots.read_cycles(tmp_path / "none.txt")


def test_plot_written(tmp_path):
    rows = [(n, 0.01 * n, -0.01 * n, n % 2) for n in range(8)]
    plots.plot_cycles(rows, "test", tmp_path / "plot.png")
    assert (tmp_path / "plot.png").stat().st_size > 1000


def test_reads_wrdata(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" 1.0 88.0 1.0 179.0\n 10.0 87.0 10.0 170.0\n")
    assert plots.read_wrdata(path, 2) == [[1.0, 88.0, 179.0], [10.0, 87.0, 170.0]]


@pytest.mark.parametrize("text", ["", "1.0 88.0 1.0\n", "1.0 88.0 1.0 nan?\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.read_wrdata(path, 2)


def test_reads_signed_figure(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("offset_mv = -0.0312\noffset_abs_mv = 0.0312\n")
    assert plots.read_figure(path, "offset_mv") == -0.0312
    assert plots.read_figure(path, "offset_abs_mv") == 0.0312


@pytest.mark.parametrize("text", ["", "offset_abs_mv = 0.03\n", "offset_mv = stopped\n"])
def test_missing_figure_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.read_figure(path, "offset_mv")


def test_offset_samples_count_stopped_runs(tmp_path):
    stopped_log = "error: cds_offset: chunk 1 from 34.648 us stopped at every step limit\n"
    for sample, text in ((1, "offset_mv = 0.02\n"), (2, stopped_log), (3, "offset_mv = -0.04\n")):
        folder = tmp_path / f"typ_sample_{sample}"
        folder.mkdir()
        (folder / "command.log").write_text(text)
    values, stopped = plots.offset_samples(tmp_path / "typ")
    assert sorted(values) == [-0.04, 0.02]
    assert stopped == 1


@pytest.mark.parametrize("values, expected", [([170.0, -175.0, -160.0], [170.0, 185.0, 200.0]),
                                              ([-170.0, 175.0, 160.0], [-170.0, -185.0, -200.0])])
def test_phase_unwrapped_both_ways(values, expected):
    assert plots.unwrap_degrees(values) == pytest.approx(expected)


def test_reads_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("level_dbfs sndr_db\n-60 20.5\n-3 80.1\n")
    assert plots.read_sweep(path) == [(-60.0, 20.5), (-3.0, 80.1)]


@pytest.mark.parametrize("text", ["", "level_dbfs sndr_db\n", "level sndr\n-3 80\n",
                                  "level_dbfs sndr_db\n-3\n", "level_dbfs sndr_db\n-3 8o\n"])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.read_sweep(path)


def test_bits_map_to_decisions(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1101\n")
    assert plots.read_bits(path) == [1, 1, -1, 1]


@pytest.mark.parametrize("text", ["", "\n", "1102\n", "1 0\n"])
def test_garbled_bits_fail(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.read_bits(path)


def test_corner_folder_prefers_the_plain_run(tmp_path):
    for name in ("typ_1p20V_27C", "typ_1p20V_27C_temp_0_vdd_1.08", "slow_1p08V_0C_temp_0_vdd_1.32",
                 "slow_1p08V_0C_temp_0_vdd_1.08"):
        (tmp_path / name).mkdir()
    assert plots.corner_folder(tmp_path, "typ_1p20V_27C") == tmp_path / "typ_1p20V_27C"
    assert plots.corner_folder(tmp_path, "slow_1p08V_0C") == tmp_path / "slow_1p08V_0C_temp_0_vdd_1.08"
    with pytest.raises(ValueError):
        plots.corner_folder(tmp_path, "fast_1p32V_70C")
