"""The swept tables under build/gmid against direct op runs of the same device and bias."""

import math

import pytest

from arnos import gmid, ngspice
from arnos.cells import ROOT
from test_gmid import faulty_module

BUILD = ROOT / "build"
NFET, PFET = gmid.DEVICES
WORKERS = 4

# device, process, temperature, width, length, vgs, vds, vsb: every point on the table grid
GRID_POINTS = [
    (NFET, "tt", 27.0, 2.0, 2.0, 1.2, 1.5, 0.5),
    (NFET, "ss", 125.0, 1.0, 0.5, 2.0, 3.5, 0.0),
    (NFET, "ff", -40.0, 4.0, 1.0, 0.9, 0.4, 1.0),
    (PFET, "tt", 27.0, 4.0, 0.7, 1.8, 2.5, 1.0),
    (PFET, "ss", -40.0, 2.0, 4.0, 1.5, 0.25, 0.0),
    (PFET, "ff", 125.0, 5.0, 3.0, 1.1, 1.0, 2.0),
]
MODEL_QUANTITIES = [name for name in gmid.QUANTITIES if name != "gamma"]

# Points off every grid at once: a temperature between table temperatures, a length between
# grid lengths, the second tabled width, vds and vsb between theirs; vgs is where gm/ID takes
# the level named (a number, or "top" for 0.5 /V under the largest gm/ID there).
ACCURACY_CORNERS = [("ff", 85.0, 1.37, 1.7, 0.3), ("ss", -10.0, 2.6, 0.7, 0.8)]
LEVELS = [5.0, 12.0, "top"]
ACCURACY_POINTS = [(device, process, temp, gmid.WIDTHS[device][1], length, vds, vsb, level)
                   for device in gmid.DEVICES for process, temp, length, vds, vsb in ACCURACY_CORNERS
                   for level in LEVELS]
# points beyond a bound in the run made here, with their figures
LISTED_MISSES = {}


@pytest.fixture(scope="session")
def tables():
    if not (BUILD / "gmid" / gmid.file_name(NFET, "tt", 27.0, gmid.WIDTHS[NFET][0])).exists():
        pytest.fail("no gm/ID tables under build/gmid: run make tables")
    return gmid.Tables(BUILD)


@pytest.fixture(scope="session")
def accuracy(tables, tmp_path_factory):
    """Each accuracy point with its gate voltage, lookups and direct values."""
    folder = tmp_path_factory.mktemp("accuracy")
    points = []
    for device, process, temp, width, length, vds, vsb, level in ACCURACY_POINTS:
        _, curve, _ = tables.gm_id_curve(device, process, temp, width, length, vds, vsb)
        target = curve.max() - 0.5 if level == "top" else level
        gate = tables.at_gm_id(target, device, process, temp, width, length, vds, vsb)["vgs"]
        points.append((device, process, temp, width, length, round(gate, 4), vds, vsb))
    looked = [gmid.lookup(tables, point) for point in points]
    simulated = ngspice.run_all([(gmid.direct, (point, folder / str(index)), {})
                                 for index, point in enumerate(points)], WORKERS)
    return [gmid.compare(*row) for row in zip(points, looked, simulated)]


def test_tables_are_written_with_their_header():
    folder = BUILD / "gmid"
    for device in gmid.DEVICES:
        for process in gmid.PROCESSES:
            for temp in gmid.TEMPERATURES:
                for width in gmid.WIDTHS[device]:
                    path = folder / gmid.file_name(device, process, temp, width)
                    if not path.exists():
                        pytest.fail(f"no table {path.name}: run make tables")
                    with path.open() as handle:
                        text = handle.read(4000)
                    assert (f"# device: {device}\n# process: {process}\n# temp: {gmid.token(temp)}\n"
                            f"# width: {gmid.token(width)}\n") in text
                    assert "# kit: sky130A\n" in text and "sky130.lib.spice section" in text
    assert sorted(path.name for path in (folder / "runs").iterdir()) == sorted(
        f"{device}_{process}" for device in gmid.DEVICES for process in gmid.PROCESSES)


@pytest.fixture(scope="session")
def on_grid(tmp_path_factory):
    folder = tmp_path_factory.mktemp("op")
    return ngspice.run_all([(gmid.direct, (point, folder / str(index)), {})
                            for index, point in enumerate(GRID_POINTS)], WORKERS)


@pytest.mark.parametrize("index", range(len(GRID_POINTS)))
def test_table_matches_a_direct_op_run_on_the_grid(tables, on_grid, index):
    device, process, temp, width, length, vgs, vds, vsb = GRID_POINTS[index]
    for quantity in MODEL_QUANTITIES:
        found = tables.value(quantity, device, process, temp, width, length, vgs, vds, vsb)
        expected = on_grid[index][quantity]
        print(f"{device[14:18]} {process} {temp:g} C {quantity}: table {found:.6g}, op {expected:.6g}")
        assert found == pytest.approx(expected, rel=1e-5), quantity


def describe(row):
    return (f"{row['device'][14:18]} {row['process']} {row['temp']:g} C W {row['w']:g} L {row['l']:g} "
            f"vgs {row['vgs']:.4f} vds {row['vds']:g} vsb {row['vsb']:g} (gm/ID {row['gm_id']:.2f})")


def accuracy_cases():
    cases = []
    for index, point in enumerate(ACCURACY_POINTS):
        reason = LISTED_MISSES.get(index)
        marks = [pytest.mark.xfail(reason=reason, strict=True)] if reason else []
        cases.append(pytest.param(index, marks=marks, id=f"{point[0][14:18]}-{point[1]}-{point[-1]}"))
    return cases


@pytest.mark.parametrize("index", accuracy_cases())
def test_lookup_off_every_grid_against_a_direct_op_run(accuracy, index):
    row = accuracy[index]
    print(describe(row))
    for quantity, bound in gmid.ACCURACY.items():
        print(f"  {quantity}: lookup {row[f'{quantity}_lookup']:.5g}, direct {row[f'{quantity}_direct']:.5g}, "
              f"error {row[f'{quantity}_error'] * 100:+.2f} % (bound {bound * 100:g} %)")
    assert gmid.misses(row) == []


def test_accuracy_table(accuracy):
    """The table of doc/tables.md, printed."""
    print("\n| point | gm/ID | quantity | lookup | direct | error |")
    print("|---|---|---|---|---|---|")
    for row in accuracy:
        for quantity in gmid.ACCURACY:
            print(f"| {describe(row)} | {row['gm_id']:.2f} | {quantity} | {row[f'{quantity}_lookup']:.4g} | "
                  f"{row[f'{quantity}_direct']:.4g} | {row[f'{quantity}_error'] * 100:+.2f} % |")
    levels = [row["gm_id"] for row in accuracy]
    assert all(math.isfinite(level) for level in levels)


def test_the_largest_gm_id_that_the_device_reaches_is_answered(tables, tmp_path):
    """The point where the linear blend at a fixed gate voltage had refused reachable targets."""
    device, process, temp, width, length, vds, vsb = PFET, "ff", 85.0, 4.0, 1.3, 2.5, 0.0
    gates, curve, currents = tables.gm_id_curve(device, process, temp, width, length, vds, vsb)
    top = curve.max() - 0.05
    found = tables.at_gm_id(top, device, process, temp, width, length, vds, vsb)
    simulated = gmid.direct((device, process, temp, width, length, found["vgs"], vds, vsb), tmp_path)
    print(f"largest gm/ID above {gmid.CURRENT_FLOOR:g} A/um: {curve.max():.2f} /V; at {top:.2f} /V the "
          f"direct run gives {simulated['gm'] / simulated['id']:.2f} /V")
    assert simulated["gm"] / simulated["id"] == pytest.approx(top, rel=0.03)


def test_fault_patch_moves_the_swept_85c_values(tables, tmp_path):
    """The prediction rows allow 30 %; the sign flip must move the weak- and moderate-inversion
    figures of the stage-1 pair by more."""
    faulty = faulty_module(tmp_path)
    wrong = faulty.Tables(BUILD)
    device, process, width, length, vds, vsb = PFET, "tt", 5.0, 2.0, 1.0, 0.0
    moves = {}
    for target in (18.0, 12.0):
        gate = tables.at_gm_id(target, device, process, 85.0, width, length, vds, vsb)["vgs"]
        for quantity in ("id", "gm", "gds", "cgg", "gm_id"):
            good = tables.value(quantity, device, process, 85.0, width, length, gate, vds, vsb)
            bad = wrong.value(quantity, device, process, 85.0, width, length, gate, vds, vsb, strict=False)
            moves[(target, quantity)] = bad / good - 1
            print(f"gm/ID {target:g}, {quantity} at 85 C: {good:.4g} right, {bad:.4g} with the fault, "
                  f"moved {moves[(target, quantity)]:+.1%}")
    assert abs(moves[(18.0, "id")]) > 0.3 and abs(moves[(12.0, "id")]) > 0.3


def test_plots_of_the_swept_tables():
    paths = gmid.plot(BUILD)
    assert all(path.exists() and path.stat().st_size > 10_000 for path in paths)


def test_spot_check_of_a_few_random_points():
    frame = gmid.spot_check(BUILD, 6, seed=5, workers=WORKERS)
    print(gmid.check_summary(frame))
    assert len(frame) == 6 and frame["l"].min() >= gmid.CONTINUOUS_LENGTH
