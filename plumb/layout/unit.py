# CDAC unit capacitor

from .magic import Canvas, LayoutError, snap, to_nm

CAPM_MIN_NM = 1000
M3_OVER_CAPM_NM = 140
CAPM_OVER_VIA_NM = 80

# A plate wider than this is contacted on a centred square of this side. The square carries the
# plate's current many times over, and it keeps the via3 cuts of a very large array to a count
# that Magic and KLayout can read (a full contact on a 57 um unit is 20,000 cuts).
CONTACT_MAX_NM = 10000


def top_contact(side):
    """Lower and upper edge of the top-plate contact, nm from the plate's corner, the same along x and y."""
    if side - 2 * CAPM_OVER_VIA_NM <= CONTACT_MAX_NM:
        return CAPM_OVER_VIA_NM, side - CAPM_OVER_VIA_NM
    low = snap((side - CONTACT_MAX_NM) // 2)
    return low, low + CONTACT_MAX_NM


def unit_canvas(side_um, cell="cdac_unit"):
    side = to_nm(side_um, "unit side")
    if side < CAPM_MIN_NM:
        raise LayoutError(f"unit side {side_um} um is under the capm minimum width of 1.0 um")
    canvas = Canvas(cell)

    # draw the plates
    canvas.paint("metal3", -M3_OVER_CAPM_NM, -M3_OVER_CAPM_NM,
                 side + M3_OVER_CAPM_NM, side + M3_OVER_CAPM_NM)
    canvas.paint("mimcap", 0, 0, side, side)
    low, high = top_contact(side)
    canvas.paint("mimcc", low, low, high, high)
    top = canvas.paint("metal4", 0, 0, side, side)

    # label the plates
    canvas.label("TOP", "metal4", top)
    edge = -M3_OVER_CAPM_NM
    canvas.label("BOT", "metal3", canvas.paint("metal3", edge, edge, edge + 100, edge + 100))
    return canvas


def unit_tcl(side_um, cell="cdac_unit"):
    return unit_canvas(side_um, cell).tcl(f"{cell}, unit side {float(side_um):.3f} um, written by plumb")
