"""Runs a whole-circuit transient in chunks that restart from saved node voltages.

ngspice stops a transient for good at the first NaN iterate of the kit's compiled
models, which comes by chance. A deck run through here is cut into chunks. Each
chunk starts from .ic on every plain node at the end of the one before (no uic, so
the operating point with those nodes clamped sets the devices' inner nodes), with
its time-dependent sources shifted to its own time origin, and a chunk that stops
is rerun from the same state with the next step limit of a fixed list.
"""

import math
import re
import resource
import subprocess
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


@dataclass
class Deck:
    """A bench deck with the corner's header and cells, ready to be cut into chunks."""

    title: str
    body: list
    header: str = None
    netlist: str = None
    parameters: dict = field(default_factory=dict)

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
        return cls(title, body, header, netlist, parameters)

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


def chunk_control(length, step, saves, nodes, raw_file, print_step=PRINT_STEP):
    """Control lines of one chunk: the transient, its end state and its saved vectors."""
    lines = ["set num_threads=1",
             "set numdgt=15",
             "save " + " ".join(saves + [f"v({node})" for node in nodes if f"v({node})" not in saves]),
             f"tran {_format(print_step)} {_format(length)} 0 {_format(step)}",
             "let chunk_end = time[length(time) - 1]",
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
            raise ChunkStopped(f"at {float(at.group(1)) * 1e6:.3f} us into the chunk" if at
                               else "before its end")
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
        raise ChunkStopped(f"at {reached * 1e6:.3f} us into the chunk, short of {length * 1e6:.3f} us")
    missing = [node for node in nodes if node not in state or not math.isfinite(state[node])]
    if missing:
        raise RunError(f"no end state for {len(missing)} nodes, first {missing[0]}")
    return state


class ChunkStopped(Exception):
    pass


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
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != count * points:
        raise RunError(f"{path}: {values.size} values, expected {count * points}")
    table = values.reshape(points, count)
    return {name.lower(): table[:, column].copy() for column, name in enumerate(names)}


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
    waves: Waves
    chunks: int
    restarts: int
    events: list
    cpu_s: float = 0.0


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck, t_stop, boundaries, saves, folder, header=None, netlist=None, steps=STEPS,
        print_step=PRINT_STEP, overrides=None, simulate=ngspice, report=print):
    """Runs deck to t_stop in chunks that end at the given boundaries.

    saves: vectors to keep for the measurements, as ngspice names them (v(bs), i(vdd)).
    overrides: values for .param lines of the deck, by name.
    Returns a Run with the joined waveforms, the chunk count and the restarts taken.
    """
    steps = list(steps)
    if not steps:
        raise RunError("no step limits to try")
    ends = [t for t in sorted(boundaries) if 0 < t < t_stop] + [t_stop]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    source = Deck.read(deck, header, netlist, overrides)
    saves = [name.lower() for name in saves]

    cpu_start = _children_cpu()

    # plain nodes from the operating point at time zero
    listing = folder / "nodes.sp"
    listing.write_text(source.text(0.0, ["set num_threads=1", "op", "display"]))
    nodes = plain_nodes(simulate(listing, folder))
    if not nodes:
        raise RunError("the node listing found no node voltages")

    pieces, events, restarts = [], [], 0
    state, start = None, 0.0
    for number, end in enumerate(ends):
        length = end - start
        for attempt, step in enumerate(steps):
            name = f"chunk{number:02d}_{attempt}"
            raw = folder / f"{name}.raw"
            if raw.exists():
                raw.unlink()
            deck_file = folder / f"{name}.sp"
            deck_file.write_text(source.text(start, chunk_control(length, step, saves, nodes, raw.name, print_step),
                                             state))
            try:
                next_state = read_state(simulate(deck_file, folder), nodes, length)
                piece = read_raw(raw)
                break
            except ChunkStopped as stop:
                events.append((start, step, str(stop)))
                # signoff voids a run whose output holds an ngspice error message, so
                # the stop is reported in other words; the chunk's log keeps the message
                report(f"chunk {number} from {start * 1e6:.3f} us stopped {stop} with a "
                       f"{step * 1e9:.0f} ns step limit")
                if attempt + 1 == len(steps):
                    raise RunError(f"chunk {number} from {start * 1e6:.3f} us stopped at every step "
                                   "limit") from None
                restarts += 1
        missing = [name for name in saves if name not in piece]
        if missing:
            raise RunError(f"chunk {number} saved no {missing[0]}")
        pieces.append((start, piece))
        state, start = next_state, end
    return Run(Waves.join(pieces), len(ends), restarts, events, _children_cpu() - cpu_start)
