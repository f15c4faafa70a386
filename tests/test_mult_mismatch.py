"""Device-level Monte Carlo of the kit's mismatch against mult (design review case R25)."""

import math
import re

import numpy as np
import pytest
from scipy import stats

from arnos import cells, kit, ngspice, preamp, study

CELL = "sky130_fd_pr__pfet_g5v0d10v5"
WIDTH = 5
LENGTH = 1
UNITS = 4
SAMPLES = 300
SEED = 2501
CONFIDENCE = 0.9973
SOURCE_GATE = 1.5
SOURCE_DRAIN = 2.5
STEP = 1e-3

# ngspice's parse time grows faster than the number of kit instances in a deck, so the
# samples run in decks of this many, each with its own seed
CHUNK = 25

# instance lines of one sample in each arm, all with the same total W and L
ARMS = {"mult": [f"mult={UNITS} m={UNITS}"], "four": [""] * UNITS, "bare": [f"m={UNITS}"]}


def deck(samples, seed):
    corner = {"process": "tt", "res": "nom", "cap": "nom", "temp": 27.0}
    lines = [f"* {CELL}: one instance with mult, four in parallel, one with m alone",
             f".options seed={seed}", kit.header(corner, mismatch=True), "", f"vg g 0 {-SOURCE_GATE}"]
    for k in range(samples):
        for arm, units in ARMS.items():
            lines.append(f"v{arm}{k} d{arm}{k} 0 {-SOURCE_DRAIN}")
            lines += [f"x{arm}{k}_{j} d{arm}{k} g 0 0 {CELL} w={WIDTH} l={LENGTH} {extra}".rstrip()
                      for j, extra in enumerate(units)]
    lines += ["", ".control", "set num_threads=1", "set numdgt=10",
              f"dc vg {-SOURCE_GATE} {-SOURCE_GATE - STEP} {-STEP}"]
    for k in range(samples):
        for arm in ARMS:
            lines += [f"let {arm}{k}_low = abs(v{arm}{k}#branch[0])",
                      f"let {arm}{k}_high = abs(v{arm}{k}#branch[1])",
                      f"print {arm}{k}_low {arm}{k}_high"]
    return "\n".join(lines + [".endc", ".end", ""])


def currents(log, samples):
    """Per arm, the drain current of every sample at the bias and with the gate 1 mV further on."""
    names = [f"{arm}{k}_{side}" for arm in ARMS for k in range(samples) for side in ("low", "high")]
    figures = ngspice.figures(log, names)
    return {arm: [(figures[f"{arm}{k}_low"], figures[f"{arm}{k}_high"]) for k in range(samples)]
            for arm in ARMS}


def sigma(pairs):
    """Spread of the drain current at the bias, as a gate voltage through each sample's own gm."""
    pairs = np.asarray(pairs, dtype=float)
    gm = (pairs[:, 1] - pairs[:, 0]) / STEP
    if not np.all(gm > 0):
        raise ValueError("a sample carries no more current with more gate drive")
    return float(np.std((pairs[:, 0] - pairs[:, 0].mean()) / gm, ddof=1))


def ratio_bounds(first, second, confidence=CONFIDENCE):
    """Range within which the ratio of two sample sigmas of the same true sigma falls, from
    the F distribution of their variances."""
    low, high = stats.f.ppf([(1 - confidence) / 2, (1 + confidence) / 2], first - 1, second - 1)
    return math.sqrt(low), math.sqrt(high)


def within(ratio, bounds):
    return bounds[0] <= ratio <= bounds[1]


@pytest.fixture(scope="module")
def sigmas(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mult")
    pairs = {arm: [] for arm in ARMS}
    for chunk in range(SAMPLES // CHUNK):
        log = ngspice.run(deck(CHUNK, SEED + chunk), folder / f"seed{SEED + chunk}", "mult_check")
        for arm, values in currents(log, CHUNK).items():
            pairs[arm] += values
    assert all(len(values) == SAMPLES for values in pairs.values())
    return {arm: sigma(values) for arm, values in pairs.items()}


def test_mult_instance_draws_the_mismatch_of_four_units(sigmas):
    bounds = ratio_bounds(SAMPLES, SAMPLES)
    ratio = sigmas["mult"] / sigmas["four"]
    print(f"{SAMPLES} samples each: mult={UNITS} m={UNITS} {sigmas['mult'] * 1e3:.3f} mV, four single instances "
          f"{sigmas['four'] * 1e3:.3f} mV, ratio {ratio:.3f}, allowed {bounds[0]:.3f} to {bounds[1]:.3f}")
    assert within(ratio, bounds)


def test_m_alone_draws_one_unit(sigmas):
    # the kit scales its sigma by mult, which ngspice leaves at 1 when only m is given
    bounds = ratio_bounds(SAMPLES, SAMPLES)
    ratio = sigmas["bare"] / sigmas["mult"]
    print(f"m={UNITS} alone {sigmas['bare'] * 1e3:.3f} mV, {ratio:.3f} times the mult instance, "
          f"allowed {2 * bounds[0]:.3f} to {2 * bounds[1]:.3f}")
    assert within(ratio / 2, bounds)


def unpaired(netlist):
    """Instance lines whose m is not matched by an equal mult."""
    lines = []
    for line in netlist.splitlines():
        m = re.search(r"\sm=(\S+)", line)
        mult = re.search(r"\smult=(\S+)", line)
        if m and m.group(1) != "1" and (mult is None or mult.group(1) != m.group(1)):
            lines.append(line)
    return lines


def test_product_netlists_pass_mult_with_m(tmp_path):
    netlists = [path.read_text() for path in cells.render(cells.ROOT / "spec" / "comparator16_cells.toml", tmp_path)
                if path.suffix == ".spice"]
    netlists += [preamp.render(candidate, "spec/preamp_study.toml") for candidate in preamp.read(study.SIZES).values()]
    assert sum(" mult=" in text for text in netlists) >= 4
    assert [line for text in netlists for line in unpaired(text)] == []


@pytest.mark.parametrize("line, found", [
    ("XMT cs pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 m=20", True),
    ("XMT cs pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 mult=2 m=20", True),
    ("XMT cs pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 mult=20 m=20", False),
    ("XMT cs pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 m=1", False),
])
def test_unpaired_m_is_found(line, found):
    assert bool(unpaired(line)) == found


def test_ratio_just_past_the_bounds_misses():
    low, high = ratio_bounds(SAMPLES, SAMPLES)
    assert within(low * 1.0001, (low, high)) and within(high * 0.9999, (low, high))
    assert not within(low * 0.9999, (low, high)) and not within(high * 1.0001, (low, high))


def test_bounds_narrow_with_more_samples():
    assert ratio_bounds(200, 200)[1] > ratio_bounds(SAMPLES, SAMPLES)[1] > ratio_bounds(1000, 1000)[1] > 1


def test_sample_without_more_current_fails():
    with pytest.raises(ValueError, match="no more current"):
        sigma([(1e-4, 1.01e-4), (1e-4, 1e-4)])


def test_log_with_a_missing_sample_fails():
    log = "\n".join(f"{arm}0_{side} = 1e-4" for arm in ARMS for side in ("low", "high") if arm != "bare")
    with pytest.raises(ngspice.SimulationError, match="no value printed for bare0_low"):
        currents(log, 1)


def test_garbled_log_fails():
    log = "\n".join(f"{arm}0_{side} = 1e-4" for arm in ARMS for side in ("low", "high"))
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        currents(log.replace("four0_high = 1e-4", "four0_high = 1.0x-4"), 1)
