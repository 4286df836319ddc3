"""Part 4, the 1-D x-compactor. Each shape's vertical edges hang on a column of the layout (or on
a side of the cell) at a fixed offset, so the constraint graph is kept on the columns: an edge
x[v] >= x[u] + w per rule between two shapes, its weight the rule less the shapes' offsets. The
longest path from the left side gives the least x of every column; a second pass puts pin columns
on their tracks and rounds the width up to whole sites."""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from altrow import AltrowError
from altrow.rules import Rule, RuleTable

LEFT, RIGHT = "left", "right"
KINDS = {"spacing", "enclosure", "enclosure1", "extension", "width"}


def nm(v: float) -> int:
    return int(round(v * 1000))


class Pos(float):
    """An x coordinate that remembers the column (or side) it hangs on. Adding or taking a plain
    length keeps the anchor; anything else gives a plain float."""
    anchor: object

    def __new__(cls, value: float, anchor):
        obj = super().__new__(cls, value)
        obj.anchor = anchor
        return obj

    def __add__(self, other):
        if isinstance(other, Pos):
            return float(self) + float(other)
        return Pos(float(self) + other, self.anchor)

    __radd__ = __add__

    def __sub__(self, other):
        if isinstance(other, Pos):
            return float(self) - float(other)
        return Pos(float(self) - other, self.anchor)


def anchor_of(x: float, loose: dict) -> tuple[object, int]:
    """(anchor, offset in nm) of an x coordinate; a plain number hangs on the left side."""
    a = getattr(x, "anchor", LEFT)
    return a, nm(x) - loose[a]


@dataclass(frozen=True)
class Shape:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    left: tuple      # (anchor, offset): x0 = x[anchor] + offset
    right: tuple


@dataclass(frozen=True)
class Strip:
    """A shape of the worst neighbour beyond each side: its near edge `distance` from the side."""
    layer: str
    distance: int
    y0: int
    y1: int


@dataclass
class Graph:
    nodes: list
    edges: dict = field(default_factory=dict)     # (u, v) -> (weight, rule)

    def add(self, u, v, w: int, rule: str) -> None:
        """Of two constraints between the same nodes the greater binds; on a tie the first stays."""
        old = self.edges.get((u, v))
        if old is None or w > old[0]:
            self.edges[(u, v)] = (w, rule)


@dataclass
class Result:
    xs: list[float]          # compacted x of each column, um
    width: float             # whole sites
    bound: float             # the longest path to the right side, before pins and rounding
    binding: list[str]       # rules along the longest path to the bound, left to right
    pinned: dict             # column -> track x it was moved to
    span: float = 0.0        # the longest path to the right side with the pins placed, before rounding
    reach: dict = field(default_factory=dict)     # pin -> its Reach to the li1 tracks (the layout's)
    on_track: list = field(default_factory=list)  # pins that no reach served, put back on a track


# ---------------------------------------------------------------- shapes

def fixed(x: float) -> bool:
    """An x set on the cell's left side on purpose (a pin's reach to a track), not by default."""
    return isinstance(x, Pos) and x.anchor == LEFT


def layout_shapes(rects: dict, loose: dict, layers: set[str]) -> list[Shape]:
    """The shapes of the given layers with their anchors; shapes that span side to side (the
    frame: rails, wells, edge strips) are drawn anew at any width and stay out of the graph. An
    edge set on the left side on purpose (fixed) stays in it, at its x."""
    out = []
    for layer in sorted(layers):
        for r in rects.get(layer, []):
            left, right = anchor_of(r[0], loose), anchor_of(r[2], loose)
            sides = {LEFT, RIGHT}
            if fixed(r[0]) or fixed(r[2]):
                if RIGHT in (left[0], right[0]) or (left[0] == LEFT and not fixed(r[0])) \
                        or (right[0] == LEFT and not fixed(r[2])):
                    raise AltrowError(f"compactor: a {layer} shape at x {r[0]:g} to {r[2]:g} is fixed at one end "
                                      "and hangs on a side at the other")
                out.append(Shape(layer, nm(r[0]), nm(r[1]), nm(r[2]), nm(r[3]), left, right))
                continue
            if left[0] in sides and right[0] in sides:
                continue
            if left[0] in sides or right[0] in sides:
                raise AltrowError(f"compactor: a {layer} shape at x {r[0]:g} to {r[2]:g} hangs on a side and a column")
            out.append(Shape(layer, nm(r[0]), nm(r[1]), nm(r[2]), nm(r[3]), left, right))
    return out


def gates(shapes: list[Shape]) -> list[Shape]:
    """The derived layer gate: poly over diffusion, with the poly's anchors."""
    diff = [s for s in shapes if s.layer == "diff"]
    out = []
    for p in (s for s in shapes if s.layer == "poly"):
        for d in diff:
            if p.x0 < d.x1 and d.x0 < p.x1 and p.y0 < d.y1 and d.y0 < p.y1:
                if p.x0 < d.x0 or p.x1 > d.x1:
                    raise AltrowError(f"compactor: poly at x {p.x0 / 1000:g} crosses a diffusion edge")
                out.append(Shape("gate", p.x0, max(p.y0, d.y0), p.x1, min(p.y1, d.y1), p.left, p.right))
    return out


# ---------------------------------------------------------------- rules

def compactor_rules(R: RuleTable, names: list[str]) -> list[Rule]:
    """The rules a template gives the compactor, each checked for a kind and layers it can use."""
    out = []
    for name in names:
        if name not in R.rules:
            raise AltrowError(f"compactor: rule '{name}' is not in the rule table {R.kit}")
        rule = R.rules[name]
        if rule.kind not in KINDS:
            raise AltrowError(f"compactor: rule '{name}' of kind '{rule.kind}' constrains no x distance")
        want = 1 if rule.kind == "width" else (1, 2) if rule.kind == "spacing" else 2
        if len(rule.layers) not in ((want,) if isinstance(want, int) else want) or "*" in rule.layers:
            raise AltrowError(f"compactor: rule '{name}' names {len(rule.layers)} layers, not what a {rule.kind} rule takes")
        out.append(rule)
    return out


def _overlap(a: Shape, b: Shape) -> bool:
    """Overlapping or touching: the shapes are one piece, or one sits on the other."""
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def _rigid(a: Shape, b: Shape) -> bool:
    """Both shapes hang on the same anchors, so no x move changes them against each other."""
    return a.left[0] == b.left[0] and a.right[0] == b.right[0]


def _ygap(a, b) -> int:
    return max(b.y0 - a.y1, a.y0 - b.y1, 0)


def _inner(s: Shape, side: str, other: Shape, v: int, same: list[Shape]) -> bool:
    """The side of s that faces `other` lies inside another shape of its own layer over the
    whole height where the rule reaches, so it is no edge of the merged layer (the diffusion of a
    narrower device across a shared contact, inside the wider one's)."""
    y0, y1 = max(s.y0, other.y0 - v), min(s.y1, other.y1 + v)
    x = s.x0 if side == "left" else s.x1
    return any(c is not s and c.x0 < x < c.x1 and c.y0 <= y0 and y1 <= c.y1 for c in same)


def _covered(s: Shape, cover: list[Shape]) -> bool:
    return any(c.x0 <= s.x0 and s.x1 <= c.x1 and c.y0 <= s.y0 and s.y1 <= c.y1 for c in cover)


def _edge(g: Graph, a: tuple, b: tuple, w: int, rule: str) -> None:
    """x at b >= x at a + w, for edges given as (anchor, offset)."""
    g.add(a[0], b[0], a[1] + w - b[1], rule)


def spacing(g: Graph, rule: Rule, by_layer: dict, merged: tuple = ()) -> None:
    """A pair apart in the layout whose vertical gap is under the rule keeps the rule in x, in
    the order it has. The full rule holds at any such gap: Magic checks a square round a corner."""
    pairs = [(rule.layers[0], rule.layers[-1])]
    if rule.within and len(rule.layers) == 2:
        pairs += [(rule.layers[0], rule.layers[0]), (rule.layers[1], rule.layers[1])]
    for la, lb in pairs:
        if not (la == lb and la in merged):
            _spacing(g, rule, by_layer, la, lb)


def _spacing(g: Graph, rule: Rule, by_layer: dict, la: str, lb: str) -> None:
    v = nm(rule.value)
    first, second = by_layer.get(la, []), by_layer.get(lb, [])
    for i, a in enumerate(first):
        for j, b in enumerate(second):
            if la == lb and j <= i:
                continue
            if _overlap(a, b) or _ygap(a, b) >= v or _rigid(a, b):
                continue
            if rule.uncovered and _covered(b, first):
                continue
            if a.x1 <= b.x0:
                if not (_inner(b, "left", a, v, second) or _inner(a, "right", b, v, first)):
                    _edge(g, a.right, b.left, v, rule.name)
            elif b.x1 <= a.x0:
                if not (_inner(a, "left", b, v, first) or _inner(b, "right", a, v, second)):
                    _edge(g, b.right, a.left, v, rule.name)
            else:
                raise AltrowError(f"compactor: {la} at x {a.x0 / 1000:g} and {lb} at x {b.x0 / 1000:g} are "
                                  f"{_ygap(a, b) / 1000:g} apart in y, under {rule.name}; no x move mends that")


def enclosure(g: Graph, rule: Rule, by_layer: dict) -> None:
    """Where the outer layer reaches past the inner one in x, it keeps reaching past it by the rule,
    or by what it has where that is less."""
    v = nm(rule.value)
    for a in by_layer.get(rule.layers[0], []):
        for b in by_layer.get(rule.layers[1], []):
            if not (a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1):
                continue
            if a.x0 <= b.x0:
                _edge(g, a.left, b.left, min(b.x0 - a.x0, v), rule.name)
            if a.x1 >= b.x1:
                _edge(g, b.right, a.right, min(a.x1 - b.x1, v), rule.name)


def width(g: Graph, rule: Rule, by_layer: dict) -> None:
    v = nm(rule.value)
    for a in by_layer.get(rule.layers[0], []):
        if a.left[0] != a.right[0]:
            _edge(g, a.left, a.right, min(a.x1 - a.x0, v), rule.name)


def joined(g: Graph, by_layer: dict) -> None:
    """Shapes of one layer that touch stay touching, and keep the order of their ends."""
    for layer, shapes in by_layer.items():
        for i, a in enumerate(shapes):
            for b in shapes[i + 1:]:
                if not _overlap(a, b) or _rigid(a, b):
                    continue
                _edge(g, b.left, a.right, 0, f"{layer} joined")
                _edge(g, a.left, b.right, 0, f"{layer} joined")
                for p, q, first in ((a.left, b.left, a.x0 <= b.x0), (a.right, b.right, a.x1 <= b.x1)):
                    _edge(g, p, q, 0, f"{layer} joined") if first else _edge(g, q, p, 0, f"{layer} joined")


def neighbours(g: Graph, rules: list[Rule], by_layer: dict, strips: list[Strip]) -> None:
    """The worst neighbour's strips beyond both sides, and every shape inside the cell. The cell is
    a neighbour too: its shapes of a strip's layer keep the strip's distance from its sides, as it
    takes of the cell beside it."""
    for layer, shapes in by_layer.items():
        for s in shapes:
            _edge(g, (LEFT, 0), s.left, 0, "cell side")
            _edge(g, s.right, (RIGHT, 0), 0, "cell side")
    for strip in strips:
        for s in by_layer.get(strip.layer, []):
            if max(strip.y0 - s.y1, s.y0 - strip.y1) < 0:
                _edge(g, (LEFT, 0), s.left, strip.distance, f"{strip.layer} strip")
                _edge(g, s.right, (RIGHT, 0), strip.distance, f"{strip.layer} strip")
    for strip in strips:
        for rule in rules:
            if rule.kind != "spacing" or strip.layer not in rule.layers:
                continue
            others = {rule.layers[-1] if rule.layers[0] == strip.layer else rule.layers[0]}
            if rule.within:
                others.add(strip.layer)
            v = nm(rule.value)
            cover = by_layer.get(strip.layer, []) if rule.uncovered and rule.layers[0] == strip.layer else []
            for s in (s for layer in sorted(others) for s in by_layer.get(layer, [])):
                if max(strip.y0 - s.y1, s.y0 - strip.y1, 0) >= v or (cover and _covered(s, cover)):
                    continue
                _edge(g, (LEFT, 0), s.left, v - strip.distance, rule.name)
                _edge(g, s.right, (RIGHT, 0), v - strip.distance, rule.name)


def constraint_graph(shapes: list[Shape], rules: list[Rule], strips: list[Strip], columns: int,
                     merged: tuple = ()) -> Graph:
    """Shapes of a layer in `merged` (implants merged where closer than their spacing) keep
    their spacing only to the neighbour's strips."""
    g = Graph([LEFT] + list(range(columns)) + [RIGHT])
    by_layer: dict[str, list[Shape]] = {}
    for s in shapes:
        by_layer.setdefault(s.layer, []).append(s)
    for rule in rules:
        if rule.kind == "spacing":
            spacing(g, rule, by_layer, merged)
        elif rule.kind == "width":
            width(g, rule, by_layer)
        else:
            enclosure(g, rule, by_layer)
    joined(g, {k: v for k, v in by_layer.items() if k != "gate"})
    neighbours(g, rules, by_layer, strips)
    for c in range(columns):
        g.add(c - 1 if c else LEFT, c, 0, "column order")
    g.add(columns - 1 if columns else LEFT, RIGHT, 0, "column order")
    return g


# ---------------------------------------------------------------- longest path

class PositiveCycle(AltrowError):
    def __init__(self, rules: list[str]):
        super().__init__("the x-constraints cannot all be met: a positive cycle through " + ", ".join(rules))
        self.rules = rules


def longest_path(g: Graph, lower: dict | None = None) -> tuple[dict, dict]:
    """Least x of every node (nm) from the left side at 0, with optional lower bounds; and each
    node's predecessor edge on its longest path. Bellman-Ford, so a positive cycle is found."""
    dist = {n: None for n in g.nodes}
    dist[LEFT] = 0
    pred: dict = {}
    edges = [(u, v, w, rule) for (u, v), (w, rule) in g.edges.items()]
    for (u, v), (w, rule) in g.edges.items():
        if u == v and w > 0:
            raise PositiveCycle([rule])
    for n, x in (lower or {}).items():
        edges.append((LEFT, n, x, "track"))
    changed = None
    for _ in range(len(g.nodes)):
        changed = None
        for u, v, w, rule in edges:
            if dist[u] is not None and u != v and (dist[v] is None or dist[u] + w > dist[v]):
                dist[v] = dist[u] + w
                pred[v] = (u, rule)
                changed = v
        if changed is None:
            break
    if changed is not None:
        node = changed
        for _ in range(len(g.nodes)):
            node = pred[node][0]
        cycle, n = [], node
        while True:
            u, rule = pred[n]
            cycle.append(rule)
            n = u
            if n == node:
                break
        raise PositiveCycle(sorted(set(cycle)))
    return dist, pred


def binding_rules(pred: dict, node=RIGHT) -> list[str]:
    out = []
    seen = set()
    while node in pred and node not in seen:
        seen.add(node)
        node, rule = pred[node]
        out.append(rule)
    return list(reversed(out))


def compact(g: Graph, columns: int, pinned: dict, site: float) -> Result:
    """Longest path, then pins on tracks: each pinned column (column -> (track offset, pitch), um),
    left to right, moves up to its next track and the path is taken again. Each move is the least
    that the column can take, so the result is the least placement with every pin on a track. The
    width is rounded up to whole sites."""
    dist, pred = longest_path(g)
    bound, binding = dist[RIGHT], binding_rules(pred)
    lower: dict = {}
    moved = {}
    for c in sorted(pinned):
        offset, pitch = (nm(v) for v in pinned[c])
        track = offset + max(0, math.ceil((dist[c] - offset) / pitch)) * pitch
        if track != dist[c]:
            lower[c] = track
            dist, pred = longest_path(g, lower)
        moved[c] = track / 1000
    for c, track in moved.items():
        if dist[c] != nm(track):
            raise AltrowError(f"compactor: column {c} moved off its track at {track:g} by a later one")
    s = nm(site)
    width = math.ceil(dist[RIGHT] / s) * s
    return Result([dist[c] / 1000 for c in range(columns)], width / 1000, bound / 1000, binding, moved,
                  dist[RIGHT] / 1000)
