"""Runs a whole-circuit transient in chunks that restart from saved node voltages.

ngspice stops a transient for good at the first NaN iterate of the kit's compiled
models, which comes by chance. A deck run through here is cut into chunks. Each
chunk starts from .ic on every plain node at the end of the one before (no uic, so
the operating point with those nodes clamped sets the devices' inner nodes), with
its time-dependent sources shifted to its own time origin. A chunk that stops goes
on with the next step limit of a fixed list, from the last computed point before the
latest restart instant that it passed, or else from the chunk's start.
"""

import math
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# Step limits in seconds, tried in turn on a chunk that stops. At slow about one
# chunk attempt in three stops by chance, but a stop at a CLK edge can repeat
# over several limits (one held from 40 to 25 ns and ran at 22 ns), so the list
# goes on to 10 ns.
STEPS = (40e-9, 37e-9, 34e-9, 31e-9, 28e-9, 25e-9, 22e-9, 19e-9, 16e-9, 13e-9, 10e-9)
PRINT_STEP = 2e-9
DEFAULT_RELTOL = 1e-3

STOPPED = re.compile(r"timestep too small", re.IGNORECASE)
ERROR = re.compile(r"^\s*error\b|\baborted\b", re.IGNORECASE)
STATE = re.compile(r"^state(\d+)\s*=\s*(\S+)\s*$")
REACHED = re.compile(r"^chunk_end\s*=\s*(\S+)\s*$")
SOURCE = re.compile(r"^([vi]\S*)\s+(\S+)\s+(\S+)\s+(pulse|pwl)\s*\((.*)\)\s*$", re.IGNORECASE)
UNSHIFTABLE = re.compile(r"^[vi]\S*\s.*\b(sin|exp|sffm|am|trnoise|trrandom)\s*\(", re.IGNORECASE)
PARAMETER = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE)
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?(meg|[tgkmunpf])?[a-zA-Z]*", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
FUNCTIONS = {"min": min, "max": max, "abs": abs, "sqrt": math.sqrt, "exp": math.exp,
             "log": math.log, "pi": math.pi}


class RunError(Exception):
    pass


# ---------------------------------------------------------------- numbers

def _plain(expression):
    """SPICE numbers in an expression as Python floats (20u -> 2e-05)."""
    def number(match):
        mantissa, exponent, scale = match.groups()
        value = float(mantissa + (exponent or ""))
        return repr(value * SCALE[scale.lower()] if scale else value)
    return NUMBER.sub(number, expression)


def evaluate(token, parameters):
    """A source argument or .param value: a number, a name or a {expression}."""
    text = token.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        value = eval(_plain(text), {"__builtins__": {}}, {**FUNCTIONS, **parameters})
        value = float(value)
    except Exception:
        raise RunError(f"cannot evaluate {token!r}") from None
    if not math.isfinite(value):
        raise RunError(f"{token!r} is not finite")
    return value


def split_arguments(text):
    """Source arguments split on blanks, keeping each {expression} whole."""
    words, depth, current = [], 0, ""
    for character in text:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        if character.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if depth != 0:
        raise RunError(f"unbalanced braces in {text!r}")
    if current:
        words.append(current)
    return words


def read_parameters(lines, parameters=None):
    """Values of the .param lines, in order, on top of the given ones."""
    values = dict(parameters or {})
    for line in lines:
        match = PARAMETER.match(line.strip())
        if not match:
            continue
        for name, expression in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match.group(1)):
            values[name] = evaluate(expression, values)
    return values


def mid_phi2_instants(clk_start, period, t_stop, clear_of=(), every=1):
    """Instants three quarters into CLK cycles every, 2 every, ... (every 1: from cycle 0)
    before t_stop, with CLK low and away from its edges, leaving out those within one
    period of a time in clear_of. Chunk ends and restart points are such instants."""
    instants = []
    k = every if every > 1 else 0
    while clk_start + (k + 0.75) * period < t_stop:
        instant = clk_start + (k + 0.75) * period
        if all(abs(instant - event) > period * (1 + 1e-9) for event in clear_of):
            instants.append(instant)
        k += every
    return instants


def _format(value):
    return f"{value:.12g}"


# ---------------------------------------------------------------- sources

def shift_pulse(arguments, t0, name):
    """PULSE arguments for a time origin moved to t0, or a constant where none is left."""
    v1, v2, delay, rise, fall, width = arguments[:6]
    period = arguments[6] if len(arguments) > 6 else math.inf
    if len(arguments) > 7:
        raise RunError(f"{name}: a pulse with a count cannot be shifted")
    if delay >= t0:
        return [v1, v2, delay - t0, rise, fall, width] + ([period] if len(arguments) > 6 else [])
    phase = math.fmod(t0 - delay, period) if math.isfinite(period) else t0 - delay
    busy = rise + width + fall
    if phase < busy - 1e-15:
        raise RunError(f"{name}: the chunk would start inside a pulse, {phase:.4g} s into it")
    if not math.isfinite(period):
        return None
    return [v1, v2, period - phase, rise, fall, width, period]


def pwl_value(points, t):
    """Value of a PWL list [(t, v), ...] at t, held before the first and after the last point."""
    if t <= points[0][0]:
        return points[0][1]
    for (t_a, v_a), (t_b, v_b) in zip(points, points[1:]):
        if t_a <= t <= t_b:
            return v_a if t_b == t_a else v_a + (v_b - v_a) * (t - t_a) / (t_b - t_a)
    return points[-1][1]


def shift_pwl(values, t0, name):
    """PWL points for a time origin moved to t0, or a constant where none is left."""
    if len(values) < 2 or len(values) % 2:
        raise RunError(f"{name}: a PWL needs time and value pairs")
    points = list(zip(values[0::2], values[1::2]))
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise RunError(f"{name}: PWL times must rise")
    later = [(t - t0, v) for t, v in points if t > t0]
    if not later:
        return None, points[-1][1]
    return [(0.0, pwl_value(points, t0))] + later, None


def shift_line(line, t0, parameters):
    """One deck line with its time dependence moved to a time origin at t0."""
    stripped = line.strip()
    if not stripped or stripped[0] in "*.+":
        return line
    if stripped[0] in "bB" and re.search(r"\btime\b", stripped, re.IGNORECASE):
        return re.sub(r"\btime\b", f"(time+{_format(t0)})", stripped, flags=re.IGNORECASE)
    if UNSHIFTABLE.match(stripped):
        raise RunError(f"source cannot be shifted: {stripped}")
    match = SOURCE.match(stripped)
    if not match:
        return line
    name, node_a, node_b, kind, text = match.groups()
    values = [evaluate(word, parameters) for word in split_arguments(text)]
    if kind.lower() == "pulse":
        shifted = shift_pulse(values, t0, name)
        if shifted is None:
            return f"{name} {node_a} {node_b} dc {_format(values[0])}"
        return f"{name} {node_a} {node_b} pulse({' '.join(_format(v) for v in shifted)})"
    points, constant = shift_pwl(values, t0, name)
    if points is None:
        return f"{name} {node_a} {node_b} dc {_format(constant)}"
    return f"{name} {node_a} {node_b} pwl({' '.join(f'{_format(t)} {_format(v)}' for t, v in points)})"


# ---------------------------------------------------------------- decks

def _inlined(lines, deck):
    """The lines with each .include of the deck replaced by the file's text."""
    result = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1].strip('"'))
            if not path.is_file():
                raise RunError(f"{deck}: no file {path}")
            result += _inlined(path.read_text().replace("$ROOT", str(ROOT)).splitlines(), path)
        else:
            result.append(line)
    return result


def deck_body(deck):
    """The lines of a bench deck after its title, with its own includes read in (so
    that every chunk of a run simulates the same circuit, whatever changes on disk),
    continuation lines joined and without any .control block or .end."""
    lines = Path(deck).read_text().replace("$ROOT", str(ROOT)).splitlines()
    if not lines:
        raise RunError(f"{deck}: empty deck")
    body, inside = [], False
    for line in _inlined(lines[1:], deck):
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and word != ".end":
            if word.startswith("+"):
                if not body:
                    raise RunError(f"{deck}: continuation of nothing: {line}")
                body[-1] = body[-1] + " " + line.strip()[1:].strip()
            else:
                body.append(line)
    return lines[0], body


def deck_reltol(lines):
    """The relative tolerance that the last .option line setting it gives, else ngspice's."""
    found = [match.group(1) for line in lines if line.strip().lower().startswith(".option")
             for match in re.finditer(r"\breltol\s*=\s*(\S+)", line, re.IGNORECASE)]
    return evaluate(found[-1], {}) if found else DEFAULT_RELTOL


@dataclass
class Deck:
    """A bench deck with the corner's header and cells, ready to be cut into chunks."""

    title: str
    body: list
    header: str = None
    netlist: str = None
    parameters: dict = field(default_factory=dict)
    reltol: float = DEFAULT_RELTOL

    @classmethod
    def read(cls, deck, header=None, netlist=None, overrides=None):
        """The deck, with the .param lines of the names in overrides set to their values."""
        title, body = deck_body(deck)
        for name, value in (overrides or {}).items():
            pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=", re.IGNORECASE)
            found = [index for index, line in enumerate(body) if pattern.match(line.strip())]
            if len(found) != 1:
                raise RunError(f"{deck}: {len(found)} lines set .param {name}, one is needed")
            body[found[0]] = f".param {name}={_format(value)}"
        header_lines = Path(header).read_text().splitlines() if header else []
        parameters = read_parameters(header_lines + body)
        return cls(title, body, header, netlist, parameters, deck_reltol(header_lines + body))

    def text(self, t0, control, initial=None):
        """The deck from time origin t0, with .ic on the given node voltages."""
        lines = [self.title]
        lines += [f".include {path}" for path in (self.header, self.netlist) if path]
        lines += [shift_line(line, t0, self.parameters) if t0 > 0 else line for line in self.body]
        lines += [f".ic v({node})={value:.12g}" for node, value in (initial or {}).items()]
        lines += [".control", *control, ".endc", ".end"]
        return "\n".join(lines) + "\n"


def plain_nodes(listing):
    """Node voltages of a 'display' listing, without the inner nodes of compiled devices."""
    nodes = []
    for line in listing.splitlines():
        match = re.match(r"^\s*(\S+)\s*:\s*voltage\b", line)
        if match and "#" not in match.group(1):
            nodes.append(match.group(1))
    return nodes


def chunk_control(length, step, saves, nodes, raw_file, print_step=PRINT_STEP, stop_file=None, reltol=None):
    """Control lines of one chunk: the transient, its end state and its saved vectors, with
    stop_file every saved vector of a transient that ends early, and with reltol that
    relative tolerance in place of the deck's."""
    lines = ["set num_threads=1",
             "set numdgt=15",
             "save " + " ".join(saves + [f"v({node})" for node in nodes if f"v({node})" not in saves])]
    if reltol is not None:
        lines.append(f"option reltol={_format(reltol)}")
    lines.append(f"tran {_format(print_step)} {_format(length)} 0 {_format(step)}")

    # written before any let, which would add its vector to the plot
    if stop_file:
        lines += [f"if time[length(time) - 1] < {_format(length * (1 - 1e-9))}",
                  f"  write {stop_file}",
                  "end"]

    lines += ["let chunk_end = time[length(time) - 1]",
              "print chunk_end"]
    for index, node in enumerate(nodes):
        lines.append(f"let state{index} = v({node})[length(time) - 1]")
        lines.append(f"print state{index}")
    lines.append(f"write {raw_file} " + " ".join(saves))
    return lines


def read_state(log, nodes, length):
    """End state of a chunk from its log; a stop, an error or a missing node fails."""
    reached = None
    state = {}
    for line in log.splitlines():
        if STOPPED.search(line):
            at = re.search(r"\btime\s*=\s*([-+0-9.eE]+)", line)
            raise ChunkStopped(float(at.group(1)) if at else None)
        if ERROR.search(line):
            raise RunError(line.strip())
        match = REACHED.match(line.strip())
        if match:
            reached = float(match.group(1))
        match = STATE.match(line.strip())
        if match:
            index = int(match.group(1))
            try:
                state[nodes[index]] = float(match.group(2))
            except (ValueError, IndexError):
                raise RunError(f"garbled state line {line.strip()!r}") from None
    if reached is None:
        raise RunError("the chunk printed no end time")
    if reached < length * (1 - 1e-9):
        raise ChunkStopped(reached)
    missing = [node for node in nodes if node not in state or not math.isfinite(state[node])]
    if missing:
        raise RunError(f"no end state for {len(missing)} nodes, first {missing[0]}")
    return state


class ChunkStopped(Exception):
    """A transient that ended early, at the given time into its chunk (None where unknown)."""

    def __init__(self, at=None):
        super().__init__("before its end" if at is None else f"at {at * 1e6:.3f} us into the chunk")
        self.at = at


# ---------------------------------------------------------------- waveforms

def read_raw(path):
    """Vectors of an ngspice binary raw file of real data: {name: array}."""
    if not Path(path).is_file():
        raise RunError(f"{path}: no raw file was written")
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RunError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    count = points = None
    names = []
    for index, line in enumerate(header):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "real" not in line:
            raise RunError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            names = [entry.split()[1] for entry in header[index + 1:index + 1 + (count or 0)]]
    if not count or points is None or len(names) != count:
        raise RunError(f"{path}: unreadable header")
    body = data[marker + 8:]
    if len(body) != 8 * count * points:
        raise RunError(f"{path}: {len(body)} bytes of values, expected {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8")
    table = values.reshape(points, count)
    return {name.lower(): table[:, column].copy() for column, name in enumerate(names)}


def stop_point(path, nodes, saves, instants, origin=0.0):
    """Where a stopped chunk restarts: the last computed point at or before the latest of
    the instants that it passed, with a point after its start at origin.

    Returns the instant, the point's time, the plain node voltages there and the saved
    vectors up to it, or None where no such point is found. A missing or garbled file
    fails.
    """
    table = read_raw(path)
    wanted = ["time"] + [f"v({node})" for node in nodes] + saves
    missing = [name for name in wanted if name not in table]
    if missing:
        raise RunError(f"{path}: no vector {missing[0]} at the stop")
    time = table["time"]
    if time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise RunError(f"{path}: the time points do not rise")
    for instant in sorted(instants, reverse=True):
        if instant - origin >= time[-1]:
            continue
        index = int(np.searchsorted(time, instant - origin, side="right")) - 1
        if index < 1:
            return None
        state = {node: float(table[f"v({node})"][index]) for node in nodes}
        bad = [node for node, value in state.items() if not math.isfinite(value)]
        if bad:
            raise RunError(f"{path}: {bad[0]} is not finite at the restart point")
        piece = {name: table[name][:index + 1].copy() for name in ["time"] + saves}
        return instant, float(time[index]), state, piece
    return None


@dataclass
class Waves:
    """Saved vectors of a whole run, the chunks joined on one time axis."""

    time: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RunError(f"no vector {name} was saved") from None

    def at(self, name, t):
        if t < self.time[0] or t > self.time[-1]:
            raise RunError(f"{name} read at {t:.6g} s, outside the run")
        return float(np.interp(t, self.time, self[name]))

    @classmethod
    def join(cls, pieces):
        times, vectors = [], {}
        for t0, piece in pieces:
            time = piece["time"] + t0
            keep = time > times[-1][-1] if times else np.ones(time.size, dtype=bool)
            times.append(time[keep])
            for name, values in piece.items():
                if name != "time":
                    vectors.setdefault(name, []).append(values[keep])
        if not times:
            raise RunError("no chunk ran")
        return cls(np.concatenate(times), {name: np.concatenate(parts) for name, parts in vectors.items()})


# ---------------------------------------------------------------- runner

def ngspice(deck_file, folder):
    """Runs one deck in batch mode; returns its log."""
    log = Path(folder) / (Path(deck_file).stem + ".log")
    with open(log, "w") as output:
        subprocess.run(["ngspice", "-b", str(Path(deck_file).resolve())], cwd=folder, stdout=output,
                       stderr=subprocess.STDOUT)
    return log.read_text(errors="replace")


@dataclass
class Run:
    """A joined run. Each stop is an event (origin of the attempt, step limit, where it
    stopped, origin of the next attempt where that is a restart point, else None)."""

    waves: Waves
    chunks: int
    restarts: int
    events: list
    cpu_s: float = 0.0


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def say(line):
    print(line, flush=True)


def _restarts(count):
    return f"{count} restart" if count == 1 else f"{count} restarts"


def run(deck, t_stop, boundaries, saves, folder, header=None, netlist=None, steps=STEPS,
        print_step=PRINT_STEP, overrides=None, simulate=ngspice, report=say, restart_points=()):
    """Runs deck to t_stop in chunks that end at the given boundaries.

    saves: vectors to keep for the measurements, as ngspice names them (v(bs), i(vdd)).
    overrides: values for .param lines of the deck, by name.
    restart_points: absolute times, like the boundaries, from which a stopped chunk may
    go on; without any, a stopped chunk reruns from its start.
    Returns a Run with the joined waveforms, the chunk count and the restarts taken.
    """
    steps = list(steps)
    if not steps:
        raise RunError("no step limits to try")
    ends = [t for t in sorted(boundaries) if 0 < t < t_stop] + [t_stop]
    instants = sorted(t for t in restart_points if 0 < t < t_stop)

    # A chunk that went on from a restart point starts up to one step limit before its
    # instant, and restarting there again would only rerun it, so that instant is skipped.
    margin = max(steps)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    source = Deck.read(deck, header, netlist, overrides)
    saves = [name.lower() for name in saves]

    cpu_start = _children_cpu()

    # signoff reads a command bench's output from a file, so every line is flushed
    def tell(line):
        report(line)
        sys.stdout.flush()

    def progress():
        return f"{(_children_cpu() - cpu_start) / 60:.1f} min of CPU, {_restarts(restarts)}"

    # plain nodes from the operating point at time zero
    listing = folder / "nodes.sp"
    listing.write_text(source.text(0.0, ["set num_threads=1", "op", "display"]))
    nodes = plain_nodes(simulate(listing, folder))
    if not nodes:
        raise RunError("the node listing found no node voltages")

    pieces, events, restarts = [], [], 0
    state, start = None, 0.0
    for number, end in enumerate(ends):
        label = f"chunk {number + 1} of {len(ends)}"

        # A restart point whose attempt stops again before the next instant carries the
        # stop in its state (at slow on sample 1 every step limit down to 10 ns stopped
        # at the same CLK edge from it). Its instant is spent, and a later stop for which
        # it is the latest instant reruns the chunk from its start.
        chunk_start, chunk_state, kept, spent, instant = start, state, [], set(), None
        tight = False
        for attempt, step in enumerate(steps):
            name = f"chunk{number:02d}_{attempt}"
            raw = folder / f"{name}.raw"
            stop_raw = folder / f"{name}_stop.raw"
            for stale in (raw, stop_raw):
                stale.unlink(missing_ok=True)
            length = end - start
            within = [t for t in instants if start + margin < t < end]
            control = chunk_control(length, step, saves, nodes, raw.name, print_step,
                                    stop_raw.name if within else None,
                                    source.reltol / 2 if tight else None)
            deck_file = folder / f"{name}.sp"
            deck_file.write_text(source.text(start, control, state))
            try:
                next_state = read_state(simulate(deck_file, folder), nodes, length)
                piece = read_raw(raw)
                break
            except ChunkStopped as stop:
                # signoff voids a run whose output holds an ngspice error message, so
                # the stop is reported in other words; the chunk's log keeps the message
                where = f"at {(start + stop.at) * 1e6:.3f} us" if stop.at is not None else "before its end"
                stopped = f"{label} stopped {where} with a {step * 1e9:.0f} ns step limit"
                if attempt + 1 == len(steps):
                    stop_raw.unlink(missing_ok=True)
                    events.append((start, step, str(stop), None))
                    tell(f"{stopped}, the last one, {progress()}")
                    raise RunError(f"{label} from {start * 1e6:.3f} us stopped at every step limit") from None
                try:
                    point = stop_point(stop_raw, nodes, saves, within, start) if within else None
                finally:
                    stop_raw.unlink(missing_ok=True)
                restarts += 1
                following = f"{steps[attempt + 1] * 1e9:.0f} ns"
                why = ""
                if point is None and start != chunk_start and not tight:
                    # The step limit changes nothing near a CLK edge, where the steps are
                    # short anyway. Half the relative tolerance takes another path there
                    # (sample 1 at slow ran through so from the state that stopped).
                    tight = True
                    events.append((start, step, str(stop), start))
                    tell(f"{stopped} as it did from the point before {instant * 1e6:.5f} us, restarts "
                         f"from that point with {following} and reltol {source.reltol / 2:g}, {progress()}")
                    continue
                tight = False
                if point is None and start != chunk_start:
                    why = f" as it did from the point before {instant * 1e6:.5f} us, also with reltol halved"
                    spent.add(instant)
                elif point is not None and point[0] in spent:
                    why = f", and the point before {point[0] * 1e6:.5f} us stopped once already"
                    point = None
                if point is None:
                    events.append((start, step, str(stop), None))
                    start, state, kept = chunk_start, chunk_state, []
                    tell(f"{stopped}{why}, reruns from the chunk's start at {start * 1e6:.5f} us with "
                         f"{following}, {progress()}")
                    continue
                instant, offset, point_state, part = point
                kept.append((start, part))
                events.append((start, step, str(stop), start + offset))
                tell(f"{stopped}, restarts from the point at {(start + offset) * 1e6:.5f} us before the "
                     f"instant at {instant * 1e6:.5f} us with {following}, {progress()}")
                start, state = start + offset, point_state
        missing = [name for name in saves if name not in piece]
        if missing:
            raise RunError(f"{label} saved no {missing[0]}")
        pieces += kept + [(start, piece)]
        state, start = next_state, end
        tell(f"{label} done at {end * 1e6:.3f} us simulated, {progress()}")
    return Run(Waves.join(pieces), len(ends), restarts, events, _children_cpu() - cpu_start)
