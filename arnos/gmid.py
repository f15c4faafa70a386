"""gm/ID tables of the 5 V devices at the process corners and table temperatures, and their lookup."""

import math
from pathlib import Path

import jinja2
import numpy as np
import pandas as pd
from scipy.interpolate import RegularGridInterpolator

from . import kit, ngspice
from .cells import TEMPLATES

KIT = kit.KIT
LIBRARY = kit.LIBRARY

DEVICES = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40.0, 27.0, 125.0)

# sweep grid, um and V
WIDTH = 10.0
LENGTHS = (0.5, 0.7, 1.0, 2.0, 3.0, 4.0)
VGS_STEP = 0.05
VGS_STOP = 5.0
VDS = (0.1, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0)
VSB = (0.0, 0.5, 1.0, 1.5, 2.0)

# gamma needs one noise analysis a point, so it has its own coarser grid
NOISE_VGS = (0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 2.0, 2.5, 3.0, 4.0, 5.0)
NOISE_VDS = (0.5, 1.0, 2.5, 5.0)
NOISE_VSB = (0.0, 1.0, 2.0)
NOISE_HZ = 1e6

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "vth")
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "gamma")
AXES = ("l", "vgs", "vds", "vsb")
COLUMNS = AXES + QUANTITIES
DERIVED = ("gm_id", "ft")
# In the bias grid id is interpolated on a log scale, being exponential in weak inversion, and
# gm, gds and gmb as their ratio to id, which stays smooth there.
RATIOS = ("gm", "gds", "gmb")
UNITS = {"l": "um", "vgs": "V", "vds": "V", "vsb": "V", "id": "A/um", "gm": "S/um", "gds": "S/um",
         "gmb": "S/um", "cgg": "F/um", "cgs": "F/um", "cgd": "F/um", "cdd": "F/um", "vth": "V", "gamma": "1"}



class TableError(kit.KitError):
    pass


def token(value):
    """A grid value as the deck and the file names spell it."""
    return f"{float(value):g}"


def temp_name(temp):
    """File-name form of a temperature: -40 -> m40."""
    text = token(temp)
    return "m" + text[1:] if text.startswith("-") else text


def file_name(device, process, temp):
    return f"{device}_{process}_{temp_name(temp)}.csv"


def is_pfet(device):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}, the tables hold {', '.join(DEVICES)}")
    return "pfet" in device


def vgs_grid():
    return np.round(np.arange(round(VGS_STOP / VGS_STEP) + 1) * VGS_STEP, 6)


def per_width(raw, width=WIDTH):
    """Table quantities from the instance parameters of one device.

    ngspice gives the intrinsic capacitances apart from the overlap ones (cgso, cgdo), and
    cgs and cgd as dQg/dV, so we negate those and add the overlaps back.
    """
    return {
        "id": abs(raw["id"]) / width,
        "gm": raw["gm"] / width,
        "gds": raw["gds"] / width,
        "gmb": raw["gmbs"] / width,
        "cgg": (raw["cgg"] + raw["cgso"] + raw["cgdo"]) / width,
        "cgs": (raw["cgso"] - raw["cgs"]) / width,
        "cgd": (raw["cgdo"] - raw["cgd"]) / width,
        "cdd": (raw["cdd"] + raw["cgdo"]) / width,
        "vth": abs(raw["vth"]),
    }


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True)


def _signs(device):
    """Deck signs of the gate and drain, and of the body: the pfet runs at vsg, vsd and vbs."""
    return ("-", "") if is_pfet(device) else ("", "-")


def _vector(index, device, parameter):
    return f"@m.x{index}.m{device}[{parameter}]"


# table build

def sweep(device, process, folder):
    """One ngspice run of every length at one process corner: the tables at each temperature."""
    sign, body_sign = _signs(device)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("sweep_*.txt"):
        stale.unlink()
    vectors = [_vector(index, device, parameter)
               for index in range(1, len(LENGTHS) + 1) for parameter in PARAMETERS]
    deck = _environment().get_template("tables/gmid.sp.j2").render(
        device=device, process=process, library=LIBRARY, width=token(WIDTH),
        lengths=[token(length) for length in LENGTHS], vectors=vectors,
        temps=[token(temp) for temp in TEMPERATURES], vds=[token(value) for value in VDS],
        vsb=[token(value) for value in VSB], sign=sign, body_sign=body_sign,
        vgs_stop=token(VGS_STOP), vgs_step=token(VGS_STEP),
        noise_vgs=[token(value) for value in NOISE_VGS], noise_vds=[token(value) for value in NOISE_VDS],
        noise_vsb=[token(value) for value in NOISE_VSB], noise_hz=f"{NOISE_HZ:g}")
    log = ngspice.run(deck, folder, "gmid")
    try:
        ngspice.figures(log, [])
    except ngspice.SimulationError as error:
        raise TableError(f"{folder}: {error}") from None
    noise = _noise(log, folder)
    return {temp: _table(device, folder, temp, noise) for temp in TEMPERATURES}


def _noise(log, folder):
    """Drain noise densities of the run, keyed by (temp, vds, vsb, vgs) tokens."""
    points = {}
    for line in log.splitlines():
        if not line.startswith("noise "):
            continue
        fields = line.split()
        if len(fields) != 5 + len(LENGTHS):
            raise TableError(f"{folder}: garbled noise line {line!r}")
        try:
            densities = [float(field) for field in fields[5:]]
        except ValueError:
            raise TableError(f"{folder}: garbled noise line {line!r}") from None
        points[tuple(fields[1:5])] = densities
    return points


def _read_sweep(path, device):
    """vgs and the raw instance parameters of one sweep, a dict per length."""
    if not path.exists():
        raise TableError(f"{path}: ngspice wrote no sweep")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError:
            raise TableError(f"{path}: garbled sweep data") from None
    expected = 1 + len(LENGTHS) * len(PARAMETERS)
    if len(names) != expected or data.shape[1] != expected:
        raise TableError(f"{path}: expected {expected} columns, found {len(names)} names and {data.shape[1]} values")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    try:
        raw = [{parameter: columns[_vector(index, device, parameter)] for parameter in PARAMETERS}
               for index in range(1, len(LENGTHS) + 1)]
    except KeyError as error:
        raise TableError(f"{path}: no column {error}") from None
    return np.abs(data[:, 0]), raw


def _table(device, folder, temp, noise):
    """The table at one temperature, in the order l, vgs, vds, vsb."""
    grid = vgs_grid()
    shape = (len(LENGTHS), len(grid), len(VDS), len(VSB))
    values = {name: np.full(shape, np.nan) for name in QUANTITIES}
    kelvin = temp + KELVIN
    for column, vds in enumerate(VDS):
        for row, vsb in enumerate(VSB):
            path = folder / f"sweep_{token(temp)}_{token(vds)}_{token(vsb)}.txt"
            vgs, raw = _read_sweep(path, device)
            if len(vgs) != len(grid) or np.max(np.abs(vgs - grid)) > VGS_STEP / 100:
                raise TableError(f"{path}: the vgs sweep is not 0 to {VGS_STOP:g} V in {VGS_STEP:g} V steps")
            for index in range(len(LENGTHS)):
                for name, array in per_width(raw[index]).items():
                    values[name][index, :, column, row] = array
            if vds not in NOISE_VDS or vsb not in NOISE_VSB:
                continue
            for point, vgs_point in enumerate(grid):
                if not np.isclose(NOISE_VGS, vgs_point).any():
                    continue
                key = (token(temp), token(vds), token(vsb), token(vgs_point))
                if key not in noise:
                    raise TableError(f"{folder}: no noise at {temp:g} C, vds {key[1]} V, vsb {key[2]} V, vgs {key[3]} V")
                for index in range(len(LENGTHS)):
                    gm = raw[index]["gm"][point]
                    if gm > 0:
                        values["gamma"][index, point, column, row] = (
                            noise[key][index] ** 2 / (4 * BOLTZMANN * kelvin * gm))
    axes = np.meshgrid(np.array(LENGTHS), grid, np.array(VDS), np.array(VSB), indexing="ij")
    columns = {axis: mesh.ravel() for axis, mesh in zip(AXES, axes)}
    columns.update({name: values[name].ravel() for name in QUANTITIES})
    return pd.DataFrame(columns)


def header(device, process, temp):
    """Comment lines of a table file; device, process and temp are read back."""
    pfet = is_pfet(device)

    def listed(values):
        return " ".join(token(value) for value in values)

    lines = [
        f"gm/ID table of {device}, one row a bias point",
        "kit: sky130A",
        f"models: {LIBRARY} section {process}, continuous model cards under {KIT / 'continuous'}",
        f"device: {device}",
        f"process: {process}",
        f"temp: {token(temp)}",
        f"width: {token(WIDTH)} um, nf 1, no source or drain area",
        f"grid l: {listed(LENGTHS)} um",
        f"grid vgs: 0 to {token(VGS_STOP)} V in steps of {token(VGS_STEP)} V",
        f"grid vds: {listed(VDS)} V",
        f"grid vsb: {listed(VSB)} V",
        f"gamma vgs: {listed(NOISE_VGS)}",
        f"gamma vds: {listed(NOISE_VDS)}",
        f"gamma vsb: {listed(NOISE_VSB)}",
        "gamma grid: gamma is given at the gamma vgs, vds and vsb above and every length, and is nan "
        "elsewhere and where the noise model itself gives nan (in these sweeps the nfet at vds 1 V "
        "and below with vgs 3 V and up)",
        "units: " + ", ".join(f"{name} {UNITS[name]}" for name in COLUMNS),
        "per width: id, gm, gds, gmb, cgg, cgs, cgd and cdd are per um of width",
        "source: id gm gds gmb(gmbs) cgg cgs cgd cdd vth are the model's instance parameters; "
        "cgg, cgs, cgd and cdd include the overlap capacitances cgso and cgdo",
        f"gamma: drain noise density of the channel thermal generator (id) at {NOISE_HZ:g} Hz, "
        "with the drain shorted, over 4 k T gm",
    ]
    if pfet:
        lines.append("signs: vgs, vds and vsb hold vsg, vsd and vbs, id and vth are magnitudes, and gm, gds "
                     "and gmb are as ngspice gives them, positive for either device")
    else:
        lines.append("signs: id and vth are magnitudes, and gm, gds and gmb are as ngspice gives them")
    return "".join(f"# {line}\n" for line in lines)


def write(path, frame, device, process, temp):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as handle:
        handle.write(header(device, process, temp))
        # numpy writes the 33,000 rows several times faster than to_csv
        handle.write(",".join(COLUMNS) + "\n")
        np.savetxt(handle, frame[list(COLUMNS)].to_numpy(), fmt="%.7g", delimiter=",")
    return path


def _sweep_and_write(device, process, folder):
    tables = sweep(device, process, folder / "runs" / f"{device}_{process}")
    return [write(folder / file_name(device, process, temp), frame, device, process, temp)
            for temp, frame in tables.items()]


def build_tables(build, workers=None):
    """Write build/gmid/{device}_{process}_{temp}.csv, one ngspice run a device and process corner."""
    folder = Path(build) / "gmid"
    jobs = [(_sweep_and_write, (device, process, folder), {}) for device in DEVICES for process in PROCESSES]
    return [path for paths in ngspice.run_all(jobs, workers) for path in paths]


def operating_point(device, process, temp, length, vgs, vds, vsb, folder):
    """Direct check: the table quantities of one device at one bias from a single op run.

    The deck includes the kit's continuous model cards the way the study decks do, not the
    whole library, so it loads in a fraction of a second.
    """
    if process not in PROCESSES:
        raise TableError(f"unknown process corner {process!r}, the tables hold {', '.join(PROCESSES)}")
    sign, body_sign = _signs(device)
    corner = {"process": process, "res": "nom", "cap": "nom", "temp": float(temp)}
    deck = _environment().get_template("tables/op.sp.j2").render(
        device=device, process=process, temp=token(temp), header=kit.header(corner), width=token(WIDTH),
        length=token(length), vgs=token(vgs), vds=token(vds), vsb=token(vsb), sign=sign, body_sign=body_sign,
        parameters=PARAMETERS)
    log = ngspice.run(deck, folder, f"op_{process}_{temp_name(temp)}")
    return per_width(ngspice.figures(log, list(PARAMETERS)))


# temperature interpolation

def neighbours(temp, temps=TEMPERATURES):
    """The table temperatures around temp and the weight of the upper one; a table temperature is its own."""
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise TableError(f"temperature {temp!r} is not a number")
    ordered = sorted(float(value) for value in temps)
    if not ordered[0] <= temp <= ordered[-1]:
        raise TableError(f"temperature {temp:g} C is outside the tables, {ordered[0]:g} to {ordered[-1]:g} C")
    for value in ordered:
        if temp == value:
            return value, value, 0.0
    for lower, upper in zip(ordered, ordered[1:]):
        if lower < temp < upper:
            return lower, upper, (temp - lower) / (upper - lower)


def blend(lower, upper, weight):
    """Linear interpolation between the two neighbouring tables."""
    return lower + weight * (upper - lower)


def at_temperature(temp, value_at):
    """value_at(table temperature) interpolated to temp, the rule every quantity here follows."""
    lower, upper, weight = neighbours(temp)
    if weight == 0.0:
        return value_at(lower)
    return blend(value_at(lower), value_at(upper), weight)


# lookup

def _read_header(path):
    values = {}
    with Path(path).open() as handle:
        for line in handle:
            if not line.startswith("#"):
                break
            key, colon, value = line[1:].partition(":")
            if colon:
                values[key.strip()] = value.strip()
    return values


def _corners(grid, values, points):
    """Multilinear interpolation that leaves out corners of zero weight, so a nan in the table
    spoils only the cells around it and never a grid point next to it."""
    lower, weights = [], []
    for position, axis in enumerate(grid):
        index = np.clip(np.searchsorted(axis, points[:, position], side="right") - 1, 0, len(axis) - 2)
        lower.append(index)
        weights.append((points[:, position] - axis[index]) / (axis[index + 1] - axis[index]))
    result = np.zeros(len(points))
    for corner in range(2 ** len(grid)):
        weight = np.ones(len(points))
        index = []
        for position in range(len(grid)):
            upper = (corner >> position) & 1
            weight = weight * (weights[position] if upper else 1 - weights[position])
            index.append(lower[position] + upper)
        result += np.where(weight > 0, weight * values[tuple(index)], 0.0)
    return result


class Table:
    """One table file: an interpolator per quantity over (l, vgs, vds, vsb)."""

    def __init__(self, path, device, process, temp):
        self.path = Path(path)
        if not self.path.exists():
            raise TableError(f"{self.path}: no table of {device} at {process}, {token(temp)} C (run build_tables)")
        fields = _read_header(self.path)
        expected = {"device": device, "process": process, "temp": token(temp)}
        for key, value in expected.items():
            if fields.get(key) != value:
                raise TableError(f"{self.path}: the header gives {key} {fields.get(key)!r}, expected {value!r}")
        try:
            frame = pd.read_csv(self.path, comment="#")
        except (ValueError, pd.errors.ParserError) as error:
            raise TableError(f"{self.path}: garbled table ({error})") from None
        if tuple(frame.columns) != COLUMNS:
            raise TableError(f"{self.path}: columns {', '.join(map(str, frame.columns))}, "
                             f"expected {', '.join(COLUMNS)}")
        for column in COLUMNS:
            if not pd.api.types.is_numeric_dtype(frame[column]):
                raise TableError(f"{self.path}: column {column} holds text")
        self.grid, self.values = self._grid(frame)
        for name in QUANTITIES:
            if name != "gamma" and not np.all(np.isfinite(self.values[name])):
                raise TableError(f"{self.path}: column {name} has empty or non-finite values")
        if not np.all(self.values["id"] > 0):
            raise TableError(f"{self.path}: id is not positive everywhere")
        self.noise_grid, gamma = self._noise_grid(fields)
        self.gamma = gamma
        self.interpolators = {}
        for name in QUANTITIES:
            if name == "gamma":
                continue
            if name == "id":
                grid, values = self.grid, np.log(self.values["id"])
            elif name in RATIOS:
                grid, values = self.grid, self.values[name] / self.values["id"]
            else:
                grid, values = self.grid, self.values[name]
            self.interpolators[name] = RegularGridInterpolator(grid, values, method="linear")

    def _grid(self, frame):
        """Axes and value arrays of a full grid; a missing or repeated point is garbled."""
        axes = tuple(np.unique(frame[axis].to_numpy()) for axis in AXES)
        shape = tuple(len(axis) for axis in axes)
        if len(frame) != math.prod(shape) or frame.duplicated(list(AXES)).any():
            raise TableError(f"{self.path}: {len(frame)} rows do not fill the "
                             f"{' x '.join(map(str, shape))} grid of {', '.join(AXES)}")
        if min(shape) < 2:
            raise TableError(f"{self.path}: every axis needs two points at least")
        ordered = frame.sort_values(list(AXES))
        return axes, {name: ordered[name].to_numpy(dtype=float).reshape(shape) for name in QUANTITIES}

    def _noise_grid(self, fields):
        """The gamma axes named in the header, which must lie on the table grid, and gamma on them."""
        indices = [np.arange(len(self.grid[0]))]
        axes = [self.grid[0]]
        for position, axis in enumerate(AXES[1:], start=1):
            text = fields.get(f"gamma {axis}")
            try:
                values = np.array([float(field) for field in (text or "").split()])
            except ValueError:
                values = np.array([])
            if len(values) < 2:
                raise TableError(f"{self.path}: the header gives no gamma {axis} grid of two points or more")
            found = [np.flatnonzero(np.isclose(self.grid[position], value)) for value in values]
            if any(len(match) != 1 for match in found):
                raise TableError(f"{self.path}: the gamma {axis} grid is not on the table grid")
            indices.append(np.array([match[0] for match in found]))
            axes.append(self.grid[position][indices[-1]])
        gamma = self.values["gamma"][np.ix_(*indices)]
        if np.isinf(gamma).any() or not np.isfinite(gamma).any():
            raise TableError(f"{self.path}: gamma is infinite or has no value on its grid")
        return tuple(axes), gamma

    def __call__(self, name, point):
        grid = self.noise_grid if name == "gamma" else self.grid
        for axis, values, value in zip(AXES, grid, point):
            low, high = values[0], values[-1]
            outside = np.ravel(value)[(np.ravel(value) < low) | (np.ravel(value) > high)]
            if outside.size:
                what = "the gamma grid" if name == "gamma" else "the table"
                raise TableError(f"{axis} = {outside[0]:g} {UNITS[axis]} is outside {what}, "
                                 f"{low:g} to {high:g} {UNITS[axis]} ({self.path.name})")
        arrays = np.broadcast_arrays(*point)
        points = np.stack(arrays, axis=-1).reshape(-1, len(AXES))
        if name == "gamma":
            result = _corners(self.noise_grid, self.gamma, points).reshape(arrays[0].shape)
        else:
            result = self.interpolators[name](points).reshape(arrays[0].shape)
        if name == "gamma" and np.isnan(result).any():
            raise TableError(f"{self.path.name}: the noise model gives no gamma next to this bias "
                             f"(l, vgs, vds, vsb = {', '.join(f'{np.ravel(value)[0]:g}' for value in point)})")
        if name == "id":
            return np.exp(result)
        if name in RATIOS:
            return result * np.exp(self.interpolators["id"](points).reshape(arrays[0].shape))
        return result


class Tables:
    """Every quantity of the tables under build/gmid at any temperature from -40 to 125 C.

    Each quantity is read at the two table temperatures around the one asked for and
    interpolated linearly between them; the xhigh_po sheet resistance and the MiM capacitance
    per area follow the same rule from their kit cards.
    """

    def __init__(self, build, kit_folder=KIT):
        self.folder = Path(build) / "gmid"
        self.kit = Path(kit_folder)
        self._tables = {}

    def table(self, device, process, temp):
        is_pfet(device)
        if process not in PROCESSES:
            raise TableError(f"unknown process corner {process!r}, the tables hold {', '.join(PROCESSES)}")
        key = (device, process, float(temp))
        if key not in self._tables:
            self._tables[key] = Table(self.folder / file_name(device, process, temp), device, process, temp)
        return self._tables[key]

    def value(self, quantity, device, process, temp, l, vgs, vds, vsb=0.0):
        """A quantity (per um of width where it scales) at the bias; gm_id and ft are derived."""
        if quantity == "gm_id":
            return (self.value("gm", device, process, temp, l, vgs, vds, vsb)
                    / self.value("id", device, process, temp, l, vgs, vds, vsb))
        if quantity == "ft":
            return (self.value("gm", device, process, temp, l, vgs, vds, vsb)
                    / (2 * math.pi * self.value("cgg", device, process, temp, l, vgs, vds, vsb)))
        if quantity not in QUANTITIES:
            raise TableError(f"unknown quantity {quantity!r}, expected one of {', '.join(QUANTITIES + DERIVED)}")
        point = []
        for axis, value in zip(AXES, (l, vgs, vds, vsb)):
            try:
                array = np.asarray(value, dtype=float)
            except (TypeError, ValueError):
                array = np.array(math.nan)
            if isinstance(value, (bool, str, bytes)) or not np.all(np.isfinite(array)):
                raise TableError(f"{axis} = {value!r} is not a number")
            point.append(array)
        result = at_temperature(temp, lambda table_temp: self.table(device, process, table_temp)(quantity, point))
        return float(result) if np.ndim(result) == 0 else result

    def at_gm_id(self, gm_id, device, process, temp, l, vds, vsb=0.0):
        """vgs and id (A/um) where gm/ID is gm_id (1/V), on the strong-inversion side of its peak."""
        vgs = self.table(device, process, neighbours(temp)[0]).grid[1]
        curve = self.value("gm_id", device, process, temp, l, vgs, vds, vsb)
        peak = int(np.argmax(curve))
        strong_vgs, strong = vgs[peak:], curve[peak:]
        if not strong[-1] <= gm_id <= strong[0]:
            raise TableError(f"gm/ID = {gm_id:g} /V is outside {strong[-1]:.4g} to {strong[0]:.4g} /V "
                             f"of {device} at {process}, {temp:g} C, l = {l:g} um, vds = {vds:g} V, vsb = {vsb:g} V")
        index = int(np.argmax(strong <= gm_id))
        if index == 0:
            found = float(strong_vgs[0])
        else:
            upper, lower = strong[index - 1], strong[index]
            share = (upper - gm_id) / (upper - lower)
            found = float(strong_vgs[index - 1] + share * (strong_vgs[index] - strong_vgs[index - 1]))
        return {"vgs": found, "id": self.value("id", device, process, temp, l, found, vds, vsb)}

    def sheet_resistance(self, temp, res="nom"):
        """xhigh_po body sheet resistance (ohm/sq) at temp, from its card at the table temperatures."""
        card = kit.xhigh_po_card(self.kit, res)
        return at_temperature(temp, lambda table_temp: kit.card_value(card, "sheet", table_temp))

    def mim_density(self, temp, cap="nom"):
        """cap_mim_m3_1 capacitance per area (F/um2) at temp, from its card at the table temperatures."""
        card = kit.mim_card(self.kit, cap)
        return at_temperature(temp, lambda table_temp: kit.card_value(card, "density", table_temp))


def plot(build, process="tt", length=1.0, vds=2.5, vsb=0.0):
    """gm/ID against id/W and ft against gm/ID of both devices at the table temperatures, as PNG."""
    try:
        import matplotlib
    except ImportError:
        raise TableError("the plots need matplotlib, which is not installed") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot

    tables = Tables(build)
    folder = Path(build) / "gmid"
    figures = {"gm_id": pyplot.subplots(figsize=(7, 5)), "ft": pyplot.subplots(figsize=(7, 5))}
    styles = {DEVICES[0]: "-", DEVICES[1]: "--"}
    for device in DEVICES:
        # deep weak inversion left out
        vgs = tables.table(device, process, TEMPERATURES[0]).grid[1]
        vgs = vgs[vgs >= 0.3]
        for temp in TEMPERATURES:
            gm_id = tables.value("gm_id", device, process, temp, length, vgs, vds, vsb)
            current = tables.value("id", device, process, temp, length, vgs, vds, vsb)
            ft = tables.value("ft", device, process, temp, length, vgs, vds, vsb)
            label = f"{'pfet' if is_pfet(device) else 'nfet'}, {temp:g} C"
            figures["gm_id"][1].semilogx(current, gm_id, styles[device], label=label)
            figures["ft"][1].semilogy(gm_id, ft, styles[device], label=label)
    condition = f"{process}, L = {length:g} um, |vds| = {vds:g} V, |vsb| = {vsb:g} V"
    labels = {"gm_id": ("id/W (A/um)", "gm/ID (1/V)"), "ft": ("gm/ID (1/V)", "ft (Hz)")}
    paths = []
    for name, (figure, axes) in figures.items():
        axes.set_xlabel(labels[name][0])
        axes.set_ylabel(labels[name][1])
        axes.set_title(f"g5v0d10v5 devices, {condition}")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend()
        if name == "ft":
            axes.set_ylim(bottom=1e5)
        path = folder / f"{name}_{process}_l{token(length)}.png"
        figure.savefig(path, dpi=120, bbox_inches="tight")
        pyplot.close(figure)
        paths.append(path)
    return paths
