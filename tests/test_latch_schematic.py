"""The latch schematic at six supply and temperature corners, with margin below the 1 mV of the cell test."""

import pytest

from arnos import cellbench, ngspice
from arnos.cells import ROOT

LATCH = "comparator16_latch"
NETLIST = ROOT / "build" / "netlist" / f"{LATCH}.spice"


def _fails_the_bench(netlist, folder):
    try:
        figures = cellbench.simulate_latch(LATCH, netlist, folder)
    except ngspice.SimulationError as error:
        # a delay measure with no toggle to time is a failure as well
        assert "delay" in str(error)
        return True
    return bool(cellbench.judge_latch(figures, 5.0))


@pytest.mark.parametrize("corner, temp, vdd, common_mode", cellbench.LATCH_CORNERS)
def test_latch_resolves_300_uV_against_either_state(tmp_path, corner, temp, vdd, common_mode):
    assert NETLIST.exists(), "no schematic netlist: run make netlist"
    figures = cellbench.simulate_latch(LATCH, NETLIST, tmp_path, corner=corner, temp=temp, vdd=vdd,
                                       common_mode=common_mode, overdrive=0.3e-3)
    assert cellbench.judge_latch(figures, vdd) == []


def test_bench_catches_the_nand_stack_upside_down(tmp_path):
    # buffer outputs on the NMOS at the top of the NAND stack: the latch toggles on 1 mV
    text = NETLIST.read_text()
    for old, new in (("XMNNA1 nanda xpb vss vss", "XMNNA1 outp xpb nanda vss"),
                     ("XMNNA2 outp outn nanda vss", "XMNNA2 nanda outn vss vss"),
                     ("XMNNB1 nandb xnb vss vss", "XMNNB1 outn xnb nandb vss"),
                     ("XMNNB2 outn outp nandb vss", "XMNNB2 nandb outp vss vss")):
        assert old in text
        text = text.replace(old, new)
    upside_down = tmp_path / "latch_upside_down.spice"
    upside_down.write_text(text)
    assert _fails_the_bench(upside_down, tmp_path / "run")


def test_bench_catches_the_nor_latch_on_the_strongarm(tmp_path):
    # the plan's first form, whose NOR inputs load xp and xn by the state held
    assert _fails_the_bench(ROOT / "tests" / "cases" / "latch_nor_direct.spice", tmp_path)
