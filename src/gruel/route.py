"""Routes between the ports of placed arrays: Manhattan paths on met1 to met4 and the vias between them."""

from __future__ import annotations

from .devices import Shapes
from .sky130 import GRID, rule

METALS = ("met1", "met2", "met3", "met4")
CUT = {"met1": "via", "met2": "via2", "met3": "via3"}  # the cut from a metal to the one above

SPACE = {"met1": rule("m1_space"), "met2": rule("m2_space"), "met3": rule("m3_space"), "met4": rule("m4_space")}
WIDTH = {"met1": 300, "met2": 300, "met3": 400, "met4": 400}

# cut size and the pads above and below it, each as (across, along): a pad spans `across` in the
# direction of the route it sits on and `along` the other way, so that it never widens a 300 nm met2 path
VIA = {
    "via": (rule("via_size"), 320, 320),
    "via2": (rule("via2_size"), 300, 370),
    "via3": (rule("via3_size"), 500, 500),  # m3.6: a met3 pad of its own needs 0.24 um2
}


class RouteError(ValueError):
    """A route that can't be drawn as asked; the message names the net, the layer and the place."""


def _um(v: int) -> str:
    return f"{v / 1000:g}"


def _box_text(b) -> str:
    return f"({_um(b[0])}, {_um(b[1])}; {_um(b[2])}, {_um(b[3])}) um"


def _on_grid(v: int, what: str) -> int:
    if v % GRID:
        raise RouteError(f"{what} = {v} nm is off the {GRID} nm grid")
    return v


def path_boxes(points: list[tuple[int, int]], half: int) -> list[tuple[int, int, int, int]]:
    """The boxes of a path through `points`, `half` either side of its centre line and past each point."""
    if len(points) == 1:
        points = [points[0], points[0]]
    return [(min(a[0], b[0]) - half, min(a[1], b[1]) - half, max(a[0], b[0]) + half, max(a[1], b[1]) + half)
            for a, b in zip(points, points[1:])]


class Router:
    """Draws routes into `shapes`, refusing one that would touch or come too close to another net's metal.

    Metal already in `shapes` belongs to no known net unless `own` names it, so a route may only meet
    array metal that the recipe has said carries the same net.
    """

    def __init__(self, shapes: Shapes):
        self.shapes = shapes
        self.nets: dict[tuple[str, tuple[int, int, int, int]], str] = {}
        self.obstacles: dict[str, list[tuple[int, int, int, int]]] = {}

    def block(self, layer: str, box: tuple[int, int, int, int], net: str | None = None) -> None:
        """Metal that is not drawn here (inside a placed cell) but that a route must keep clear of."""
        self.obstacles.setdefault(layer, []).append(tuple(box))
        if net:
            self.own(layer, box, net)

    def own(self, layer: str, box: tuple[int, int, int, int], net: str) -> None:
        self.nets[(layer, tuple(box))] = net

    def _clear(self, layer: str, box: tuple[int, int, int, int], net: str) -> None:
        space = SPACE.get(layer, 0)
        for other in self.shapes.boxes.get(layer, []) + self.obstacles.get(layer, []):
            gap_x = max(box[0] - other[2], other[0] - box[2])
            gap_y = max(box[1] - other[3], other[1] - box[3])
            if gap_x < space and gap_y < space:
                owner = self.nets.get((layer, other))
                if owner != net:
                    what = f"net {owner}" if owner else "another net"
                    raise RouteError(f"route {net} on {layer} at {_box_text(box)} would cross {what} at {_box_text(other)}")

    def fits(self, layer: str, box: tuple[int, int, int, int], net: str) -> bool:
        """Whether `box` of `net` could be drawn on `layer` now, without drawing it."""
        try:
            self._clear(layer, tuple(box), net)
        except RouteError:
            return False
        return True

    def _add(self, layer: str, box: tuple[int, int, int, int], net: str) -> None:
        if layer in SPACE:
            self._clear(layer, box, net)
        self.shapes.box(layer, *box)
        self.nets[(layer, box)] = net

    def path(self, net: str, layer: str, points: list[tuple[int, int]], width: int | None = None) -> None:
        """A path through `points` (each step horizontal or vertical), `width` wide, its ends squared off at the points."""
        if layer not in METALS:
            raise RouteError(f"route {net}: layer {layer}; expected one of {', '.join(METALS)}")
        width = WIDTH[layer] if width is None else width
        if width < rule({"met1": "m1_width", "met2": "m2_width", "met3": "m3_width", "met4": "m4_width"}[layer]):
            raise RouteError(f"route {net} on {layer}: width {_um(width)} um is under the layer's minimum")
        if len(points) < 2:
            raise RouteError(f"route {net} on {layer}: a path needs two points or more")
        half = width // 2
        _on_grid(half, f"route {net} half width")
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            for v in (x0, y0, x1, y1):
                _on_grid(v, f"route {net} point")
            if x0 != x1 and y0 != y1:
                raise RouteError(f"route {net} on {layer}: the step from ({_um(x0)}, {_um(y0)}) to "
                                 f"({_um(x1)}, {_um(y1)}) um is not horizontal or vertical")
        for box in path_boxes(points, half):
            self._add(layer, box, net)

    def via(self, net: str, x: int, y: int, lower: str, upper: str, vertical: bool = True) -> None:
        """Cuts and pads from `lower` up to `upper` at (x, y); `vertical` says how the met2 or met3 path runs there."""
        if lower not in METALS or upper not in METALS or METALS.index(lower) >= METALS.index(upper):
            raise RouteError(f"via {net}: from {lower} to {upper}; expected a metal below another")
        _on_grid(x, f"via {net} x")
        _on_grid(y, f"via {net} y")
        for k in range(METALS.index(lower), METALS.index(upper)):
            below, above = METALS[k], METALS[k + 1]
            cut_layer = CUT[below]
            cut, across, along = VIA[cut_layer]
            for layer in (below, above):
                w, h = (across, along) if vertical else (along, across)
                self._add(layer, (x - w // 2, y - h // 2, x + w - w // 2, y + h - h // 2), net)
            half = cut // 2
            self._add(cut_layer, (x - half, y - half, x + cut - half, y + cut - half), net)
