# Magic Tcl canvas

GRID_NM = 5


class LayoutError(ValueError):
    pass


def to_nm(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LayoutError(f"{what} must be a number in um, not {value!r}") from None
    if number != number or number in (float("inf"), float("-inf")):
        raise LayoutError(f"{what} must be a finite number, not {value!r}")
    nm = round(number * 1000)
    if abs(number * 1000 - nm) > 1e-6 or nm % GRID_NM:
        raise LayoutError(f"{what} = {value} um is off the {GRID_NM / 1000:.3f} um grid")
    return nm


def snap(value):
    """The grid point at or below a value in nm."""
    return value // GRID_NM * GRID_NM


def um(nm):
    return f"{nm / 1000:.3f}um"


class Rect:
    __slots__ = ("x0", "y0", "x1", "y1")

    def __init__(self, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty rectangle {x0} {y0} {x1} {y1} nm")
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2


class Canvas:
    """Shapes in nm, written out as Magic paint commands."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = []
        self.labels = []
        self.instances = []

    def paint(self, layer, x0, y0, x1, y1):
        rect = Rect(x0, y0, x1, y1)
        for value in (x0, y0, x1, y1):
            if value % GRID_NM:
                raise LayoutError(f"{layer} edge {value} nm is off the grid")
        self.shapes.append((layer, rect))
        return rect

    def label(self, name, layer, rect, port=True):
        self.labels.append((name, layer, rect, port))

    def place(self, cell, instance, x, y):
        """Place a subcell with its origin at x, y."""
        for value in (x, y):
            if value % GRID_NM:
                raise LayoutError(f"{instance} origin {value} nm is off the grid")
        self.instances.append((cell, instance, x, y))

    def tap(self, kind, x0, y0, x1, y1, contact=(120, 55), local=(40, 20)):
        """A substrate or well tap: its diffusion, contacts, local interconnect and mcon."""
        cut = {"psubdiff": "psc", "nsubdiff": "nsc"}[kind]
        self.paint(kind, x0, y0, x1, y1)
        self.paint(cut, x0 + contact[0], y0 + contact[1], x1 - contact[0], y1 - contact[1])
        self.paint("locali", x0 + local[0], y0 + local[1], x1 - local[0], y1 - local[1])
        self.paint("mcon", x0 + contact[0], y0 + contact[1], x1 - contact[0], y1 - contact[1])

    def bounds(self):
        """Lower-left and upper-right corners of every painted shape, in nm."""
        if not self.shapes:
            raise LayoutError(f"{self.cell} has no shapes")
        rects = [rect for _, rect in self.shapes]
        return (min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))

    def port(self, name):
        """Rectangle of the label called name."""
        found = [rect for label, _, rect, _ in self.labels if label == name]
        if len(found) != 1:
            raise LayoutError(f"{self.cell} has {len(found)} labels {name}, one expected")
        return found[0]

    def tcl(self, title):
        lines = [f"# {title}", "drc off", "snap internal",
                 f"load {self.cell} -silent", ""]
        for cell, instance, x, y in self.instances:
            lines.append(f"box 0 0 0 0; getcell {cell} child 0 0 parent {um(x)} {um(y)}; identify {instance}")
        if self.instances:
            lines.append("")
        for layer, r in self.shapes:
            lines.append(f"box {um(r.x0)} {um(r.y0)} {um(r.x1)} {um(r.y1)}; paint {layer}")
        lines.append("")
        order = 0
        for name, layer, r, port in self.labels:
            lines.append(f"box {um(r.x0)} {um(r.y0)} {um(r.x1)} {um(r.y1)}")
            lines.append(f"label {name} FreeSans 0.1um 0 0 0 c {layer}")
            if port:
                order += 1
                lines.append(f"port make {order}")
        lines.append("")
        lines.append(f"save {self.cell}")
        return "\n".join(lines) + "\n"
