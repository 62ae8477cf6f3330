from . import rules as r
from .geometry import Box, Cell, centred


class Pen:
    """Draws into a cell, optionally mirrored about the horizontal line y = axis."""

    def __init__(self, cell: Cell, axis=None):
        self.cell = cell
        self.axis = axis

    def add(self, layer, box):
        if self.axis is not None:
            box = box.flipped_y(self.axis)
        return self.cell.add(layer, box)

    def rect(self, layer, x0, y0, x1, y1):
        return self.add(layer, Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def at(self, layer, x, y, width, height):
        return self.add(layer, centred(x, y, width, height))

    def mirrored(self, axis):
        return Pen(self.cell, axis)

    # contacts

    def diff_contact(self, kind, x, y, li_vertical=True):
        self.at(kind, x, y, r.LICON, r.LICON)
        end = r.LICON + 2 * r.LI_LICON_ENCLOSURE_END
        if li_vertical:
            self.at("li", x, y, r.LICON, end)
        else:
            self.at("li", x, y, end, r.LICON)

    def poly_contact(self, x, y, poly_wide=True, li_vertical=True):
        """Poly contact with its poly pad and local-interconnect cover."""
        self.at("pc", x, y, r.LICON, r.LICON)
        wide = r.LICON + 2 * r.POLY_LICON_ENCLOSURE_END
        narrow = r.LICON + 2 * r.POLY_LICON_ENCLOSURE
        if poly_wide:
            self.at("poly", x, y, wide, narrow)
        else:
            self.at("poly", x, y, narrow, wide)
        end = r.LICON + 2 * r.LI_LICON_ENCLOSURE_END
        if li_vertical:
            self.at("li", x, y, r.LICON, end)
        else:
            self.at("li", x, y, end, r.LICON)

    def tap(self, kind, x, y):
        """Substrate or well tap, a contact in its tap diffusion."""
        diffusion = {"psc": "ptap", "nsc": "ntap"}[kind]
        self.at(diffusion, x, y, r.LICON + 2 * r.TAP_LICON_ENCLOSURE_END,
                r.LICON + 2 * r.DIFF_LICON_ENCLOSURE_END + 20)
        self.at(kind, x, y, r.LICON, r.LICON)
        self.at("li", x, y, r.LICON, r.LICON + 2 * r.LI_LICON_ENCLOSURE_END)

    def mcon(self, x, y, m1_vertical=True):
        self.at("mcon", x, y, r.MCON, r.MCON)
        self.at("li", x, y, r.MCON, r.MCON)
        wide = r.MCON + 2 * r.M1_MCON_ENCLOSURE_END
        narrow = r.MCON + 2 * r.M1_MCON_ENCLOSURE
        if m1_vertical:
            self.at("m1", x, y, narrow, wide)
        else:
            self.at("m1", x, y, wide, narrow)

    def via1(self, x, y, vertical=True):
        self.at("via1", x, y, r.VIA1, r.VIA1)
        long = r.VIA1 + 2 * r.VIA1_ENCLOSURE_END
        for layer in ("m1", "m2"):
            if vertical:
                self.at(layer, x, y, r.VIA1, long)
            else:
                self.at(layer, x, y, long, r.VIA1)

    def via2(self, x, y, vertical=True):
        self.at("via2", x, y, r.VIA2, r.VIA2)
        long = r.VIA2 + 2 * r.VIA2_M2_ENCLOSURE_END
        if vertical:
            self.at("m2", x, y, r.VIA2, long)
        else:
            self.at("m2", x, y, long, r.VIA2)
        self.at("m3", x, y, r.VIA2 + 2 * r.VIA2_M3_ENCLOSURE, r.VIA2 + 2 * r.VIA2_M3_ENCLOSURE)

    def stack(self, x, y, top, vertical=True):
        """Vias from local interconnect up to metal `top` (m1, m2 or m3) at one point."""
        self.mcon(x, y, m1_vertical=vertical)
        if top in ("m2", "m3"):
            self.via1(x, y, vertical)
        if top == "m3":
            self.via2(x, y, vertical)
