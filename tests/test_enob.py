"""The reference's SNDR figures as ENOB against its quoted 15.0 bits."""

import math

import pytest

from arnos import cli, enob


def test_enob_by_hand():
    # (92.3 - 1.76) / 6.02 = 90.54 / 6.02 and (83.4 - 1.76) / 6.02 = 81.64 / 6.02
    assert enob.enob(92.3) == pytest.approx(15.0399, abs=1e-4)
    assert enob.enob(83.4) == pytest.approx(13.5615, abs=1e-4)
    # the paper's 8.9 dB from the enhancement is 1.48 bits
    assert enob.enob(92.3) - enob.enob(83.4) == pytest.approx(8.9 / 6.02)


def test_the_reference_figures_agree_with_the_quote():
    rows = enob.compare()
    assert [row["case"] for row in rows] == ["calibration and DNL enhancement", "calibration without DNL enhancement"]
    assert rows[0]["quoted_enob_bits"] == 15.0 and rows[0]["agrees"]
    assert "quoted_enob_bits" not in rows[1]


def test_the_command_prints_both(capsys):
    assert cli.main(["enob"]) == 0
    out = capsys.readouterr().out
    assert "92.3 dB is 15.04 bits, quoted 15.0 bits: agrees" in out and "83.4 dB is 13.56 bits" in out


@pytest.mark.parametrize("sndr, agrees", [(92.3, True), (92.355, True), (92.367, False), (91.765, True),
                                           (91.753, False)])
def test_a_figure_just_past_the_rounding_of_the_quote(tmp_path, sndr, agrees):
    # 15.0 bits quoted covers 14.95 to 15.05 bits: 92.355 dB gives 15.049, 92.367 dB 15.051,
    # 91.765 dB 14.951 and 91.753 dB 14.949
    path = tmp_path / "figures.toml"
    path.write_text(f'[[figure]]\ncase = "x"\nsndr_db = {sndr}\nquoted_enob_bits = 15.0\n')
    assert enob.compare(path)[0]["agrees"] == agrees


def test_a_quote_with_two_decimals_is_held_to_its_own_rounding(tmp_path):
    path = tmp_path / "figures.toml"
    path.write_text('[[figure]]\ncase = "x"\nsndr_db = 92.3\nquoted_enob_bits = 15.08\n')
    assert not enob.compare(path)[0]["agrees"]


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[figure\\]\\] entries"),
    ("[[figure]\ncase = 1", "not valid TOML"),
    ('[[figure]]\nsndr_db = 92.3\n', "no case"),
    ('[[figure]]\ncase = "x"\nsndr_db = "92.3"\n', "is not a number"),
    ('[[figure]]\ncase = "x"\nsndr_db = 92.3\n', "no quoted ENOB"),
    ('[[figure]]\ncase = "x"\nsndr_db = nan\nquoted_enob_bits = 15.0\n', "is not a number"),
])
def test_garbled_figures_fail(tmp_path, text, message):
    path = tmp_path / "figures.toml"
    path.write_text(text)
    with pytest.raises(enob.EnobError, match=message):
        enob.compare(path)


def test_missing_figures_fail(tmp_path):
    with pytest.raises(enob.EnobError, match="no such file"):
        enob.compare(tmp_path / "missing.toml")


def test_enob_refuses_what_is_not_a_number():
    for value in (None, "92.3", True, math.inf):
        with pytest.raises(enob.EnobError):
            enob.enob(value)
