# ---------------------------------------------------------------------------
# route.py : met1 and met2 paths with vias
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from hydrant import HydrantError
from hydrant.layout import tech
from hydrant.layout.tech import box

METALS = ("met1", "met2")
VIA_PAD = tech.VIA + 2 * tech.MET_VIA_END
MIN_WIDTH = {"met1": tech.MET1_WIDTH, "met2": tech.MET2_WIDTH}


class RouteError(HydrantError):
    pass


@dataclass
class Route:
    length_um: float
    shapes: list = field(default_factory=list)
    vias: list = field(default_factory=list)


def via1(cell, x, y):
    """Via from met1 to met2 centred on (x, y), with pads on both metals."""
    half = tech.VIA // 2
    pad = VIA_PAD // 2
    box(cell, "via", x - half, y - half, x + half, y + half)
    box(cell, "met1", x - pad, y - pad, x + pad, y + pad)
    box(cell, "met2", x - pad, y - pad, x + pad, y + pad)
    return db.Box(x - pad, y - pad, x + pad, y + pad)


def route(cell, points, layers, width=200):
    """Draws a Manhattan path through points (nm) and returns its drawn length.

    layers names the metal of each segment, or one metal for all of them. A via
    is drawn wherever two segments on different metals meet. The length is
    that of the centre line, in um.
    """
    if len(points) < 2:
        raise RouteError("a route needs at least two points")
    if isinstance(layers, str):
        layers = [layers] * (len(points) - 1)
    if len(layers) != len(points) - 1:
        raise RouteError(f"{len(points) - 1} segments but {len(layers)} layers")
    for metal in layers:
        if metal not in METALS:
            raise RouteError(f"a route runs on {' or '.join(METALS)}, not '{metal}'")
        if width < MIN_WIDTH[metal]:
            raise RouteError(f"width {width} nm is under the {metal} minimum of {MIN_WIDTH[metal]} nm")

    result = Route(0.0)
    half = width // 2
    for index, metal in enumerate(layers):
        (x0, y0), (x1, y1) = points[index], points[index + 1]
        if x0 != x1 and y0 != y1:
            raise RouteError(f"segment ({x0}, {y0}) to ({x1}, {y1}) is not horizontal or vertical")
        if (x0, y0) == (x1, y1):
            raise RouteError(f"segment at ({x0}, {y0}) has no length")
        shape = box(cell, metal, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
        result.shapes.append(shape)
        result.length_um += (abs(x1 - x0) + abs(y1 - y0)) / 1000
        if index and layers[index - 1] != metal:
            result.vias.append(via1(cell, x0, y0))
    return result
