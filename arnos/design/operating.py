"""Operating points of the 5 V devices from the gm/ID tables, for whole devices of many fingers."""


from .. import gmid, kit
from ..preamp import HEAD_XHIGH_PO, SHEET_XHIGH_PO

FINGER = {gmid.NFET: 4.0, gmid.PFET: 5.0}
DEVICE = {"n": gmid.NFET, "p": gmid.PFET}


class DesignError(ValueError):
    pass


def finger(device, width):
    """The tabled finger width a device of this total width is drawn with: the widest that divides
    it into whole fingers, else the default of its kind."""
    for value in sorted(gmid.WIDTHS[device], reverse=True):
        if abs(width / value - round(width / value)) < 1e-9:
            return value
    return FINGER[device]


def point(tables, kind, corner, width, length, current, vds, vsb=0.0):
    """A device of total width `width` (um) carrying `current` (A) at |vds| and |vsb|: vgs, gm/ID and
    the small-signal quantities of the whole device (S and F)."""
    device = DEVICE[kind]
    if not width > 0 or not current > 0:
        raise DesignError(f"{kind}fet of W = {width!r} um at {current!r} A")
    fingers = finger(device, width)
    process, temp = corner["process"], corner["temp"]
    found = tables.at_current(current / width, device, process, temp, fingers, length, vds, vsb)
    vgs = found["vgs"]
    values = {name: tables.value(name, device, process, temp, fingers, length, vgs, vds, vsb) * width
              for name in ("gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd")}
    try:
        values["gamma"] = tables.value("gamma", device, process, temp, fingers, length, vgs, vds, vsb)
    except gmid.TableError:
        # gamma's own grid is coarser; outside it the long-channel 2/3 stands in
        values["gamma"] = 2 / 3
    values["vth"] = tables.value("vth", device, process, temp, fingers, length, vgs, vds, vsb)
    return {"vgs": vgs, "gm_id": found["gm_id"], "id": current, "width": width, "length": length,
            "finger": fingers, **values}


def settled(tables, kind, corner, width, length, current, vds_of, vsb=0.0, rounds=6):
    """A point whose vds depends on its own vgs through vds_of(vgs), found by repeating."""
    vds = vds_of(1.0)
    for _ in range(rounds):
        found = point(tables, kind, corner, width, length, current, max(vds, gmid.VDS[0]), vsb)
        new = vds_of(found["vgs"])
        if abs(new - vds) < 1e-4:
            break
        vds = new
    found["vds"] = vds
    return found


def load_resistance(nominal, corner):
    """An xhigh_po load drawn for `nominal` ohm at the nominal corner, at the corner's resistor
    corner and temperature, as our benches scale it (the kit's card)."""
    card = kit.xhigh_po_card(res=corner["res"])
    sheet = kit.card_value(card, "sheet", corner["temp"])
    squares = (nominal - 2 * HEAD_XHIGH_PO) / SHEET_XHIGH_PO
    return squares * sheet + 2 * HEAD_XHIGH_PO


def mim(farads_nominal, corner):
    """A cap_mim_m3_1 drawn for `farads_nominal` at the nominal density, at the corner's capacitor corner."""
    card = kit.mim_card(cap=corner["cap"])
    return farads_nominal * kit.card_value(card, "density", corner["temp"]) / 2e-15

