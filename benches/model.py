#!/usr/bin/env python3
"""Peak SNDR of the real-number model with this corner's op-amp gains, CDS residue and noise."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import decks, model, spectrum  # noqa: E402

LENGTH = 2**17
SIGNAL_HZ = 250.0
LEVELS_DBFS = (-60, -50, -40, -30, -20, -15, -12, -10, -8, -7, -6, -5, -4, -3, -2, -1, 0)


def sweep(parameters, folder):
    frequency = spectrum.coherent_frequency(SIGNAL_HZ, LENGTH)
    results = []
    for index, level in enumerate(LEVELS_DBFS):
        amplitude = parameters["VREF"] * 10 ** (level / 20)
        run = model.run_model(LENGTH, amplitude=amplitude, frequency=frequency,
                              parameters=dict(parameters, SEED=parameters["SEED"] + index),
                              workdir=folder)
        result = spectrum.sndr(run.decisions, signal_hz=frequency)
        results.append((level, result["sndr_db"], run))
        print(f"{level:4d} dBFS: SNDR {result['sndr_db']:6.2f} dB, y1 {run.y1_min:+.4f} to "
              f"{run.y1_max:+.4f} V, y2 {run.y2_min:+.4f} to {run.y2_max:+.4f} V", flush=True)
    return results


def main():
    # block figures at this corner, one ngspice run at a time
    try:
        header, netlist, workdir, seed = decks.signoff_environment("build/model")
        parameters, summary = decks.corner_parameters(header, netlist, workdir, seed=seed)
    except decks.BenchError as failure:
        print(f"error: {failure}")
        return 1
    for name, value in parameters.items():
        print(f"parameter {name}: {value:.9g}")

    try:
        results = sweep(parameters, workdir / "icarus")
    except (RuntimeError, ValueError) as failure:
        print(f"error: model run failed: {failure}")
        return 1

    level, best, run = max(results, key=lambda row: row[1])

    # records for the datasheet plots
    with open(workdir / "sweep.txt", "w") as table:
        table.write("level_dbfs sndr_db\n")
        table.writelines(f"{row[0]} {row[1]:.3f}\n" for row in results)
    for name, record in (("bits_peak.txt", run), ("bits_6dbfs.txt", next(row[2] for row in results if row[0] == -6))):
        (workdir / name).write_text("".join(str(int(bit)) for bit in record.bits) + "\n")
    near_full = next(row for row in results if row[0] == -3)
    for name, value in summary.items():
        print(f"{name} = {value:.5f}")
    print(f"sndr_peak_db = {best:.3f}")
    print(f"peak_dbfs = {level}")
    print(f"y1_max_v = {run.y1_max:.5f}")
    print(f"y1_min_v = {run.y1_min:.5f}")
    print(f"y2_max_v = {run.y2_max:.5f}")
    print(f"y2_min_v = {run.y2_min:.5f}")
    print(f"sndr_3dbfs_db = {near_full[1]:.3f}")
    print(f"y1_max_3dbfs_v = {near_full[2].y1_max:.5f}")
    print(f"y1_min_3dbfs_v = {near_full[2].y1_min:.5f}")
    print(f"y2_max_3dbfs_v = {near_full[2].y2_max:.5f}")
    print(f"y2_min_3dbfs_v = {near_full[2].y2_min:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
