#!/usr/bin/env python3
"""Datasheet plots from the files that a sign-off run leaves in its run folders."""

import argparse
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from tools import spectrum  # noqa: E402
from tools.decks import last_figure, read_cycles  # noqa: E402


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def plot_cycles(rows, title, out):
    cycles = [r[0] for r in rows]
    figure, (states, bits) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2),
                                          gridspec_kw={"height_ratios": [3, 1]})
    states.step(cycles, [r[2] for r in rows], where="post", label="y1 (end of phi2)")
    states.step(cycles, [r[1] for r in rows], where="post", label="y2 (at the decision)")
    states.set_ylabel("differential (V)")
    states.legend(loc="upper right", fontsize=8)
    states.grid(alpha=0.3)
    states.set_title(title, fontsize=10)
    bits.step(cycles, [r[3] for r in rows], where="post", color="k")
    bits.set_ylabel("BS")
    bits.set_xlabel("counted cycle")
    bits.set_yticks([0, 1])
    save(figure, out)


def read_wrdata(path, vectors):
    """Columns of an ngspice wrdata file: the scale, then one value a vector."""
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().split("\n"), start=1):
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None
        if len(fields) != 2 * vectors:
            raise ValueError(f"{path}:{number}: expected {2 * vectors} fields, got {len(fields)}")
        rows.append([fields[0]] + fields[1::2])
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def read_figure(path, name):
    """The value that a run log prints as 'name = number'."""
    try:
        value = last_figure(pathlib.Path(path).read_text(errors="replace"), name)
    except ValueError as failure:
        raise ValueError(f"{path}: {failure}") from None
    if value is None:
        raise ValueError(f"{path}: no {name}")
    return value


def unwrap_degrees(values):
    out, offset = [], 0.0
    for index, value in enumerate(values):
        if index:
            step = value + offset - out[-1]
            offset -= 360.0 * round(step / 360.0)
        out.append(value + offset)
    return out


def plot_loop(curves, out, lowest_hz=1e3):
    """Loop gain and phase from the phase-margin vectors (180 degrees plus the phase).

    The bench's DC holds shape the loop below about 1 kHz, so the plot starts there.
    """
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.6))
    for label, rows in curves:
        rows = [r for r in rows if r[0] >= lowest_hz]
        frequency = [r[0] for r in rows]
        gain.semilogx(frequency, [r[1] for r in rows], label=label)
        phase.semilogx(frequency, unwrap_degrees([r[2] - 180 for r in rows]), label=label)
    gain.axhline(0, color="k", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)")
    gain.grid(alpha=0.3, which="both")
    gain.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3, which="both")
    save(figure, out)


def plot_startup(curves, out):
    figure, (supply, bias) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2))
    for label, rows in curves:
        time_us = [1e6 * r[0] for r in rows]
        supply.plot(time_us, [r[1] for r in rows], label=label)
        bias.plot(time_us, [1e6 * r[2] for r in rows], label=label)
    supply.set_ylabel("VDD (V)")
    supply.grid(alpha=0.3)
    supply.legend(fontsize=8)
    bias.set_ylabel("IB1 (uA)")
    bias.set_xlabel("time (us)")
    bias.grid(alpha=0.3)
    save(figure, out)


def plot_offsets(groups, out):
    figure, axes = plt.subplots(figsize=(7, 3.4))
    axes.hist([values for _, values in groups], bins=16, label=[label for label, _ in groups])
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("samples")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out)


CORNER_LABELS = {"typ_1p20V_27C": "typical", "slow_1p08V_0C": "slow", "fast_1p32V_70C": "fast"}
OWN_CONDITIONS = {"typ_1p20V_27C": "temp_27_vdd_1.2", "slow_1p08V_0C": "temp_0_vdd_1.08",
                  "fast_1p32V_70C": "temp_70_vdd_1.32"}


def corner_folder(bench, corner):
    """A bench's run at the corner's own supply and temperature; benches swept over
    supply and temperature have no plain corner folder."""
    for folder in (bench / corner, bench / f"{corner}_{OWN_CONDITIONS[corner]}"):
        if folder.is_dir():
            return folder
    raise ValueError(f"{bench}: no run at {corner}")


def offset_samples(folder):
    """Signed offsets of the mismatch runs that printed one; runs that stopped are counted apart."""
    values, stopped = [], 0
    for run in sorted(folder.parent.glob(folder.name + "_sample_*")):
        try:
            values.append(read_figure(run / "command.log", "offset_mv"))
        except ValueError:
            stopped += 1
    return values, stopped


def read_sweep(path):
    """(level in dBFS, SNDR in dB) rows of the model bench's sweep.txt."""
    lines = pathlib.Path(path).read_text().split("\n")
    if not lines or lines[0].split() != ["level_dbfs", "sndr_db"]:
        raise ValueError(f"{path}: not a sweep file")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            level, value = (float(field) for field in line.split())
        except ValueError:
            raise ValueError(f"{path}:{number}: garbled line {line!r}") from None
        rows.append((level, value))
    if not rows:
        raise ValueError(f"{path}: no levels")
    return rows


def read_bits(path):
    text = pathlib.Path(path).read_text().strip()
    if not text or set(text) - {"0", "1"}:
        raise ValueError(f"{path}: not a bitstream")
    return [2 * int(bit) - 1 for bit in text]


def plot_sweep(curves, out):
    figure, axes = plt.subplots(figsize=(7, 3.6))
    for label, rows in curves:
        axes.plot([r[0] for r in rows], [r[1] for r in rows], marker="o", markersize=3, label=label)
    axes.axhline(78, color="k", linewidth=0.8, linestyle="--", label="limit, 78 dB")
    axes.set_xlabel("input (dBFS)")
    axes.set_ylabel("SNDR in 1 kHz (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out)


def plot_spectra(records, out, sample_rate=256e3):
    figure, axes = plt.subplots(figsize=(7, 3.8))
    for label, bits in records:
        power = spectrum.power_spectrum(bits)
        frequency = [index * sample_rate / len(bits) for index in range(len(power))]
        axes.semilogx(frequency[1:], [10 * math.log10(value + 1e-30) for value in power[1:]],
                      linewidth=0.6, label=label)
    axes.axvline(1e3, color="k", linewidth=0.8, linestyle="--")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dB, BS as +-1)")
    axes.set_ylim(-200, 0)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off output folder, e.g. build/signoff/zap_hush")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)

    run, out = pathlib.Path(args.run) / "spec", pathlib.Path(args.out)

    # modulator states
    rows = read_cycles(run / "modulator/typ_1p20V_27C/cycles.txt")
    mean = sum(2 * r[3] - 1 for r in rows) / len(rows)
    shown = rows[:64]
    plot_cycles(shown, f"typical, +0.2 V in, first {len(shown)} of {len(rows)} cycles, mean {mean:.4f}",
                out / "modulator_typ.png")

    # OTA1 loop in both phases at each corner
    curves = []
    for corner, label in CORNER_LABELS.items():
        loop = read_wrdata(run / "ota1" / corner / "ota1_loop.txt", 4)
        curves.append((f"{label}, phi1", [[r[0], r[1], r[2]] for r in loop]))
        curves.append((f"{label}, phi2", [[r[0], r[3], r[4]] for r in loop]))
    plot_loop(curves, out / "ota1_loop.png")

    # bias start-up from the 10 us ramp
    plot_startup([(label, read_wrdata(corner_folder(run / "bias_startup", corner) / "startup_10e-6", 2))
                  for corner, label in CORNER_LABELS.items()], out / "bias_startup.png")

    # offset of the mismatch samples
    groups = []
    for corner in ("typ_1p20V_27C", "slow_1p08V_0C"):
        values, stopped = offset_samples(run / "cds_offset" / corner)
        if not values:
            raise ValueError(f"no offset samples at {corner}")
        groups.append((f"{CORNER_LABELS[corner]}, {len(values)} samples ({stopped} stopped)", values))
    plot_offsets(groups, out / "cds_offset.png")

    # the model's SNDR against level, and its spectra at typical
    plot_sweep([(label, read_sweep(run / "model" / corner / "sweep.txt"))
                for corner, label in CORNER_LABELS.items()], out / "model_sndr.png")
    typical = run / "model" / "typ_1p20V_27C"
    plot_spectra([("peak level", read_bits(typical / "bits_peak.txt")),
                  ("-6 dBFS", read_bits(typical / "bits_6dbfs.txt"))], out / "model_spectrum.png")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
