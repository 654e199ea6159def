"""A grid router for wiring between placed blocks: met3 and met4 on a 0.7 um grid, joined by bare via3 cuts."""

from __future__ import annotations

import heapq
from dataclasses import dataclass

from .route import VIA, RouteError, Router, path_boxes
from .sky130 import rule, snap_down, snap_up

LAYERS = ("met3", "met4")
PITCH = 700
HALF = 200  # wires are 400 nm wide, so two neighbouring tracks keep m3.2 and m4.2
SPACE = max(rule("m3_space"), rule("m4_space"))
CUT = rule("via3_size")
# A via3 sits on two crossing 400 nm wires with no pad of its own, so 100 nm of metal lies around the
# cut on every side. A cut landed on other metal keeps 90 nm inside it, for via3.5 on two adjacent edges.
CUT_IN = CUT // 2 + 90
ACROSS = 3  # a wire on met3 runs along x and on met4 along y; the other way costs this much a step
VIA_COST = 4
MIN_AREA = 240_000  # nm2, m3.6 and m4.4a
ACCESS_STEP = 250
ACCESS_REACH = 3000
UNKNOWN = "?"


@dataclass(frozen=True)
class Landing:
    """How a grid point joins a pin's metal: a jog on the point's layer, then a via3 cut where the layers differ."""

    jog: tuple[int, int, int, int]  # a box from the point's wire end to the metal
    cut: tuple[int, int] | None
    planar: bool  # the wire must run in on the point's own layer, for area


class Maze:
    """A grid over `area` that knows, for each point and layer, which nets' metal lies too close to it."""

    def __init__(self, router: Router, area: tuple[int, int, int, int]):
        self.router = router
        self.x0 = snap_up(area[0] + HALF)
        self.y0 = snap_up(area[1] + HALF)
        self.nx = (area[2] - HALF - self.x0) // PITCH + 1
        self.ny = (area[3] - HALF - self.y0) // PITCH + 1
        self.near: list[dict[tuple[int, int], set[str]]] = [{} for _ in LAYERS]
        self.drawn: dict[str, list[tuple[str, tuple]]] = {}  # net -> the met3 and met4 boxes drawn for it
        for k, layer in enumerate(LAYERS):
            for box in router.shapes.boxes.get(layer, []):
                self.mark(layer, box, router.nets.get((layer, box), UNKNOWN))
            for box in router.obstacles.get(layer, []):
                self.mark(layer, box, router.nets.get((layer, box), UNKNOWN))

    def point(self, i: int, j: int) -> tuple[int, int]:
        return self.x0 + i * PITCH, self.y0 + j * PITCH

    def mark(self, layer: str, box, net: str) -> None:
        """Points whose wire would come within SPACE of `box` are near its net.

        A point that would come close to the box without touching it is barred to every net, its own
        too: a wire there would leave a gap under m3.2 or m4.2 inside one net.
        """
        near = self.near[LAYERS.index(layer)]
        i0, i1, j0, j1 = self._span(box, HALF + SPACE)
        for i in range(i0, i1 + 1):
            for j in range(j0, j1 + 1):
                x, y = self.point(i, j)
                touches = max(box[0] - x, x - box[2]) <= HALF and max(box[1] - y, y - box[3]) <= HALF
                near.setdefault((i, j), set()).add(net if touches else UNKNOWN)

    def keep_out(self, box) -> None:
        for layer in LAYERS:
            self.mark(layer, box, UNKNOWN)

    def free(self, k: int, i: int, j: int, net: str) -> bool:
        if not (0 <= i < self.nx and 0 <= j < self.ny):
            return False
        nets = self.near[k].get((i, j))
        return nets is None or nets == {net}

    # -----------------------------------------------------------------------------------------
    # pins

    def access(self, net: str, box) -> tuple[str, tuple[int, int, int, int]]:
        """A via2 up from a met2 pin, on it or on a short met2 stub away from it; the met3 pad it leaves."""
        x0, y0, x1, y1 = box
        cx, cy = snap_down((x0 + x1) // 2), snap_down((y0 + y1) // 2)
        width = min(x1 - x0, y1 - y0) // 10 * 10
        tall = y1 - y0 >= x1 - x0
        tries = [(cx, cy, True)]
        if tall:
            tries += [(cx, snap_down(y), True) for y in _spread(cy, y0 + 300, y1 - 300)]
        for step in range(ACCESS_STEP, ACCESS_REACH + 1, ACCESS_STEP):
            tries += [(cx, y1 - 160 + step, True), (cx, y0 + 160 - step, True),
                      (x0 + 160 - step, cy, False), (x1 - 160 + step, cy, False)]
        _, across, along = VIA["via2"]
        for x, y, vertical in tries:
            x, y = snap_down(x), snap_down(y)
            w, h = (across, along) if vertical else (along, across)
            pad = (x - w // 2, y - h // 2, x + w - w // 2, y + h - h // 2)
            # a wire's square end over the via2, for m3.4 and the wire that joins it
            square = (x - HALF, y - HALF, x + HALF, y + HALF)
            inside = x0 <= x <= x1 and y0 <= y <= y1
            stub = None if inside else path_boxes([(cx, cy), (x, y)], width // 2)
            if stub and not all(self.router.fits("met2", b, net) for b in stub):
                continue
            if not (self.router.fits("met2", pad, net) and self.router.fits("met3", square, net)):
                continue
            if not self.landings(net, [("met3", square)]):
                continue
            if stub:
                self.router.path(net, "met2", [(cx, cy), (x, y)], width)
            self.router.via(net, x, y, "met2", "met3", vertical)
            self._wire(net, "met3", [(x, y)])
            return "met3", square
        raise RouteError(f"route {net}: no via2 fits on its met2 at ({x0 / 1000:g}, {y0 / 1000:g}) um")

    def landings(self, net: str, shapes: list[tuple[str, tuple]]) -> dict[tuple[int, int, int], Landing]:
        """Grid points from which a wire of `net` can join any of `shapes`, each with its way in."""
        out: dict[tuple[int, int, int], Landing] = {}
        for layer, box in shapes:
            if layer not in LAYERS:
                continue
            for k, own in enumerate(LAYERS):
                for (i, j) in self._around(box):
                    if (k, i, j) in out or not self.free(k, i, j, net):
                        continue
                    landing = self._landing(net, own, layer, box, self.point(i, j))
                    if landing is not None:
                        out[(k, i, j)] = landing
        return out

    def _around(self, box):
        i0, i1, j0, j1 = self._span(box, PITCH + HALF)
        return [(i, j) for i in range(i0, i1 + 1) for j in range(j0, j1 + 1)]

    def _span(self, box, reach: int) -> tuple[int, int, int, int]:
        """The grid points strictly closer than `reach` to the box in both x and y."""
        i0 = max(0, (box[0] - reach - self.x0) // PITCH + 1)
        i1 = min(self.nx - 1, -((self.x0 - box[2] - reach) // PITCH) - 1)
        j0 = max(0, (box[1] - reach - self.y0) // PITCH + 1)
        j1 = min(self.ny - 1, -((self.y0 - box[3] - reach) // PITCH) - 1)
        return i0, i1, j0, j1

    def _landing(self, net: str, own: str, layer: str, box, p) -> Landing | None:
        if own == layer:
            # the wire's square end lies wholly on the metal, so that no sliver or notch is left beside it
            margin, cut = min(HALF, (box[2] - box[0]) // 2, (box[3] - box[1]) // 2), False
        else:
            # a cut alone adds nothing to the metal below it, which must then keep m3.6 or m4.4a by itself
            margin, cut = CUT_IN, True
            if box[2] - box[0] < 2 * margin or box[3] - box[1] < 2 * margin:
                return None
            if (box[2] - box[0]) * (box[3] - box[1]) < MIN_AREA:
                return None
        q = (_clamp(p[0], box[0] + margin, box[2] - margin), _clamp(p[1], box[1] + margin, box[3] - margin))
        q = (snap_down(q[0]), snap_down(q[1]))
        if not (box[0] + margin <= q[0] <= box[2] - margin and box[1] + margin <= q[1] <= box[3] - margin):
            return None
        # Unless the metal joined is on the point's layer and big enough by itself, the wire must run in
        # on that layer: a via right before the landing would leave a piece under m3.6 or m4.4a.
        planar = cut or (box[2] - box[0]) * (box[3] - box[1]) < MIN_AREA
        # the jog is the box over both wire ends, so that it leaves no notch against the wire it ends
        jog = (min(p[0], q[0]) - HALF, min(p[1], q[1]) - HALF, max(p[0], q[0]) + HALF, max(p[1], q[1]) + HALF)
        if not self.router.fits(own, jog, net):
            return None
        return Landing(jog, q if cut else None, planar)

    # -----------------------------------------------------------------------------------------
    # nets

    def connect(self, net: str, pins: list[list[tuple[str, tuple]]]) -> None:
        """Join the pins of one net in the order given, each to everything joined before it."""
        if len(pins) < 2:
            return
        sources = self.landings(net, pins[0])
        if not sources:
            raise RouteError(f"route {net}: its first pin has no free grid point beside it")
        for n, pin in enumerate(pins[1:], start=1):
            targets = self.landings(net, pin)
            if not targets:
                raise RouteError(f"route {net}: pin {n} has no free grid point beside it")
            path = self._search(net, sources, targets)
            if path is None:
                raise RouteError(f"route {net}: no way on met3 and met4 from pin {n} to the pins before it")
            self._draw(net, path, sources, targets)
            # later pins join the wire drawn so far, and never land a second time on a pin already joined
            if n == 1:
                sources = {}
            sources.update({key: None for key in path})

    def _search(self, net: str, sources, targets):
        best: dict[tuple, int] = {}
        back: dict[tuple, tuple | None] = {}
        heap = []
        for (k, i, j), landing in sources.items():
            state = (k, i, j, 1 if landing is not None and landing.planar else 0)
            best[state] = 0
            back[state] = None
            heapq.heappush(heap, (0, state))
        while heap:
            cost, state = heapq.heappop(heap)
            if cost > best.get(state, cost):
                continue
            k, i, j, after_via = state
            goal = targets.get((k, i, j))
            if goal is not None and not (goal.planar and after_via):
                path = []
                while state is not None:
                    path.append(state[:3])
                    state = back[state]
                return path[::-1]
            steps = []
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                along = (dj == 0) if k == 0 else (di == 0)
                steps.append(((k, i + di, j + dj, 0), 1 if along else ACROSS))
            if not after_via:
                steps.append(((1 - k, i, j, 1), VIA_COST))
            for nxt, step in steps:
                if not self.free(nxt[0], nxt[1], nxt[2], net):
                    continue
                c = cost + step
                if c < best.get(nxt, c + 1):
                    best[nxt] = c
                    back[nxt] = state
                    heapq.heappush(heap, (c, nxt))
        return None

    def _draw(self, net: str, path, sources, targets) -> None:
        first, last = path[0], path[-1]
        for key, table in ((first, sources), (last, targets)):
            landing = table[key]
            if landing is not None:
                self._box(net, LAYERS[key[0]], landing.jog)
                if landing.cut:
                    self._cut(net, *landing.cut)
        run = [path[0]]
        for prev, cur in zip(path, path[1:]):
            if cur[0] != prev[0]:
                self._run(net, run)
                self._cut(net, *self.point(cur[1], cur[2]))
                run = [cur]
            else:
                run.append(cur)
        self._run(net, run)

    def _run(self, net: str, run) -> None:
        points = [self.point(i, j) for _, i, j in run]
        corners = [points[0]] + [b for a, b, c in zip(points, points[1:], points[2:])
                                 if (a[0] == b[0]) != (b[0] == c[0])] + [points[-1]]
        self._wire(net, LAYERS[run[0][0]], _dedupe(corners) or [points[0]])

    def _wire(self, net: str, layer: str, points) -> None:
        if len(points) == 1:
            points = [points[0], points[0]]
        for box in path_boxes(points, HALF):
            self.mark(layer, box, net)
            self.drawn.setdefault(net, []).append((layer, box))
        self.router.path(net, layer, points, 2 * HALF)

    def _box(self, net: str, layer: str, box) -> None:
        if not self.router.fits(layer, box, net):
            raise RouteError(f"route {net} on {layer}: its landing at {box} meets another net")
        self.mark(layer, box, net)
        self.router.shapes.box(layer, *box)
        self.router.own(layer, box, net)
        self.drawn.setdefault(net, []).append((layer, box))

    def _cut(self, net: str, x: int, y: int) -> None:
        half = CUT // 2
        self.router.shapes.box("via3", x - half, y - half, x + CUT - half, y + CUT - half)


def _clamp(v: int, lo: int, hi: int) -> int:
    return max(lo, min(hi, v))


def _dedupe(points):
    out = []
    for p in points:
        if not out or out[-1] != p:
            out.append(p)
    return out


def _spread(centre: int, lo: int, hi: int):
    """Points from the centre outwards, ACCESS_STEP apart, between lo and hi."""
    out, d = [], ACCESS_STEP
    while centre - d >= lo or centre + d <= hi:
        out += [v for v in (centre + d, centre - d) if lo <= v <= hi]
        d += ACCESS_STEP
    return out

