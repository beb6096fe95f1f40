"""Wall time and CPU of a sign-off, read from signoff's run folders and /usr/bin/time."""

import argparse
import json
import math
import sys
import time
from pathlib import Path

LONGEST = 5
COMMAND_FILES = ("run.log.cmd", "command.log.cmd")


class CostError(Exception):
    pass


def read_time_file(path):
    """Wall, user and system seconds from the file that /usr/bin/time -f '%e %U %S' -o wrote."""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"{path}: no time file")
    # /usr/bin/time puts 'Command exited with non-zero status N' above the figures
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise CostError(f"{path}: empty time file")
    fields = lines[-1].split()
    if len(fields) != 3:
        raise CostError(f"{path}: garbled time line {lines[-1]!r}")
    try:
        wall, user, system = (float(field) for field in fields)
    except ValueError:
        raise CostError(f"{path}: garbled time line {lines[-1]!r}") from None
    if not all(math.isfinite(value) and value >= 0 for value in (wall, user, system)):
        raise CostError(f"{path}: impossible time line {lines[-1]!r}")
    return wall, user + system


def faults_seconds(report_path):
    """Seconds of the faults check in a report.json, and whether any fault was listed."""
    report_path = Path(report_path)
    if not report_path.is_file():
        raise CostError(f"{report_path}: no report")
    try:
        report = json.loads(report_path.read_text())
        faults = report["checks"]["faults"]
        seconds = float(faults["seconds"])
        status = faults["status"]
    except (ValueError, KeyError, TypeError):
        raise CostError(f"{report_path}: no faults check with its seconds") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise CostError(f"{report_path}: faults took {seconds} s")
    return seconds, status != "n/a"


def run_folders(config_folder):
    """(label, minutes) of every simulation run under a configuration's sign-off folder.

    signoff writes the command line of each run beside its log as it starts, so a
    run lasts from that file's time to the newest file in its folder.
    """
    config_folder = Path(config_folder)
    runs = []
    for name in COMMAND_FILES:
        for command in config_folder.rglob(name):
            folder = command.parent
            relative = folder.relative_to(config_folder)
            if "spec" not in relative.parts:
                continue
            start = command.stat().st_mtime
            end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
            runs.append((str(relative), (end - start) / 60))
    return runs


def report(names, build="build", time_folder="build/ci", started=None, now=None):
    """The cost lines of the sign-off of the named configurations."""
    build, time_folder = Path(build), Path(time_folder)
    lines, runs, total_cpu = [], [], 0.0
    for name in names:
        wall, cpu = read_time_file(time_folder / f"{name}.time")
        folder = build / "signoff" / name
        seconds, listed = faults_seconds(folder / "report.json")
        found = run_folders(folder)
        if not found:
            raise CostError(f"{folder}: no simulation run")
        runs += [(minutes, f"{name} {label}") for label, minutes in found]
        total_cpu += cpu
        faults = f"faults stage {seconds / 60:.1f} min" if listed else "no fault listed"
        lines.append(f"configuration {name}: {wall / 60:.1f} min of wall time, {cpu / 60:.1f} core-minutes, "
                     f"{faults}")
    if not names:
        raise CostError("no configuration")
    runs.sort(key=lambda run: run[0], reverse=True)
    lines.append(f"longest {min(LONGEST, len(runs))} of {len(runs)} runs:")
    lines += [f"  {minutes:6.1f} min  {label}" for minutes, label in runs[:LONGEST]]
    lines.append(f"sign-off CPU: {total_cpu / 60:.1f} core-minutes")
    if started is not None:
        elapsed = ((now if now is not None else time.time()) - started) / 60
        lines.append(f"CI wall time so far: {elapsed:.1f} min")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="+", help="configuration names, as signoff/NAME.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--times", default="build/ci", help="folder of NAME.time files")
    parser.add_argument("--started", type=float, help="epoch seconds at which CI started")
    args = parser.parse_args(argv)
    try:
        lines = report(args.names, args.build, args.times, args.started)
    except CostError as failure:
        print(f"sign-off cost unreadable: {failure}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
