"""One SKRIL cell being drawn: shapes by layer, contacts, the row frame, pins and GDS output.

Coordinates are in um, on the manufacturing grid. Shapes gather in one region
per layer, which is merged when the GDS is written, so wires may be drawn as
overlapping rectangles.
"""

import math
from collections import defaultdict
from typing import NamedTuple

import klayout.db as db

from . import rules
from .template import read as read_template

DBU = 0.001


def nm(value):
    return int(round(value / DBU))


def snap(value):
    """A coordinate in um on the manufacturing grid."""
    return round(round(value / rules.GRID) * rules.GRID, 3)


def on_grid(value):
    return nm(value) % nm(rules.GRID) == 0


class Rect(NamedTuple):
    left: float
    bottom: float
    right: float
    top: float

    @classmethod
    def around(cls, x, y, width, height=None):
        """A rectangle centred on x, y, moved onto the grid if its centre is off it."""
        height = width if height is None else height
        left, bottom = snap(x - width / 2), snap(y - height / 2)
        return cls(left, bottom, round(left + width, 3), round(bottom + height, 3))

    @property
    def x(self):
        return snap((self.left + self.right) / 2)

    @property
    def y(self):
        return snap((self.bottom + self.top) / 2)

    @property
    def width(self):
        return round(self.right - self.left, 3)

    @property
    def height(self):
        return round(self.top - self.bottom, 3)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(snap(self.left - dx), snap(self.bottom - dy), snap(self.right + dx), snap(self.top + dy))


def cut_pad(x, y, size, along, one_direction, all_round=0.0):
    """The pad around a square cut at x, y: one_direction beyond it on both ends along x or y, all_round elsewhere."""
    if along not in ("x", "y"):
        raise ValueError(f"pad along {along!r}: give x or y")
    long, short = size + 2 * one_direction, size + 2 * all_round
    return Rect.around(x, y, long, short) if along == "x" else Rect.around(x, y, short, long)


class Drawing:
    def __init__(self, name, sites, template=None):
        self.template = template or read_template()
        self.name = name
        self.width = snap(sites * self.template.site_width)
        self.height = self.template.height
        self.layers = {**self.template.layers, **rules.LAYERS}
        self.regions = defaultdict(db.Region)
        self.texts = []

    # Shapes

    def rect(self, layer, left, bottom, right, top):
        box = Rect(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        if not all(map(on_grid, box)):
            raise ValueError(f"{layer} rectangle {box} is off the {rules.GRID} um grid")
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"empty {layer} rectangle {box}")
        self.regions[self.layers[layer]].insert(db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top)))
        return box

    def add(self, layer, box):
        return self.rect(layer, *box)

    def label(self, layer, text, x, y):
        self.texts.append((self.layers[layer], text, nm(x), nm(y)))

    # Contacts

    def licon(self, x, y):
        return self.add("licon", Rect.around(x, y, rules.LICON_SIZE))

    def poly_pad(self, x, y, poly_along="y"):
        """The poly that a poly contact at x, y needs, to check clearances before drawing it."""
        return cut_pad(x, y, rules.LICON_SIZE, poly_along,
                       rules.POLY_LICON_ENCLOSURE_ONE_DIRECTION, rules.POLY_LICON_ENCLOSURE)

    def poly_contact(self, x, y, poly_along="y", li_along="y"):
        """A licon on poly with its poly pad, npc and li1 pad; returns the li1 pad."""
        cut = self.licon(x, y)
        self.add("poly", self.poly_pad(x, y, poly_along))
        self.add("npc", cut.grown(rules.NPC_LICON_ENCLOSURE))
        return self.add("li1", cut_pad(x, y, rules.LICON_SIZE, li_along, rules.LI_LICON_ENCLOSURE_ONE_DIRECTION))

    def mcon(self, x, y, met1_along="x"):
        """An mcon with li1 under it and its met1 pad; returns the met1 pad."""
        cut = self.add("mcon", Rect.around(x, y, rules.MCON_SIZE))
        self.add("li1", cut)
        return self.add("met1", cut_pad(x, y, rules.MCON_SIZE, met1_along,
                                        rules.MET1_MCON_ENCLOSURE_ONE_DIRECTION, rules.MET1_MCON_ENCLOSURE))

    def via(self, x, y, met1_along="x", met2_along="y"):
        """A via with its met1 and met2 pads; returns both pads."""
        self.add("via", Rect.around(x, y, rules.VIA_SIZE))
        return (self.add("met1", cut_pad(x, y, rules.VIA_SIZE, met1_along,
                                         rules.MET1_VIA_ENCLOSURE_ONE_DIRECTION, rules.MET1_VIA_ENCLOSURE)),
                self.add("met2", cut_pad(x, y, rules.VIA_SIZE, met2_along,
                                         rules.MET2_VIA_ENCLOSURE_ONE_DIRECTION, rules.MET2_VIA_ENCLOSURE)))

    # Row frame

    def on_track(self, x, y):
        t = self.template
        columns = (nm(x) - nm(t.track_x_offset)) / nm(t.track_x_pitch)
        rows = (nm(y) - nm(t.track_y_offset)) / nm(t.track_y_pitch)
        return columns == int(columns) and rows == int(rows)

    def tracks_x(self):
        t = self.template
        count = math.ceil((self.width - t.track_x_offset) / t.track_x_pitch)
        return [snap(t.track_x_offset + k * t.track_x_pitch) for k in range(count)]

    def tracks_y(self):
        t = self.template
        count = math.ceil((self.height - t.track_y_offset) / t.track_y_pitch)
        return [snap(t.track_y_offset + k * t.track_y_pitch) for k in range(count)]

    def row_frame(self):
        """Rails, wells, implants, markers and the supply pins of the row template."""
        t, width = self.template, self.width
        for pin, y in ((t.ground_pin, t.vgnd_y), (t.power_pin, t.vpwr_y)):
            rail = self.rect("met1", 0, y - t.met1_rail_width / 2, width, y + t.met1_rail_width / 2)
            self.rect("li1", 0, y - t.li1_rail_width / 2, width, y + t.li1_rail_width / 2)
            for x in self.tracks_x():
                self.mcon(x, y)
            self.add("met1_pin", rail)
            self.label("met1_label", pin, width / 2, y)

        self.rect("nwell", -t.nwell_overhang, t.nwell_bottom, width + t.nwell_overhang, t.nwell_top)
        for implant in ("nsdm", "psdm", "hvtp"):
            self.rect(implant, -t.implant_overhang, getattr(t, f"{implant}_bottom"),
                      width + t.implant_overhang, getattr(t, f"{implant}_top"))
        self.rect("standardc", 0, 0, width, self.height)
        self.rect("boundary", 0, 0, width, self.height)

        # The wells carry labels only, as in the hs cells: the row's taps join them
        # to the rails. Magic makes pwell only around n-diffusion, so VNB goes on the
        # ground rail's edge, over the NMOS row, rather than on the rail's centre.
        edge = t.met1_rail_width / 2
        self.label("nwell_label", "VPB", width / 2, t.vpwr_y - edge)
        self.label("pwell_label", "VNB", width / 2, t.vgnd_y + edge)

    def pin(self, name, box, x, y, layer="li1"):
        """A signal pin: its shape on the pin layer and its label at x, y, which must be a track crossing."""
        if layer == "li1" and not self.on_track(x, y):
            raise ValueError(f"pin {name} label at {x}, {y} is not on a li1 track crossing")
        if not (box.left <= x <= box.right and box.bottom <= y <= box.top):
            raise ValueError(f"pin {name} label at {x}, {y} lies outside its shape {box}")
        self.add(f"{layer}_pin", box)
        self.label(f"{layer}_label", name, x, y)

    def contact_pin(self, name, pad, side):
        """A pin on a contact's li1 pad, widened toward side (-1 left, +1 right) to the nearest track column;
        its label goes on the highest track row within the pad. Returns the label's place."""
        if side < 0:
            x = max(x for x in self.tracks_x() if x <= pad.right)
        else:
            x = min(x for x in self.tracks_x() if x >= pad.left)
        rows = [y for y in self.tracks_y() if pad.bottom <= y <= pad.top]
        if not rows:
            raise ValueError(f"pin {name}: no track row crosses {pad}")
        half = rules.LI_WIDTH / 2
        shape = self.rect("li1", min(pad.left, snap(x - half)), pad.bottom, max(pad.right, snap(x + half)), pad.top)
        self.pin(name, shape, x, rows[-1])
        return x, rows[-1]

    # Output

    def region(self, layer):
        return self.regions[self.layers[layer]].merged()

    def npc(self):
        """The poly contacts' npc, widened into one band across the cell, clear of gates and diffusion contacts.

        Separate npc pieces would have to keep 0.27 um apart, which poly contacts in
        neighbouring columns cannot; the hs cells draw a band for the same reason.
        The band keeps that spacing from the cell's sides, as some kit cells draw npc up to theirs.
        """
        squares = self.region("npc")
        if squares.is_empty():
            return squares
        inset = nm(rules.NPC_SPACING)
        box = squares.bbox()
        if box.left < inset or box.right > nm(self.width) - inset:
            raise ValueError(f"a poly contact's npc comes within {rules.NPC_SPACING} um of the cell's side")
        band = db.Region(db.Box(max(box.left, inset), box.bottom, min(box.right, nm(self.width) - inset), box.top))
        diffusion = self.region("diff")
        keepout = ((self.region("poly") & diffusion).sized(nm(rules.NPC_GATE_SPACING))
                   + (self.region("licon") & diffusion).sized(nm(rules.NPC_DIFF_LICON_SPACING)))
        half = math.ceil(nm(rules.NPC_WIDTH) / 2)
        band = (band - keepout).sized(-half).sized(half)
        return (band + squares).merged()

    def write(self, path):
        layout = db.Layout()
        layout.dbu = DBU
        top = layout.create_cell(self.name)
        npc = self.layers["npc"]
        for layer in sorted(self.regions):
            region = self.npc() if layer == npc else self.regions[layer].merged()
            top.shapes(layout.layer(*layer)).insert(region)
        for layer, text, x, y in self.texts:
            top.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        layout.write(str(path), options)
