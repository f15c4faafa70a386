"""Transistor-level checks of the recovery study on the chosen pre-amplifier."""

import pytest

from arnos import ngspice, recovery, study
from arnos.cells import ROOT

NAME = "long_channel"
WORKERS = 4


@pytest.fixture(scope="module")
def runner():
    return study.Study(build=ROOT / "build")


def trip(first, corner, cycle, sign, plant_name, steady_gain):
    """Trip point (V) and gain share of one decision, with the second conversion where it is needed."""
    plant = recovery.plants(0.353e-3)[plant_name]
    keys = [("path", cycle, sign, plant_name, side) for side in (1, -1)]
    vref = first.runner.corners[corner]["vdd"]
    runs = ngspice.run_all([(first.conversion, (corner, key, recovery.path(vref, cycle, sign, key[4] * first.delta),
                                                plant), {}) for key in keys], WORKERS)
    plus, minus = runs[0]["out"], runs[1]["out"]
    found, gain, share, needs = recovery.estimate(plus, minus, first.delta, steady_gain)
    if needs:
        second = first.conversion(corner, ("path", cycle, sign, plant_name, "e"),
                                  recovery.path(vref, cycle, sign, found), plant)
        found = recovery.refine(found, second["out"], plus, minus, first.delta)
    return found, share


def test_trip_point_shift_against_the_planted_offset_by_hand(runner):
    """At ff_cold, cycle 2, after a negative first decision, 1 mV at a stage-1 gate moves the trip
    point by about 1 mV x (1/share - 1), because the stored correction acts in full while the
    gain is partial. The bound is tight enough to catch a factor of 2 either way."""
    corner = "ff_cold"
    base, step = ngspice.run_all([(runner.cycles, (NAME, corner), {"case": "base"}),
                                  (runner.cycles, (NAME, corner), {"case": "step", "static_input": study.STEP_INPUT})],
                                 WORKERS)
    steady = study.strobe_gain({"cycles_base": base, "cycles_step": step})
    first = recovery.FirstCycles(runner, NAME)
    plain, share = trip(first, corner, 2, 0, "none", steady)
    planted, _ = trip(first, corner, 2, 0, "s1+1mV", steady)
    hand = recovery.PLANTED_VOLTS * (1 / share - 1)
    print(f"{corner} cycle 2, negative: share {share:.3f}, trip {plain * 1e6:.1f} uV plain, "
          f"{planted * 1e6:.1f} uV with 1 mV planted; shift {(planted - plain) * 1e6:.0f} uV against "
          f"{hand * 1e6:.0f} uV by hand")
    assert abs(planted - plain) == pytest.approx(hand, rel=0.35)
