"""Figures of the whole-circuit runs, read from the joined waveforms of tools/restart."""

import numpy as np

PERIOD = 3.90625e-6
# decisions are read just before the edges that end the phases they settle in
EDGE_GUARD = 5e-9


class FigureError(Exception):
    pass


def crossings(time, values, level, falling=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    above = values > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    v_a, v_b = values[index], values[index + 1]
    return time[index] + (level - v_a) / (v_b - v_a) * (time[index + 1] - time[index])


def window(waves, start, stop):
    """Indices of the points of waves within [start, stop], which must lie inside the run."""
    if start < waves.time[0] or stop > waves.time[-1] or stop <= start:
        raise FigureError(f"window {start:.6g} to {stop:.6g} s is not inside the run")
    return (waves.time >= start) & (waves.time <= stop)


def average(waves, name, start, stop):
    """Time average of a vector over [start, stop], trapezoidal."""
    keep = window(waves, start, stop)
    time, values = waves.time[keep], waves[name][keep]
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def both_high_time(waves, first, second, level, start, stop):
    """Total time over [start, stop] in which two vectors are both above level, trapezoidal
    on the 0/1 product of the points, as ngspice's integ gives it."""
    keep = window(waves, start, stop)
    both = ((waves[first][keep] > level) & (waves[second][keep] > level)).astype(float)
    return float(np.trapezoid(both, waves.time[keep]))


def rail_margin(waves, names, start, stop, supply):
    """Least distance of any of the vectors from VSS or the supply over [start, stop]."""
    keep = window(waves, start, stop)
    top = max(float(np.max(waves[name][keep])) for name in names)
    bottom = min(float(np.min(waves[name][keep])) for name in names)
    return min(supply - top, bottom)


def release_time(waves, name, level):
    """Last falling crossing of the synchronised reset: the phi1 that opens the window."""
    times = crossings(waves.time, waves[name], level, falling=True)
    if times.size == 0:
        raise FigureError(f"{name} never falls through {level:.3g} V")
    return float(times[-1])


def counted_cycles(waves, t_first, cycles, level, period=PERIOD):
    """(cycle, y2, y1, bit) for each counted decision from t_first.

    y2 is read as the comparator sees it (end of phi1), y1 at the end of phi2, and
    the bit on BS a quarter period into the next cycle, after it has changed.
    """
    if t_first + (cycles + 0.25) * period > waves.time[-1]:
        raise FigureError("the counted window ends after the run")
    rows = []
    for n in range(cycles):
        y2 = (waves.at("v(xmod.y2p)", t_first + (n + 0.5) * period - EDGE_GUARD)
              - waves.at("v(xmod.y2n)", t_first + (n + 0.5) * period - EDGE_GUARD))
        y1 = (waves.at("v(xmod.y1p)", t_first + (n + 1) * period - EDGE_GUARD)
              - waves.at("v(xmod.y1n)", t_first + (n + 1) * period - EDGE_GUARD))
        bit = 1 if waves.at("v(bs)", t_first + (n + 1.25) * period) > level else 0
        rows.append((n, y2, y1, bit))
    return rows


def bitstream_mean(rows):
    if not rows:
        raise FigureError("no counted decisions")
    return sum(2 * row[3] - 1 for row in rows) / len(rows)


def write_cycles(path, rows):
    """Counted decisions in the cycles.txt form that tools/decks.read_cycles reads."""
    with open(path, "w") as table:
        table.write("cycle y2_v y1_v bs\n")
        table.writelines(f"{n} {y2:.9g} {y1:.9g} {bit}\n" for n, y2, y1, bit in rows)


# the comparator pattern of the offset bench from cycle 2 on, which sums to zero
# over cycles 2 to 5 and over 3 to 6
OFFSET_PATTERN = (1, -1, -1, 1, 1)
A1 = 0.5


def cds_offset(waves, supply, start, period=PERIOD):
    """Input-referred offset of the CDS integrator in mV from the offset bench's run.

    The bias must have settled before CLK starts, the DAC selects of cycles 2 to 6
    must follow the bench pattern, and the y1 step from the end of phi2 of cycle 2
    to that of cycle 6, over four decisions that sum to zero, is a1 times four
    times the offset.
    """
    settled = waves.at("v(ib1)", start)
    final = waves.at("v(ib1)", waves.time[-1] - period / 2)
    if abs(final - settled) > 1e-3:
        raise FigureError(f"bias still moving: {settled:.6g} V at CLK start, {final:.6g} V at the end")

    half = supply / 2
    for k, wanted in enumerate(OFFSET_PATTERN):
        t_mid = start + (k + 2.75) * period
        decision = int(waves.at("v(s1p)", t_mid) > half) - int(waves.at("v(s1n)", t_mid) > half)
        if decision != wanted:
            raise FigureError(f"cycle {k + 2}: decision {decision}, expected {wanted}")

    def y1(t):
        return waves.at("v(y1p)", t) - waves.at("v(y1n)", t)

    step = y1(start + 7 * period - 10e-9) - y1(start + 3 * period - 10e-9)
    return step / (4 * A1) * 1e3


def settled_supply(waves, name, start, stop, settle, width):
    """Mean current drawn through a supply source over the last width of [start, stop].

    The window must begin at least settle after start. Returns the mean (positive
    when drawn, as i(vdd) is negative then) and the change from the first half of
    the window to the second, relative to the mean.
    """
    if stop - start < settle + width:
        raise FigureError(f"{(stop - start) * 1e6:.3g} us is too short to settle for "
                          f"{settle * 1e6:.3g} us and average over {width * 1e6:.3g} us")
    middle = stop - width / 2
    first = -average(waves, name, stop - width, middle)
    second = -average(waves, name, middle, stop)
    mean = (first + second) / 2
    if mean <= 0:
        raise FigureError(f"{name} delivers no current from {stop - width:.6g} to {stop:.6g} s")
    return mean, (second - first) / mean


def decision_differences(rows, decisions):
    """Counted decisions (rows of counted_cycles) against an ideal +1/-1 sequence:
    how many differ, and the first that does (len(decisions) when none)."""
    if len(rows) != len(decisions) or not rows:
        raise FigureError(f"{len(rows)} decisions to compare with {len(decisions)} ideal ones")
    if any(value not in (1, -1) for value in decisions):
        raise FigureError("the ideal sequence holds a value other than +1 or -1")
    different = [n for n, (row, wanted) in enumerate(zip(rows, decisions)) if 2 * row[3] - 1 != wanted]
    return len(different), (different[0] if different else len(decisions))
