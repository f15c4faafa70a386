"""The sky130A kit: model paths, corner headers, and the xhigh_po and MiM cards."""

import os
import re
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
LIBRARY = KIT / "sky130.lib.spice"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESISTOR_CORNERS = ("nom", "high", "low")
CAPACITOR_CORNERS = ("nom", "high", "low")
RESCAP = {"nom": "typical", "high": "high", "low": "low"}
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
MIM = "sw_cap_mim_ca"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class KitError(RuntimeError):
    pass


def header(corner, mismatch=False, kit=KIT):
    """Model lines of one corner, from the kit's continuous models, which load in a fraction
    of the time the whole library takes."""
    process = corner["process"]
    if process not in PROCESSES:
        raise KitError(f"unknown process corner {process!r}")
    for key in ("res", "cap"):
        if corner[key] not in RESCAP:
            raise KitError(f"unknown {key} corner {corner[key]!r}")
    kit = Path(kit)
    if not kit.is_dir():
        raise KitError(f"no sky130A models under {kit}")
    rescap = f"res_{RESCAP[corner['res']]}__cap_{RESCAP[corner['cap']]}"
    lines = [
        f".param mc_mm_switch={int(mismatch)} mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{corner['res']}.spice",
        f".include {kit}/continuous/parameters_cap_{corner['cap']}.spice",
    ]
    lines += [f".include {kit}/continuous/models_{name}.spice"
              for name in ("global", "fet", "resistors", "capacitors", "diodes")]
    lines += [f".include {kit}/rescap/{rescap}.spice", f".temp {corner['temp']:g}"]
    return "\n".join(lines)


def read(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise KitError(f"{path}: no such kit file") from None


def corner_parameter(path, name):
    """A parameter of the kit's corner files, {nominal+corner_factor*shift} with corner_factor 1."""
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                      read(path), re.MULTILINE)
    if not match:
        raise KitError(f"{path}: no {name} of the form {{nominal+corner_factor*shift}}")
    return float(match.group(1)) + float(match.group(2))


def subcircuit(path, name):
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends\b", read(path), re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"{path}: no subcircuit {name}")
    return match.group(1)


def xhigh_po_card(kit=KIT, res="nom"):
    """Sheet resistance (ohm/sq) of the xhigh_po body at the resistor corner, with tc1, tc2 and tnom."""
    if res not in RESISTOR_CORNERS:
        raise KitError(f"unknown resistor corner {res!r}, expected one of {', '.join(RESISTOR_CORNERS)}")
    sheet = corner_parameter(Path(kit) / "continuous" / f"parameters_res_{res}.spice", SHEET)
    path = Path(kit) / "continuous" / "models_resistors.spice"
    body = subcircuit(path, "sky130_fd_pr__res_xhigh_po")
    match = re.search(rf"\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*({NUMBER})\s*([-+])\s*({NUMBER})\s*\*\s*{SHEET}\s*\}}"
                      rf"\s+tc2\s*=\s*({NUMBER})\s+tnom\s*=\s*({NUMBER})", body)
    if not match:
        raise KitError(f"{path}: no resbody model with tc1, tc2 and tnom in sky130_fd_pr__res_xhigh_po")
    slope = float(match.group(3)) * (1 if match.group(2) == "+" else -1)
    return {"sheet": sheet, "tc1": float(match.group(1)) + slope * sheet, "tc2": float(match.group(4)),
            "tnom": float(match.group(5))}


def mim_card(kit=KIT, cap="nom"):
    """Capacitance per area (F/um2) of cap_mim_m3_1 at the capacitor corner, and its temperature terms."""
    if cap not in CAPACITOR_CORNERS:
        raise KitError(f"unknown capacitor corner {cap!r}, expected one of {', '.join(CAPACITOR_CORNERS)}")
    density = corner_parameter(Path(kit) / "continuous" / f"parameters_cap_{cap}.spice", MIM)
    path = Path(kit) / "continuous" / "models_capacitors.spice"
    body = subcircuit(path, "sky130_fd_pr__cap_mim_m3_1")
    if not re.search(rf"carea\s*=\s*\{{\s*{MIM}\s*\*\s*wc\s*\*\s*lc\b", body):
        raise KitError(f"{path}: cap_mim_m3_1 does not scale {MIM} by its area")
    # the card has no temperature terms today; any it gains are read
    terms = {}
    for name in ("tc1", "tc2"):
        match = re.search(rf"\b{name}\s*=\s*({NUMBER})", body)
        terms[name] = float(match.group(1)) if match else 0.0
    tnom = re.search(rf"\b(?:tnom|tref)\s*=\s*({NUMBER})", body)
    return {"density": density, **terms, "tnom": float(tnom.group(1)) if tnom else 25.0}


def card_value(card, key, temp):
    """The card's value at temp: value (1 + tc1 dT + tc2 dT^2) about tnom."""
    delta = temp - card["tnom"]
    return card[key] * (1 + card["tc1"] * delta + card["tc2"] * delta ** 2)


def xhigh_po_scale(temp, res="nom", kit=KIT):
    """Resistance of xhigh_po at temp over its value at the card's tnom.

    ngspice drops the temperature coefficients of the kit's xhigh_po body, which is an
    expression resistor, so our own benches lengthen or shorten the loads by this factor.
    """
    card = xhigh_po_card(kit, res)
    return card_value(card, "sheet", temp) / card["sheet"]


def mismatch(path=KIT / "continuous" / "models_global.spice"):
    """Pelgrom terms of the kit's mismatch model: pfet threshold (V um), xhigh_po and MiM (fraction um)."""
    names = {"vth": "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5", "res": "sw_mm_sky130_fd_pr__res_xhigh_po",
             "mim": "sw_mm_cmim"}
    text = read(path)
    values = {}
    for key, name in names.items():
        match = re.search(rf"\b{name}\s*=\s*({NUMBER})", text)
        if not match:
            raise KitError(f"{path}: no {name}")
        values[key] = float(match.group(1))
    return values


def length_bins(device, kit=KIT):
    """Length bin edges (um) of a MOS device's model cards, read from lmin and lmax of every bin."""
    path = Path(kit) / "continuous" / "models_fet.spice"
    body = subcircuit(path, device)
    match = re.search(rf"^M{device}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", body, re.MULTILINE)
    if not match:
        raise KitError(f"{path}: no M device in {device}")
    model = re.escape(match.group(1))
    edges = set()
    for card in re.finditer(rf"^\.model\s+{model}\.\d+\s+\w+(.*?)(?=^\.model|\Z)", read(path),
                            re.MULTILINE | re.DOTALL):
        for name in ("lmin", "lmax"):
            value = re.search(rf"\b{name}\s*=\s*({NUMBER})", card.group(1))
            if not value:
                raise KitError(f"{path}: a bin of {match.group(1)} has no {name}")
            edges.add(round(float(value.group(1)) * 1e6, 6))
    if len(edges) < 2:
        raise KitError(f"{path}: no length bins for {match.group(1)}")
    return tuple(sorted(edges))
