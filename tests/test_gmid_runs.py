"""The swept tables against direct op runs of the same device and bias."""

import pytest

from arnos import gmid, ngspice
from test_gmid import faulty_module

NFET, PFET = gmid.DEVICES
WORKERS = 2

# device, process, temperature, length, vgs, vds, vsb: every point is on the table grid
CORNER_POINTS = [
    (NFET, "tt", 27.0, 2.0, 1.2, 1.5, 0.5),
    (NFET, "ss", 125.0, 0.5, 2.0, 4.0, 0.0),
    (NFET, "ff", -40.0, 1.0, 0.9, 0.5, 1.0),
    (PFET, "tt", 27.0, 0.7, 1.8, 3.0, 1.0),
    (PFET, "ss", -40.0, 4.0, 1.5, 2.5, 0.0),
    (PFET, "ff", 125.0, 3.0, 1.1, 1.0, 2.0),
]
MODEL_QUANTITIES = [name for name in gmid.QUANTITIES if name != "gamma"]

# bounds of the 85 C interpolation, set before the first run
WARM_POINTS = [(NFET, 1.0, 1.5, 2.5, 0.0), (PFET, 1.0, 1.5, 2.5, 0.0)]
WARM_BOUNDS = {"id": 0.03, "gm": 0.03, "gds": 0.05, "cgg": 0.03}
WARM_VTH_VOLTS = 0.005


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("tables")
    gmid.build_tables(build, workers=WORKERS)
    return build


@pytest.fixture(scope="session")
def tables(built):
    return gmid.Tables(built)


@pytest.fixture(scope="session")
def direct(tmp_path_factory):
    folder = tmp_path_factory.mktemp("op")
    jobs = [(gmid.operating_point, (device, process, temp, length, vgs, vds, vsb, folder / f"{index}"), {})
            for index, (device, process, temp, length, vgs, vds, vsb) in enumerate(CORNER_POINTS)]
    jobs += [(gmid.operating_point, (device, "tt", 85.0, length, vgs, vds, vsb, folder / f"warm{index}"), {})
             for index, (device, length, vgs, vds, vsb) in enumerate(WARM_POINTS)]
    results = ngspice.run_all(jobs, WORKERS)
    return results[:len(CORNER_POINTS)], results[len(CORNER_POINTS):]


def test_tables_are_written_with_their_header(built):
    for device in gmid.DEVICES:
        for process in gmid.PROCESSES:
            for temp in gmid.TEMPERATURES:
                text = (built / "gmid" / gmid.file_name(device, process, temp)).read_text()
                assert f"# device: {device}\n# process: {process}\n# temp: {gmid.token(temp)}\n" in text
                assert "# kit: sky130A\n" in text and "sky130.lib.spice section" in text
    assert sorted(path.name for path in (built / "gmid" / "runs").iterdir()) == sorted(
        f"{device}_{process}" for device in gmid.DEVICES for process in gmid.PROCESSES)


@pytest.mark.parametrize("index", range(len(CORNER_POINTS)))
def test_table_matches_a_direct_op_run(tables, direct, index):
    device, process, temp, length, vgs, vds, vsb = CORNER_POINTS[index]
    expected = direct[0][index]
    for quantity in MODEL_QUANTITIES:
        found = tables.value(quantity, device, process, temp, length, vgs, vds, vsb)
        print(f"{device[14:18]} {process} {temp:g} C {quantity}: table {found:.6g}, op {expected[quantity]:.6g}")
        assert found == pytest.approx(expected[quantity], rel=0.01), quantity


@pytest.mark.parametrize("index", range(len(WARM_POINTS)))
def test_85c_interpolation_against_a_direct_run(tables, direct, index):
    device, length, vgs, vds, vsb = WARM_POINTS[index]
    expected = direct[1][index]
    misses = []
    for quantity, bound in WARM_BOUNDS.items():
        found = tables.value(quantity, device, "tt", 85.0, length, vgs, vds, vsb)
        error = found / expected[quantity] - 1
        print(f"{device[14:18]} tt 85 C {quantity}: interpolated {found:.5g}, direct {expected[quantity]:.5g}, "
              f"error {error:+.2%} (bound {bound:.0%})")
        if abs(error) > bound:
            misses.append(quantity)
    found = tables.value("vth", device, "tt", 85.0, length, vgs, vds, vsb)
    error = found - expected["vth"]
    print(f"{device[14:18]} tt 85 C vth: interpolated {found:.4f} V, direct {expected['vth']:.4f} V, "
          f"error {error * 1e3:+.2f} mV (bound {WARM_VTH_VOLTS * 1e3:g} mV)")
    if abs(error) > WARM_VTH_VOLTS:
        misses.append("vth")
    assert not misses


def test_gm_id_lookup_lands_on_its_target(tables):
    for device in gmid.DEVICES:
        found = tables.at_gm_id(10.0, device, "tt", 85.0, 1.0, 2.5, 0.0)
        check = tables.value("gm_id", device, "tt", 85.0, 1.0, found["vgs"], 2.5, 0.0)
        print(f"{device[14:18]} gm/ID 10 /V at 85 C: vgs {found['vgs']:.4f} V, id {found['id'] * 1e6:.4f} uA/um, "
              f"gm/ID there {check:.4f} /V")
        assert check == pytest.approx(10.0, rel=0.02)


def test_fault_patch_moves_the_swept_85c_values(built, tmp_path):
    faulty = faulty_module(tmp_path)
    right, wrong = gmid.Tables(built), faulty.Tables(built)
    for device, length, vgs, vds, vsb in WARM_POINTS:
        for quantity in ("id", "gm", "cgg", "vth"):
            good = right.value(quantity, device, "tt", 85.0, length, vgs, vds, vsb)
            bad = wrong.value(quantity, device, "tt", 85.0, length, vgs, vds, vsb)
            print(f"{device[14:18]} {quantity} at 85 C: {good:.5g} right, {bad:.5g} with the fault, "
                  f"moved {bad / good - 1:+.1%}")
        move = wrong.value("id", device, "tt", 85.0, length, vgs, vds, vsb) / right.value(
            "id", device, "tt", 85.0, length, vgs, vds, vsb) - 1
        assert abs(move) > 0.05


def test_plots_of_the_swept_tables(built):
    pytest.importorskip("matplotlib", reason="matplotlib is not among the dependencies in pyproject.toml yet")
    paths = gmid.plot(built)
    assert all(path.exists() and path.stat().st_size > 10_000 for path in paths)
