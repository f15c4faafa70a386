import pytest

from arnos import cellbench, ngspice

CASES = cellbench.TEMPLATES.parent / "tests" / "cases"
GOOD = {"decide1": 5.0, "hold1": 4.99, "decide2": 5.0, "hold2": 4.99, "decide3": -5.0, "hold3": -4.99,
        "decide4": -5.0, "hold4": -4.99, "decide5": 5.0, "hold5": 4.99, "delay": 1.2e-9}


def test_figures_are_read():
    figures = ngspice.figures((CASES / "latch_log_good.txt").read_text(), cellbench.LATCH_FIGURES)
    assert figures["hold3"] == pytest.approx(-4.999951)
    assert figures["delay"] == pytest.approx(1.163626e-09)


@pytest.mark.parametrize("case, words", [
    ("latch_log_failed_measure.txt", "not a number"),
    ("latch_log_error.txt", "reports an error"),
])
def test_bad_latch_logs_fail(case, words):
    with pytest.raises(ngspice.SimulationError, match=words):
        ngspice.figures((CASES / case).read_text(), cellbench.LATCH_FIGURES)


def test_garbled_pair_log_fails():
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        ngspice.figures((CASES / "pair_log_garbled.txt").read_text(), cellbench.PAIR_FIGURES)


def test_missing_figure_fails():
    with pytest.raises(ngspice.SimulationError, match="no value printed for gain"):
        ngspice.figures("vout_zero = 1e-9\nvos = 2e-9\n", cellbench.PAIR_FIGURES)


def test_figure_printed_twice_fails():
    with pytest.raises(ngspice.SimulationError, match="printed twice"):
        ngspice.figures("vos = 1e-9\nvos = 2e-9\ngain = 2\nvout_zero = 0\n", cellbench.PAIR_FIGURES)


def test_latch_passes_at_full_swing():
    assert cellbench.judge_latch(GOOD, 5.0) == []


@pytest.mark.parametrize("name, value", [
    ("decide1", 4.49), ("hold1", 4.49), ("decide2", 4.49), ("hold2", 4.49), ("decide3", -4.49),
    ("hold3", -4.49), ("decide4", -4.49), ("hold4", -4.49), ("decide5", 4.49), ("hold5", 4.49),
    ("hold2", -4.99), ("decide4", 4.99),
])
def test_latch_just_short_of_swing_or_wrong_sign_fails(name, value):
    figures = dict(GOOD, **{name: value})
    assert any(failure.startswith(name) for failure in cellbench.judge_latch(figures, 5.0))


def test_latch_just_past_swing_passes():
    figures = dict(GOOD, hold1=4.51, hold3=-4.51)
    assert cellbench.judge_latch(figures, 5.0) == []


@pytest.mark.parametrize("delay", [0.0, -1e-9, 10.1e-9])
def test_latch_delay_out_of_range_fails(delay):
    assert any(failure.startswith("delay") for failure in cellbench.judge_latch(dict(GOOD, delay=delay), 5.0))


def test_latch_missing_figure_fails():
    figures = dict(GOOD)
    del figures["hold3"]
    with pytest.raises(ValueError, match="hold3"):
        cellbench.judge_latch(figures, 5.0)


@pytest.mark.parametrize("vos, failing", [(9.9e-6, False), (-9.9e-6, False), (10.1e-6, True), (-10.1e-6, True)])
def test_pair_offset_limit_both_signs(vos, failing):
    figures = {"vout_zero": -vos * -1.8, "gain": -1.8, "vos": vos}
    assert bool(cellbench.judge_pair(figures)) == failing


def test_pair_without_gain_fails():
    assert cellbench.judge_pair({"vout_zero": 0.0, "gain": 0.5, "vos": 0.0})


@pytest.mark.parametrize("gain, failing", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_pair_gain_bar_both_signs(gain, failing):
    assert bool(cellbench.judge_pair({"vout_zero": 0.0, "gain": gain, "vos": 0.0})) == failing
