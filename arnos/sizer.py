"""Sizing of the comparator from its specification.

The chosen pre-amplifier is scaled: stage 1's tail, the later stages' currents, every stage's
bandwidth and the storage capacitors. Each try is judged against every budget of the plan at
every corner; the sizer keeps the least supply current that meets them all, then the least area.
"""

import copy
import json
import math
import time
from pathlib import Path

from . import gmid, pelgrom, preamp, spec, timer
from .cells import ROOT
from .design import first_cycles, headroom, held, latch, loops, noise, offset, operating, replica, stage, supply

OBSERVED = 3
LATCH_INPUT = 76e-6          # the decision row's overdrive at the comparator input
LEAST_AUX_UNITS = 0.25
FIRST_CYCLES = ROOT / "spec" / "comparator16_first_cycles.csv"
CELLS = ROOT / "spec" / "comparator16_cells.toml"


class SizingError(ValueError):
    pass


class Unmet(SizingError):
    """No try meets every budget; the message names the budget and its best figure."""


def _numbers(table, key, where, count=None):
    values = table.get(key) if isinstance(table, dict) else None
    if not isinstance(values, list) or not values or (count is not None and len(values) != count):
        size = f" of {count}" if count else ""
        raise SizingError(f"{where}.{key}: expected a list{size} of numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{where}.{key}: {value!r} is not a positive number")
    return [float(value) for value in values]


def _number(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where}.{key}: expected a positive number, got {value!r}")
    return float(value)


BUDGETS = ("noise_amplify_uv", "noise_held_uv", "noise_latch_uv", "noise_total_uv", "offset_systematic_uv",
           "offset_lost_uv", "preamp_gain", "latch_offset_mv", "start_up_uv", "start_up_ns", "loop_tau_ns", "loop_damping",
           "margin_mv", "preamp_ma", "comparator_ma", "samples", "probability")


def read(path):
    """The specification with the plan's budgets, the chosen arrangement and the search, checked."""
    found = spec.load(path)
    data = found["data"]
    where = str(path)
    found["budget"] = {key: _number(data.get("budget"), key, f"{where}: budget") for key in BUDGETS}
    if not found["budget"]["probability"] < 1:
        raise SizingError(f"{where}: budget.probability must lie below 1")
    base = data.get("preamp")
    if not isinstance(base, dict):
        raise SizingError(f"{where}: no [preamp] table")
    arrangement = {"finger": _number(base, "finger", f"{where}: preamp"),
                   "switch_w": _number(base, "switch_w", f"{where}: preamp"),
                   "aux_share": _number(base, "aux_share", f"{where}: preamp"),
                   "c4_f": _number(base, "c4_f", f"{where}: preamp")}
    for key in ("lengths", "density_ua_per_um", "output_cm", "tail_units", "aux_density_ua_per_um", "reset_w", "cl_f"):
        arrangement[key] = _numbers(base, key, f"{where}: preamp", 4)
    for key in ("unit", "bias"):
        if not isinstance(base.get(key), dict):
            raise SizingError(f"{where}: preamp.{key} is missing")
        arrangement[key] = {name: _number(base[key], name, f"{where}: preamp.{key}") for name in base[key]}
    if not isinstance(base.get("loop"), list) or len(base["loop"]) != 4:
        raise SizingError(f"{where}: preamp.loop must hold four loop amplifiers")
    arrangement["loop"] = [{name: _number(table, name, f"{where}: preamp.loop") for name in preamp.LOOP_KEYS - {"c4_f"}}
                           for table in base["loop"]]
    found["preamp"] = arrangement
    search = data.get("search")
    found["search"] = {key: _numbers(search, key, f"{where}: search")
                       for key in ("stage1_units", "later_scale", "aux_share", "loop_speed", "bandwidth_scale",
                                   "stage1_cst_f", "later_cst_f")}
    timing = data.get("timing")
    found["strobe_margin_s"] = _number(timing, "strobe_margin_ns", f"{where}: timing") * 1e-9
    extra = timing.get("reset_logic_ns")
    if (not isinstance(extra, list) or len(extra) != 2
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value >= 0 for value in extra)
            or extra[0] > extra[1]):
        raise SizingError(f"{where}: timing.reset_logic_ns must be [least, most] in ns")
    if not isinstance(timing.get("handoff"), str):
        raise SizingError(f"{where}: timing.handoff must name the hand-off table")
    found["timer"] = {"handoff": ROOT / timing["handoff"], "reset_logic_ns": (float(extra[0]), float(extra[1]))}
    return found


# the candidate of one try

def fingers(width, finger):
    return max(1, round(width / finger)) * finger


def sizes_table(arrangement, units1, scale, bandwidth, cst1, cst_later, aux_share=None, loop_speed=1.0,
                name="comparator16"):
    """The sizes of one try as a sizes-file table (the study's format), pairs drawn as fingers."""
    aux_share = aux_share or arrangement["aux_share"]
    stages = []
    for k in range(4):
        units = int(units1) if k == 0 else max(1, round(arrangement["tail_units"][k] * scale))
        side = units * preamp.UNIT_CURRENT / 2
        # the auxiliary tail is one device of unit width times its units; under a quarter unit it
        # falls out of the kit's model bins
        aux_units = max(round(units * aux_share, 3), LEAST_AUX_UNITS)
        aux_side = aux_units * preamp.UNIT_CURRENT / 2
        finger = arrangement["finger"]
        width = fingers(side / (arrangement["density_ua_per_um"][k] * 1e-6), finger)
        aux_width = fingers(aux_side / (arrangement["aux_density_ua_per_um"][k] * 1e-6), finger)
        reference = arrangement["tail_units"][k]
        loop = dict(arrangement["loop"][k], c4_f=arrangement["c4_f"])
        loop["tail_share"] = round(loop["tail_share"] * loop_speed, 4)
        loop["zero_share"] = round(loop["zero_share"] * loop_speed, 4)
        stages.append({
            "w": width, "l": arrangement["lengths"][k], "finger": finger, "tail_units": units,
            "tail_cascode": k == 0, "load_ohm": round(arrangement["output_cm"][k] / (side + aux_side), 1),
            "cl_f": arrangement["cl_f"][k] * units / reference / bandwidth, "reset_w": arrangement["reset_w"][k],
            "aux": True, "aux_w": aux_width, "aux_units": aux_units, "cst_f": cst1 if k == 0 else cst_later,
            "loop": loop})
    return {"switch_w": arrangement["switch_w"], "unit": dict(arrangement["unit"]), "bias": dict(arrangement["bias"]),
            "candidate": {name: {"scheme": "local", "about": "sized by arnos size", "stage": stages}}}


def candidate_of(table, name="comparator16"):
    try:
        return preamp.candidates(table, "sizing")[name]
    except preamp.SizeError as error:
        raise SizingError(str(error)) from None


# figures of one try at one corner

class Corner:
    """The operating points of one (stage-1 units, later scale) pair at one corner, which the
    bandwidth and storage choices do not move."""

    def __init__(self, tables, candidate, corner):
        self.corner = corner
        vdd = corner["vdd"]
        self.supply = stage.bias(tables, candidate, corner)
        self.chain = stage.chain(tables, candidate, corner)
        self.reference = loops.reference(tables, candidate, corner, self.supply, point=True)
        self.vb = self.reference["vgs"]
        self.amps = [loops.amplifier(tables, candidate, found["k"], corner, self.supply, found["output_cm"], self.vb)
                     for found in self.chain]
        self.half = stage.stage(tables, candidate, 1, corner, vdd / 2, self.supply)
        self.headroom = [headroom.stage_one(tables, candidate, corner, self.supply, self.chain[0], vdd / 2, lone)
                         for lone in (False, True)]
        self.current = supply.preamp_current(tables, candidate, corner, self.chain, self.amps)
        self.charge = offset.channel_charge(tables, corner, self.vb)
        self.mims = [operating.mim(s["cl_f"], corner) for s in candidate["stages"]]

    def retimed(self, candidate):
        """The chain with the try's load capacitors in place of those it was found with."""
        chain = copy.deepcopy(self.chain)
        for found, s, old in zip(chain, candidate["stages"], self.mims):
            found["capacitance"] += operating.mim(s["cl_f"], self.corner) - old
            found["tau"] = found["capacitance"] * found["resistance"]
        return chain


def corner_figures(point, candidate, strobe_s, context, name):
    """Every predicted figure of one try at the corner called name."""
    corner = point.corner
    chain = point.retimed(candidate)
    dynamics = [loops.dynamics(candidate, found["k"], corner, found, amp) for found, amp in zip(chain, point.amps)]
    # the budgets hold the physical noise; the benches simulate the xhigh_po bodies without theirs
    amplify = noise.amplify(chain, corner, OBSERVED, strobe_s)
    simulated = noise.amplify(chain, corner, OBSERVED, strobe_s, resistors=False)
    gain4 = noise.step_gain(chain, len(chain), strobe_s)
    stored = held.referred(chain, candidate, corner, point.amps, dynamics, point.reference)
    stored_simulated = held.referred(chain, candidate, corner, point.amps, dynamics, point.reference, resistors=False)
    latch_figures = context["latch"][name]
    latch_noise = latch_figures["noise_v"] / gain4
    total = math.sqrt(amplify["vn_amplify_v"] ** 2 + stored["vn_held_v"] ** 2 + latch_noise ** 2)
    total_simulated = math.sqrt(simulated["vn_amplify_v"] ** 2 + stored_simulated["vn_held_v"] ** 2
                                + latch_noise ** 2)

    coefficient = context["coefficients"]
    if name not in offset.INJECTION_SCALE:
        raise SizingError(f"no switch-charge factor for the corner {name!r}")
    terms = offset.residuals(candidate, corner, chain, point.amps, dynamics, point.charge, point.vb, coefficient,
                             offset.INJECTION_SCALE[name])
    leftover = offset.referred(chain, terms, strobe_s, [loop["loop_gain"] for loop in dynamics])
    latch_offset = latch_figures["offset_v"] / gain4
    lost = offset.lost(chain[0], point.half, candidate["stages"][0], coefficient)
    sigma_zero = math.hypot(leftover["sigma_v"], latch_offset)
    sigma_half = math.sqrt(sigma_zero ** 2 + lost["sigma_v"] ** 2)

    first = chain[0]
    raw = offset.raw_current(first, candidate["stages"][0], coefficient) / first["pair"]["gm"]
    starts = []
    before = 1.0
    for found, amp, loop in zip(chain, point.amps, dynamics):
        raw_k = offset.raw_current(found, candidate["stages"][found["k"] - 1], coefficient) / found["pair"]["gm"]
        correction = first_cycles.SIGMAS_99 * raw_k
        starts.append(loops.start_up(candidate, found["k"], corner, found, amp, loop, correction,
                                     context["start_error_v"] * before)["start_s"])
        before *= found["gain"]
    worst_margin = min(result["worst_v"] for result in point.headroom)
    idd = point.current["total_a"] + latch_figures["current_a"] + context["timer_current_a"]
    return {
        "gain_dc": amplify["gain_dc"], "gain_strobe": amplify["gain_strobe"], "gain_strobe4": gain4,
        "vn_amplify_uv": amplify["vn_amplify_v"] * 1e6, "vn_held_uv": stored["vn_held_v"] * 1e6,
        "vn_latch_uv": latch_noise * 1e6, "vn_in_uv": total_simulated * 1e6, "vn_in_physical_uv": total * 1e6,
        "vn_amplify_simulated_uv": simulated["vn_amplify_v"] * 1e6,
        "vn_held_simulated_uv": stored_simulated["vn_held_v"] * 1e6,
        "vos_mean_uv": leftover["mean_static_v"] * 1e6, "vos_strobe_mean_uv": leftover["mean_strobe_v"] * 1e6,
        "vos_static_sigma_uv": leftover["sigma_static_v"] * 1e6,
        "vos_sigma_zero_uv": sigma_zero * 1e6, "vos_sigma_half_uv": sigma_half * 1e6,
        "lost_sigma_uv": lost["sigma_v"] * 1e6, "lost_vth_per_mv": lost["vth_per_v"] * 1e3,
        "tail_change_pct": lost["tail_change"] * 100, "raw_stage1_mv": raw * 1e3,
        "latch_offset_uv": latch_offset * 1e6,
        "loop_tau_ns": [loop["tau_s"] * 1e9 for loop in dynamics], "loop_damping": [loop["damping"] for loop in dynamics],
        "loop_settle_ns": [loop["settle_s"] * 1e9 for loop in dynamics],
        "loop_gain": [loop["loop_gain"] for loop in dynamics],
        "start_up_ns": max(starts) * 1e9, "margin_mv": worst_margin * 1e3,
        "margin_device": min(point.headroom, key=lambda result: result["worst_v"])["worst_device"],
        "stage_tau_ns": [found["tau"] * 1e9 for found in chain], "stage_gain": [found["gain"] for found in chain],
        "output_cm_v": [found["output_cm"] for found in chain],
        "preamp_ma": point.current["total_a"] * 1e3, "idd_ma": idd * 1e3,
        "residual_terms_uv": [{key: value * 1e6 if key.endswith("_v") else value for key, value in term.items()}
                              for term in terms],
    }


# budgets

def misses(figures, budget, cold, sigma_max_v):
    """The budgets a try misses at one corner: (budget, figure, bound)."""
    found = []

    def most(name, value, bound):
        if not value <= bound:
            found.append((name, value, bound))

    most("noise_amplify_uv", figures["vn_amplify_uv"], budget["noise_amplify_uv"])
    most("noise_held_uv", figures["vn_held_uv"], budget["noise_held_uv"])
    most("noise_latch_uv", figures["vn_latch_uv"], budget["noise_latch_uv"])
    most("noise_total_uv", figures["vn_in_physical_uv"], budget["noise_total_uv"])
    most("offset_sigma_uv", max(figures["vos_sigma_zero_uv"], figures["vos_sigma_half_uv"]), sigma_max_v * 1e6)
    most("offset_lost_uv", figures["lost_sigma_uv"], budget["offset_lost_uv"])
    most("offset_systematic_uv", max(abs(figures["vos_mean_uv"]), abs(figures["vos_strobe_mean_uv"])),
         budget["offset_systematic_uv"])
    if not figures["gain_strobe4"] >= budget["preamp_gain"]:
        found.append(("preamp_gain", figures["gain_strobe4"], budget["preamp_gain"]))
    most("start_up_ns", figures["start_up_ns"], budget["start_up_ns"])
    most("loop_tau_ns", max(figures["loop_tau_ns"]), budget["loop_tau_ns"])
    if cold and not min(figures["loop_damping"]) >= budget["loop_damping"]:
        found.append(("loop_damping", min(figures["loop_damping"]), budget["loop_damping"]))
    if not figures["margin_mv"] >= budget["margin_mv"]:
        found.append(("margin_mv", figures["margin_mv"], budget["margin_mv"]))
    most("preamp_ma", figures["preamp_ma"], budget["preamp_ma"])
    most("comparator_ma", figures["idd_ma"], budget["comparator_ma"])
    return found


def coldest(corners):
    least = min(corner["temp"] for corner in corners.values())
    return {name for name, corner in corners.items() if corner["temp"] == least}


def worst(values):
    """(corner, value) of the greatest value; unequal values in either order give the same corner."""
    if not values:
        raise SizingError("no corners to pick the worst of")
    name = max(values, key=lambda key: (values[key], key))
    return name, values[name]


# the latch

def latch_options(cells_path, options):
    """The first cells' latch with its input and cross-coupled pairs widened by each (input, cross) factor."""
    from . import cells
    try:
        base = cells.read_sizes(cells_path)["latch"]
    except cells.SizeError as error:
        raise SizingError(str(error)) from None
    found = []
    for input_scale, cross_scale in options:
        sizes = copy.deepcopy(base)
        sizes["devices"]["input"]["nf"] *= int(input_scale)
        for name in ("cross_p", "cross_n"):
            sizes["devices"][name]["nf"] *= int(cross_scale)
        found.append(sizes)
    return found


def latch_noise(decision, corner):
    """Input-referred noise of the latch: the input pair's current integrated on the output nodes
    while they charge, 4 kT gamma / (gain C) with gamma taken as 1 for these short devices."""
    kelvin = corner["temp"] + gmid.KELVIN
    return math.sqrt(4 * gmid.BOLTZMANN * kelvin / (decision["gain"] * decision["output_f"]))


# work of one corner, in its own process

def _corner_work(build, path, corner_name, combos, latch_sizes, latch_input, common_mode):
    specification = read(path)
    corner = specification["corners"][corner_name]
    tables = gmid.Tables(build)
    coefficient = pelgrom.load_coefficients(Path(build) / "gmid" / "pelgrom.csv")
    times = replica.corner_times(tables, specification, corner)
    latches = []
    for sizes in latch_sizes:
        decision = latch.decision_time(tables, sizes, corner, latch_input, common_mode)
        latches.append({"total_s": decision["total_s"], "input_v": latch_input, "tau_s": decision["tau_s"],
                        "offset_v": latch.offset_sigma(sizes, coefficient, decision)["sigma_v"],
                        "noise_v": latch_noise(decision, corner),
                        "current_a": latch.charge_per_decision(tables, sizes, corner, common_mode)["current_a"]})
    points = {}
    for combo in combos:
        units1, scale, aux, speed = combo
        table = sizes_table(specification["preamp"], units1, scale, 1.0, specification["search"]["stage1_cst_f"][0],
                            specification["search"]["later_cst_f"][0], aux, speed)
        points[combo] = Corner(tables, candidate_of(table), corner)
    unit = replica.capacitance(tables, specification, corner)["total"]
    return {"times": times, "latches": latches, "points": points, "replica_f": unit}


def _parallel(jobs, workers):
    from concurrent.futures import ProcessPoolExecutor
    if workers == 1:
        return [function(*arguments) for function, arguments in jobs]
    with ProcessPoolExecutor(workers) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


# the drawn reset timer

def handoff_delays(specification, names):
    """The drawn Schmitt triggers' hand-off delays, {(corner, fraction): ns}, from the table the
    specification names."""
    try:
        table = timer.handoff_table(specification["timer"]["handoff"], names)
    except timer.TimerError as error:
        raise SizingError(str(error)) from None
    return {(corner, round(fraction, 4)): row["handoff_ns"] for corner, rows in table.items()
            for fraction, row in rows.items()}


# the search

def size(path, build=ROOT / "build", workers=None, first_cycles_path=FIRST_CYCLES, cells_path=CELLS):
    """Sizes and predicted figures of the comparator; Unmet when no try meets every budget."""
    start = time.perf_counter()
    specification = read(path)
    corners = specification["corners"]
    budget = specification["budget"]
    search = specification["search"]
    arrangement = specification["preamp"]
    names = list(corners)
    latch_sizes = latch_options(cells_path, [(2, 4), (4, 8)])
    nominal_latch_input = LATCH_INPUT * budget["preamp_gain"]
    common_mode = arrangement["output_cm"][-1]
    combos = [(int(units), scale, aux, speed) for units in search["stage1_units"] for scale in search["later_scale"]
              for aux in search["aux_share"] for speed in search["loop_speed"]]
    work = _parallel([(_corner_work, (str(build), str(path), name, combos, latch_sizes, nominal_latch_input,
                                      common_mode)) for name in names], workers or min(len(names), 8))
    per_corner = dict(zip(names, work))

    # reset timer and t_amp
    handoff = handoff_delays(specification, names)
    try:
        timer = replica.chain(None, specification, names, figures={name: per_corner[name]["times"] for name in names},
                              stretch=False, handoff=handoff, extra_ns=specification["timer"]["reset_logic_ns"])
    except replica.ReplicaError as error:
        raise Unmet(str(error)) from None
    rows = latch.budgets(specification)
    offset_limit = spec.bound(specification, "offset") * 1e-6
    sigma_budget = offset.budget(0.0, budget["offset_systematic_uv"] * 1e-6, offset_limit, int(budget["samples"]),
                                 budget["probability"])["sigma_max_v"]
    recovery_limit = spec.bound(specification, "recovery") * 1e-6
    shares = first_cycles.read(first_cycles_path, names)
    coefficient = offset.coefficients(Path(build) / "gmid" / "pelgrom.csv")
    cold = coldest(corners)
    frequency = 1e9 / specification["converter"]["bit_cycle_ns"]
    timer_current = {name: timer["count"] * per_corner[name]["replica_f"] * corners[name]["vdd"] * frequency
                     for name in names}

    options = []
    for index, sizes in enumerate(latch_sizes):
        latch_times = {name: per_corner[name]["latches"][index]["total_s"] for name in names}
        amplify = latch.amplify_time(timer["reset_ns"] * 1e-9, latch_times, rows["decision_s"], rows["cycle_s"])
        strobe = amplify["t_amp_s"] - specification["strobe_margin_s"]
        if not strobe > 0:
            raise Unmet(f"{amplify['row']}: no time is left to the pre-amplifier after the strobe margin")
        options.append({"index": index, "sizes": sizes, "t_amp_s": strobe, "amplify": amplify,
                        "current_a": max(per_corner[name]["latches"][index]["current_a"] for name in names)})

    def nominal_units(combo):
        units1, scale, aux, speed = combo
        loops_units = speed * sum(loop["tail_share"] + loop["zero_share"] for loop in arrangement["loop"])
        return (units1 + scale * sum(arrangement["tail_units"][1:])) * (1 + aux) + loops_units

    best, tried, closest, order = None, 0, {}, list(names)
    for combo in sorted(combos, key=nominal_units):
        if best and nominal_units(combo) > nominal_units(best["combo"]):
            break
        points = {name: per_corner[name]["points"][combo] for name in names}
        found = None
        inner = sorted(((bandwidth, cst1, later, option) for bandwidth in search["bandwidth_scale"]
                        for cst1 in search["stage1_cst_f"] for later in search["later_cst_f"] for option in options),
                       key=lambda item: (item[3]["current_a"], item[1] + 3 * item[2], -item[0]))
        for bandwidth, cst1, later, option in inner:
            tried += 1
            table = sizes_table(arrangement, combo[0], combo[1], bandwidth, cst1, later, combo[2], combo[3])
            candidate = candidate_of(table)
            first = candidate["stages"][0]
            stage_one_sigma = offset.pair(coefficient["pfet_vth"], first["w"], first["l"])
            recovery = first_cycles.recovery(shares, names, stage_one_sigma, recovery_limit)
            if stage_one_sigma > recovery["sigma_max_v"]:
                closest.setdefault("recovery_sigma_mv", []).append(stage_one_sigma * 1e3)
                continue
            context = {"latch": {name: per_corner[name]["latches"][option["index"]] for name in names},
                       "coefficients": coefficient, "start_error_v": budget["start_up_uv"] * 1e-6,
                       "timer_current_a": 0.0}
            figures, failed = {}, []
            for name in list(order):
                context["timer_current_a"] = timer_current[name]
                figures[name] = corner_figures(points[name], candidate, option["t_amp_s"], context, name)
                failed = misses(figures[name], budget, name in cold, sigma_budget)
                for what, value, bound in failed:
                    closest.setdefault(what, []).append(value)
                if failed:
                    # the corner that failed is tried first next time
                    order.remove(name)
                    order.insert(0, name)
                    break
            if not failed:
                figures = {name: figures[name] for name in names}
                found = {"combo": combo, "bandwidth": bandwidth, "cst1": cst1, "later": later, "option": option,
                         "table": table, "candidate": candidate, "figures": figures, "recovery": recovery,
                         "stage_one_sigma_v": stage_one_sigma}
                break
        if found and (best is None or _current(found) < _current(best)):
            best = found
    if best is None:
        raise Unmet(_unmet(closest, budget, sigma_budget))

    elapsed = time.perf_counter() - start
    return _result(specification, best, timer, per_corner, sigma_budget, elapsed, tried, names)


def _current(found):
    return max(figures["idd_ma"] for figures in found["figures"].values())


def _unmet(closest, budget, sigma_budget):
    """The budget that the most tries missed, with the best figure any try reached."""
    if not closest:
        return "no try was judged"
    what = max(closest, key=lambda key: len(closest[key]))
    least = {"preamp_gain", "margin_mv", "loop_damping"}
    best = max(closest[what]) if what in least else min(closest[what])
    bound = sigma_budget * 1e6 if what == "offset_sigma_uv" else budget.get(what, math.nan)
    return (f"no try meets the budget {what}: the best figure reached is {best:.4g} against {bound:.4g} "
            f"({len(closest[what])} tries missed it)")


def _result(specification, best, timer, per_corner, sigma_budget, elapsed, tried, names):
    candidate = best["candidate"]
    option = best["option"]
    latch_index = option["index"]
    predicted = {}
    for name in names:
        figures = dict(best["figures"][name])
        latch_corner = per_corner[name]["latches"][latch_index]
        # the latch's own time at the input that 76 uV leaves at the strobe: its regeneration
        # takes tau longer for each factor e less
        drive = LATCH_INPUT * figures["gain_strobe4"]
        t_latch = latch_corner["total_s"] + latch_corner["tau_s"] * math.log(latch_corner["input_v"] / drive)
        figures["t_latch_ns"] = t_latch * 1e9
        figures["t_dec_ns"] = (option["t_amp_s"] + t_latch) * 1e9
        corner_timer = timer["corners"][name]
        figures["t_reset_ns"] = corner_timer["reset_short_ns"]
        figures["t_cycle_ns"] = figures["t_reset_ns"] + figures["t_dec_ns"]
        figures["track_ratio"] = corner_timer["ratio_short"]
        figures["track_ratio_long"] = corner_timer["ratio_long"]
        figures["latch_tau_ps"] = latch_corner["tau_s"] * 1e12
        recovery = best["recovery"]["corners"][name]
        figures["rec_uv"] = recovery["trip2_v"] * 1e6
        figures["share2"], figures["share3"] = recovery["share2"], recovery["share3"]
        figures["sensitivity2"] = recovery["sensitivity2"]
        predicted[name] = figures
    preamp_area = supply.preamp_area(candidate)
    latch_area = latch.area_um2(option["sizes"])
    return {
        "generator": "arnos size",
        "spec": str(specification["path"]),
        "limits": specification["limits"],
        "sizes": best["table"],
        "latch": option["sizes"],
        "choice": {"stage1_units": best["combo"][0], "later_scale": best["combo"][1], "aux_share": best["combo"][2],
                   "loop_speed": best["combo"][3], "bandwidth_scale": best["bandwidth"],
                   "stage1_cst_f": best["cst1"], "later_cst_f": best["later"],
                   "latch_scale": [[2, 4], [4, 8]][latch_index]},
        "t_amp_ns": option["t_amp_s"] * 1e9,
        "t_amp_row": option["amplify"]["row"],
        "replica": {"count": timer["count"], "fraction": timer["fraction"], "tracking": timer["tracking"],
                    "overhead": timer["overhead"], "reset_ns": timer["reset_ns"], "corners": timer["corners"]},
        "stage_one_sigma_mv": best["stage_one_sigma_v"] * 1e3,
        "recovery_sigma_max_mv": best["recovery"]["sigma_max_v"] * 1e3,
        "offset_sigma_budget_uv": sigma_budget * 1e6,
        "area_um2": {"preamp": preamp_area, "latch": latch_area, "total": preamp_area + latch_area},
        "predicted": predicted,
        "tries": tried,
        "time_s": elapsed,
    }


# files

def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value) if isinstance(value, int) else f"{value:.6g}"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_toml_value(item)}" for key, item in value.items()) + "}"
    raise SizingError(f"no TOML form for {value!r}")


def sizes_toml(table, source):
    """The sizes of the result as a sizes file that `arnos study` reads."""
    lines = [f"# generated by `arnos size {source}`; do not edit", ""]
    for key in ("switch_w",):
        lines.append(f"{key} = {_toml_value(table[key])}")
    for key in ("unit", "bias"):
        lines += ["", f"[{key}]"] + [f"{name} = {_toml_value(value)}" for name, value in table[key].items()]
    for name, entry in table["candidate"].items():
        lines += ["", f"[candidate.{name}]", f"scheme = {_toml_value(entry['scheme'])}",
                  f"about = {_toml_value(entry['about'])}"]
        for stage_table in entry["stage"]:
            lines += ["", f"[[candidate.{name}.stage]]"]
            lines += [f"{key} = {_toml_value(value)}" for key, value in stage_table.items()]
    return "\n".join(lines) + "\n"


def write(result, build):
    folder = Path(build) / "sizing"
    folder.mkdir(parents=True, exist_ok=True)
    name = Path(result["spec"]).stem
    path = folder / f"{name}.json"
    path.write_text(json.dumps(result, indent=1, default=float) + "\n")
    (folder / f"{name}_preamp.toml").write_text(sizes_toml(result["sizes"], result["spec"]))
    return path


def load(path):
    try:
        result = spec.read_sizing(path)
    except spec.SpecError as error:
        raise SizingError(str(error)) from None
    if not isinstance(result.get("predicted"), dict):
        raise SizingError(f"{path}: no predicted figures")
    return result


PREDICTED = ("vn_in_uv", "vn_in_physical_uv", "vn_amplify_simulated_uv", "vn_held_simulated_uv", "vn_amplify_uv",
             "vn_held_uv", "vn_latch_uv", "gain_strobe", "gain_strobe4", "t_dec_ns",
             "t_cycle_ns", "t_reset_ns", "idd_ma", "track_ratio", "vos_mean_uv", "vos_strobe_mean_uv",
             "vos_sigma_zero_uv", "vos_sigma_half_uv", "lost_sigma_uv", "rec_uv", "start_up_ns", "margin_mv")


def predict(result, corner):
    """The predicted figures of one corner, as name = value lines for the bench post scripts."""
    figures = result["predicted"].get(corner)
    if figures is None:
        raise SizingError(f"no predicted figures at {corner!r}; the sizing has {', '.join(result['predicted'])}")
    lines = []
    for name in PREDICTED:
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{corner}: predicted {name} is {value!r}")
        lines.append(f"{name} = {value:.6g}")
    lines.append(f"t_amp_ns = {result['t_amp_ns']:.6g}")
    return "\n".join(lines)


def summary(result):
    """The sizing as text: the choice, the stages, and the worst predicted figures."""
    lines = []
    choice = result["choice"]
    lines.append(f"stage-1 tail {choice['stage1_units']} units, later stages x{choice['later_scale']:g}, "
                 f"auxiliary pairs at {choice['aux_share']:g}, loops x{choice['loop_speed']:g}, "
                 f"bandwidth x{choice['bandwidth_scale']:g}, t_amp {result['t_amp_ns']:.2f} ns "
                 f"({result['t_amp_row']}), replicas {result['replica']['count']} to "
                 f"{result['replica']['fraction']:g} vref")
    for k, stage_table in enumerate(result["sizes"]["candidate"]["comparator16"]["stage"], 1):
        lines.append(f"  stage {k}: W/L {stage_table['w']:g}/{stage_table['l']:g} um, {stage_table['tail_units']} units, "
                     f"load {stage_table['load_ohm']:.0f} ohm, cl {stage_table['cl_f'] * 1e15:.0f} fF, "
                     f"Cst {stage_table['cst_f'] * 1e12:.1f} pF, aux {stage_table['aux_w']:g} um at "
                     f"{stage_table['aux_units']:g} units")
    for name, figures in result["predicted"].items():
        lines.append(f"  {name}: noise {figures['vn_in_physical_uv']:.1f} uV (amplify {figures['vn_amplify_uv']:.1f}, held "
                     f"{figures['vn_held_uv']:.1f}; {figures['vn_in_uv']:.1f} as simulated), gain at strobe {figures['gain_strobe']:.0f}, offset sigma "
                     f"{figures['vos_sigma_half_uv']:.1f} uV, mean {figures['vos_mean_uv']:.1f} uV, t_dec "
                     f"{figures['t_dec_ns']:.2f} ns, t_cycle {figures['t_cycle_ns']:.2f} ns, idd {figures['idd_ma']:.3f} mA, "
                     f"track {figures['track_ratio']:.2f}, rec {figures['rec_uv']:.0f} uV")
    lines.append(f"  area {result['area_um2']['total']:.0f} um2")
    return "\n".join(lines)


def markdown(result, path):
    """The sizing as markdown tables, for the file at path."""
    choice = result["choice"]
    lines = [f"<!-- generated by `arnos size {result['spec']} --table {path}`; edit the specification or "
             "arnos/sizer.py instead -->", "", "### Sizes", "",
             "| stage | pair W/L (um) | tail units | load (ohm) | load MiM (fF) | Cst (pF) | auxiliary pair W/L (um) | "
             "auxiliary units | loop amplifier tail, zeroing (units) |", "|---|---|---|---|---|---|---|---|---|"]
    for k, s in enumerate(result["sizes"]["candidate"]["comparator16"]["stage"], 1):
        loop = s["loop"]
        lines.append(f"| {k} | {s['w']:g}/{s['l']:g} | {s['tail_units']} | {s['load_ohm']:.0f} | "
                     f"{s['cl_f'] * 1e15:.0f} | {s['cst_f'] * 1e12:.1f} | {s['aux_w']:g}/{s['l']:g} | "
                     f"{s['aux_units']:g} | {loop['tail_share']:g}, {loop['zero_share']:g} |")
    latch_devices = result["latch"]["devices"]
    replica_figures = result["replica"]
    lines += ["", "| choice | value |", "|---|---|",
              f"| stage-1 tail | {choice['stage1_units']} units of 10 uA |",
              f"| stages 2 to 4 | {choice['later_scale']:g} times 10, 5 and 3 units |",
              f"| auxiliary pairs | {choice['aux_share']:g} of each tail |",
              f"| loop amplifiers | {choice['loop_speed']:g} times the study's currents |",
              f"| bandwidth | {choice['bandwidth_scale']:g} times the study's |",
              f"| t_amp | {result['t_amp_ns']:.2f} ns ({result['t_amp_row']} row) |",
              f"| latch input pair, cross-coupled pairs | {latch_devices['input']['nf']} x {latch_devices['input']['w']:g} um, "
              f"{latch_devices['cross_p']['nf']} x {latch_devices['cross_p']['w']:g} um (p), "
              f"{latch_devices['cross_n']['nf']} x {latch_devices['cross_n']['w']:g} um (n) |",
              f"| replicas, threshold | {replica_figures['count']}, {replica_figures['fraction']:g} vref |",
              f"| stage-1 pair threshold sigma | {result['stage_one_sigma_mv']:.3f} mV "
              f"(the recovery row allows {result['recovery_sigma_max_mv']:.3f} mV) |",
              f"| offset sigma budget | {result['offset_sigma_budget_uv']:.1f} uV |",
              f"| area | {result['area_um2']['total']:.0f} um2 (pre-amplifier {result['area_um2']['preamp']:.0f}, "
              f"latch {result['area_um2']['latch']:.0f}) |",
              "", "### Predicted figures", "",
              "| corner | noise (uV) | as simulated (uV) | amplify, held (uV) | gain at strobe (stage 3, 4) | "
              "offset mean static, strobe (uV) | offset sigma 0 V, VREF/2 (uV) | lost (uV sigma) | t_dec (ns) | "
              "t_cycle (ns) | track ratio | idd (mA) | cycle-2 trip, 99 % (uV) | start-up (ns) | margin (mV) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, f in result["predicted"].items():
        lines.append(
            f"| {name} | {f['vn_in_physical_uv']:.1f} | {f['vn_in_uv']:.1f} | {f['vn_amplify_uv']:.1f}, {f['vn_held_uv']:.1f} | "
            f"{f['gain_strobe']:.0f}, {f['gain_strobe4']:.0f} | {f['vos_mean_uv']:.1f}, {f['vos_strobe_mean_uv']:.1f} | "
            f"{f['vos_sigma_zero_uv']:.1f}, {f['vos_sigma_half_uv']:.1f} | {f['lost_sigma_uv']:.1f} | {f['t_dec_ns']:.2f} | "
            f"{f['t_cycle_ns']:.2f} | {f['track_ratio']:.2f} ({f['track_ratio_long']:.2f}) | {f['idd_ma']:.3f} | "
            f"{f['rec_uv']:.0f} | {f['start_up_ns']:.0f} | {f['margin_mv']:.0f} |")
    lines += ["", "The offset means are those of the first conversion after the loops settle; the drift over "
              "back-to-back conversions is not predicted.",
              "", "### Residual terms at each stage's input (uV sigma, mean)", "",
              "| corner | stage | raw over loop gain | zeroed loop amplifier | switch charge, sigma | switch charge, mean |",
              "|---|---|---|---|---|---|"]
    for name, f in result["predicted"].items():
        for term in f["residual_terms_uv"]:
            lines.append(f"| {name} | {term['k']} | {term['looped_v']:.2f} | {term['zeroed_v']:.2f} | "
                         f"{term['switch_sigma_v']:.2f} | {term['mean_v']:.2f} |")
    return "\n".join(lines) + "\n"
