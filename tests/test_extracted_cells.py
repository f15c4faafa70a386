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


@pytest.mark.parametrize("corner, temp, vdd, common_mode", cellbench.LATCH_CORNERS)
def test_latch_decides_and_holds(extracted, tmp_path, corner, temp, vdd, common_mode):
    figures = cellbench.simulate_latch(LATCH, extracted[LATCH], tmp_path, corner=corner, temp=temp,
                                       vdd=vdd, common_mode=common_mode)
    print(f"extracted latch at {corner} {temp} C {vdd} V: delay {figures['delay'] * 1e9:.2f} ns")
    assert cellbench.judge_latch(figures, vdd) == []


@pytest.mark.parametrize("corner, temp, vdd", [("tt", 27, 5.0), ("ss", -40, 4.5), ("ff", 125, 5.5)])
def test_pair_systematic_offset(extracted, tmp_path, corner, temp, vdd):
    figures = cellbench.simulate_pair(PAIR, extracted[PAIR], tmp_path, corner=corner, temp=temp, vdd=vdd)
    print(f"extracted pair at {corner} {temp} C: vos = {figures['vos'] * 1e6:.3f} uV, gain = {figures['gain']:.3f}")
    assert cellbench.judge_pair(figures) == []


def test_pair_bench_resolves_the_schematic(tmp_path):
    netlist = ROOT / "build" / "netlist" / f"{PAIR}.spice"
    assert netlist.exists(), "no schematic netlist: run make netlist"
    figures = cellbench.simulate_pair(PAIR, netlist, tmp_path)
    assert abs(figures["vos"]) < 0.01e-6


def test_pair_bench_reads_a_known_gate_offset(tmp_path):
    # 1 mV in series with the gate of side A must read as -1 mV: inp must sit 1 mV low to balance
    netlist = ROOT / "build" / "netlist" / f"{PAIR}.spice"
    assert netlist.exists(), "no schematic netlist: run make netlist"
    text = netlist.read_text()
    assert "XMA dp inp tail body" in text
    text = text.replace("XMA dp inp tail body", "XMA dp gate_a tail body")
    text = text.replace(".ends", "Vshift gate_a inp 1m\n.ends")
    shifted = tmp_path / "pair_shifted.spice"
    shifted.write_text(text)
    figures = cellbench.simulate_pair(PAIR, shifted, tmp_path / "run")
    assert figures["vos"] == pytest.approx(-1e-3, rel=0.01)
