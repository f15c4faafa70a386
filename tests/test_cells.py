import pytest

from arnos import cells

CASES = cells.ROOT / "tests" / "cases"


def test_good_sizes_render(tmp_path):
    written = cells.render(CASES / "sizes_good.toml", tmp_path)
    names = sorted(path.name for path in written)
    assert names == ["comparator16_input_pair.spice", "comparator16_input_pair_params.tcl",
                     "comparator16_latch.spice", "comparator16_latch_params.tcl"]
    latch = (tmp_path / "netlist" / "comparator16_latch.spice").read_text()
    assert ".subckt comparator16_latch inp inn latch outp outn vdd vss" in latch
    assert latch.count("sky130_fd_pr__") == 25
    assert "XMTAIL tail clkb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=2" in latch
    params = (tmp_path / "layout" / "comparator16_input_pair_params.tcl").read_text()
    assert "set unit_w 5.0" in params and "set length 1.0" in params


@pytest.mark.parametrize("case, words", [
    ("sizes_missing_device.toml", "latch.reset is missing"),
    ("sizes_garbled.toml", "not valid TOML"),
    ("sizes_width_text.toml", "expected a number"),
    ("no_such_file.toml", "no such sizes file"),
])
def test_bad_sizes_fail(case, words, tmp_path):
    with pytest.raises(cells.SizeError, match=words):
        cells.render(CASES / case, tmp_path)


def _sizes_with(tmp_path, old, new):
    text = (CASES / "sizes_good.toml").read_text()
    assert old in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new))
    return path


def test_width_just_under_minimum_fails(tmp_path):
    path = _sizes_with(tmp_path, "reset = {w = 1.0", "reset = {w = 0.41")
    with pytest.raises(cells.SizeError, match="under the minimum"):
        cells.read_sizes(path)


def test_width_at_minimum_passes(tmp_path):
    path = _sizes_with(tmp_path, "reset = {w = 1.0", "reset = {w = 0.42")
    assert cells.read_sizes(path)["latch"]["devices"]["reset"]["w"] == 0.42


def test_length_just_under_minimum_fails(tmp_path):
    path = _sizes_with(tmp_path, "length = 0.5", "length = 0.49")
    with pytest.raises(cells.SizeError, match="under the 5 V minimum"):
        cells.read_sizes(path)


@pytest.mark.parametrize("fingers", ["0", "1.5", "true"])
def test_bad_finger_count_fails(tmp_path, fingers):
    path = _sizes_with(tmp_path, "tail = {w = 4.0, nf = 2}", f"tail = {{w = 4.0, nf = {fingers}}}")
    with pytest.raises(cells.SizeError, match="whole number of fingers"):
        cells.read_sizes(path)


def test_unknown_entry_fails(tmp_path):
    path = _sizes_with(tmp_path, "[input_pair]\n", "[input_pair]\nspare = {w = 1.0, nf = 1}\n")
    with pytest.raises(cells.SizeError, match="unknown entries"):
        cells.read_sizes(path)


def test_cli_reports_a_bad_file(tmp_path, capsys):
    from arnos.cli import main
    assert main(["cells", str(CASES / "sizes_garbled.toml"), "--build", str(tmp_path)]) == 1
    assert "not valid TOML" in capsys.readouterr().err
