"""Short runs that show two cases of the second plan review on the kit's models."""

import jinja2
import pytest

from arnos import ngspice
from arnos.cellbench import MODELS
from arnos.cells import TEMPLATES


def _run(template, folder, names, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined)
    deck = environment.get_template(template).render(models=MODELS, **values)
    return ngspice.figures(ngspice.run(deck, folder), names)


def test_one_replica_discharge_is_shorter_than_dac_settling(tmp_path):
    figures = _run("review_replica_discharge.sp.j2", tmp_path, ["t_replica", "t_settle", "track_ratio"],
                   corner="tt", temp=27, vdd=5.0, bits=16, cap_side=10, driver_width=2)
    print(f"one discharge {figures['t_replica'] * 1e9:.2f} ns, settling {figures['t_settle'] * 1e9:.2f} ns, "
          f"ratio {figures['track_ratio']:.3f}")
    # the finding: a single discharge tracks well under the binding 1.0, so the timer chains several
    assert figures["track_ratio"] < 0.5


@pytest.mark.parametrize("width, bulk, least, most", [
    (20, "tail_bulk_supply", 0.40, 0.50),
    (20, "tail_bulk_source", 0.53, 0.63),
    (40, "tail_bulk_source", 0.69, 0.79),
])
def test_stage1_tail_headroom_at_half_vref_ss_cold(tmp_path, width, bulk, least, most):
    figures = _run("review_tail_headroom.sp.j2", tmp_path, ["tail_bulk_supply", "tail_bulk_source"],
                   corner="ss", temp=-40, vdd=4.5, current=150e-6, length=1, width=width)
    assert least < figures[bulk] < most
