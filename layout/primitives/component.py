from dataclasses import dataclass, field, replace

import klayout.db as db

from layout import tech


def to_nm(value, what="value"):
    """Micrometres to integer nanometres, refusing anything off the manufacturing grid."""
    scaled = round(value * 1000)
    if abs(value * 1000 - scaled) > 1e-6 or scaled % round(tech.GRID * 1000):
        raise ValueError(f"{what} = {value} um is off the {tech.GRID} um manufacturing grid")
    return scaled


def snap_down(value_nm):
    step = round(tech.GRID * 1000)
    return (value_nm // step) * step


def centre(a, b):
    """Midpoint of two grid values, rounded down onto the grid."""
    return snap_down((a + b) // 2)


def um_text(value):
    """Name fragment of a size: 10 -> '10', 0.42 -> '0p42'."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace("-", "m").replace(".", "p")


@dataclass(frozen=True)
class Port:
    name: str
    x: float  # um
    y: float
    layer: str  # a key of tech.LAYERS
    width: float  # um, the wire that the port stands for

    def moved(self, trans):
        point = trans * db.DPoint(self.x, self.y)
        return replace(self, x=round(point.x, 3), y=round(point.y, 3))


@dataclass
class Component:
    cell: db.Cell
    ports: dict = field(default_factory=dict)
    info: dict = field(default_factory=dict)  # drawn figures that tests and callers read back

    @property
    def name(self):
        return self.cell.name

    def add_port(self, name, x_nm, y_nm, layer, width_nm):
        if name in self.ports:
            raise ValueError(f"{self.name}: port {name} defined twice")
        self.ports[name] = Port(name, x_nm / 1000, y_nm / 1000, layer, width_nm / 1000)

    def bbox(self):
        """Bounding box in um as (x0, y0, x1, y1)."""
        box = self.cell.dbbox()
        return (box.left, box.bottom, box.right, box.top)

    def place(self, parent, x=0.0, y=0.0, rotation=0, mirror=False):
        """Instantiates the cell in parent and returns the ports where they land."""
        if rotation not in (0, 90, 180, 270):
            raise ValueError(f"rotation {rotation} is not a multiple of 90 degrees")
        to_nm(x, "x")
        to_nm(y, "y")
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        parent.insert(db.DCellInstArray(self.cell.cell_index(), trans))
        return {name: port.moved(trans) for name, port in self.ports.items()}


class Drawing:
    """Rectangles in integer nm on one cell, by layer name."""

    def __init__(self, layout, cell):
        if layout.dbu != tech.DBU:
            raise ValueError(f"layout dbu is {layout.dbu}, the primitives draw at {tech.DBU}")
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        layer, datatype = tech.LAYERS[name]
        return self.layout.layer(layer, datatype)

    def box(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.cell.name}: empty {name} box")
        self.cell.shapes(self.layer(name)).insert(db.Box(x0, y0, x1, y1))
        return (x0, y0, x1, y1)


# The layout itself is kept with its components, so that its id is never reused.
_CACHE = {}


def cached(layout, name, build):
    """One Component a name and layout, built on first use."""
    _, components = _CACHE.setdefault(id(layout), (layout, {}))
    if name in components:
        return components[name]
    if layout.has_cell(name):
        raise ValueError(f"cell {name} already exists in this layout but was not drawn by the primitives")
    cell = layout.create_cell(name)
    component = Component(cell)
    build(Drawing(layout, cell), component)
    components[name] = component
    return component
