"""ENOB of the 16-bit reference's measured SNDR figures against the ENOB it quotes."""

import math

from . import spec
from .cells import ROOT

FIGURES = ROOT / "tests" / "fixtures" / "reference_measured.toml"


class EnobError(ValueError):
    pass


def enob(sndr_db):
    """Effective bits of a sine-wave SNDR: (SNDR - 1.76 dB) / 6.02 dB."""
    if isinstance(sndr_db, bool) or not isinstance(sndr_db, (int, float)) or not math.isfinite(sndr_db):
        raise EnobError(f"SNDR {sndr_db!r} is not a number")
    return (sndr_db - 1.76) / 6.02


def quoted_tolerance(quoted):
    """Half a unit of the last digit that a quoted figure gives: 15.0 bits covers 14.95 to 15.05."""
    text = repr(float(quoted))
    decimals = len(text.split(".")[1]) if "." in text else 0
    return 0.5 * 10 ** -decimals


def read(path=FIGURES):
    try:
        data = spec.read_toml(path)
    except spec.SpecError as error:
        raise EnobError(str(error)) from None
    figures = data.get("figure")
    if not isinstance(figures, list) or not figures:
        raise EnobError(f"{path}: no [[figure]] entries")
    for figure in figures:
        if not isinstance(figure.get("case"), str):
            raise EnobError(f"{path}: a figure has no case")
        enob(figure.get("sndr_db"))
    return data


def compare(path=FIGURES):
    """Rows of case, SNDR, ENOB and, where the paper quotes one, the quoted ENOB and whether the
    conversion lands on it within the rounding of the quote."""
    data = read(path)
    rows = []
    for figure in data["figure"]:
        row = {"case": figure["case"], "sndr_db": figure["sndr_db"], "enob_bits": enob(figure["sndr_db"])}
        if "quoted_enob_bits" in figure:
            quoted = figure["quoted_enob_bits"]
            enob(quoted)
            row["quoted_enob_bits"] = quoted
            row["agrees"] = abs(row["enob_bits"] - quoted) <= quoted_tolerance(quoted)
        rows.append(row)
    if not any("quoted_enob_bits" in row for row in rows):
        raise EnobError(f"{path}: no quoted ENOB to compare with")
    return rows
