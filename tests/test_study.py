import math

import pytest

from arnos import kit, ngspice, preamp, study
from arnos.cells import SizeError

CASES = study.ROOT / "tests" / "cases"

# a row that meets every budget, for the judge tests
GOOD = {"vn_amplify_uv": 30.0, "vn_held_uv": 20.0, "cm_sigma_uv": 10.0, "reset_uv_per_mv": 5.0,
        "start_err_uv": 1.0, "margin_mv": 100.0, "full_scale_mv": 800.0}


def test_good_row_meets_every_budget():
    assert study.judge(GOOD) == []


@pytest.mark.parametrize("figure, value", [
    ("vn_amplify_uv", 35.01), ("vn_held_uv", 30.01), ("cm_sigma_uv", 20.01),
    ("reset_uv_per_mv", 10.01), ("reset_uv_per_mv", -10.01), ("start_err_uv", 5.01), ("start_err_uv", -5.01),
    ("margin_mv", -0.01), ("margin_mv", 0.0), ("full_scale_mv", 0.99), ("full_scale_mv", -800.0),
])
def test_just_past_a_budget_misses(figure, value):
    misses = study.judge(dict(GOOD, **{figure: value}))
    assert len(misses) == 1 and misses[0].startswith(figure)


@pytest.mark.parametrize("figure, value", [
    ("vn_amplify_uv", 34.99), ("reset_uv_per_mv", -9.99), ("start_err_uv", -4.99), ("margin_mv", 0.01),
    ("full_scale_mv", 1.01),
])
def test_just_inside_a_budget_meets_it(figure, value):
    assert study.judge(dict(GOOD, **{figure: value})) == []


@pytest.mark.parametrize("value", [None, math.nan, "12", True])
def test_missing_or_garbled_figure_misses(value):
    row = dict(GOOD, cm_sigma_uv=value)
    if value is None:
        del row["cm_sigma_uv"]
    assert study.judge(row) == ["cm_sigma_uv: no value"]


def test_discard_is_strobe_minus_static():
    cycles = {"out_static": 0.010, "strobes": [0.5, 0.004]}
    lost, static = study.discard(cycles, static_gain=500.0, strobe_gain_value=250.0)
    assert static == pytest.approx(-20e-6)
    assert lost == pytest.approx(-16e-6 + 20e-6)


def test_strobe_gain_uses_the_last_strobe():
    runs = {"cycles_base": {"strobes": [9.0, 0.010]}, "cycles_step": {"strobes": [-9.0, 0.025]}}
    assert study.strobe_gain(runs) == pytest.approx(0.015 / study.STEP_INPUT)


@pytest.mark.parametrize("cases", [[("pair1", 0.2), ("loop2", -0.7)], [("loop2", -0.7), ("pair1", 0.2)],
                                   [("pair1", 0.7), ("loop2", -0.2)][::-1]])
def test_largest_case_is_found_in_either_order(cases):
    expected = max(cases, key=lambda case: abs(case[1]))
    assert study.largest(cases) == expected
    assert study.largest(cases[::-1]) == expected


def test_largest_of_nothing_fails():
    with pytest.raises(study.StudyError):
        study.largest([])


def test_study_log_without_a_figure_fails():
    with pytest.raises(ngspice.SimulationError, match="no value printed for vos_high"):
        ngspice.figures((CASES / "study_log_missing.txt").read_text(), ["vos_low", "vos_high"])


def test_garbled_study_log_fails():
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        ngspice.figures((CASES / "study_log_garbled.txt").read_text(), ["vos_low", "vos_high"])


def test_unknown_corner_model_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.header({"process": "nokit", "res": "nom", "cap": "nom", "temp": 27.0, "vdd": 5.0})


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no limits file"):
        study.corners(tmp_path / "missing.toml")


def test_corners_are_the_specification_corners():
    corners = study.corners()
    assert list(corners) == ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot", "tt_warm"]
    assert corners["ss_hot"] == {"process": "ss", "vdd": 4.5, "temp": 125.0, "res": "high", "cap": "high"}


@pytest.mark.parametrize("case, words", [
    ("preamp_no_loop.toml", "loop is missing"),
    ("preamp_garbled.toml", "not valid TOML"),
    ("no_such_file.toml", "no such sizes file"),
])
def test_bad_study_sizes_fail(case, words):
    with pytest.raises(SizeError, match=words):
        preamp.read(CASES / case)


def test_unknown_planted_mismatch_fails():
    candidate = preamp.read(study.SIZES)["long_channel"]
    with pytest.raises(study.StudyError, match="unknown planted mismatch"):
        study.plant_in_bench(candidate, {"stage": 1, "kind": "width", "value": 1})


@pytest.mark.parametrize("name", ["reference", "single_loop", "long_channel"])
def test_product_netlist_holds_no_plant(name):
    candidate = preamp.read(study.SIZES)[name]
    text = preamp.render(candidate, "spec/preamp_study.toml").lower()
    assert "plant" not in text and "\nv" not in text
    with pytest.raises(TypeError):
        preamp.render(candidate, "spec/preamp_study.toml", plant={"stage": 1, "kind": "pair", "value": 1e-3})


def test_stage1_offset_is_a_source_at_the_pin():
    candidate = preamp.read(study.SIZES)["long_channel"]
    for value in (1e-3, "pwl(0 0 100n 0 101n 0.001)"):
        bench = study.plant_in_bench(candidate, {"stage": 1, "kind": "pair", "value": value})
        assert bench["gate"] == "inp_gate" and bench["alters"] == []
        assert bench["series"] in ("0.001", value)


@pytest.mark.parametrize("kind, stage, device, parameter, operation, amount", [
    ("pair", 2, "m.xdut.x2.xma.msky130_fd_pr__pfet_g5v0d10v5", "delvto", "gate", "0.001"),
    ("pair", 3, "m.xdut.x3.xma.msky130_fd_pr__pfet_g5v0d10v5", "delvto", "gate", "0.001"),
    ("loop", 1, "m.xdut.xl1.xo1.msky130_fd_pr__pfet_g5v0d10v5", "delvto", "gate", "0.001"),
    ("loop", 4, "m.xdut.xl4.xo1.msky130_fd_pr__pfet_g5v0d10v5", "delvto", "gate", "0.001"),
    ("beta", 1, "m.xdut.x1.xma.msky130_fd_pr__pfet_g5v0d10v5", "m", "*", "1.001"),
])
def test_plant_inside_a_stage_alters_its_device(kind, stage, device, parameter, operation, amount):
    candidate = preamp.read(study.SIZES)["long_channel"]
    value = 0.001
    bench = study.plant_in_bench(candidate, {"stage": stage, "kind": kind, "value": value})
    assert bench["series"] is None and bench["gate"] == "inp"
    assert bench["alters"] == [(device, parameter, operation, amount)]


def test_load_plant_is_one_percent_of_the_drawn_length():
    candidate = preamp.read(study.SIZES)["long_channel"]
    scale = kit.xhigh_po_scale(-40.0, "high")
    bench = study.plant_in_bench(candidate, {"stage": 2, "kind": "load", "value": 0.01}, scale)
    [(device, parameter, operation, amount)] = bench["alters"]
    assert (device, parameter, operation) == ("b.xdut.x2.xrln.x0.brbody", "m", "=")
    length = round(candidate["stages"][1]["load_l"] * scale, 3)
    # the body current scales with m, so 1/m is the body resistance of a 1 % longer load
    assert 1 / float(amount) == pytest.approx((1.01 * length - 0.0592) / (length - 0.0592), rel=1e-10)


@pytest.mark.parametrize("name, plant, words", [
    ("long_channel", {"stage": 0, "kind": "pair", "value": 1e-3}, "no stage 0"),
    ("long_channel", {"stage": 5, "kind": "pair", "value": 1e-3}, "no stage 5"),
    ("long_channel", {"stage": True, "kind": "pair", "value": 1e-3}, "no stage True"),
    ("long_channel", {"stage": "1", "kind": "pair", "value": 1e-3}, "no stage '1'"),
    ("long_channel", {"kind": "pair", "value": 1e-3}, "no stage None"),
    ("single_loop", {"stage": 2, "kind": "loop", "value": 1e-3}, "stage 2 has no loop"),
    ("long_channel", {"stage": 2, "kind": "pair", "value": "pwl(0 0 100n 0 101n 0.001)"}, "expected a number"),
    ("long_channel", {"stage": 1, "kind": "beta", "value": "pwl(0 0 100n 0 101n 0.01)"}, "expected a number"),
    ("long_channel", {"stage": 1, "kind": "pair", "value": "1m"}, "expected a number"),
    ("long_channel", {"stage": 1, "kind": "pair", "value": "pwl(0 0 100n 0 101n 0.001"}, "expected a number"),
    ("long_channel", {"stage": 1, "kind": "load", "value": math.nan}, "expected a number"),
    ("long_channel", {"stage": 1, "kind": "pair", "value": None}, "expected a number"),
    ("long_channel", {"stage": 1, "kind": "pair", "value": True}, "expected a number"),
])
def test_bad_plant_fails(name, plant, words):
    candidate = preamp.read(study.SIZES)[name]
    with pytest.raises(study.StudyError, match=words):
        study.plant_in_bench(candidate, plant)


def test_bench_decks_carry_the_plant():
    runner = study.Study()
    common = dict(cell="long_channel", corner="tt", header="", netlist="long_channel.spice", vdd=5.0, az="0 0",
                  azb="0 5", initial=[], observe=("xdut.o3p", "xdut.o3n"), stop=10, step=0.5)
    pin = runner.planted("long_channel", "tt", {"stage": 1, "kind": "pair", "value": 1e-3})
    deck = runner.environment.get_template("study/cycles.sp.j2").render(
        plant=pin, reset="0 0", common_mode="0 0", half_input="0 0", static=1, strobes=[2], cycles_from=1, **common)
    assert "vplant inp_gate inp 0.001\n" in deck and "xdut inp_gate inn " in deck and "alter" not in deck
    inside = runner.planted("long_channel", "tt", {"stage": 2, "kind": "pair", "value": 1e-3})
    deck = runner.environment.get_template("study/cycles.sp.j2").render(
        plant=inside, reset="0 0", common_mode="0 0", half_input="0 0", static=1, strobes=[2], cycles_from=1, **common)
    assert "vplant" not in deck and "xdut inp inn " in deck
    control = deck[deck.index(".control"):]
    assert control.index("alter @m.xdut.x2.xma.msky130_fd_pr__pfet_g5v0d10v5[delvto] = kit1 - (0.001) / gate_ratio1") \
        < control.index("\nrun\n")


def test_nominal_sizes_match_the_kit():
    assert preamp.load_length(10e3) == pytest.approx((10e3 - 53.2) * 5.674 / 2000 + 0.0592)
    side = preamp.mim_side(2e-12)
    assert 2e-15 * (side + 0.15) ** 2 == pytest.approx(2e-12)


@pytest.mark.parametrize("temp, res, hand", [
    (125.0, "nom", 1 - 2.47e-3 * 100 + 2.7e-6 * 100 ** 2),
    (-40.0, "nom", 1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2),
    (125.0, "high", 1 - 2.62e-3 * 100 + 2.7e-6 * 100 ** 2),
    (25.0, "low", 1.0),
])
def test_load_scale_follows_the_kit_temperature_coefficients(temp, res, hand):
    assert kit.xhigh_po_scale(temp, res) == pytest.approx(hand, rel=1e-9)


def test_load_scale_rejects_an_unknown_resistor_corner():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.xhigh_po_scale(27.0, "nokit")


def _runs(candidate):
    """Figures of every run of one row, as a study run would leave them."""
    settle = {"gain_low": 1000.0, "vos_low": -20e-6, "lost": 1e-6, "held": {}}
    cycles = {"out_static": 0.02, "idd": 5e-4, "strobes": [0.01] * 3}
    runs = {f"settle_{case}": dict(settle) for case in ("base", "pair", "beta", "load", "start1", "start", "steady")}
    runs["settle_pair"] = dict(settle, lost=3e-6)
    runs["cycles_base"] = cycles
    runs["cycles_step"] = dict(cycles, out_static=0.07, strobes=[0.03] * 3)
    for case, _ in study.stage_kinds(candidate):
        runs[f"cycles_{case}"] = dict(cycles)
    runs["cycles_full"] = dict(cycles, strobes=[1.2, -0.05, 0.04])
    runs["noise"] = {"gain_dc_op": 1000.0, "vn_amplify_uv": 20.0, "vn_held_window_uv": 20.0,
                     "vn_held_zeroing_uv": 0.1, "vn_held_uv": 20.0, "vn_total_uv": 28.3}
    runs["headroom"] = {"margin_mv": 100.0, "margin_device": "s1_mt"}
    return runs


def test_row_from_runs():
    runner = study.Study()
    runs = _runs(runner.candidates["long_channel"])
    row = runner.row("long_channel", "tt", runs)
    assert row["gain_strobe"] == pytest.approx(400.0)
    assert row["cm_vth_uv_per_mv"] == pytest.approx(2.0)
    assert row["full_scale_mv"] == pytest.approx(1200.0) and row["after_full_scale_mv"] == pytest.approx(50.0)
    assert row["note"] == "" and study.judge(row) == []


def test_failed_run_leaves_its_figures_without_a_value():
    runner = study.Study()
    runs = _runs(runner.candidates["long_channel"])
    runs["settle_start"] = ngspice.SimulationError("the log reports an error: Error: argument out of range")
    row = runner.row("long_channel", "tt", runs)
    assert math.isnan(row["start_err_uv"]) and "settle_start" in row["note"]
    assert study.judge(row) == ["start_err_uv: no value"]


def test_row_without_gain_says_so():
    runner = study.Study()
    runs = _runs(runner.candidates["long_channel"])
    runs["cycles_step"] = dict(runs["cycles_base"])
    row = runner.row("long_channel", "tt", runs)
    assert "no gain" in row["note"] and math.isnan(row["vn_amplify_uv"])


def test_run_all_keeps_only_the_named_errors():
    def fail(kind):
        raise kind("broken")
    kept = ngspice.run_all([(fail, (ngspice.SimulationError,), {}), (abs, (-2,), {})], workers=2,
                         keep=ngspice.SimulationError)
    assert isinstance(kept[0], ngspice.SimulationError) and kept[1] == 2
    with pytest.raises(ValueError):
        ngspice.run_all([(fail, (ValueError,), {})], workers=1, keep=ngspice.SimulationError)


def test_pairs_drawn_as_fingers_when_the_sizes_say_so(tmp_path):
    text = (study.SIZES).read_text()
    start = text.index("[candidate.long_channel]")
    fingered = text[:start] + text[start:].replace("\nl = 1\n", "\nl = 1\nfinger = 5\n", 1)
    path = tmp_path / "sizes.toml"
    path.write_text(fingered)
    netlist = preamp.render(preamp.read(path)["long_channel"], "sizes.toml")
    stage2 = netlist[netlist.index(".subckt long_channel_stage2"):netlist.index(".ends long_channel_stage2")]
    assert "XMA outn inp cs cs sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=5 mult=40 m=40" in stage2
    assert "XAA outp gap as as sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=5 mult=8 m=8" in stage2
    # the other stages keep their single devices
    stage3 = netlist[netlist.index(".subckt long_channel_stage3"):netlist.index(".ends long_channel_stage3")]
    assert "W=100 mult=1 m=1" in stage3


def test_a_width_that_is_not_whole_fingers_is_refused(tmp_path):
    text = (study.SIZES).read_text()
    start = text.index("[candidate.long_channel]")
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start] + text[start:].replace("\nl = 1\n", "\nl = 1\nfinger = 3\n", 1))
    with pytest.raises(SizeError, match="not a whole number of 3 um fingers"):
        preamp.read(path)
