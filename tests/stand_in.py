"""Runs a bench deck on stand-in cells, the way signoff composes it."""

import subprocess

from tools import decks


def run_deck(tmp_path, deck, cells, deck_text=None):
    """ngspice's output for deck (or deck_text under its name) with the given cells."""
    source = tmp_path / deck.name
    source.write_text(deck_text or deck.read_text())
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.temp 27\n.option method=gear\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    composed = tmp_path / "run.sp"
    composed.write_text(decks.compose_deck(source, header, netlist))
    result = subprocess.run(["ngspice", "-b", str(composed)], cwd=tmp_path, capture_output=True, text=True)
    return result.stdout + result.stderr
