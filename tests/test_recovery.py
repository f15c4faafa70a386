"""The reference's switching, and the trip point of one decision from its own gain."""

import math

import pytest

from arnos import ngspice, recovery, study
from arnos.cells import ROOT

CASES = ROOT / "tests" / "cases"
VREF = 5.0


# switching

def test_levels_follow_the_reference_switching():
    # a positive first decision: P falls by VREF/2, N by VREF/4
    assert recovery.levels(VREF, 0.75 * VREF, [1]) == [(3.75, 2.5), (1.25, 1.25)]
    # a negative one: P stays
    assert recovery.levels(VREF, 0.25 * VREF, [0]) == [(1.25, 2.5), (1.25, 1.25)]


def test_n_side_returns_to_zero_after_the_sixth_decision():
    steps = recovery.levels(VREF, 2.0, [1, 0, 1, 0, 1, 0, 1])
    assert [n for _, n in steps[:6]] == pytest.approx([VREF / 2 ** k for k in range(1, 7)])
    assert steps[6][1] == 0.0 and steps[7][1] == 0.0
    # the difference follows the same rule throughout
    difference = 2.0 - VREF / 2
    for k, decision in enumerate([1, 0, 1, 0, 1, 0, 1], 1):
        difference += -decision * VREF / 2 ** k + VREF / 2 ** (k + 1)
        assert steps[k][0] - steps[k][1] == pytest.approx(difference, abs=1e-12)


@pytest.mark.parametrize("sign, start", [(1, 0.75 * VREF), (0, 0.25 * VREF)])
def test_second_decision_near_zero_starts_at_three_quarters_or_a_quarter(sign, start):
    inputs = recovery.path(VREF, 2, sign)
    common, difference = inputs[0]
    assert common + difference / 2 == pytest.approx(start)
    assert inputs[1][1] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("cycle", list(recovery.CYCLES))
@pytest.mark.parametrize("sign", [0, 1])
def test_residue_lands_at_the_measured_cycle(cycle, sign):
    inputs = recovery.path(VREF, cycle, sign, 76e-6)
    assert len(inputs) == cycle and inputs[-1][1] == pytest.approx(76e-6, abs=1e-12)
    # every earlier decision sees the sign the path gives it
    for common, difference in inputs[:-1]:
        assert (difference > 0) == bool(sign)


def test_lone_step_moves_inp_alone():
    (common1, difference1), (common2, difference2) = recovery.lone_step(VREF, 1e-4)
    assert (common1 - difference1 / 2, common2 - difference2 / 2) == pytest.approx((VREF / 2, VREF / 2))
    assert common1 + difference1 / 2 == pytest.approx(VREF)


def test_path_refuses_a_sign_that_is_not_a_decision():
    with pytest.raises(recovery.RecoveryError):
        recovery.path(VREF, 2, -1)


# trip point from the decision's own gain

def outputs(gain, trip, delta=76e-6):
    return gain * (delta - trip), gain * (-delta - trip)


@pytest.mark.parametrize("trip", [-1.2e-3, -30e-6, 0.0, 45e-6, 2.1e-3])
def test_linear_estimate_finds_the_trip_point(trip):
    plus, minus = outputs(250.0, trip)
    found, gain, share, needs = recovery.estimate(plus, minus, 76e-6, 400.0)
    assert found == pytest.approx(trip, abs=1e-12) and gain == pytest.approx(250.0) and share == pytest.approx(0.625)
    assert needs == (abs(250.0 * trip) > 0.5)


def test_second_conversion_when_the_output_at_zero_is_beyond_half_a_volt():
    # a curve that compresses: the linear estimate is off, one more conversion puts it right
    def output(residue, trip=2.17e-3):
        return 0.9 * math.tanh((residue - trip) * 300.0 / 0.9)

    plus, minus = output(76e-6), output(-76e-6)
    found, gain, _, needs = recovery.estimate(plus, minus, 76e-6, 400.0)
    assert needs and abs(found - 2.17e-3) > 50e-6
    better = recovery.refine(found, output(found), plus, minus, 76e-6)
    assert abs(better - 2.17e-3) < abs(found - 2.17e-3) / 5


@pytest.mark.parametrize("share, fails", [(0.1999, True), (0.2001, False), (-0.5, True)])
def test_a_decision_at_a_fifth_of_the_steady_gain(share, fails):
    plus, minus = outputs(share * 400.0, 10e-6)
    if fails:
        with pytest.raises(recovery.LowGain, match="under 0.2"):
            recovery.estimate(plus, minus, 76e-6, 400.0)
    else:
        assert recovery.estimate(plus, minus, 76e-6, 400.0)[2] == pytest.approx(share)


@pytest.mark.parametrize("value", [None, math.nan, "0.1", True, math.inf])
def test_missing_or_garbled_outputs_fail(value):
    with pytest.raises(recovery.RecoveryError, match="is not a number"):
        recovery.estimate(value, -0.01, 76e-6, 400.0)
    with pytest.raises(recovery.RecoveryError, match="is not a number"):
        recovery.refine(1e-4, value, 0.01, -0.01, 76e-6)


def test_second_conversion_with_no_new_output_fails():
    with pytest.raises(recovery.RecoveryError, match="same output"):
        recovery.refine(1e-4, -0.01, 0.02, -0.01, 76e-6)


def test_bad_delta_or_steady_gain_fail():
    with pytest.raises(recovery.RecoveryError, match="must be positive"):
        recovery.estimate(0.01, -0.01, 0.0, 400.0)
    with pytest.raises(recovery.RecoveryError, match="must be positive"):
        recovery.estimate(0.01, -0.01, 76e-6, -400.0)


@pytest.mark.parametrize("pair, expected", [((-1.1e-3, 0.4e-3), -1.1e-3), ((0.4e-3, -1.1e-3), -1.1e-3),
                                            ((2.0e-3, -0.3e-3), 2.0e-3), ((-0.3e-3, 2.0e-3), 2.0e-3)])
def test_worse_of_the_two_signs_in_either_order(pair, expected):
    assert recovery.worse(*pair) == expected


@pytest.mark.parametrize("trip, missed", [(2.5001e-3, True), (-2.5001e-3, True), (2.4999e-3, False),
                                          (-2.4999e-3, False)])
def test_a_trip_point_just_past_the_row(trip, missed):
    limit = recovery.recovery_limit()
    assert limit == pytest.approx(2.5e-3)
    assert (recovery.judge(trip, limit) is not None) == missed


def test_limit_from_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(recovery.RecoveryError, match="missing.toml: no such file"):
        recovery.recovery_limit(tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(recovery.RecoveryError, match="not valid TOML"):
        recovery.recovery_limit(garbled)
    other = tmp_path / "other.toml"
    other.write_text('[[spec]]\nname = "noise"\nmax = 60\nunit = "uV"\n')
    with pytest.raises(recovery.RecoveryError, match="no recovery row"):
        recovery.recovery_limit(other)


@pytest.mark.parametrize("case", ["cycles_log_garbled.txt", "cycles_log_missing.txt"])
def test_strobes_from_a_missing_or_garbled_log_fail(case):
    text = (CASES / case).read_text()
    names = ["out_static", "idd", "strobe1", "strobe2"]
    ngspice.figures((CASES / "cycles_log_good.txt").read_text(), names)
    with pytest.raises(ngspice.SimulationError, match="strobe2"):
        ngspice.figures(text, names)


def test_planted_cases_of_the_study():
    cases = recovery.plants(0.353e-3)
    assert cases["none"] is None
    assert cases["s2-1mV"] == {"stage": 2, "kind": "pair", "value": -1e-3}
    assert cases["s1+99"]["value"] == pytest.approx(3.93 * 0.353e-3)


def test_pair_sigma_by_hand():
    candidate = {"stages": [{"w": 1200.0, "l": 2.0}]}
    assert recovery.pair_sigma(candidate, 12.24e-3) == pytest.approx(0.3533e-3, rel=1e-3)


def test_the_study_knows_its_candidate(tmp_path):
    runner = study.Study(build=tmp_path)
    with pytest.raises(recovery.RecoveryError, match="no candidate 'nokit'"):
        recovery.FirstCycles(runner, "nokit")


# residual of each stage

def settled(offsets, gains, residue):
    """Stage outputs of a chain whose stage k adds offsets[k] at its input, gains[k] each."""
    outputs, level = {}, residue
    for stage in (1, 2, 3):
        level = (level + offsets[stage]) * gains[stage]
        outputs[stage] = level
    return outputs


def test_stage_residuals_by_hand():
    offsets, gains = {1: 50e-6, 2: -480e-6, 3: -700e-6}, {1: 8.0, 2: 11.0, 3: 12.0}
    delta = 76e-6
    found = recovery.stage_residuals(settled(offsets, gains, delta), settled(offsets, gains, -delta),
                                     settled(offsets, gains, 0.0), delta)
    # referred to the input, stage 2's offset is divided by stage 1's gain, stage 3's by both
    hand = {"stage1_uv": -50.0, "stage2_uv": 480 / 8, "stage3_uv": 700 / 88}
    assert found == pytest.approx(hand, rel=1e-9)
    static = -sum(found.values())
    chain = settled(offsets, gains, 0.0)[3] / (8 * 11 * 12)
    assert static == pytest.approx(chain * 1e6, rel=1e-9)


@pytest.mark.parametrize("outputs", [{1: 0.1, 2: 0.2}, {1: 0.1, 2: "x", 3: 0.3}, None, {1: 0.1, 2: math.nan, 3: 0.3}])
def test_stage_residuals_from_missing_or_garbled_outputs_fail(outputs):
    good = {1: 0.1, 2: 0.2, 3: 0.3}
    with pytest.raises(recovery.RecoveryError):
        recovery.stage_residuals(good, {1: -0.1, 2: -0.2, 3: -0.3}, outputs, 76e-6)


def test_stage_residuals_with_no_gain_fail():
    flat = {1: 0.1, 2: 0.2, 3: 0.3}
    with pytest.raises(recovery.RecoveryError, match="does not move"):
        recovery.stage_residuals(flat, flat, flat, 76e-6)
