"""The specification file that the sizer reads."""

import pytest

from arnos import spec
from arnos.cells import ROOT

CASES = ROOT / "tests" / "cases" / "spec"


def test_the_comparator_specification_reads():
    found = spec.load(ROOT / "spec" / "comparator16.toml")
    assert found["converter"]["bits"] == 16 and found["converter"]["vref"] == 5.0
    assert spec.lsb(found) == pytest.approx(5.0 / 65536)
    assert list(found["corners"]) == ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot", "tt_warm"]
    assert found["corners"]["ss_hot"] == {"process": "ss", "vdd": 4.5, "temp": 125.0, "res": "high", "cap": "high"}
    assert spec.bound(found, "noise") == 60 and spec.bound(found, "offset", "min") == -150
    assert spec.bound(found, "recovery") == 2500
    assert found["timing"]["schmitt_delay_ns"] == (0.2, 0.5)


def test_the_test_copy_matches_the_specification():
    assert spec.load(CASES / "good.toml")["converter"] == spec.load(ROOT / "spec" / "comparator16.toml")["converter"]


@pytest.mark.parametrize("case, message", [
    ("fractional_bits", "whole number"),
    ("text_vref", "converter.vref: expected a positive number"),
    ("no_dac", "dac: missing"),
    ("delays_reversed", "schmitt_delay_ns"),
    ("missing_limits", "nokit.limits.toml: no such file"),
    ("no_limits", "no limits file named"),
    ("garbled", "not valid TOML"),
])
def test_a_garbled_specification_fails(case, message):
    with pytest.raises(spec.SpecError, match=message):
        spec.load(CASES / f"{case}.toml")


def test_a_missing_specification_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="no such file"):
        spec.load(tmp_path / "comparator16.toml")


def test_a_row_or_side_the_limits_lack_fails():
    found = spec.load(CASES / "good.toml")
    with pytest.raises(spec.SpecError, match="no row 'nokit'"):
        spec.bound(found, "nokit")
    with pytest.raises(spec.SpecError, match="row 'noise' has no min"):
        spec.bound(found, "noise", "min")
