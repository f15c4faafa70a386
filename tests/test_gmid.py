"""gm/ID lookup on small hand-made tables, and the kit cards of xhigh_po and the MiM capacitor."""

import importlib.util
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from arnos import gmid, kit
from arnos.cells import ROOT

CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
NFET, PFET = gmid.DEVICES
BIAS = dict(w=1.0, l=1.0, vgs=1.0, vds=2.0, vsb=0.0)

# the formulas of the hand-made tables
sys.path.insert(0, str(CASES))
import make_gmid_cases as formulas  # noqa: E402

sys.path.pop(0)


@pytest.fixture(scope="module")
def small():
    return gmid.Tables(CASES / "gmid_small")


def exact(quantity, temp, w, l, vgs, vds, vsb):
    """The formula's own value, which the rules reproduce wherever they are exact."""
    drain = formulas.current(temp, w, l, vgs, vds, vsb)
    gm_id = formulas.gm_over_id(temp, vgs, vsb)
    return {"id": drain, "gm": gm_id * drain, "gds": formulas.LAMBDA / (1 + formulas.LAMBDA * vds) * drain,
            "vth": formulas.threshold(temp, vsb),
            "cgg": 2e-15 + 0.5e-15 * math.tanh(vgs - formulas.threshold(temp, vsb))}[quantity]


def test_names():
    assert [gmid.temp_name(temp) for temp in gmid.TEMPERATURES] == ["m40", "27", "125"]
    assert gmid.file_name(PFET, "ss", -40.0, 4.0) == "sky130_fd_pr__pfet_g5v0d10v5_ss_m40_w4.csv"


def test_sweep_grid():
    grid = gmid.vgs_grid()
    assert grid[0] == pytest.approx(gmid.VGS_SWEEPS[0][0]) and grid[-1] == pytest.approx(gmid.VGS_SWEEPS[-1][1])
    assert np.all(np.diff(grid) > 0)
    for value in gmid.NOISE_VGS:
        assert np.isclose(grid, value).any()
    assert set(gmid.NOISE_VDS) <= set(gmid.VDS) and set(gmid.NOISE_VSB) <= set(gmid.VSB)
    assert len(gmid.instances(NFET)) == len(gmid.WIDTHS[NFET]) * len(gmid.LENGTHS)


# temperature neighbours

@pytest.mark.parametrize("temp, expected", [
    (85.0, (27.0, 125.0, 58 / 98)), (0.0, (-40.0, 27.0, 40 / 67)),
    (27.0, (27.0, 27.0, 0.0)), (-40.0, (-40.0, -40.0, 0.0)), (125.0, (125.0, 125.0, 0.0)),
    (26.99, (-40.0, 27.0, 66.99 / 67)), (27.01, (27.0, 125.0, 0.01 / 98)),
])
def test_neighbours(temp, expected):
    assert gmid.neighbours(temp) == pytest.approx(expected)


def test_neighbours_do_not_depend_on_the_order_of_the_table_temperatures():
    assert gmid.neighbours(85.0, (125.0, -40.0, 27.0)) == pytest.approx((27.0, 125.0, 58 / 98))


@pytest.mark.parametrize("temp", [150.0, 125.01, -40.01, float("nan"), "85", True])
def test_temperature_outside_the_tables_is_refused(temp):
    with pytest.raises(gmid.TableError, match="outside the tables|not a number"):
        gmid.neighbours(temp)


def test_reciprocal_weight_by_hand():
    hand = (1 / 300.15 - 1 / 358.15) / (1 / 300.15 - 1 / 398.15)
    assert gmid.reciprocal_weight(85.0, 27.0, 125.0) == pytest.approx(hand, rel=1e-12)
    assert gmid.reciprocal_weight(27.0, 27.0, 125.0) == 0.0


# the grid itself

@pytest.mark.parametrize("quantity", ["id", "gm", "gds", "vth", "cgg"])
@pytest.mark.parametrize("point", [(27.0, 1.0, 1.0, 1.0, 2.0, 0.0), (-40.0, 2.0, 4.0, 0.6, 0.5, 2.0),
                                   (125.0, 1.0, 0.5, 1.8, 3.0, 1.0)])
def test_grid_points_read_back(small, quantity, point):
    temp, w, l, vgs, vds, vsb = point
    found = small.value(quantity, NFET, "tt", temp, w, l, vgs, vds, vsb)
    assert found == pytest.approx(exact(quantity, *point), rel=1e-8)


def test_width_picks_its_own_table(small):
    narrow = small.value("id", NFET, "tt", 27.0, **BIAS)
    wide = small.value("id", NFET, "tt", 27.0, **{**BIAS, "w": 2.0})
    assert narrow / wide == pytest.approx(1.1, rel=1e-8)


def test_width_with_no_table_names_the_widths_that_exist(small):
    with pytest.raises(gmid.TableError, match=r"no table of .*nfet.* at W = 3 um; the widths with tables are 1, 2 um"):
        small.value("id", NFET, "tt", 27.0, **{**BIAS, "w": 3.0})


# interpolation rules, each exact on the hand-made formulas up to the cubic along vgs

@pytest.mark.parametrize("quantity", ["id", "gm", "gds", "vth"])
@pytest.mark.parametrize("vgs", [0.75, 1.23, 1.61])
def test_vgs_between_grid_points(small, quantity, vgs):
    found = small.value(quantity, NFET, "tt", 27.0, 1.0, 1.0, vgs, 2.0, 0.0)
    assert found == pytest.approx(exact(quantity, 27.0, 1.0, 1.0, vgs, 2.0, 0.0), rel=2e-3)


@pytest.mark.parametrize("quantity", ["id", "gm", "gds"])
def test_vds_between_grid_points_follows_gds(small, quantity):
    found = small.value(quantity, NFET, "tt", 27.0, 1.0, 1.0, 1.2, 1.4, 0.0)
    assert found == pytest.approx(exact(quantity, 27.0, 1.0, 1.0, 1.2, 1.4, 0.0), rel=1e-5)


@pytest.mark.parametrize("quantity", ["id", "gm", "vth"])
@pytest.mark.parametrize("vsb", [0.3, 1.5])
def test_vsb_between_grid_points_at_a_fixed_inversion_level(small, quantity, vsb):
    """The threshold moves by 0.2 V over the vsb grid; read at a fixed gate voltage, id would
    be wrong by a factor."""
    found = small.value(quantity, NFET, "tt", 27.0, 1.0, 1.0, 1.2, 2.0, vsb)
    assert found == pytest.approx(exact(quantity, 27.0, 1.0, 1.0, 1.2, 2.0, vsb), rel=2e-3)


@pytest.mark.parametrize("length", [1.5, 1.3, 3.0, 2.5])
def test_length_inside_one_bin_only(small, length):
    """log(id) is linear in 1/L on each side of the 2 um bin edge, with a kink there; taken
    across the edge, 1.5 um and 3 um would be off by about 2 %."""
    found = small.value("id", NFET, "tt", 27.0, 1.0, length, 1.2, 2.0, 0.0)
    assert found == pytest.approx(exact("id", 27.0, 1.0, length, 1.2, 2.0, 0.0), rel=1e-6)


def test_short_length_is_tabled_at_grid_lengths_only(small):
    found = small.value("id", NFET, "tt", 27.0, 1.0, 0.5, 1.2, 2.0, 0.0)
    assert found == pytest.approx(exact("id", 27.0, 1.0, 0.5, 1.2, 2.0, 0.0), rel=1e-8)
    with pytest.raises(gmid.TableError, match=r"l = 0.75 um: under 1 um only the grid lengths 0.5 um are tabled"):
        small.value("id", NFET, "tt", 27.0, 1.0, 0.75, 1.2, 2.0, 0.0)


@pytest.mark.parametrize("quantity", ["id", "gm", "vth", "gds"])
@pytest.mark.parametrize("temp", [85.0, 0.0, 101.3])
def test_temperature_between_tables_at_a_fixed_inversion_level(small, quantity, temp):
    found = small.value(quantity, NFET, "tt", temp, 1.0, 1.0, 1.0, 2.0, 0.0)
    assert found == pytest.approx(exact(quantity, temp, 1.0, 1.0, 1.0, 2.0, 0.0), rel=2e-3)


def test_fixed_gate_voltage_would_miss_by_a_factor(small):
    """The rule the tables had before: a blend of the two tables at the same vgs. Here it is
    more than 25 % off in weak inversion, which the rule above is not."""
    weight = 58 / 98
    low = small.value("id", NFET, "tt", 27.0, 1.0, 1.0, 0.7, 2.0, 0.0)
    high = small.value("id", NFET, "tt", 125.0, 1.0, 1.0, 0.7, 2.0, 0.0)
    truth = exact("id", 85.0, 1.0, 1.0, 0.7, 2.0, 0.0)
    assert abs((low + weight * (high - low)) / truth - 1) > 0.25
    assert small.value("id", NFET, "tt", 85.0, 1.0, 1.0, 0.7, 2.0, 0.0) == pytest.approx(truth, rel=2e-3)


@pytest.mark.parametrize("folder, low, high", [("gmid_small", 27.0, 125.0), ("gmid_swapped", 125.0, 27.0)])
def test_85c_threshold_lies_between_the_neighbours_nearer_the_125c_table(folder, low, high):
    """The swapped tables hold the 125 C values in the 27 C file and the reverse, so the
    same rule has to land on the other side."""
    tables = gmid.Tables(CASES / folder)
    weight = 58 / 98
    expected = formulas.threshold(low, 0.0) + weight * (formulas.threshold(high, 0.0) - formulas.threshold(low, 0.0))
    assert tables.value("vth", NFET, "tt", 85.0, 1.0, 1.0, 1.0, 2.0, 0.0) == pytest.approx(expected, rel=1e-9)


def test_arrays_of_vgs(small):
    gates = [0.6, 1.0, 1.4]
    values = small.value("id", NFET, "tt", 27.0, 1.0, 1.0, gates, 2.0, 0.0)
    assert values == pytest.approx([exact("id", 27.0, 1.0, 1.0, gate, 2.0, 0.0) for gate in gates], rel=1e-8)


@pytest.mark.parametrize("bias, axis", [
    (dict(l=4.01), "l"), (dict(l=0.49), "l"), (dict(vgs=1.801), "vgs"), (dict(vgs=0.299), "vgs"),
    (dict(vds=0.49), "vds"), (dict(vds=3.01), "vds"), (dict(vsb=-0.01), "vsb"), (dict(vsb=2.01), "vsb"),
])
def test_bias_outside_the_grid_is_refused(small, bias, axis):
    with pytest.raises(gmid.TableError, match=rf"^{axis} = .* is outside the table"):
        small.value("id", NFET, "tt", 27.0, **{**BIAS, **bias})


@pytest.mark.parametrize("value", [float("nan"), None, "1.0", True, []])
def test_bias_that_is_not_a_number_is_refused(small, value):
    with pytest.raises(gmid.TableError, match="not a number"):
        small.value("id", NFET, "tt", 27.0, 1.0, 1.0, value, 2.0, 0.0)


def test_only_vgs_may_be_an_array(small):
    with pytest.raises(gmid.TableError, match="only vgs may be an array"):
        small.value("id", NFET, "tt", 27.0, 1.0, [1.0, 2.0], 1.0, 2.0, 0.0)


def test_gamma_has_its_own_grid(small):
    assert small.value("gamma", NFET, "tt", 27.0, 1.0, 1.0, 0.5, 2.0, 0.0) == pytest.approx(0.85)
    assert small.value("gamma", NFET, "tt", 27.0, 1.0, 1.0, 0.75, 1.5, 0.5) == pytest.approx(0.875, rel=1e-9)
    with pytest.raises(gmid.TableError, match="vgs = 0.4 V is outside the gamma grid"):
        small.value("gamma", NFET, "tt", 27.0, 1.0, 1.0, 0.4, 2.0, 0.0)


@pytest.mark.parametrize("bias", [(2.0, 1.0, 2.0, 1.0), (1.5, 0.75, 1.5, 0.5), (1.99, 0.99, 1.99, 0.99)])
def test_gamma_where_the_noise_model_gave_none_is_refused(small, bias):
    """The 27 C table has no gamma at l 2, vgs 1, vds 2, vsb 1: that point and the cell around it."""
    with pytest.raises(gmid.TableError, match="no gamma next to this bias"):
        small.value("gamma", NFET, "tt", 27.0, 1.0, *bias)


def test_unknown_quantity_is_refused(small):
    with pytest.raises(gmid.TableError, match="unknown quantity 'gain'"):
        small.value("gain", NFET, "tt", 27.0, **BIAS)


# missing tables and names

def test_missing_table_is_named(tmp_path):
    with pytest.raises(gmid.TableError, match=r"sky130_fd_pr__nfet_g5v0d10v5_tt_27_w1.csv: no table"):
        gmid.Tables(tmp_path).value("id", NFET, "tt", 27.0, **BIAS)


def test_missing_neighbour_is_named(small):
    with pytest.raises(gmid.TableError, match=r"pfet_g5v0d10v5_tt_27_w1.csv: no table"):
        small.value("id", PFET, "tt", 85.0, **BIAS)


def test_unknown_corner_and_device_are_refused(small):
    with pytest.raises(gmid.TableError, match="unknown process corner 'nokit'"):
        small.value("id", NFET, "nokit", 27.0, **BIAS)
    with pytest.raises(gmid.TableError, match="unknown device 'nokit'"):
        small.value("id", "nokit", "tt", 27.0, **BIAS)


def test_corner_outside_the_tables_is_refused(small):
    with pytest.raises(gmid.TableError, match="outside the tables, -40 to 125 C"):
        small.value("id", NFET, "tt", 150.0, **BIAS)


# garbled tables

@pytest.mark.parametrize("case, message", [
    ("text_value", "column id holds text"),
    ("missing_row", "23 rows do not fill the 2 x 3 x 2 x 2 grid"),
    ("repeated_row", "24 rows do not fill"),
    ("header_temp", "the header gives temp '125', expected '27'"),
    ("no_temp", "the header gives temp None"),
    ("header_width", "the header gives width '2', expected '1'"),
    ("no_bins", "no rising length bins"),
    ("no_continuous", "no length from which the table is continuous"),
    ("missing_column", "expected l, vgs, vds, vsb, id"),
    ("no_gamma_grid", "no gamma vds grid"),
    ("gamma_grid_off_table", "the gamma vds grid is not on the table grid"),
    ("empty_value", "column cgg has empty or non-finite values"),
    ("zero_id", "id is not positive everywhere"),
])
def test_garbled_table_is_refused(case, message):
    with pytest.raises(gmid.TableError, match=message):
        gmid.Table(CASES / "gmid_garbled" / f"{case}.csv", NFET, "tt", 27.0, 1.0)


# gm/ID lookup

@pytest.mark.parametrize("temp", [27.0, 85.0])
@pytest.mark.parametrize("target", [6.0, 12.0, 18.0])
def test_vgs_at_gm_id_lands_on_its_target(small, temp, target):
    found = small.at_gm_id(target, NFET, "tt", temp, 1.0, 1.0, 2.0, 0.0)
    check = small.value("gm_id", NFET, "tt", temp, 1.0, 1.0, found["vgs"], 2.0, 0.0)
    assert check == pytest.approx(target, rel=1e-6)
    assert found["id"] == pytest.approx(small.value("id", NFET, "tt", temp, 1.0, 1.0, found["vgs"], 2.0, 0.0))
    assert formulas.gm_over_id(temp, found["vgs"], 0.0) == pytest.approx(target, rel=2e-3)


def test_largest_gm_id_is_at_the_current_floor(small):
    gates, curve, currents = small.gm_id_curve(NFET, "tt", 27.0, 1.0, 1.0, 2.0, 0.0)
    assert currents.min() >= gmid.CURRENT_FLOOR and currents[0] < 2 * gmid.CURRENT_FLOOR
    assert np.argmax(curve) == 0


@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_gm_id_just_outside_the_curve_is_refused(small, offset):
    gates, curve, _ = small.gm_id_curve(NFET, "tt", 27.0, 1.0, 1.0, 2.0, 0.0)
    target = curve.max() + offset if offset > 0 else curve.min() + offset
    with pytest.raises(gmid.TableError, match=r"gm/ID = .* /V is outside"):
        small.at_gm_id(target, NFET, "tt", 27.0, 1.0, 1.0, 2.0, 0.0)


# kit cards

def hand_sheet(rs, temp):
    delta = temp - 25.0
    return rs * (1 + (-1.47e-3 - 5e-7 * rs) * delta + 2.7e-6 * delta ** 2)


@pytest.mark.parametrize("res, rs", [("nom", 2000.0), ("high", 2300.0), ("low", 1700.0)])
def test_sheet_resistance_at_85c_by_hand(small, res, rs):
    weight = 58 / 98
    hand = hand_sheet(rs, 27.0) + weight * (hand_sheet(rs, 125.0) - hand_sheet(rs, 27.0))
    found = small.sheet_resistance(85.0, res)
    print(f"xhigh_po {res}: {found:.2f} ohm/sq at 85 C, hand {hand:.2f}, "
          f"card evaluated at 85 C itself {hand_sheet(rs, 85.0):.2f}")
    assert found == pytest.approx(hand, rel=1e-12)
    assert found == pytest.approx(hand_sheet(rs, 85.0), rel=0.01)


@pytest.mark.parametrize("cap, density", [("nom", 2e-15), ("high", 2.23e-15), ("low", 1.78e-15)])
def test_mim_density_at_85c_by_hand(small, cap, density):
    """The kit's cap_mim_m3_1 card has no temperature terms, so every temperature reads the same."""
    found = small.mim_density(85.0, cap)
    print(f"cap_mim_m3_1 {cap}: {found * 1e15:.4f} fF/um2 at 85 C, hand {density * 1e15:.4f}")
    assert found == pytest.approx(density, rel=1e-12)
    assert small.mim_density(-40.0, cap) == pytest.approx(density, rel=1e-12)


def test_kit_corner_outside_the_cards_is_refused(small):
    with pytest.raises(kit.KitError, match="unknown resistor corner 'nokit'"):
        small.sheet_resistance(85.0, "nokit")
    with pytest.raises(kit.KitError, match="unknown capacitor corner 'nokit'"):
        small.mim_density(85.0, "nokit")
    with pytest.raises(gmid.TableError, match="outside the tables"):
        small.sheet_resistance(150.0)


def test_garbled_or_missing_kit_cards_are_refused():
    tables = gmid.Tables(CASES / "gmid_small", kit_folder=CASES / "kit_garbled")
    with pytest.raises(kit.KitError, match="no sw_sky130_fd_pr__res_xhigh_po_rs of the form"):
        tables.sheet_resistance(85.0, "nom")
    with pytest.raises(kit.KitError, match="no resbody model with tc1, tc2 and tnom"):
        tables.sheet_resistance(85.0, "high")
    with pytest.raises(kit.KitError, match="parameters_cap_nom.spice: no such kit file"):
        tables.mim_density(85.0, "nom")


def test_length_bins_from_the_kit():
    bins = kit.length_bins(PFET)
    assert bins[0] == 0.5 and 8.0 in bins and all(np.diff(bins) > 0)
    assert kit.length_bins(NFET) == bins
    with pytest.raises(kit.KitError, match="no subcircuit nokit"):
        kit.length_bins("nokit")


# deliberate fault

def faulty_module(tmp_path):
    """arnos/gmid.py with tests/faults/temp_interp_sign.patch applied, copied and imported apart."""
    copy = tmp_path / "arnos" / "gmid.py"
    copy.parent.mkdir()
    shutil.copy(ROOT / "arnos" / "gmid.py", copy)
    result = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULTS / "temp_interp_sign.patch")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    source = copy.read_text().replace("from . import kit, ngspice", "from arnos import kit, ngspice")
    copy.write_text(source.replace("from .cells import TEMPLATES", "from arnos.cells import TEMPLATES"))
    spec = importlib.util.spec_from_file_location("arnos_gmid_fault", copy)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    try:
        spec.loader.exec_module(module)
    finally:
        del sys.modules[spec.name]
    return module


def test_fault_patch_moves_the_85c_values(tmp_path):
    faulty = faulty_module(tmp_path)
    right, wrong = gmid.Tables(CASES / "gmid_small"), faulty.Tables(CASES / "gmid_small")
    moves = {}
    for quantity in ("id", "gm", "cgg", "vth"):
        good = right.value(quantity, NFET, "tt", 85.0, **BIAS)
        bad = wrong.value(quantity, NFET, "tt", 85.0, **BIAS)
        moves[quantity] = bad / good - 1
        print(f"{quantity} at 85 C: {good:.4g} right, {bad:.4g} with the fault, moved {moves[quantity]:+.1%}")
    good, bad = right.sheet_resistance(85.0), wrong.sheet_resistance(85.0)
    moves["sheet"] = bad / good - 1
    print(f"xhigh_po sheet at 85 C: {good:.1f} right, {bad:.1f} with the fault, moved {moves['sheet']:+.1%}")
    assert abs(moves["id"]) > 0.3 and abs(moves["sheet"]) > 0.2
    assert all(abs(move) > 0.01 for move in moves.values())

    # the MiM card has no temperature terms, so the fault cannot move it
    assert wrong.mim_density(85.0) == right.mim_density(85.0)

    # table temperatures are read directly and stay where they were
    assert wrong.value("id", NFET, "tt", 27.0, **BIAS) == right.value("id", NFET, "tt", 27.0, **BIAS)
    assert (ROOT / "arnos" / "gmid.py").read_text() != (tmp_path / "arnos" / "gmid.py").read_text()


# plot

def test_plot_writes_both_figures(tmp_path):
    shutil.copytree(CASES / "gmid_small" / "gmid", tmp_path / "gmid")
    for path in list((tmp_path / "gmid").glob("*.csv")):
        twin = tmp_path / "gmid" / path.name.replace("nfet", "pfet")
        twin.write_text(path.read_text().replace(NFET, PFET))
    paths = gmid.plot(tmp_path, length=1.0, vds=2.0)
    assert [path.name for path in paths] == ["gm_id_tt_l1.png", "ft_tt_l1.png"]
    assert all(path.stat().st_size > 10_000 for path in paths)


def test_plot_without_matplotlib_says_so(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    with pytest.raises(gmid.TableError, match="need matplotlib"):
        gmid.plot(CASES / "gmid_small")


# accuracy judge

GOOD_ROW = {"id_error": 0.0, "gm_error": 0.0, "gds_error": 0.0, "cgg_error": 0.0}


@pytest.mark.parametrize("quantity, error", [("id", 0.0301), ("id", -0.0301), ("gm", 0.0301), ("gm", -0.0301),
                                             ("gds", 0.1001), ("gds", -0.1001), ("cgg", 0.1001), ("cgg", -0.1001)])
def test_an_error_just_past_its_bound_misses(quantity, error):
    assert gmid.misses({**GOOD_ROW, f"{quantity}_error": error}) == [quantity]


@pytest.mark.parametrize("quantity, error", [("id", 0.0299), ("gm", -0.0299), ("gds", 0.0999), ("cgg", -0.0999)])
def test_an_error_just_inside_its_bound_passes(quantity, error):
    assert gmid.misses({**GOOD_ROW, f"{quantity}_error": error}) == []


@pytest.mark.parametrize("value", [None, math.nan, "0.01", True])
def test_a_missing_or_garbled_error_misses(value):
    row = {**GOOD_ROW, "gds_error": value}
    if value is None:
        del row["gds_error"]
    assert gmid.misses(row) == ["gds"]


def test_summary_names_the_largest_error_in_either_order():
    import pandas as pd

    rows = [{"device": NFET, "process": "tt", "temp": 85.0, "w": 1.0, "l": 1.3, "vgs": 1.0, "vds": 1.0, "vsb": 0.0,
             "gm_id": 10.0, "id_error": error, "gm_error": 0.0, "gds_error": 0.0, "cgg_error": 0.0}
            for error in (0.012, -0.021)]
    for ordered in (rows, rows[::-1]):
        frame = pd.DataFrame(ordered)
        frame["misses"] = [" ".join(gmid.misses(row)) for row in ordered]
        summary = gmid.check_summary(frame)
        assert "id: largest 2.10 %" in summary and "0 of 2 points beyond a bound" in summary


# gate voltage at a current

@pytest.mark.parametrize("temp", [27.0, 85.0])
@pytest.mark.parametrize("density", [3e-9, 2e-7, 5e-6])
def test_vgs_at_a_current_lands_on_it(small, temp, density):
    found = small.at_current(density, NFET, "tt", temp, 1.0, 1.0, 2.0, 0.0)
    assert small.value("id", NFET, "tt", temp, 1.0, 1.0, found["vgs"], 2.0, 0.0) == pytest.approx(density, rel=1e-6)
    assert formulas.current(temp, 1.0, 1.0, found["vgs"], 2.0, 0.0) == pytest.approx(density, rel=3e-3)
    assert found["gm_id"] == pytest.approx(formulas.gm_over_id(temp, found["vgs"], 0.0), rel=3e-3)


@pytest.mark.parametrize("density", [1e-12, 1.0, 0.0, -1e-6, True, "1e-6"])
def test_a_current_outside_the_table_or_not_a_current_is_refused(small, density):
    with pytest.raises(gmid.TableError):
        small.at_current(density, NFET, "tt", 27.0, 1.0, 1.0, 2.0, 0.0)
