import math

import numpy as np
import pytest

from arnos import ngspice, pelgrom
from arnos.cells import ROOT

CASES = ROOT / "tests" / "cases"


def exact(sigma, count, seed=5):
    """count Gaussian deviations scaled so that their sample sigma is exactly sigma."""
    values = np.random.default_rng(seed).standard_normal(count)
    values -= values.mean()
    return values * sigma / np.std(values, ddof=1)


# fit
def test_fit_recovers_coefficient_of_exact_spreads():
    coefficient = 8.2
    spreads = [(w, l, exact(coefficient / math.sqrt(w * l), 100)) for w, l in [(10, 2), (40, 4)]]
    fitted, error, sizes = pelgrom.fit(spreads)
    assert fitted == pytest.approx(coefficient, rel=1e-12)
    assert error == pytest.approx(coefficient / math.sqrt(2 * 198))
    assert [size[:3] for size in sizes] == [(10, 2, 100), (40, 4, 100)]


def test_fit_of_random_spreads_is_within_its_error():
    rng = np.random.default_rng(11)
    spreads = [(w, l, rng.normal(0, 12 / math.sqrt(w * l), 2000)) for w, l in [(10, 2), (40, 4)]]
    fitted, error, _ = pelgrom.fit(spreads)
    assert abs(fitted - 12) < 3 * error


@pytest.mark.parametrize("order", [1, -1])
def test_fit_of_unequal_sizes_and_counts_is_the_same_in_both_orders(order):
    # the two sizes disagree (A of 10 and 12), so the counts set the pooled value
    spreads = [(10, 2, exact(10 / math.sqrt(20), 50)), (40, 4, exact(12 / math.sqrt(160), 150))][::order]
    fitted, _, sizes = pelgrom.fit(spreads)
    assert fitted == pytest.approx(math.sqrt((49 * 100 + 149 * 144) / 198), rel=1e-12)
    assert sizes[0][0] == (10 if order == 1 else 40)


@pytest.mark.parametrize("count", [pelgrom.MIN_SAMPLES - 1, pelgrom.MIN_SAMPLES])
def test_fit_needs_enough_samples(count):
    spreads = [(10, 2, exact(1.0, count)), (40, 4, exact(0.5, 100))]
    if count < pelgrom.MIN_SAMPLES:
        with pytest.raises(pelgrom.PelgromError, match="samples"):
            pelgrom.fit(spreads)
    else:
        pelgrom.fit(spreads)


@pytest.mark.parametrize("ratio, fits", [(1.99, False), (2.0, True)])
@pytest.mark.parametrize("order", [1, -1])
def test_fit_needs_two_areas_far_enough_apart(ratio, fits, order):
    spreads = [(10, 2, exact(1.0, 50)), (10 * ratio, 2, exact(0.7, 50))][::order]
    if fits:
        pelgrom.fit(spreads)
    else:
        with pytest.raises(pelgrom.PelgromError, match="too close"):
            pelgrom.fit(spreads)


def test_fit_of_one_size_fails():
    with pytest.raises(pelgrom.PelgromError, match="two or more"):
        pelgrom.fit([(10, 2, exact(1.0, 50))])


def test_fit_of_a_sample_that_is_not_finite_fails():
    values = exact(1.0, 50)
    values[7] = math.nan
    with pytest.raises(pelgrom.PelgromError, match="not finite"):
        pelgrom.fit([(10, 2, values), (40, 4, exact(0.5, 50))])


def test_fit_of_a_size_that_is_not_positive_fails():
    with pytest.raises(pelgrom.PelgromError, match="not positive"):
        pelgrom.fit([(0, 2, exact(1.0, 50)), (40, 4, exact(0.5, 50))])


# spreads
def test_threshold_spread_is_in_millivolts():
    assert pelgrom.spread([0.799, 0.801], relative=False) == pytest.approx([-1.0, 1.0])


def test_relative_spread_is_in_percent():
    assert pelgrom.spread([99.0, 101.0], relative=True) == pytest.approx([-1.0, 1.0])


def test_relative_spread_of_a_zero_mean_fails():
    with pytest.raises(pelgrom.PelgromError, match="not positive"):
        pelgrom.spread([-1.0, 1.0], relative=True)


# overdrive of the fet benches
@pytest.mark.parametrize("offset, passes", [(0.999e-3, True), (1.001e-3, False), (-1.001e-3, False)])
def test_gate_just_off_its_overdrive_fails(offset, passes):
    threshold = np.array([0.80, 0.81, 0.79])
    gate = threshold + pelgrom.OVERDRIVE
    gate[1] += offset
    if passes:
        pelgrom.check_overdrive(threshold, gate)
    else:
        with pytest.raises(pelgrom.PelgromError, match="sample 1"):
            pelgrom.check_overdrive(threshold, gate)


@pytest.mark.parametrize("first, second, worst", [(2e-3, 3e-3, 1), (3e-3, 2e-3, 0)])
def test_overdrive_error_names_the_worst_sample(first, second, worst):
    threshold = np.array([0.80, 0.81])
    gate = threshold + pelgrom.OVERDRIVE + np.array([first, second])
    with pytest.raises(pelgrom.PelgromError, match=f"sample {worst}: .* 3.00 mV off"):
        pelgrom.check_overdrive(threshold, gate)


# decks
@pytest.mark.parametrize("key", list(pelgrom.DEVICES))
def test_deck_holds_every_copy_with_its_seed(key):
    device = pelgrom.DEVICES[key]
    deck = pelgrom.render(key, 40, "tt")
    assert f".options seed={device['seed']}\n" in deck
    assert "set num_threads=1" in deck
    assert ".param mc_mm_switch=1 " in deck
    instances = [line for line in deck.splitlines() if line.startswith("x")]
    assert len(instances) == 80 and all(f" {device['cell']} " in line for line in instances)


def test_unknown_corner_fails_before_any_run(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match="nokit"):
        pelgrom.build_coefficients(tmp_path, samples=pelgrom.MIN_SAMPLES, corner="nokit")
    assert not (tmp_path / "gmid").exists()


def test_too_few_samples_fail_before_the_run(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match="at least"):
        pelgrom.measure("nfet", tmp_path, samples=pelgrom.MIN_SAMPLES - 1)
    assert not any(tmp_path.iterdir())


def test_unknown_device_fails(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match="nokit"):
        pelgrom.measure("nokit", tmp_path)


def test_log_missing_a_sample_fails():
    text = (CASES / "pelgrom_log_missing.txt").read_text()
    with pytest.raises(ngspice.SimulationError, match="c1_1"):
        pelgrom.read_samples(text, "cap", 2)


# reader
def test_reader_gives_every_coefficient():
    table = pelgrom.load_coefficients(CASES / "pelgrom_good.csv")
    assert table["sky130_fd_pr__pfet_g5v0d10v5"]["vth"] == pytest.approx(12.2366)
    assert table["sky130_fd_pr__cap_mim_m3_1"]["capacitance"] == pytest.approx(0.463115)
    assert sorted(table) == sorted(device["cell"] for device in pelgrom.DEVICES.values())


@pytest.mark.parametrize("case, message", [
    ("pelgrom_absent.csv", "no coefficient table"),
    ("pelgrom_missing_device.csv", "no capacitance of sky130_fd_pr__cap_mim_m3_1"),
    ("pelgrom_garbled.csv", "'12.23.66' is not a number"),
    ("pelgrom_not_finite.csv", "'nan' is not a finite"),
    ("pelgrom_wrong_unit.csv", "no known quantity in 'V um'"),
    ("pelgrom_twice.csv", "given twice"),
    ("pelgrom_no_header.csv", "no header"),
    ("pelgrom_cut.csv", "pfet_g5v0d10v5 vth"),
])
def test_reader_fails_on_a_bad_table(case, message):
    with pytest.raises(pelgrom.PelgromError, match=message):
        pelgrom.load_coefficients(CASES / case)
