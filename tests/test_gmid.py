"""gm/ID lookup on small hand-made tables, and the kit cards of xhigh_po and the MiM capacitor."""

import importlib.util
import shutil
import subprocess
import sys

import pytest

from arnos import gmid, kit
from arnos.cells import ROOT

CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
NFET, PFET = gmid.DEVICES
BIAS = dict(l=1.0, vgs=1.0, vds=2.0, vsb=0.0)


def read(folder, quantity, temp, **bias):
    return gmid.Tables(CASES / folder).value(quantity, NFET, "tt", temp, **{**BIAS, **bias})


@pytest.fixture
def small():
    return gmid.Tables(CASES / "gmid_small")


def test_temperature_names():
    assert [gmid.temp_name(temp) for temp in gmid.TEMPERATURES] == ["m40", "27", "125"]
    assert gmid.file_name(PFET, "ss", -40.0) == "sky130_fd_pr__pfet_g5v0d10v5_ss_m40.csv"


# temperature interpolation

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


@pytest.mark.parametrize("folder, low, high", [("gmid_small", 1.0, 1.5), ("gmid_swapped", 1.5, 1.0)])
def test_85c_lies_between_the_neighbours_nearer_the_125c_table(folder, low, high):
    """The swapped tables hold the 125 C data in the 27 C file and the reverse, so the same
    rule has to land on the other side; id rises with temperature and vth falls, both orders."""
    weight = 58 / 98
    current = 1e-6 * (1 + 0.2) / 1.0
    assert read(folder, "id", 85.0) == pytest.approx(current * (low + weight * (high - low)), rel=1e-9)
    vth = {1.0: 0.8, 1.5: 0.8 - 0.098}
    assert read(folder, "vth", 85.0) == pytest.approx(vth[low] + weight * (vth[high] - vth[low]), rel=1e-9)


@pytest.mark.parametrize("temp, expected", [(-40.0, 0.8), (27.0, 1.0), (125.0, 1.5), (0.0, 0.8 + 40 / 67 * 0.2)])
def test_table_temperatures_read_their_own_file(temp, expected):
    assert read("gmid_small", "id", temp) == pytest.approx(1.2e-6 * expected, rel=1e-9)


def test_every_quantity_follows_the_same_rule(small):
    weight = 58 / 98
    for quantity in gmid.QUANTITIES:
        at_85 = small.value(quantity, NFET, "tt", 85.0, 1.0, 1.5, 2.0, 0.0)
        low = small.value(quantity, NFET, "tt", 27.0, 1.0, 1.5, 2.0, 0.0)
        high = small.value(quantity, NFET, "tt", 125.0, 1.0, 1.5, 2.0, 0.0)
        assert at_85 == pytest.approx(low + weight * (high - low), rel=1e-9), quantity


# bias grid

def test_grid_points_read_back(small):
    assert small.value("gm", NFET, "tt", 27.0, 2.0, 1.0, 1.0, 1.0) == pytest.approx(9.9e-6, rel=1e-9)
    assert small.value("gm_id", NFET, "tt", 27.0, 1.0, 0.5, 1.0, 0.0) == pytest.approx(20.0, rel=1e-9)
    assert small.value("ft", NFET, "tt", 27.0, 1.0, 1.0, 2.0, 0.0) == pytest.approx(
        1.2e-5 / (2 * 3.141592653589793 * 2e-15), rel=1e-9)


def test_id_is_interpolated_on_a_log_scale_and_gm_as_its_ratio(small):
    current = small.value("id", NFET, "tt", 27.0, 1.0, 1.25, 2.0, 0.0)
    assert current == pytest.approx((1.2e-6 * 2.7e-6) ** 0.5, rel=1e-9)
    assert small.value("gm", NFET, "tt", 27.0, 1.0, 1.25, 2.0, 0.0) == pytest.approx(current * 7.5, rel=1e-9)


def test_arrays_of_vgs(small):
    values = small.value("id", NFET, "tt", 27.0, 1.0, [0.5, 1.0, 1.5], 2.0, 0.0)
    assert values == pytest.approx([3e-7, 1.2e-6, 2.7e-6], rel=1e-9)


@pytest.mark.parametrize("bias, axis", [
    (dict(l=2.001), "l"), (dict(l=0.999), "l"), (dict(vgs=1.501), "vgs"), (dict(vgs=0.499), "vgs"),
    (dict(vds=0.99), "vds"), (dict(vds=2.01), "vds"), (dict(vsb=-0.01), "vsb"), (dict(vsb=1.01), "vsb"),
])
def test_bias_outside_the_grid_is_refused(small, bias, axis):
    with pytest.raises(gmid.TableError, match=rf"^{axis} = .* is outside the table"):
        small.value("id", NFET, "tt", 85.0, **{**BIAS, **bias})


@pytest.mark.parametrize("value", [float("nan"), None, "1.0", True])
def test_bias_that_is_not_a_number_is_refused(small, value):
    with pytest.raises(gmid.TableError, match="not a number"):
        small.value("id", NFET, "tt", 27.0, 1.0, value, 2.0, 0.0)


def test_gamma_has_its_own_grid(small):
    assert small.value("gamma", NFET, "tt", 27.0, 1.0, 1.5, 2.0, 0.0) == pytest.approx(0.85)
    with pytest.raises(gmid.TableError, match="vgs = 0.5 V is outside the gamma grid"):
        small.value("gamma", NFET, "tt", 27.0, 1.0, 0.5, 2.0, 0.0)


def test_gamma_between_its_grid_points(small):
    assert small.value("gamma", NFET, "tt", 27.0, 1.0, 1.25, 1.5, 0.5) == pytest.approx(0.825, rel=1e-9)


@pytest.mark.parametrize("bias", [(2.0, 1.5, 2.0, 1.0), (1.5, 1.25, 1.5, 0.5), (1.99, 1.49, 1.99, 0.99)])
def test_gamma_where_the_noise_model_gave_none_is_refused(small, bias):
    """The 27 C table has no gamma at l 2, vgs 1.5, vds 2, vsb 1: that point and the cell around it."""
    with pytest.raises(gmid.TableError, match="no gamma next to this bias"):
        small.value("gamma", NFET, "tt", 27.0, *bias)


def test_unknown_quantity_is_refused(small):
    with pytest.raises(gmid.TableError, match="unknown quantity 'gain'"):
        small.value("gain", NFET, "tt", 27.0, **BIAS)


# missing tables and names

def test_missing_table_is_named(tmp_path):
    with pytest.raises(gmid.TableError, match=r"sky130_fd_pr__nfet_g5v0d10v5_tt_27.csv: no table"):
        gmid.Tables(tmp_path).value("id", NFET, "tt", 27.0, **BIAS)


def test_missing_neighbour_is_named(small):
    with pytest.raises(gmid.TableError, match=r"pfet_g5v0d10v5_tt_27.csv: no table"):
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
    ("missing_column", "expected l, vgs, vds, vsb, id"),
    ("no_gamma_grid", "no gamma vds grid"),
    ("gamma_grid_off_table", "the gamma vds grid is not on the table grid"),
    ("empty_value", "column cgg has empty or non-finite values"),
    ("zero_id", "id is not positive everywhere"),
])
def test_garbled_table_is_refused(case, message):
    with pytest.raises(gmid.TableError, match=message):
        gmid.Table(CASES / "gmid_garbled" / f"{case}.csv", NFET, "tt", 27.0)


# gm/ID lookup

@pytest.mark.parametrize("length, gm_id, vgs", [
    (1.0, 7.5, 1.25), (1.0, 20.0, 0.5), (1.0, 5.0, 1.5),
    # the peak of this curve is at 1 V, so 17.5 /V is found once on each side of it
    (2.0, 17.5, 1.0 + 2.5 / 15 * 0.5), (2.0, 20.0, 1.0),
])
def test_vgs_at_gm_id_is_on_the_strong_inversion_side(small, length, gm_id, vgs):
    found = small.at_gm_id(gm_id, NFET, "tt", 27.0, length, 2.0, 0.0)
    assert found["vgs"] == pytest.approx(vgs, rel=1e-9)
    assert found["id"] == pytest.approx(small.value("id", NFET, "tt", 27.0, length, vgs, 2.0, 0.0), rel=1e-9)


@pytest.mark.parametrize("gm_id", [20.01, 4.99])
def test_gm_id_just_outside_the_curve_is_refused(small, gm_id):
    with pytest.raises(gmid.TableError, match=r"outside 5 to 20 /V"):
        small.at_gm_id(gm_id, NFET, "tt", 27.0, 1.0, 2.0, 0.0)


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


# deliberate fault

def faulty_module(tmp_path):
    """arnos/gmid.py with tests/faults/temp_interp_sign.patch applied, copied and imported apart."""
    copy = tmp_path / "arnos" / "gmid.py"
    copy.parent.mkdir()
    shutil.copy(ROOT / "arnos" / "gmid.py", copy)
    result = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULTS / "temp_interp_sign.patch")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    spec = importlib.util.spec_from_file_location("arnos._gmid_fault", copy)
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
    pytest.importorskip("matplotlib", reason="matplotlib is not among the dependencies in pyproject.toml yet")
    shutil.copytree(CASES / "gmid_small" / "gmid", tmp_path / "gmid")
    for temp in gmid.TEMPERATURES:
        name = gmid.file_name(NFET, "tt", temp)
        shutil.copy(tmp_path / "gmid" / name, tmp_path / "gmid" / name.replace("nfet", "pfet"))
        path = tmp_path / "gmid" / name.replace("nfet", "pfet")
        path.write_text(path.read_text().replace(NFET, PFET))
    paths = gmid.plot(tmp_path, length=1.0, vds=2.0)
    assert [path.name for path in paths] == ["gm_id_tt_l1.png", "ft_tt_l1.png"]
    assert all(path.stat().st_size > 10_000 for path in paths)


def test_plot_without_matplotlib_says_so(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    with pytest.raises(gmid.TableError, match="need matplotlib"):
        gmid.plot(CASES / "gmid_small")
