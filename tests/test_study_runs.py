"""Short study runs at tt whose figures are checked against a known input or a hand calculation."""

import math

import jinja2
import pytest

from arnos import kit, ngspice, study
from arnos.cells import TEMPLATES

BOLTZMANN = 1.380649e-23
CASES = study.ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return study.Study(build=tmp_path_factory.mktemp("study"))


@pytest.fixture(scope="module")
def open_loop(tmp_path_factory):
    """Offsets of stage 1 alone with no window at all: the storage nodes stay at vb, so
    nothing is corrected and the gain is low enough to stay linear. The offset steps in after
    the start, as the input steps do, because the storage nodes float and hold their charge."""
    single = study.Study(CASES / "preamp_stage1.toml", build=tmp_path_factory.mktemp("stage1"))
    plants = {"base": None, "plus": 1e-3, "minus": -1e-3}
    jobs = [(single.settle, ("long_channel", "tt"),
             {"case": f"open_{case}", "windows": 0,
              "plant": None if value is None else {"stage": 1, "kind": "pair", "value": f"pwl(0 0 100n 0 101n {value:g})"}})
            for case, value in plants.items()]
    return dict(zip(plants, ngspice.run_all(jobs)))


@pytest.mark.parametrize("case, expected", [("plus", -1e-3), ("minus", 1e-3)])
def test_planted_offset_reads_back(open_loop, case, expected):
    read = open_loop[case]["vos_low"] - open_loop["base"]["vos_low"]
    assert read == pytest.approx(expected, rel=0.01)


class DirectPlant(study.Study):
    """A study whose runs also take the bench's side of a plant as it is."""

    def planted(self, name, corner_name, plant):
        if plant is not None and "alters" in plant:
            return plant
        return super().planted(name, corner_name, plant)


@pytest.fixture(scope="module")
def threshold(tmp_path_factory):
    """Stage 1 alone without a window, with 1 mV put at a stage-1 gate as the source at the pin,
    as the benches' threshold shift for a gate inside the netlist, and as a bare threshold shift."""
    single = DirectPlant(CASES / "preamp_stage1.toml", build=tmp_path_factory.mktemp("threshold"))
    device = f"m.xdut.x1.xma.{study.KIT_PFET}"
    plants = {"base": None, "source": {"stage": 1, "kind": "pair", "value": 1e-3},
              "gate": {"series": None, "gate": "inp", "alters": [(device, "delvto", "gate", "0.001")]},
              "bare": {"series": None, "gate": "inp", "alters": [(device, "delvto", "-", "0.001")]}}
    jobs = [(single.settle, ("long_channel", "tt"), {"case": f"open_{case}", "windows": 0, "plant": plant})
            for case, plant in plants.items()]
    runs = dict(zip(plants, ngspice.run_all(jobs, 3)))
    return {case: runs[case]["vos_low"] - runs["base"]["vos_low"] for case in plants}


def test_threshold_plant_acts_as_a_gate_source(threshold):
    print(f"read back per mV: source {threshold['source'] * 1e3:.5f}, threshold shift "
          f"{threshold['gate'] * 1e3:.5f}, bare shift {threshold['bare'] * 1e3:.5f}")
    assert threshold["gate"] == pytest.approx(threshold["source"], rel=1e-3)


def test_bare_threshold_shift_is_not_a_gate_source(threshold):
    # the kit's mobility reads the threshold, which is why the benches scale the shift
    assert abs(threshold["bare"] / threshold["source"] - 1) > 0.01


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_held_noise_of_one_storage_capacitor_is_kt_over_c(runner, corner, tmp_path):
    stage = runner.candidates["long_channel"]["stages"][0]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined)
    deck = environment.get_template("study/ktc.sp.j2").render(
        corner=corner, header=kit.header(runner.corners[corner]), level=1.1, resistance=20e3,
        side=stage["cst_side"])
    figures = ngspice.figures(ngspice.run(deck, tmp_path, "ktc"), ["capacitance", "held_noise"])
    kelvin = runner.corners[corner]["temp"] + 273.15
    hand = math.sqrt(BOLTZMANN * kelvin / figures["capacitance"])
    print(f"{corner}: C = {figures['capacitance'] * 1e12:.3f} pF, noise {figures['held_noise'] * 1e6:.2f} uV, "
          f"kT/C {hand * 1e6:.2f} uV")
    assert figures["held_noise"] == pytest.approx(hand, rel=0.05)


def test_stage1_loop_time_constant_matches_hand(runner):
    figures = runner.loop_step("long_channel", "tt")
    stage = runner.candidates["long_channel"]["stages"][0]
    capacitance = 2e-15 * (stage["cst_side"] + 0.15) ** 2
    hand = capacitance / (figures["gm_loop"] * figures["gm_aux"] * stage["load_ohm"])
    print(f"loop time constant {figures['tau'] * 1e9:.1f} ns, hand {hand * 1e9:.1f} ns")
    assert figures["tau"] == pytest.approx(hand, rel=0.3)


@pytest.mark.xfail(reason="listed miss: at tt the transistor-level residual is about 0.6 of the closed form, "
                          "because stage 1 returns faster after the reset than its small-signal pole", strict=False)
def test_single_loop_reset_residual_follows_the_review_expression(runner):
    """R11: with one loop at stage 1, the reset discards Vos2 (x^2/2) e^-x / (A1 (1 - e^-x P3(x)))."""
    name = "single_loop"
    jobs = [(runner.cycles, (name, "tt"), {"case": "base"}),
            (runner.cycles, (name, "tt"), {"case": "step", "static_input": study.STEP_INPUT}),
            (runner.cycles, (name, "tt"), {"case": "pair2",
                                           "plant": {"stage": 2, "kind": "pair", "value": study.PLANTED_VOLTS}})]
    base, step, planted = ngspice.run_all(jobs)
    runs = {"cycles_base": base, "cycles_step": step}
    at_strobe = study.strobe_gain(runs)
    static = (step["out_static"] - base["out_static"]) / study.STEP_INPUT
    simulated = (study.discard(planted, static, at_strobe)[0] - study.discard(base, static, at_strobe)[0])

    # three equal stages: the gain ratio at the strobe gives x, the static gain gives A1
    ratio = at_strobe / static
    x = next(x / 1000 for x in range(1, 20000) if 1 - math.exp(-x / 1000) * (1 + x / 1000 + (x / 1000) ** 2 / 2) >= ratio)
    stage_gain = static ** (1 / 3)
    hand = study.PLANTED_VOLTS * (x ** 2 / 2) * math.exp(-x) / (stage_gain * ratio)
    print(f"x = {x:.2f}, A1 = {stage_gain:.2f}: simulated {simulated * 1e6:.1f} uV, R11 {hand * 1e6:.1f} uV per mV")
    # a positive stage-2 offset is left at the output, so the input-referred offset moves down
    assert simulated == pytest.approx(-hand, rel=0.3)


def test_ngspice_drops_the_xhigh_po_temperature_coefficient(tmp_path):
    """The study scales its loads because this holds; if ngspice ever applies tc1 and tc2 to
    the kit's xhigh_po body, this fails and the scaling must go."""
    resistances = {}
    for temp in (-40.0, 27.0, 125.0):
        corner = {"process": "tt", "res": "nom", "cap": "nom", "temp": temp, "vdd": 5.0}
        deck = "\n".join([
            "* xhigh_po resistance against temperature", kit.header(corner),
            "v1 a 0 0.5", "x1 a 0 0 sky130_fd_pr__res_xhigh_po_5p73 L=14.09",
            ".control", "op", "let resistance = 0.5 / abs(i(v1))", "print resistance", ".endc", ".end", ""])
        log = ngspice.run(deck, tmp_path / f"t{temp:g}", "resistor")
        resistances[temp] = ngspice.figures(log, ["resistance"])["resistance"]
    print(resistances)
    assert abs(resistances[125.0] / resistances[27.0] - 1) < 0.01
    assert abs(resistances[-40.0] / resistances[27.0] - 1) < 0.01
