"""Transistors that share one strip of diffusion, placed left to right.

A strip alternates terminals (source and drain regions) and gates, starting
and ending with a terminal. Each region gets the shortest length the rules
allow unless it is given one, or unless the next gate is pinned to a column
to line up with a gate in another strip. Devices share one diffusion edge,
so a strip of mixed widths steps on its other side.
"""

from dataclasses import dataclass, field

from . import rules
from .drawing import Rect, nm, snap


@dataclass
class Gate:
    name: str
    net: str
    width: float
    length: float
    column: float | None = None
    left: float = 0.0
    bottom: float = 0.0
    top: float = 0.0

    @property
    def right(self):
        return snap(self.left + self.length)

    @property
    def x(self):
        return snap(self.left + self.length / 2)

    @property
    def poly(self):
        return Rect(self.left, snap(self.bottom - rules.POLY_ENDCAP), self.right, snap(self.top + rules.POLY_ENDCAP))


@dataclass
class Terminal:
    net: str
    contacts: int = 1
    place: str = "center"
    length: float | None = None
    left: float = 0.0
    right: float = 0.0
    licons: list = field(default_factory=list)
    li: Rect | None = None

    @property
    def x(self):
        return snap((self.left + self.right) / 2)


class Strip:
    def __init__(self, left, edge, align="bottom"):
        """left is the diffusion's left edge, or None to put it where the first gate's column needs it;
        edge is the diffusion edge that all devices share, at their bottom or top (align)."""
        if align not in ("bottom", "top"):
            raise ValueError(f"align {align!r}: give bottom or top")
        self.left, self.edge, self.align = left, edge, align
        self.right = None
        self.items = []
        self.gates = {}

    def terminal(self, net, contacts=1, place="center", length=None):
        """A source or drain region; place puts its licons at the bottom, top or center of the diffusion."""
        if self.items and isinstance(self.items[-1], Terminal):
            raise ValueError(f"terminal {net} follows another terminal")
        if place not in ("bottom", "top", "center"):
            raise ValueError(f"terminal {net}: place {place!r} is not bottom, top or center")
        item = Terminal(net, contacts, place, length)
        self.items.append(item)
        return item

    def gate(self, name, net, width, length, column=None):
        """A transistor's gate; column pins its left edge, to share a poly column with another strip."""
        if not self.items or isinstance(self.items[-1], Gate):
            raise ValueError(f"gate {name} must follow a terminal")
        if width < rules.TRANSISTOR_MIN_WIDTH or length < rules.POLY_WIDTH:
            raise ValueError(f"gate {name} of {width} by {length} um is below the minimum size")
        item = Gate(name, net, width, length, column)
        self.items.append(item)
        self.gates[name] = item
        return item

    def terminals(self, net):
        return [item for item in self.items if isinstance(item, Terminal) and item.net == net]

    def strap(self, drawing, net, y):
        """Join the li1 of every contacted terminal of net to the rail centred on y."""
        for terminal in self.terminals(net):
            if terminal.li is not None:
                drawing.rect("li1", terminal.li.left, terminal.li.bottom, terminal.li.right, y)

    def span(self, gate):
        if self.align == "bottom":
            return self.edge, snap(self.edge + gate.width)
        return snap(self.edge - gate.width), self.edge

    def shortest(self, index):
        """The least length of the terminal at index, from its contacts, its ends and the widths beside it."""
        item = self.items[index]
        gates = [self.items[i] for i in (index - 1, index + 1) if 0 <= i < len(self.items)]
        if len(gates) == 1:
            least = rules.DIFF_GATE_EXTENSION
            if item.contacts:
                least = max(least, rules.LICON_GATE_SPACING + rules.LICON_SIZE + rules.DIFF_LICON_ENCLOSURE)
            return least
        least = 2 * rules.LICON_GATE_SPACING + rules.LICON_SIZE if item.contacts else rules.POLY_SPACING
        if gates[0].width != gates[1].width:
            least = max(least, rules.DIFF_GATE_EXTENSION + rules.POLY_DIFF_SPACING)
        return least

    def place(self):
        if len(self.items) < 3 or not isinstance(self.items[-1], Terminal):
            raise ValueError("a strip needs a gate and ends with a terminal")
        if self.left is None:
            if self.items[1].column is None:
                raise ValueError("a strip with no left edge needs a column for its first gate")
            self.left = snap(self.items[1].column - self.shortest(0))
        x = self.left
        for index, item in enumerate(self.items):
            if isinstance(item, Gate):
                item.left = x
                item.bottom, item.top = self.span(item)
                x = item.right
                continue
            least = self.shortest(index)
            if item.length is not None:
                if nm(item.length) < nm(least):
                    raise ValueError(f"terminal {item.net} of {item.length} um is below its least length {least:.3f}")
                least = item.length
            following = self.items[index + 1] if index + 1 < len(self.items) else None
            if following is not None and following.column is not None:
                if nm(following.column) < nm(x + least):
                    raise ValueError(f"gate {following.name} cannot start at {following.column}: "
                                     f"{item.net} needs up to {snap(x + least)}")
                least = following.column - x
            item.left, item.right = x, snap(x + least)
            x = item.right
        self.right = x

    def place_licons(self, index):
        item = self.items[index]
        gates = [self.items[i] for i in (index - 1, index + 1) if 0 <= i < len(self.items)]
        bottom, top = self.span(min(gates, key=lambda gate: gate.width))
        size, pitch = rules.LICON_SIZE, rules.LICON_SIZE + rules.LICON_SPACING
        stack = size + (item.contacts - 1) * pitch
        low, high = bottom + rules.DIFF_LICON_ENCLOSURE_ONE_DIRECTION, top - rules.DIFF_LICON_ENCLOSURE_ONE_DIRECTION
        if nm(stack) > nm(high - low):
            raise ValueError(f"{item.contacts} licons do not fit in terminal {item.net}")
        start = {"bottom": low, "top": high - stack, "center": (low + high - stack) / 2}[item.place]
        if index == 0:
            x = item.right - rules.LICON_GATE_SPACING - size / 2
        elif index == len(self.items) - 1:
            x = item.left + rules.LICON_GATE_SPACING + size / 2
        else:
            x = item.x
        item.licons = [Rect.around(x, start + size / 2 + k * pitch, size) for k in range(item.contacts)]
        enclosure = rules.LI_LICON_ENCLOSURE_ONE_DIRECTION
        item.li = Rect(item.licons[0].left, snap(item.licons[0].bottom - enclosure),
                       item.licons[0].right, snap(item.licons[-1].top + enclosure))

    def diffusion(self, index):
        """The diffusion of the gate at index: it reaches across each side's terminal, short of a narrower gate."""
        gate = self.items[index]
        ends = []
        for side in (-1, 1):
            terminal = self.items[index + side]
            beyond = index + 2 * side
            if not 0 <= beyond < len(self.items):
                ends.append(terminal.left if side < 0 else terminal.right)
            elif self.items[beyond].width >= gate.width:
                ends.append(self.items[beyond].right if side < 0 else self.items[beyond].left)
            elif side < 0:
                ends.append(snap(self.items[beyond].right + rules.POLY_DIFF_SPACING))
            else:
                ends.append(snap(self.items[beyond].left - rules.POLY_DIFF_SPACING))
        return Rect(ends[0], gate.bottom, ends[1], gate.top)

    def draw(self, drawing):
        self.place()
        for index, item in enumerate(self.items):
            if isinstance(item, Gate):
                drawing.add("diff", self.diffusion(index))
                drawing.add("poly", item.poly)
            elif item.contacts:
                self.place_licons(index)
                for cut in item.licons:
                    drawing.add("licon", cut)
                drawing.add("li1", item.li)
        return self
