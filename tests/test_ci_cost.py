import json
import os

import pytest

from tools import ci_cost

T0 = 1_800_000_000.0


def make_run(config, relative, start, minutes, command="run.log.cmd"):
    folder = config / relative
    folder.mkdir(parents=True, exist_ok=True)
    (folder / command).write_text("ngspice -b run.sp\n")
    os.utime(folder / command, (start, start))
    log = folder / command.replace(".cmd", "")
    log.write_text("x = 1\n")
    os.utime(log, (start + 60 * minutes, start + 60 * minutes))


def make_config(build, name, runs, faults_seconds=120.0, status="pass", wall=600, cpu=1800):
    config = build / "signoff" / name
    config.mkdir(parents=True)
    for relative, minutes in runs:
        make_run(config, relative, T0, minutes)
    checks = {"spec": {"status": "pass", "seconds": 10.0},
              "faults": {"status": status, "seconds": faults_seconds}}
    (config / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": checks}))
    times = build / "ci"
    times.mkdir(parents=True, exist_ok=True)
    (times / f"{name}.time").write_text(f"{wall} {cpu - 100} 100\n")


def test_known_costs(tmp_path):
    make_config(tmp_path, "big", [("spec/modulator/slow", 44.0), ("spec/modulator/typ", 41.5),
                                  ("spec/pd/typ", 17.0), ("faults/slip/run/spec/bias_wake/fast", 0.5)],
                faults_seconds=150.0, wall=3000, cpu=18000)
    make_config(tmp_path, "small", [("spec/gain/typ", 2.0)], status="n/a", faults_seconds=0.0,
                wall=60, cpu=120)
    lines = ci_cost.report(["big", "small"], tmp_path, tmp_path / "ci", started=T0, now=T0 + 3300)
    assert lines[0] == ("configuration big: 50.0 min of wall time, 300.0 core-minutes, "
                        "faults stage 2.5 min")
    assert lines[1].endswith("2.0 core-minutes, no fault listed")
    assert lines[2] == "longest 5 of 5 runs:"
    assert lines[3].split() == ["44.0", "min", "big", "spec/modulator/slow"]
    assert lines[4].split()[0] == "41.5"
    assert lines[7].split()[-1] == "faults/slip/run/spec/bias_wake/fast"
    assert lines[-2] == "sign-off CPU: 302.0 core-minutes"
    assert lines[-1] == "CI wall time so far: 55.0 min"


def test_longest_is_found_in_either_order(tmp_path):
    for order, name in (((3.0, 9.0), "a"), ((9.0, 3.0), "b")):
        make_config(tmp_path, name, [("spec/x/one", order[0]), ("spec/x/two", order[1])])
        lines = ci_cost.report([name], tmp_path, tmp_path / "ci")
        assert lines[2].split()[0] == "9.0"
        assert lines[3].split()[0] == "3.0"


def test_command_bench_folder_counts_its_newest_file(tmp_path):
    config = tmp_path / "signoff" / "c"
    make_run(config, "spec/pd/typ", T0, 1.0, command="command.log.cmd")
    chunk = config / "spec/pd/typ/chunks/chunk03_0.log"
    chunk.parent.mkdir()
    chunk.write_text("")
    os.utime(chunk, (T0 + 600, T0 + 600))
    assert ci_cost.run_folders(config) == [("spec/pd/typ", pytest.approx(10.0))]


def test_exit_status_line_of_time_is_skipped(tmp_path):
    path = tmp_path / "x.time"
    path.write_text("Command exited with non-zero status 1\n61.5 100.25 20.5\n")
    assert ci_cost.read_time_file(path) == (61.5, pytest.approx(120.75))


@pytest.mark.parametrize("text", ["", "61.5 100.25\n", "61.5 l00.25 20.5\n", "nan 1 1\n", "-3 1 1\n"])
def test_garbled_time_file_fails(tmp_path, text):
    path = tmp_path / "x.time"
    path.write_text(text)
    with pytest.raises(ci_cost.CostError):
        ci_cost.read_time_file(path)


def test_missing_pieces_fail(tmp_path):
    make_config(tmp_path, "a", [("spec/x/one", 1.0)])
    with pytest.raises(ci_cost.CostError):
        ci_cost.report(["a", "b"], tmp_path, tmp_path / "ci")
    (tmp_path / "ci" / "a.time").unlink()
    with pytest.raises(ci_cost.CostError):
        ci_cost.report(["a"], tmp_path, tmp_path / "ci")


def test_report_without_faults_check_fails(tmp_path):
    make_config(tmp_path, "a", [("spec/x/one", 1.0)])
    (tmp_path / "signoff/a/report.json").write_text(json.dumps({"checks": {"spec": {}}}))
    with pytest.raises(ci_cost.CostError):
        ci_cost.report(["a"], tmp_path, tmp_path / "ci")
    (tmp_path / "signoff/a/report.json").write_text("{")
    with pytest.raises(ci_cost.CostError):
        ci_cost.report(["a"], tmp_path, tmp_path / "ci")


def test_configuration_without_runs_fails(tmp_path):
    make_config(tmp_path, "a", [])
    with pytest.raises(ci_cost.CostError):
        ci_cost.report(["a"], tmp_path, tmp_path / "ci")


def test_main_prints_and_fails_plainly(tmp_path, capsys):
    assert ci_cost.main(["nothing", "--build", str(tmp_path), "--times", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("sign-off cost unreadable")
