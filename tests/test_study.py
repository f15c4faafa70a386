import math

import pytest

from arnos import ngspice, preamp, study
from arnos.cells import SizeError

CASES = study.ROOT / "tests" / "cases"

# a row that meets every budget, for the judge tests
GOOD = {"vn_amplify_uv": 30.0, "vn_held_uv": 20.0, "cm_sigma_uv": 10.0, "reset_uv_per_mv": 5.0,
        "start_err_uv": 1.0, "margin_mv": 100.0, "full_scale_mv": 800.0}


def test_good_row_meets_every_budget():
    assert study.judge(GOOD) == []


@pytest.mark.parametrize("figure, value", [
    ("vn_amplify_uv", 35.01), ("vn_held_uv", 30.01), ("cm_sigma_uv", 20.01),
    ("reset_uv_per_mv", 10.01), ("reset_uv_per_mv", -10.01), ("start_err_uv", 5.01), ("start_err_uv", -5.01),
    ("margin_mv", -0.01), ("margin_mv", 0.0), ("full_scale_mv", 0.99), ("full_scale_mv", -800.0),
])
def test_just_past_a_budget_misses(figure, value):
    misses = study.judge(dict(GOOD, **{figure: value}))
    assert len(misses) == 1 and misses[0].startswith(figure)


@pytest.mark.parametrize("figure, value", [
    ("vn_amplify_uv", 34.99), ("reset_uv_per_mv", -9.99), ("start_err_uv", -4.99), ("margin_mv", 0.01),
    ("full_scale_mv", 1.01),
])
def test_just_inside_a_budget_meets_it(figure, value):
    assert study.judge(dict(GOOD, **{figure: value})) == []


@pytest.mark.parametrize("value", [None, math.nan, "12", True])
def test_missing_or_garbled_figure_misses(value):
    row = dict(GOOD, cm_sigma_uv=value)
    if value is None:
        del row["cm_sigma_uv"]
    assert study.judge(row) == ["cm_sigma_uv: no value"]


def test_discard_is_strobe_minus_static():
    cycles = {"out_static": 0.010, "strobes": [0.5, 0.004]}
    lost, static = study.discard(cycles, static_gain=500.0, strobe_gain_value=250.0)
    assert static == pytest.approx(-20e-6)
    assert lost == pytest.approx(-16e-6 + 20e-6)


def test_strobe_gain_uses_the_last_strobe():
    runs = {"cycles_base": {"strobes": [9.0, 0.010]}, "cycles_step": {"strobes": [-9.0, 0.025]}}
    assert study.strobe_gain(runs) == pytest.approx(0.015 / study.STEP_INPUT)


@pytest.mark.parametrize("cases", [[("pair1", 0.2), ("loop2", -0.7)], [("loop2", -0.7), ("pair1", 0.2)],
                                   [("pair1", 0.7), ("loop2", -0.2)][::-1]])
def test_largest_case_is_found_in_either_order(cases):
    expected = max(cases, key=lambda case: abs(case[1]))
    assert study.largest(cases) == expected
    assert study.largest(cases[::-1]) == expected


def test_largest_of_nothing_fails():
    with pytest.raises(study.StudyError):
        study.largest([])


def test_study_log_without_a_figure_fails():
    with pytest.raises(ngspice.SimulationError, match="no value printed for vos_high"):
        ngspice.figures((CASES / "study_log_missing.txt").read_text(), ["vos_low", "vos_high"])


def test_garbled_study_log_fails():
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        ngspice.figures((CASES / "study_log_garbled.txt").read_text(), ["vos_low", "vos_high"])


def test_unknown_corner_model_fails():
    with pytest.raises(study.StudyError, match="nokit"):
        study.header({"process": "nokit", "res": "nom", "cap": "nom", "temp": 27.0, "vdd": 5.0})


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no limits file"):
        study.corners(tmp_path / "missing.toml")


def test_corners_are_the_specification_corners():
    corners = study.corners()
    assert list(corners) == ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot", "tt_warm"]
    assert corners["ss_hot"] == {"process": "ss", "vdd": 4.5, "temp": 125.0, "res": "high", "cap": "high"}


@pytest.mark.parametrize("case, words", [
    ("preamp_no_loop.toml", "loop is missing"),
    ("preamp_garbled.toml", "not valid TOML"),
    ("no_such_file.toml", "no such sizes file"),
])
def test_bad_study_sizes_fail(case, words):
    with pytest.raises(SizeError, match=words):
        preamp.read(CASES / case)


def test_unknown_planted_mismatch_fails():
    candidate = preamp.read(study.SIZES)["long_channel"]
    with pytest.raises(SizeError, match="unknown planted mismatch"):
        preamp.render(candidate, "spec/preamp_study.toml", plant={"stage": 1, "kind": "width", "value": 1})


def test_nominal_sizes_match_the_kit():
    assert preamp.load_length(10e3) == pytest.approx((10e3 - 53.2) * 5.674 / 2000 + 0.0592)
    side = preamp.mim_side(2e-12)
    assert 2e-15 * (side + 0.15) ** 2 == pytest.approx(2e-12)
