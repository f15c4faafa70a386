"""The first cells simulated on the netlists that signoff extracts from their layouts."""

import shutil
import subprocess

import pytest

from arnos import cellbench
from arnos.cells import ROOT

CONFIG = "signoff/comparator16.toml"
LATCH = "comparator16_latch"
PAIR = "comparator16_input_pair"


@pytest.fixture(scope="module")
def extracted():
    assert shutil.which("signoff"), "signoff is not on PATH"
    for cell in (LATCH, PAIR):
        assert (ROOT / "build" / "layout" / f"{cell}.gds").exists(), f"no layout of {cell}: run make layout"
    result = subprocess.run(["signoff", "extract", CONFIG, LATCH, PAIR], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    netlists = {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in (LATCH, PAIR)}
    for path in netlists.values():
        assert path.exists(), f"signoff extract wrote no {path}"
    return netlists


def test_latch_decides_and_holds(extracted, tmp_path):
    figures = cellbench.simulate_latch(LATCH, extracted[LATCH], tmp_path)
    assert cellbench.judge_latch(figures, 5.0) == []


def test_pair_systematic_offset(extracted, tmp_path):
    figures = cellbench.simulate_pair(PAIR, extracted[PAIR], tmp_path)
    print(f"extracted pair: vos = {figures['vos'] * 1e6:.3f} uV, gain = {figures['gain']:.3f}")
    assert cellbench.judge_pair(figures) == []


def test_pair_bench_resolves_the_schematic(tmp_path):
    netlist = ROOT / "build" / "netlist" / f"{PAIR}.spice"
    assert netlist.exists(), "no schematic netlist: run make netlist"
    figures = cellbench.simulate_pair(PAIR, netlist, tmp_path)
    assert abs(figures["vos"]) < 0.01e-6
