"""Short Monte Carlo runs whose coefficients are checked by hand and against the kit's own terms."""

import math
import re

import numpy as np
import pytest

from arnos import kit, ngspice, pelgrom

SAMPLES = 150

# Three standard errors: of one size's sigma for the hand check, of the pooled fit for the kit.
ONE_SIZE = 3 / math.sqrt(2 * (SAMPLES - 1))
POOLED = 3 / math.sqrt(2 * 2 * (SAMPLES - 1))

# the kit's MiM term scales with (w + dw)(l + dw), dw = 0.15 um in parameters_cap_nom.spice
MIM_DW = 0.15

CHECKS = [
    ("nfet", "vth", "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5", 1e3),
    ("pfet", "vth", "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5", 1e3),
    ("res", "resistance", "sw_mm_sky130_fd_pr__res_xhigh_po", 100),
    ("cap", "capacitance", "sw_mm_cmim", 100),
]


def kit_term(name):
    text = (kit.KIT / "continuous" / "models_global.spice").read_text()
    match = re.search(rf"^\+\s*{name}\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    assert match, f"no {name} in models_global.spice"
    return float(match.group(1))


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    build = tmp_path_factory.mktemp("pelgrom")
    rows = pelgrom.build_coefficients(build, workers=2, samples=SAMPLES)
    return build, {(row["device"], row["quantity"]): row for row in rows}


def first_size(build, key, quantity):
    """Samples of the smaller size, read from the run's own log."""
    device = pelgrom.DEVICES[key]
    log = build / "gmid" / "pelgrom" / f"{key}_tt" / f"{device['template']}.log"
    prefix = pelgrom.QUANTITIES[quantity][0]
    names = [f"{prefix}0_{k}" for k in range(SAMPLES)]
    figures = ngspice.figures(log.read_text(), names)
    return np.array([figures[name] for name in names])


@pytest.mark.parametrize("key, quantity, term, scale", CHECKS)
def test_fit_matches_the_spread_of_one_size(table, key, quantity, term, scale):
    build, rows = table
    values = first_size(build, key, quantity)
    w, l = pelgrom.DEVICES[key]["sizes"][0]
    if quantity == "vth":
        deviations = (values - values.sum() / len(values)) * 1e3
    else:
        deviations = (values / (values.sum() / len(values)) - 1) * 100
    hand = math.sqrt((deviations ** 2).sum() / (len(values) - 1)) * math.sqrt(w * l)
    fitted = rows[(pelgrom.DEVICES[key]["cell"], quantity)]["coefficient"]
    print(f"{key} {quantity}: fitted {fitted:.4g}, one size by hand {hand:.4g}")
    assert fitted == pytest.approx(hand, rel=ONE_SIZE)


@pytest.mark.parametrize("key, quantity, term, scale", CHECKS)
def test_fit_matches_the_kit_term(table, key, quantity, term, scale):
    _, rows = table
    row = rows[(pelgrom.DEVICES[key]["cell"], quantity)]
    expected = kit_term(term) * scale
    if key == "cap":
        # pooled over both sizes, on the drawn area
        areas = [(w * l, (w + MIM_DW) * (l + MIM_DW)) for w, l in pelgrom.DEVICES[key]["sizes"]]
        expected *= math.sqrt(sum(drawn / kit for drawn, kit in areas) / len(areas))
    print(f"{key} {quantity}: fitted {row['coefficient']:.4g} +- {row['error']:.2g}, kit {expected:.4g}")
    assert row["coefficient"] == pytest.approx(expected, rel=POOLED)


def test_table_reads_back(table):
    build, rows = table
    read = pelgrom.load_coefficients(build / "gmid" / "pelgrom.csv")
    for (device, quantity), row in rows.items():
        assert read[device][quantity] == pytest.approx(row["coefficient"], rel=1e-5)
    text = (build / "gmid" / "pelgrom.csv").read_text()
    assert "# corner: tt" in text and f"# samples: {SAMPLES} per size" in text and "1301" in text
