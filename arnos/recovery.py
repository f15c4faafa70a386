"""Recovery in the first cycles of a conversion: the reference's switching, the trip point of one
decision from its own gain, and the study of the chosen pre-amplifier at every corner."""

import math

from . import kit, ngspice, spec, study
from .cells import ROOT

LSB_16 = 5.0 / 65536
CYCLES = range(2, 9)
RETURN_CYCLE = 6
LINEAR_OUTPUT = 0.5
LEAST_SHARE = 0.2
PLANTED_VOLTS = 1e-3
SIGMAS_99 = 3.93


class RecoveryError(study.StudyError):
    pass


class LowGain(RecoveryError):
    pass


# the reference's switching (Section II-B)

def levels(vref, first, decisions):
    """(P, N) at each decision of a conversion whose P side starts at `first`, after the given
    decisions (1 where P was above N). After decision k the P side falls by VREF/2^k or stays,
    and the N side falls by VREF/2^(k+1); after decision 6 the N side returns to 0 V and the P
    side takes the whole difference."""
    p, n = first, vref / 2
    result = [(p, n)]
    for k, decision in enumerate(decisions, 1):
        difference = p - n - decision * vref / 2 ** k + vref / 2 ** (k + 1)
        n = 0.0 if k >= RETURN_CYCLE else n - vref / 2 ** (k + 1)
        p = n + difference
        result.append((p, n))
    return result


def path(vref, cycle, sign, residue=0.0):
    """(common mode, differential) of cycles 1 to `cycle` when every decision before it has the
    first decision's sign and the residue at `cycle` is the one given."""
    if cycle < 1 or sign not in (0, 1):
        raise RecoveryError(f"no path to cycle {cycle!r} with a first decision of sign {sign!r}")
    decisions = [sign] * (cycle - 1)
    first = vref / 2 + residue + sum((2 * decision - 1) * vref / 2 ** (k + 1) for k, decision in enumerate(decisions, 1))
    return [((p + n) / 2, p - n) for p, n in levels(vref, first, decisions)]


def lone_step(vref, residue=0.0):
    """inp alone falls from VREF to VREF/2 while inn stays at VREF/2, a step the switching never makes."""
    return [(0.75 * vref, vref / 2), (vref / 2 + residue / 2, residue)]


def small_steps(cycle, residue=0.0):
    """Cycles at 0 V with no input, then `residue` at the last one: the trip point after small steps."""
    return [(0.0, 0.0)] * (cycle - 1) + [(residue / 2, residue)]


# the trip point of one decision from its own gain

def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecoveryError(f"{name} = {value!r} is not a number")
    return float(value)


def estimate(plus, minus, delta, steady_gain):
    """Trip point (V), gain and share of the steady gain, from the stage-3 outputs at a residue of
    +delta and -delta at the decision; a gain under a fifth of the steady gain fails, because
    the estimate is no longer linear there. The last item says whether a second conversion at
    the estimate is needed, which it is when the output at zero residue is beyond 0.5 V."""
    plus, minus = _number(plus, "plus"), _number(minus, "minus")
    delta, steady_gain = _number(delta, "delta"), _number(steady_gain, "steady gain")
    if delta <= 0 or steady_gain <= 0:
        raise RecoveryError(f"delta {delta:g} V and steady gain {steady_gain:g} must be positive")
    gain = (plus - minus) / (2 * delta)
    share = gain / steady_gain
    if not share >= LEAST_SHARE:
        raise LowGain(f"the decision's own gain is {share:.3g} of the steady gain, under {LEAST_SHARE:g}")
    middle = (plus + minus) / 2
    return -middle / gain, gain, share, abs(middle) > LINEAR_OUTPUT


def refine(trip, output, plus, minus, delta):
    """The trip point after a second conversion at the estimate, which gave the stage-3 output:
    the zero of the line through it and the one of the two first conversions whose output was
    nearer zero. Where the output compresses, the slope of the first pair is too low for this."""
    trip, output = _number(trip, "trip point"), _number(output, "output")
    residue, nearest = min(((_number(delta, "delta"), _number(plus, "plus")), (-delta, _number(minus, "minus"))),
                           key=lambda point: abs(point[1]))
    if output == nearest:
        raise RecoveryError(f"the conversion at the estimate gave the same output, {output:g} V, as the first")
    return trip - output * (trip - residue) / (output - nearest)


def worse(first, second):
    """The trip point of larger magnitude; the first one on a tie."""
    return max((_number(first, "trip point"), _number(second, "trip point")), key=abs)


def recovery_limit(path=ROOT / "signoff" / "comparator16.limits.toml"):
    """The recovery row's bound (V) from the locked limits."""
    try:
        data = spec.read_toml(path)
    except spec.SpecError as error:
        raise RecoveryError(str(error)) from None
    for row in data.get("spec", []):
        if row.get("name") == "recovery":
            if row.get("unit") != "uV":
                raise RecoveryError(f"{path}: the recovery row is not in uV")
            return _number(row.get("max"), "recovery max") * 1e-6
    raise RecoveryError(f"{path}: no recovery row")


def judge(trip, limit):
    """A miss as text when the trip point lies beyond the bound, else None."""
    trip = _number(trip, "trip point")
    if abs(trip) > limit:
        return f"trip point {trip * 1e6:.1f} uV, beyond +-{limit * 1e6:.0f} uV"
    return None


# the study of the first cycles

def plants(stage_one_sigma):
    """Planted cases by name: none, 1 mV in series with a stage-1 and a stage-2 gate in both
    signs, and the raw stage-1 offset of the 99 % case over 120 samples in both signs."""
    cases = {"none": None}
    for stage in (1, 2):
        for sign, text in ((1, "+"), (-1, "-")):
            cases[f"s{stage}{text}1mV"] = {"stage": stage, "kind": "pair", "value": sign * PLANTED_VOLTS}
    for sign, text in ((1, "+"), (-1, "-")):
        cases[f"s1{text}99"] = {"stage": 1, "kind": "pair", "value": sign * SIGMAS_99 * stage_one_sigma}
    return cases


def pair_sigma(candidate, coefficient):
    """Threshold sigma (V) of the difference of the stage-1 pair, from the single-device coefficient (V um)."""
    first = candidate["stages"][0]
    return math.sqrt(2) * coefficient / math.sqrt(first["w"] * first["l"])


class FirstCycles:
    """Trip points and gain shares of the decisions in the first cycles of a conversion."""

    def __init__(self, runner, name="long_channel", delta=LSB_16):
        self.runner = runner
        self.name = name
        self.delta = delta
        if name not in runner.candidates:
            raise RecoveryError(f"no candidate {name!r} in {runner.sizes}")

    def cases(self, corner, sigma):
        """(key, inputs, plant) of every conversion of the first pass at one corner."""
        vref = self.runner.corners[corner]["vdd"]
        found = []
        for plant_name, plant in plants(sigma).items():
            cycles = CYCLES if not plant_name.endswith("99") else [2]
            for cycle in cycles:
                for sign in (0, 1):
                    for side in (1, -1):
                        key = ("path", cycle, sign, plant_name, side)
                        found.append((key, path(vref, cycle, sign, side * self.delta), plant))
        for side in (1, -1):
            found.append((("lone", 2, 1, "none", side), lone_step(vref, side * self.delta), None))
            for plant_name in ("none", "s1+1mV", "s1-1mV"):
                found.append((("small", 8, 1, plant_name, side), small_steps(8, side * self.delta),
                              plants(sigma)[plant_name]))
        return found

    def case_name(self, key):
        kind, cycle, sign, plant_name, side = key
        text = {1: "p", -1: "m"}.get(side, "e")
        return f"rec_{kind}{cycle}_{'pos' if sign else 'neg'}_{plant_name.replace('+', 'p').replace('-', 'm')}_{text}"

    def conversion(self, corner, key, inputs, plant):
        """The stage-3 output at the strobe of the last cycle, and the mean supply current."""
        figures = self.runner.cycles(self.name, corner, case=self.case_name(key), plant=plant, inputs=inputs)
        return {"out": figures["strobes"][-1], "idd": figures["idd"]}

    def evaluate(self, corners, sigma, workers=None):
        """Rows of the study: one per corner, kind, cycle, sign and plant."""
        steady_jobs = [(self.runner.cycles, (self.name, corner), {"case": case, "static_input": value})
                       for corner in corners for case, value in (("base", 0.0), ("step", study.STEP_INPUT))]
        steady_jobs += [(self.runner.settle, (self.name, corner), {}) for corner in corners]
        jobs, keys = [], []
        for corner in corners:
            for key, inputs, plant in self.cases(corner, sigma):
                keys.append((corner, key))
                jobs.append((self.conversion, (corner, key, inputs, plant), {}))
        results = ngspice.run_all(steady_jobs + jobs, workers, keep=ngspice.SimulationError)
        steady, settled = {}, {}
        for index, corner in enumerate(corners):
            base, step = results[2 * index], results[2 * index + 1]
            for run in (base, step):
                if isinstance(run, Exception):
                    raise RecoveryError(f"{corner}: the steady cycles failed: {run}")
            steady[corner] = {"gain": study.strobe_gain({"cycles_base": base, "cycles_step": step}),
                              "idd": base["idd"]}
            settle = results[2 * len(corners) + index]
            settled[corner] = None if isinstance(settle, Exception) else settle["vos_low"]
        outputs = dict(zip(keys, results[len(steady_jobs):]))
        rows, second = self._rows(corners, sigma, steady, settled, outputs)
        if second:
            refined = ngspice.run_all([(self.conversion, args, {}) for _, args in second], workers,
                                      keep=ngspice.SimulationError)
            for (row, _), run in zip(second, refined):
                if isinstance(run, Exception):
                    row.update(trip_uv=math.nan, note=f"second conversion failed: {run}")
                    continue
                row["trip_uv"] = refine(row["trip_uv"] * 1e-6, run["out"], row["plus"], row["minus"], self.delta) * 1e6
                row["note"] = "second conversion at the estimate"
        return rows

    def _rows(self, corners, sigma, steady, settled, outputs):
        rows, second = [], []
        for corner in corners:
            vref = self.runner.corners[corner]["vdd"]
            groups = {}
            for (run_corner, key), output in outputs.items():
                if run_corner == corner:
                    groups.setdefault(key[:4], {})[key[4]] = output
            for (kind, cycle, sign, plant_name), pair in groups.items():
                row = {"corner": corner, "kind": kind, "cycle": cycle, "sign": "+" if sign else "-",
                       "plant": plant_name, "static_uv": (settled[corner] or math.nan) * 1e6,
                       "steady_gain": steady[corner]["gain"], "steady_idd_ma": steady[corner]["idd"] * 1e3,
                       "added_ma": 0.0, "note": ""}
                failed = [output for output in pair.values() if isinstance(output, Exception)]
                if failed:
                    row.update(share=math.nan, trip_uv=math.nan, gain=math.nan, right_76uv="-",
                               note=f"run failed: {failed[0]}")
                    rows.append(row)
                    continue
                plus, minus = pair[1]["out"], pair[-1]["out"]
                row.update(plus=plus, minus=minus)
                row["right_76uv"] = "yes" if plus > 0 > minus else "no"
                try:
                    trip, gain, share, needs = estimate(plus, minus, self.delta, steady[corner]["gain"])
                except LowGain as error:
                    row.update(share=(plus - minus) / (2 * self.delta) / steady[corner]["gain"], trip_uv=math.nan,
                               gain=math.nan, note=str(error))
                    rows.append(row)
                    continue
                row.update(share=share, gain=gain, trip_uv=trip * 1e6)
                if needs:
                    inputs = self._inputs(vref, kind, cycle, sign, trip)
                    plant = plants(sigma)[plant_name]
                    second.append((row, (corner, (kind, cycle, sign, plant_name, "e"), inputs, plant)))
                rows.append(row)
        return rows, second

    def _inputs(self, vref, kind, cycle, sign, residue):
        if kind == "lone":
            return lone_step(vref, residue)
        if kind == "small":
            return small_steps(cycle, residue)
        return path(vref, cycle, sign, residue)


# published table

COLUMNS = [("corner", "{}"), ("kind", "{}"), ("cycle", "{}"), ("sign", "{}"), ("plant", "{}"),
           ("share", "{:.2f}"), ("trip_uv", "{:.1f}"), ("right_76uv", "{}"), ("added_ma", "{:.3f}"),
           ("note", "{}")]
HEADINGS = ["corner", "conversion", "cycle", "first decision", "plant", "gain share", "trip point (uV)",
            "+-76 uV right", "added mA", "note"]


def markdown(rows, sigma, timed=(), residuals=None):
    """The study's tables: one line per decision measured, then the trip point against the time
    after the reset with the static residual of each stage."""
    lines = ["<!-- generated by `arnos recovery`; edit arnos/recovery.py or spec/preamp_study.toml instead -->", "",
             f"Planted 99 % case: {SIGMAS_99:g} x {sigma * 1e3:.3f} mV = {SIGMAS_99 * sigma * 1e3:.2f} mV at a stage-1 gate.",
             "", "| " + " | ".join(HEADINGS) + " |", "|---" * len(HEADINGS) + "|"]
    for row in rows:
        cells = []
        for key, form in COLUMNS:
            value = row.get(key, "")
            cells.append("-" if isinstance(value, float) and math.isnan(value) else form.format(value))
        lines.append("| " + " | ".join(cells) + " |")
    if timed:
        lines += ["", "Trip point at the stage-3 output against the time after the last reset falls, after small "
                  "steps at 0 V, and the stage outputs at zero input:", "",
                  "| corner | after (ns) | gain | trip point (uV) | stage 1 (uV) | stage 2 (uV) | stage 3 (uV) |",
                  "|---|---|---|---|---|---|---|"]
        for rows_of_corner, _ in timed:
            for row in rows_of_corner:
                lines.append(f"| {row['corner']} | {row['after_ns']} | {row['gain']:.0f} | {row['trip_uv']:.1f} | "
                             f"{row['zero1_uv']:.0f} | {row['zero2_uv']:.0f} | {row['zero3_uv']:.0f} |")
        lines += ["", "Static residual of each stage, referred to the input (the static trip point is minus their "
                  "sum), and the stage outputs at zero input at the end of the window (az high) and 20 ns after az "
                  "falls:", "",
                  "| corner | stage 1 (uV) | stage 2 (uV) | stage 3 (uV) | outputs in the window (uV) | "
                  "outputs after az (uV) |", "|---|---|---|---|---|---|"]
        for corner, found in (residuals or {}).items():
            window = " / ".join(f"{found[f'window{stage}_uv']:.0f}" for stage in (1, 2, 3))
            after = " / ".join(f"{found[f'after_az{stage}_uv']:.0f}" for stage in (1, 2, 3))
            lines.append(f"| {corner} | {found['stage1_uv']:.1f} | {found['stage2_uv']:.1f} | {found['stage3_uv']:.1f} "
                         f"| {window} | {after} |")
    return "\n".join(lines)


# trip point against the time after the reset

AFTER_NS = (5, 10, 15, 20, 25, 30, 40, 60, 100, 200)
LATE = AFTER_NS[-1]


def stage_outputs(runner, name, corner, residue, after=AFTER_NS, cycles=8):
    """Differential output of stages 1 to 3 at each time after the last reset falls, in cycles
    at 0 V after small steps, with `residue` at the last cycle."""
    vdd = runner.corners[corner]["vdd"]
    az, azb, _, stop = study.phases(vdd, study.ZERO_NS, study.LONG_WINDOW_NS)
    first = stop + study.SETTLE_NS + 10
    reset, _, common_mode, half = study.cycle_drives(vdd, stop, first, small_steps(cycles, residue))
    fall = first + (cycles - 1) * study.CYCLE_NS + study.RESET_NS + study.EDGE_NS
    # the last two: az still high at the end of the window, and 20 ns after it falls
    times = [fall + value for value in after] + [stop - 1, stop + 20]
    stages = (1, 2, 3)
    case = "p" if residue > 0 else "m" if residue < 0 else "z"
    folder = runner.folder(name, "strobe", corner, case)
    names = [f"out{stage}_{index}" for index in range(1, len(times) + 1) for stage in stages]
    figures = runner.run("strobe_time", folder, names, cell=name, corner=corner,
                         header=kit.header(runner.corners[corner]),
                         netlist=runner.netlist(name, folder, corner).name, vdd=vdd, az=az, azb=azb,
                         reset=study.pwl(reset), common_mode=study.pwl(common_mode), half_input=study.pwl(half),
                         initial=runner.initial(name, corner, False), stages=stages, times=times,
                         stop=max(times) + 1, step=0.5)
    labels = list(after) + ["window", "after_az"]
    return {label: {stage: figures[f"out{stage}_{index}"] for stage in stages}
            for index, label in enumerate(labels, 1)}


def stage_residuals(plus, minus, zero, delta):
    """The residual each stage leaves, referred to the input (uV), from the settled stage outputs
    {1, 2, 3} at a residue of +delta, -delta and zero. The static trip point is minus their sum."""
    values = {}
    for label, outputs in (("plus", plus), ("minus", minus), ("zero", zero)):
        for stage in (1, 2, 3):
            values[(label, stage)] = _number(outputs.get(stage) if isinstance(outputs, dict) else None,
                                             f"{label} output of stage {stage}")
    gains = {stage: (values[("plus", stage)] - values[("minus", stage)]) / (2 * _number(delta, "delta"))
             for stage in (1, 2, 3)}
    if any(gain == 0 for gain in gains.values()):
        raise RecoveryError("a stage output does not move with the input")
    own = {1: values[("zero", 1)] / gains[1]}
    for stage in (2, 3):
        carried = gains[stage] / gains[stage - 1] * values[("zero", stage - 1)]
        own[stage] = (values[("zero", stage)] - carried) / gains[stage]
    return {f"stage{stage}_uv": -value * 1e6 for stage, value in own.items()}


def strobe_rows(runner, name, corner, delta=LSB_16):
    """Per time after the reset: the gain to the stage-3 output, the trip point there, and the
    stage outputs at zero input; and the static residual of each stage referred to the input."""
    plus, minus, zero = (stage_outputs(runner, name, corner, residue) for residue in (delta, -delta, 0.0))
    rows = []
    for time in AFTER_NS:
        gains = {stage: (plus[time][stage] - minus[time][stage]) / (2 * delta) for stage in (1, 2, 3)}
        middle = (plus[time][3] + minus[time][3]) / 2
        rows.append({"corner": corner, "after_ns": time, "gain": gains[3], "trip_uv": -middle / gains[3] * 1e6,
                     **{f"zero{stage}_uv": zero[time][stage] * 1e6 for stage in (1, 2, 3)}})
    residuals = stage_residuals(plus[LATE], minus[LATE], zero[LATE], delta)
    for label in ("window", "after_az"):
        residuals.update({f"{label}{stage}_uv": zero[label][stage] * 1e6 for stage in (1, 2, 3)})
    return rows, residuals
