"""Mismatch coefficients of the kit's devices, fitted to device-level Monte Carlo."""

import csv
import math
from pathlib import Path

import jinja2
import numpy as np

from . import kit, ngspice
from .cells import TEMPLATES

SAMPLES = 400
MIN_SAMPLES = 30
MIN_AREA_RATIO = 2.0
MAX_RUNS = 4  # ngspice runs at once on the shared machine
TEMP = 27.0

# fet benches, V
DRAIN = 0.1
GATE = 2.0
OVERDRIVE = 0.5
OVERDRIVE_TOLERANCE = 1e-3

RESISTOR_CURRENT = 1e-6
CAPACITOR_FREQUENCY = 1e6

# ngspice draws every AGAUSS once per instance while it parses the deck, seeded by
# `.options seed`. Without that option the seed comes from the clock.
DEVICES = {
    "nfet": {"cell": "sky130_fd_pr__nfet_g5v0d10v5", "template": "pelgrom_fet", "seed": 1301, "sign": 1,
             "sizes": [(10.0, 2.0), (40.0, 4.0)]},
    "pfet": {"cell": "sky130_fd_pr__pfet_g5v0d10v5", "template": "pelgrom_fet", "seed": 1302, "sign": -1,
             "sizes": [(10.0, 2.0), (40.0, 4.0)]},
    "res": {"cell": "sky130_fd_pr__res_xhigh_po_5p73", "template": "pelgrom_res", "seed": 1303,
            "sizes": [(5.73, 10.0), (5.73, 40.0)]},
    "cap": {"cell": "sky130_fd_pr__cap_mim_m3_1", "template": "pelgrom_cap", "seed": 1304,
            "sizes": [(10.0, 10.0), (20.0, 20.0)]},
}

# quantity: (figure prefix in the log, unit of A, relative spread)
QUANTITIES = {
    "vth": ("vth", "mV um", False),
    "beta": ("id", "% um", True),
    "resistance": ("r", "% um", True),
    "capacitance": ("c", "% um", True),
}
MEASURED = {"nfet": ("vth", "beta"), "pfet": ("vth", "beta"), "res": ("resistance",), "cap": ("capacitance",)}

COLUMNS = ["device", "quantity", "coefficient", "error", "unit", "w1_um", "l1_um", "sigma1",
           "w2_um", "l2_um", "sigma2", "samples"]


class PelgromError(RuntimeError):
    pass


def corner_of(name):
    if name not in ("tt", "ss", "ff", "sf", "fs"):
        raise PelgromError(f"unknown process corner {name!r}")
    return {"process": name, "res": "nom", "cap": "nom", "temp": TEMP}


def render(key, samples, corner):
    device = DEVICES[key]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True)
    values = dict(cell=device["cell"], seed=device["seed"], samples=samples, corner=corner,
                  header=kit.header(corner_of(corner), mismatch=True),
                  sizes=[{"w": f"{w:g}", "l": f"{l:g}"} for w, l in device["sizes"]],
                  sign=device.get("sign", 1), drain=DRAIN, gate=GATE, overdrive=OVERDRIVE,
                  current=f"{RESISTOR_CURRENT:g}", frequency=f"{CAPACITOR_FREQUENCY:g}")
    return environment.get_template(f"tables/{device['template']}.sp.j2").render(**values)


def measure(key, folder, samples=SAMPLES, corner="tt"):
    """Run one device's deck and return, per size, (w, l, {quantity: values}) in V, A, ohm or F."""
    if key not in DEVICES:
        raise PelgromError(f"no device {key!r}")
    if samples < MIN_SAMPLES:
        raise PelgromError(f"{samples} samples a size, at least {MIN_SAMPLES} are needed")
    device = DEVICES[key]
    text = ngspice.run(render(key, samples, corner), folder, device["template"])
    return read_samples(text, key, samples)


def read_samples(text, key, samples):
    device = DEVICES[key]
    prefixes = [QUANTITIES[quantity][0] for quantity in MEASURED[key]]
    if "vth" in MEASURED[key]:
        prefixes.append("gate")
    names = [f"{prefix}{size}_{k}" for prefix in prefixes for size in range(len(device["sizes"]))
             for k in range(samples)]
    figures = ngspice.figures(text, names)
    result = []
    for size, (w, l) in enumerate(device["sizes"]):
        values = {quantity: np.array([figures[f"{QUANTITIES[quantity][0]}{size}_{k}"] for k in range(samples)])
                  for quantity in MEASURED[key]}
        if "vth" in values:
            gate = np.array([figures[f"gate{size}_{k}"] for k in range(samples)])
            check_overdrive(values["vth"], gate)
        result.append((w, l, values))
    return result


def check_overdrive(threshold, gate):
    """Every gate must sit OVERDRIVE above its own threshold, else the currents are no current factor."""
    error = np.abs(np.asarray(gate) - np.asarray(threshold) - OVERDRIVE)
    worst = int(np.argmax(error))
    if not error[worst] <= OVERDRIVE_TOLERANCE:
        raise PelgromError(f"sample {worst}: gate {gate[worst]:.4f} V is {error[worst] * 1e3:.2f} mV off "
                           f"{OVERDRIVE:g} V above its threshold {threshold[worst]:.4f} V")


def spread(values, relative):
    """Deviations from the mean: in mV for a threshold, in % of the mean otherwise."""
    values = np.asarray(values, dtype=float)
    if relative:
        mean = values.mean()
        if not mean > 0:
            raise PelgromError(f"mean {mean:g} is not positive, no relative spread")
        return (values / mean - 1) * 100
    return (values - values.mean()) * 1e3


def fit(spreads):
    """A of sigma = A / sqrt(W L) for one device, from (w_um, l_um, deviations) of each size.

    The fit weighs each size by its degrees of freedom: A^2 is the pooled variance of the
    deviations scaled by W L, which is the maximum-likelihood A for Gaussian samples.
    Returns A, its standard error and the sigma of every size, in the order given.
    """
    if len(spreads) < 2:
        raise PelgromError(f"{len(spreads)} size(s), the fit needs two or more")
    sizes, weighted, freedom = [], 0.0, 0
    for w, l, deviations in spreads:
        deviations = np.asarray(deviations, dtype=float)
        if not (w > 0 and l > 0):
            raise PelgromError(f"size {w:g}/{l:g} um is not positive")
        if len(deviations) < MIN_SAMPLES:
            raise PelgromError(f"{len(deviations)} samples at {w:g}/{l:g} um, at least {MIN_SAMPLES} are needed")
        if not np.all(np.isfinite(deviations)):
            raise PelgromError(f"a sample at {w:g}/{l:g} um is not finite")
        sigma = float(np.std(deviations, ddof=1))
        sizes.append((w, l, len(deviations), sigma))
        weighted += (len(deviations) - 1) * sigma ** 2 * w * l
        freedom += len(deviations) - 1
    areas = [w * l for w, l, _, _ in sizes]
    if max(areas) < MIN_AREA_RATIO * min(areas):
        raise PelgromError(f"areas {min(areas):g} and {max(areas):g} um2 are too close, "
                           f"the largest must be {MIN_AREA_RATIO:g} times the smallest")
    coefficient = math.sqrt(weighted / freedom)
    return coefficient, coefficient / math.sqrt(2 * freedom), sizes


def rows_of(key, measured):
    rows = []
    for quantity in MEASURED[key]:
        _, unit, relative = QUANTITIES[quantity]
        coefficient, error, sizes = fit([(w, l, spread(values[quantity], relative)) for w, l, values in measured])
        (w1, l1, count, sigma1), (w2, l2, _, sigma2) = sizes
        rows.append({"device": DEVICES[key]["cell"], "quantity": quantity, "coefficient": coefficient,
                     "error": error, "unit": unit, "w1_um": w1, "l1_um": l1, "sigma1": sigma1,
                     "w2_um": w2, "l2_um": l2, "sigma2": sigma2, "samples": count})
    return rows


def build_coefficients(build, workers=None, samples=SAMPLES, corner="tt"):
    """Run the Monte Carlo decks and write build/gmid/pelgrom.csv; returns the rows written.
    The coefficients are those of a single device."""
    corner_of(corner)
    build = Path(build)
    root = build / "gmid" / "pelgrom"
    jobs = [(measure, (key, root / f"{key}_{corner}"), {"samples": samples, "corner": corner}) for key in DEVICES]
    results = ngspice.run_all(jobs, min(workers or MAX_RUNS, MAX_RUNS))
    rows = [row for key, measured in zip(DEVICES, results) for row in rows_of(key, measured)]

    seeds = ", ".join(f"{DEVICES[key]['cell']} {DEVICES[key]['seed']}" for key in DEVICES)
    lines = [
        f"# kit: sky130A, continuous models under {kit.KIT}, mc_mm_switch=1",
        f"# corner: {corner}, res nom, cap nom, {TEMP:g} C",
        f"# seeds: {seeds}",
        f"# samples: {samples} per size, two sizes per device",
        "# coefficients of a single device: sigma = A / sqrt(W L), a pair's difference has sqrt(2) times that",
        "# vth from the model's threshold at |Vds| = 0.1 V, beta from the current at 0.5 V overdrive",
    ]
    path = build / "gmid" / "pelgrom.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write("\n".join(lines) + "\n")
        writer = csv.DictWriter(stream, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})
    return rows


def load_coefficients(path):
    """{cell: {quantity: A}} from pelgrom.csv, A in the table's unit (mV um or % um)."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PelgromError(f"{path}: no coefficient table, run build_coefficients first") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or any(column not in reader.fieldnames for column in ("device", "quantity",
                                                                                      "coefficient", "unit")):
        raise PelgromError(f"{path}: no header with device, quantity, coefficient and unit")
    table = {}
    for row in reader:
        device, quantity, token = row["device"], row["quantity"], row["coefficient"]
        where = f"{path}: {device} {quantity}"
        if quantity not in QUANTITIES or row["unit"] != QUANTITIES[quantity][1]:
            raise PelgromError(f"{where}: no known quantity in {row['unit']!r}")
        try:
            value = float(token)
        except (TypeError, ValueError):
            raise PelgromError(f"{where}: coefficient {token!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise PelgromError(f"{where}: coefficient {token!r} is not a finite, non-negative number")
        if quantity in table.get(device, {}):
            raise PelgromError(f"{where}: given twice")
        table.setdefault(device, {})[quantity] = value
    for key, quantities in MEASURED.items():
        cell = DEVICES[key]["cell"]
        missing = [quantity for quantity in quantities if quantity not in table.get(cell, {})]
        if missing:
            raise PelgromError(f"{path}: no {', '.join(missing)} of {cell}")
    return table
