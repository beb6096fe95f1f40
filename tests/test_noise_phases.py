import re
from pathlib import Path

import pytest

from tools import decks
from stand_in import run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "noise.sp"
FIGURES = ("phi1_sample_uvrms", "phi2_sample_uvrms", "input_uvrms")

# levels of zh_clockgen and zh_dac_logic, d = -1 in phi2, reset released
PHASES = (
    ("phi1", {"p1": 1, "p1e": 1, "p2": 0, "s1p": 0, "s1n": 0, "rst": 0}),
    ("phi2", {"p1": 0, "p1e": 0, "p2": 1, "s1p": 0, "s1n": 1, "rst": 0}),
)
COMPLEMENTS = {"p1b": "p1", "p1eb": "p1e", "p2b": "p2", "s1pb": "s1p", "s1nb": "s1n", "rstb": "rst"}
SIGNALS = ["vdd"] + list(PHASES[0][1]) + list(COMPLEMENTS)

# Stand-ins with no transistors. Each switch has an NMOS half on EN and a PMOS
# half on ENB, as in zh_switch_s, so a complement at the wrong level shows.
CELLS = """
.subckt zh_switch_s A B EN ENB VDD VSS
bn A B i = (v(A) - v(B)) * 1m * v(EN) / v(VDD)
bp A B i = (v(A) - v(B)) * 1m * (v(VDD) - v(ENB)) / v(VDD)
roff A B 1g
.ends
.subckt zh_switch_l A B EN ENB VDD VSS
bn A B i = (v(A) - v(B)) * 2m * v(EN) / v(VDD)
bp A B i = (v(A) - v(B)) * 2m * (v(VDD) - v(ENB)) / v(VDD)
roff A B 1g
.ends
.subckt zh_ota INP INN OUTP OUTN VCM IB P1 P1B P2 P2B VDD VSS
eop OUTP cmc INP INN 50
eon OUTN cmc INN INP 50
rcmc cmc VCM 1k
rib IB VSS 1meg
.ends
.subckt zh_bias IB1 IB2 PD VDD VSS
rib1 IB1 VSS 1meg
rib2 IB2 VSS 1meg
.ends
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0
rds d s 1meg
.ends
.subckt cap_cmim a b w=1u l=1u
c1 a b {1.5e-3 * w * l}
.ends
.subckt cparasitic a b c=1f
c1 a b {c}
.ends
"""


def element_lines(text):
    """Element lines of a deck outside .control, with continuations joined."""
    lines = []
    control = False
    for raw in text.splitlines():
        line = raw.strip()
        if line.lower().startswith(".control"):
            control = True
        elif line.lower().startswith(".endc"):
            control = False
        elif control or not line or line.startswith("*"):
            continue
        elif line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def control_lines(text):
    match = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ValueError("no .control section")
    return [line.strip() for line in match.group(1).splitlines()]


def complement_problems(text):
    """Why the complements of a deck are not derived from their true signals, if they aren't."""
    problems = []
    lines = element_lines(text)
    altered = {line.split()[1].lower() for line in control_lines(text) if line.lower().startswith("alter ")}
    for complement, true in COMPLEMENTS.items():
        drivers = [line for line in lines if line[0].lower() in "vbei"
                   and complement in (token.lower() for token in line.split()[1:3])]
        derived = rf"b\w+\s+{complement}\s+0\s+v\s*=\s*v\(vdd\)\s*-\s*v\({true}\)"
        if len(drivers) != 1 or not re.fullmatch(derived, drivers[0], re.IGNORECASE):
            problems.append(f"{complement} driven by {drivers}, not by vdd - {true}")
            continue
        name = drivers[0].split()[0].lower()
        if name in altered:
            problems.append(f"{complement} is set on its own by alter {name}")
    return problems


def phase_levels(output):
    """Signal levels printed after each operating point of the marked run."""
    phases = []
    for block in output.split("levels at this operating point")[1:]:
        levels = {}
        for name in SIGNALS:
            match = re.search(rf"^v\({name}\)\s*=\s*(\S+)\s*$", block, re.MULTILINE | re.IGNORECASE)
            if not match:
                raise ValueError(f"no level of {name}")
            levels[name] = float(match.group(1))
        phases.append(levels)
    return phases


def marked(text):
    """The deck with every signal level printed after each operating point."""
    print_levels = "echo levels at this operating point\nprint " + " ".join(f"v({name})" for name in SIGNALS)
    lines = [line + "\n" + print_levels if line.strip() == "op" else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def check_deck(tmp_path, text):
    """Problems of a noise deck's phases, from its text and from a run on stand-ins."""
    problems = complement_problems(text)
    output = run_deck(tmp_path, DECK, CELLS, marked(text))
    decks.read_figures(output, FIGURES)
    phases = phase_levels(output)
    if len(phases) != len(PHASES):
        return problems + [f"{len(phases)} operating points, expected {len(PHASES)}"]
    for (phase, expected), levels in zip(PHASES, phases):
        supply = levels["vdd"]
        for name, level in expected.items():
            if abs(levels[name] - level * supply) > 1e-3:
                problems.append(f"{phase}: {name} at {levels[name]:.3f} V, expected {level * supply:.3f} V")
        for complement, true in COMPLEMENTS.items():
            if abs(levels[complement] - (supply - levels[true])) > 1e-3:
                problems.append(f"{phase}: {complement} at {levels[complement]:.3f} V with {true} "
                                f"at {levels[true]:.3f} V")
    return problems


def test_phases_as_the_circuit_holds_them(tmp_path):
    assert check_deck(tmp_path, DECK.read_text()) == []


def test_complement_set_on_its_own_fails(tmp_path):
    text = DECK.read_text().replace("bs1nb s1nb 0 v = v(vdd) - v(s1n)", "vs1nb s1nb 0 0")
    problems = check_deck(tmp_path, text)
    assert any(problem.startswith("s1nb driven by") for problem in problems)
    assert "phi1: s1nb at 0.000 V with s1n at 0.000 V" in problems


def test_wrong_true_level_fails(tmp_path):
    text = re.sub(r"(alter vp1 dc = vsupply\nalter vp1e dc = )vsupply", r"\g<1>0", DECK.read_text())
    assert text != DECK.read_text()
    assert check_deck(tmp_path, text) == ["phi1: p1e at 0.000 V, expected 1.200 V"]


def test_altered_complement_fails(tmp_path):
    text = DECK.read_text().replace("alter vrst dc = 0\nop", "alter vrst dc = 0\nalter brstb v = 0\nop", 1)
    assert text != DECK.read_text()
    assert "rstb is set on its own by alter brstb" in complement_problems(text)


def test_deck_that_does_not_run_fails(tmp_path):
    with pytest.raises(decks.BenchError):
        check_deck(tmp_path, DECK.read_text().replace("noise v(probe) vin", "noise v(nowhere) vin"))


SAMPLING = ROOT / "benches" / "sampling.sp"


def select_problems(text):
    """Selects of the sampling deck whose complement is not taken from the true select."""
    problems = []
    for select in ("s1p", "s1n"):
        complement = f"{select}b_src"
        drivers = [line for line in element_lines(text)
                   if line[0].lower() in "vbei" and line.split()[1].lower() == complement]
        derived = rf"b\w+\s+{complement}\s+0\s+v\s*=\s*v\(vdd\)\s*-\s*v\({select}_src\)"
        if len(drivers) != 1 or not re.fullmatch(derived, drivers[0], re.IGNORECASE):
            problems.append(f"{complement} driven by {drivers}")
    return problems


def test_sampling_deck_takes_complements_from_the_selects():
    assert select_problems(SAMPLING.read_text()) == []
    pulse = "vs1nb s1nb_src 0 pulse({vsupply} 0 {20u + period + high + 20n} 2n 2n {low - 60n} {2 * period})"
    text = SAMPLING.read_text().replace("bs1nb s1nb_src 0 v = v(vdd) - v(s1n_src)", pulse)
    assert select_problems(text) == [f"s1nb_src driven by [{pulse!r}]"]
