"""Testbenches of the first cells on their schematic or extracted netlists."""

import os
from pathlib import Path

import jinja2

from . import ngspice
from .cells import TEMPLATES

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

LATCH_FIGURES = ["decide1", "hold1", "decide2", "hold2", "decide3", "hold3",
                 "decide4", "hold4", "decide5", "hold5", "delay"]
# sign of each decision of the latch bench, whose input runs +, +, -, -, +
LATCH_SIGNS = [1, 1, -1, -1, 1]
PAIR_FIGURES = ["vout_zero", "gain", "vos"]

# process, temperature, supply and input common mode of the latch runs
LATCH_CORNERS = [
    ("tt", 27, 5.0, 0.7),
    ("tt", 27, 5.5, 0.7),
    ("ss", -40, 4.5, 0.6),
    ("ss", 125, 4.5, 0.6),
    ("ff", -40, 5.5, 0.8),
    ("ff", 125, 5.5, 0.8),
]

# a decision must be at least this share of the supply, with its sign
FULL_SWING = 0.9
PAIR_OFFSET_LIMIT = 10e-6


def _render(template, **values):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined)
    return environment.get_template(template).render(models=MODELS, **values)


def simulate_latch(cell, netlist, folder, corner="tt", temp=27, vdd=5.0, common_mode=0.7,
                   overdrive=1e-3):
    deck = _render("bench_latch_cell.sp.j2", cell=cell, netlist=Path(netlist).resolve(),
                   corner=corner, temp=temp, vdd=vdd, common_mode=common_mode, overdrive=overdrive)
    log = ngspice.run(deck, folder, "latch")
    return ngspice.figures(log, LATCH_FIGURES)


def judge_latch(figures, vdd):
    """Failures of the latch: decisions with the input's sign, held at full swing until the next strobe."""
    for name in LATCH_FIGURES:
        if name not in figures:
            raise ValueError(f"no figure {name}")
    bar = FULL_SWING * vdd
    failures = []
    for index, sign in enumerate(LATCH_SIGNS, start=1):
        for name in (f"decide{index}", f"hold{index}"):
            if sign * figures[name] >= bar:
                continue
            failures.append(f"{name} = {figures[name]:.3f} V, needs {'+' if sign > 0 else '-'}{bar:.2f} V or beyond")
    if not 0 < figures["delay"] < 10e-9:
        failures.append(f"delay = {figures['delay']:.3g} s is outside 0 to 10 ns")
    return failures


def simulate_pair(cell, netlist, folder, corner="tt", temp=27, vdd=5.0, common_mode=1.0,
                  tail_current=200e-6, load=5e3):
    deck = _render("bench_pair_offset.sp.j2", cell=cell, netlist=Path(netlist).resolve(),
                   corner=corner, temp=temp, vdd=vdd, common_mode=common_mode,
                   tail_current=tail_current, load=load)
    log = ngspice.run(deck, folder, "pair")
    return ngspice.figures(log, PAIR_FIGURES)


def judge_pair(figures, limit=PAIR_OFFSET_LIMIT):
    """Failures of the pair: a systematic offset at or over the limit, or no gain to refer it by."""
    for name in PAIR_FIGURES:
        if name not in figures:
            raise ValueError(f"no figure {name}")
    if abs(figures["gain"]) < 1.0:
        return [f"gain = {figures['gain']:.3g}, too low to refer the offset"]
    if abs(figures["vos"]) >= limit:
        return [f"vos = {figures['vos'] * 1e6:.2f} uV, limit {limit * 1e6:g} uV"]
    return []
