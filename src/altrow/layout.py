"""Assemble a cell's layout in a template: the placer's two rows on a common column grid,
primitives from the rule table, supplies strapped to their rails, the channel router's trunks,
and the pins. Everything here is plain data: a Layout holds rectangles by layer, labels, and each
net's metal."""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field

from altrow import AltrowError
from altrow.access import access_errors, access_points
from altrow.compact import (LEFT, RIGHT, Pos, Shape, Strip, anchor_of, compact, compactor_rules, constraint_graph, gates,
                            layout_shapes, neighbours, nm)
from altrow.place import placements, widen
from altrow.primitives import Shapes, contact_row, diff_half_width, fingered_fet, poly_contact, snap, strap_errors, tap, via_stack
from altrow.retarget import Sized
from altrow.route import Channel, Route, Terminal, check_route, load, need, route
from altrow.rules import RuleTable
from altrow.source import SUPPLIES, Cell
from altrow.template import Template

METALS = ("li1", "met1", "met2")


@dataclass
class Layout:
    cell: str
    template: str
    width: float
    height: float
    shapes: Shapes = field(default_factory=Shapes)
    nets: dict[str, dict[str, list]] = field(default_factory=lambda: defaultdict(lambda: defaultdict(list)))
    labels: list[tuple[str, str, float, float]] = field(default_factory=list)   # (layer, text, x, y)
    pins: dict[str, dict] = field(default_factory=dict)      # name -> {direction, use, layers: {layer: [rects]}}
    columns: list[dict] = field(default_factory=list)
    route: object = None
    channel: object = None
    loose_width: float = 0.0     # before compaction
    compaction: object = None    # the compactor's Result
    plan: object = None
    rows: tuple = ()             # the placement, P and N
    met2_pieces: list = field(default_factory=list)   # (net, x0, x1) of each met2 piece, its via pads included
    pin_xs: dict = field(default_factory=dict)        # pin name -> the xs where a router lands on it (KAPWR: its met2 pin)
    reach_shapes: dict = field(default_factory=dict)  # pin name -> [(layer, rect)] of its reach (raw: with its landings)

    def metal(self, net: str, layer: str, r) -> None:
        """A metal shape of a net: drawn, and remembered for pins and obstructions."""
        rect = self.shapes.add(layer, *r)
        self.nets[net][layer].append(rect)


@dataclass
class Plan:
    """What the first drawing decided, kept when the cell is drawn again at compacted columns."""
    route: Route
    channel: Channel
    pin_cols: dict
    access: dict
    kapwr: int | None


# ---------------------------------------------------------------- columns

def column_positions(P: list, N: list, t: Template, R: RuleTable) -> list[float]:
    """x of every column: columns sit on site centres; a gate column is as many sites from its
    contact columns as its length needs (licon.11 from the gate to the contact, and poly.4 from
    its poly end to the diffusion of a wider device that shares the contact), and a low-Vt gate
    stands lvtn.4b + lvtn.9 + hvtp.3 from an hvt gate in the neighbouring gate column."""
    site = t.site
    vt_gap = R("lvtn.4b") + R("lvtn.9") + R("hvtp.3")
    pos = [float(t["edges.end_sites"])]
    for i in range(1, len(P)):
        step = 1
        for row in (P, N):
            g = row[i] if i % 2 == 1 else row[i - 1]
            if g and g.kind == "G" and g.dev:
                need = g.dev.l / 2 + R("licon.11") + R("licon.1") / 2
                # a wider device across the shared contact: the gate's poly end faces its diffusion
                far = row[i - 2] if i % 2 == 1 else (row[i + 1] if i + 1 < len(row) else None)
                if far and far.kind == "G" and far.dev and far.dev.w_finger > g.dev.w_finger + 1e-9:
                    need = max(need, g.dev.l / 2 + R("poly.4") + diff_half_width(R))
                step = max(step, int(-(-round(need / site, 6) // 1)))
        if i % 2 == 1 and i >= 3:
            apart = vt_clearance(gate_devices(P, N, i - 2), gate_devices(P, N, i), vt_gap)
            if apart:
                sites = int(-(-round(apart / site, 6) // 1))
                step = max(step, sites - (pos[-1] - pos[-2]))
        pos.append(pos[-1] + step)
    return [snap((p + 0.5) * site) for p in pos]


def gate_devices(P: list, N: list, i: int) -> list[Sized]:
    return [tk.dev for tk in (P[i], N[i]) if tk and tk.dev]


def vt_clearance(left: list[Sized], right: list[Sized], gap: float) -> float:
    """The least centre distance between two gate columns that holds a low-Vt gate apart from an
    hvt gate, or 0 where no such pair stands in them."""
    need = 0.0
    for a in left:
        for b in right:
            if {a.vt, b.vt} == {"lvtn", "hvtp"}:
                need = max(need, a.l / 2 + b.l / 2 + gap)
    return need


# ---------------------------------------------------------------- the cell frame

def draw_frame(L: Layout, t: Template, R: RuleTable, kind: str, hvtp_band: bool = True) -> None:
    """Boundary, rails with their li1 strips, wells, implants and bands that every cell of the
    template carries edge to edge."""
    s, W, H = L.shapes, L.width, L.height
    s.add("prBoundary", 0, 0, W, H)
    s.add("areaid.sc", 0, 0, W, H)
    rw, lw = t["rails.width"], t["rails.li_width"]
    for net, y in (("VGND", 0.0), ("VPWR", H)):
        L.metal(net, "met1", (0, y - rw / 2, W, y + rw / 2))
        L.metal(net, "li1", (0, y - lw / 2, W, y + lw / 2))
        off, pitch = t["rails.mcon_offset"], t["rails.mcon_pitch"]
        x = off
        m = R("ct.1") / 2
        while x + m <= W + 1e-9:
            s.add("mcon", x - m, y - m, x + m, y + m)
            x = snap(x + pitch)
        L.labels.append(("met1.label", net, W / 2, y))
        s.add("met1.pin", 0, y - rw / 2, W, y + rw / 2)
        L.pins[net] = {"direction": "inout", "use": "power" if net == "VPWR" else "ground",
                       "layers": {"met1": [(0, snap(y - rw / 2), snap(W), snap(y + rw / 2))]}}
    side = t["bands.nwell_side"]
    nw = t.band("nwell")
    s.add("nwell", -side, nw[0], W + side, nw[1])
    if t.band("hvi"):
        hs = t["bands.hvi_side"]
        hb = t.band("hvi")
        s.add("hvi", -hs, hb[0], W + hs, hb[1])
    if kind == "tap":
        return
    s.add("nsdm", 0, t.band("nsdm")[0], W, t.band("nsdm")[1])
    s.add("psdm", 0, t.band("psdm")[0], W, t.band("psdm")[1])
    if t.band("hvtp") and hvtp_band:
        s.add("hvtp", 0, t.band("hvtp")[0], W, t.band("hvtp")[1])
    if kind == "logic":
        s.add("npc", 0, t.band("npc")[0], W, t.band("npc")[1])


def body_labels(L: Layout, t: Template) -> None:
    """VPB on the n-well and VNB on the p-well, as the kit labels its tapless cells."""
    W, H = L.width, L.height
    nw = t.band("nwell")
    L.labels.append(("nwell.label", "VPB", W / 2, (nw[0] + H) / 2))
    L.labels.append(("pwell.label", "VNB", W / 2, 0.0))
    L.pins["VPB"] = {"direction": "inout", "use": "power",
                     "layers": {"nwell": [(-t["bands.nwell_side"], nw[0], snap(W + t["bands.nwell_side"]), nw[1])]}}
    L.pins["VNB"] = {"direction": "inout", "use": "ground",
                     "layers": {"pwell": [(0.0, 0.0, snap(W), t.band("nwell")[0])]}}


def kapwr_pin(L: Layout, t: Template, R: RuleTable, x: float, y: float) -> None:
    """KAPWR: a via stack from li1 to met1 at (x, y), a via up to the met2 pin on the met2 track x,
    and the pin itself as the via's met2, so that no pad reaches past the pin toward the rail."""
    vs = via_stack(R, x, y, "met2")
    for layer, rs in vs.rects.items():
        for r in rs:
            if layer == "met2":
                continue
            if layer in METALS:
                L.metal("KAPWR", layer, r)
            else:
                L.shapes.add(layer, *r)
    hw = t["kapwr.pin_width"] / 2
    y0, y1 = t["kapwr.pin_y"]
    v = R("via.1a") / 2
    ex, ey = hw - v, min(y - v - y0, y1 - y - v)
    if min(ex, ey) < R("m2.4") - 1e-9 or max(ex, ey) < R("m2.5") - 1e-9:
        raise AltrowError(f"{L.cell}: the KAPWR pin ({t['kapwr.pin_width']:g} wide, y {y0:g} to {y1:g}) encloses "
                          f"its via at y {y:g} by {ex:.3f} in x and {ey:.3f} in y, under m2.4 and m2.5")
    L.metal("KAPWR", "met2", (x - hw, y0, x + hw, y1))
    L.labels.append(("met2.label", "KAPWR", x, (y0 + y1) / 2))
    L.shapes.add("met2.pin", x - hw, y0, x + hw, y1)


def short_errors(L: Layout) -> list[str]:
    """Two nets' metal that touch or overlap on one layer: a short, whatever drew it."""
    out = []
    for layer in METALS:
        shapes = sorted((r, net) for net, layers in L.nets.items() for r in layers.get(layer, []))
        for i, (a, na) in enumerate(shapes):
            for b, nb in shapes[i + 1:]:
                if b[0] > a[2] + 1e-9:
                    break
                if na != nb and b[1] <= a[3] + 1e-9 and a[1] <= b[3] + 1e-9:
                    out.append(f"{L.cell}: nets {min(na, nb)} and {max(na, nb)} meet on {layer} at x {max(a[0], b[0]):g}, "
                               f"y {max(a[1], b[1]):g} (short)")
    return out


def rail_stack_errors(L: Layout, t: Template, R: RuleTable) -> list[str]:
    """Each met2 shape of the cell against a strap's via stack on either rail: the stack's met2 is
    the template's stack_met2 tall, centred on the rail, and may stand at any x, so every met2
    keeps m2.2 from it in y (design review, S24 and S26)."""
    half = t["rails.stack_met2"][1] / 2
    keep = R("m2.2")
    owner = {r: net for net, layers in L.nets.items() for r in layers.get("met2", [])}
    out = []
    for r in sorted(L.shapes.rects.get("met2", [])):
        for rail, gap in (("VGND", r[1] - half), ("VPWR", L.height - half - r[3])):
            if gap < keep - 1e-9:
                out.append(f"{L.cell}: met2 of {owner.get(r, 'no net')} at y {r[1]:g} to {r[3]:g} comes {gap:.3f} um "
                           f"from the met2 of a via stack on the {rail} rail, under m2.2 ({keep:g})")
    return out


# ---------------------------------------------------------------- cells without devices

def build_tap(cell: Cell, t: Template, R: RuleTable, x: float | None = None, width: float | None = None) -> Layout:
    """altr_tap_1: an n+ tap on KAPWR (li1, mcon, met1, via to the met2 pin) and a p+ tap to VGND,
    with the implants swapped over each tap, in one column at x."""
    sites = int(cell.extra.get("sites", 1))
    W, H = Pos(width or snap(sites * t.site), RIGHT), t.height
    L = Layout(cell.name, t.name, W, H)
    draw_frame(L, t, R, "tap")
    x = Pos(t.track_x("li1", 0) if x is None else x, 0)
    pb, nb = t.band("ptap"), t.band("ntap")
    pt, pli = tap(R, "p", x, *pb)
    nt, nli = tap(R, "n", x, *nb)
    L.shapes.merge(pt)
    L.shapes.merge(nt)
    # implants, full width: p+ round the p-tap and n+ round the n-tap, each kept n/ psd.7 from the
    # other tap; at the bottom and top edges the same implant as every other cell's edge strip
    # (nsdm at VGND, psdm at VPWR), so no implant meets the other type across an abutment
    nsdm, psdm = t.band("nsdm"), t.band("psdm")
    gap = R("n/ psd.7")
    for layer, y0, y1 in (("nsdm", nsdm[0], pb[0] - gap), ("psdm", pb[0] - gap, pb[1] + R("psd.5a")),
                          ("nsdm", nb[0] - R("nsd.5a"), nb[1] + gap), ("psdm", nb[1] + gap, psdm[1])):
        if y1 - y0 < R("n/ psd.1") - 1e-9:
            raise AltrowError(f"{cell.name}: {layer} strip {y0:g} to {y1:g} under n/ psd.1 (tap bands)")
        L.shapes.add(layer, 0, y0, W, y1)
    if t.band("hvtp"):
        L.shapes.add("hvtp", 0, t.band("hvtp")[0], W, t.band("hvtp")[1])
    # p-tap to the VGND li1 strip
    L.metal("VGND", "li1", (pli[0], -t["rails.li_width"] / 2, pli[2], pli[3]))
    # n-tap to KAPWR
    ky = t["trunks.kapwr_y"]
    m = R("ct.1") / 2
    L.metal("KAPWR", "li1", (nli[0], min(nli[1], ky - m), nli[2], max(nli[3], ky + m)))
    kapwr_pin(L, t, R, x, ky)
    L.pins["KAPWR"] = {"direction": "inout", "use": "power", "layers": {}}
    return L


def build_fill(cell: Cell, t: Template, R: RuleTable) -> Layout:
    sites = int(cell.extra.get("sites", 1))
    L = Layout(cell.name, t.name, snap(sites * t.site), t.height)
    draw_frame(L, t, R, "fill")
    body_labels(L, t)
    return L


# ---------------------------------------------------------------- cells with devices

PLACEMENTS_TRIED = 12      # placements of the least density, width and breaks routed before any is widened


def build_logic(cell: Cell, sized: list[Sized], t: Template, R: RuleTable) -> Layout:
    """Place and route on the loose site grid, then compact (Part 4). The placements of the least
    density are routed in the order of the tracks the router will need, then their width, up to
    PLACEMENTS_TRIED of them; where none routes, the first is widened by an empty column near the
    densest one and tried again, up to the template's count."""
    loose = route_loose(cell, sized, t, R)
    return compact_logic(cell, sized, *loose, t, R)


def route_loose(cell: Cell, sized: list[Sized], t: Template, R: RuleTable) -> tuple[list, list, Layout]:
    """The first placement that routes, drawn on the loose site grid."""
    ys = track_ys(t, R)
    kapwr_track = track_index(ys, t["trunks.kapwr_y"], cell.name, "trunks.kapwr_y")
    found = by_need(placements(cell.name, sized, cell.p_order, cell.n_order), len(ys), kapwr_track)
    P, N = found[0]
    try:
        return P, N, draw_logic(cell, sized, P, N, t, R)
    except RouteShortage as e:
        shortage = e
    for P2, N2 in found[1:PLACEMENTS_TRIED]:
        try:
            return P2, N2, draw_logic(cell, sized, P2, N2, t, R)
        except RouteShortage:
            continue
    retries = int(t["limits.route_retries"])
    for _ in range(retries):
        P, N = widen(P, N, shortage.column)
        try:
            return P, N, draw_logic(cell, sized, P, N, t, R)
        except RouteShortage as e:
            shortage = e
    why = str(shortage).removesuffix(" (router)")
    raise AltrowError(f"{cell.name}: {why}, after {retries} empty columns (router)") from None


def neighbour_strips(t: Template) -> list[Strip]:
    out = []
    for row in t["compactor.neighbour"]:
        if not (isinstance(row, list) and len(row) == 4 and isinstance(row[0], str)
                and all(isinstance(v, (int, float)) for v in row[1:])):
            raise AltrowError(f"template {t.name}: compactor.neighbour row {row!r} is not [layer, distance, y0, y1]")
        out.append(Strip(row[0], nm(row[1]), nm(row[2]), nm(row[3])))
    return out


def compaction_graph(L: Layout, xs: list[float], t: Template, R: RuleTable):
    """The constraint graph of a layout drawn raw (implants unmerged) at columns xs."""
    rules = compactor_rules(R, list(t["compactor.rules"]))
    layers = {layer for rule in rules for layer in rule.layers} | {"poly", "diff"}
    loose = {LEFT: 0, RIGHT: nm(L.width)} | {i: nm(x) for i, x in enumerate(xs)}
    shapes = layout_shapes(L.shapes.rects, loose, layers - {"gate"})
    shapes += gates(shapes)
    return constraint_graph(shapes, rules, neighbour_strips(t), len(xs), tuple(t["compactor.merged"]))


@dataclass(frozen=True)
class Reach:
    """Where a pin's li1 reaches the template's li1 tracks, as the kit draws its pins: a strip over
    the access tracks `ys` at each track x in `xs`, joined to the pin's own li1 (its poly pad, or an
    output's strap) by a bar over `bar` in y. Its track ends stand at fixed x, so the compactor
    keeps every rule toward them wherever the column moves."""
    xs: tuple[float, ...]
    ys: tuple[float, ...]
    bar: tuple[float, float]


def near_own(r, own: list, space: float) -> bool:
    """A landing within `space` of its own net's met1 without touching it."""
    for o in own:
        dx, dy = max(o[0] - r[2], r[0] - o[2]), max(o[1] - r[3], r[1] - o[3])
        if max(dx, dy) < space - 1e-9 and (dx > 1e-9 or dy > 1e-9):
            return True
    return False


def draw_reach(L: Layout, net: str, r: Reach, xc: float, R: RuleTable) -> None:
    """A reach's li1: an end on a track hangs on the cell's left side (a fixed x), an end at the
    pin's column on the column. A strip nearer the column than li.3 past its own width would leave
    a notch under li.3 beside the bar, so there the bar is as tall as the strip and is the strip."""
    m = R("ct.1") / 2
    lo, hi = min(min(r.ys) - m, r.bar[0]), max(max(r.ys) + m, r.bar[1])
    bar = r.bar
    if any(0 < abs(nm(x) - nm(xc)) < nm(2 * m + R("li.3")) for x in r.xs):
        bar = (lo, hi)
    mine = L.reach_shapes.setdefault(net, [])
    for x in r.xs:
        if nm(bar[0]) > nm(lo) or nm(bar[1]) < nm(hi):      # a strip the bar does not already cover
            mine.append(("li1", L.shapes.add("li1", Pos(x - m, LEFT), lo, Pos(x + m, LEFT), hi)))
    left = Pos(min(r.xs) - m, LEFT) if min(r.xs) <= xc + 1e-9 else xc - m
    right = Pos(max(r.xs) + m, LEFT) if max(r.xs) >= xc - 1e-9 else xc + m
    mine.append(("li1", L.shapes.add("li1", left, bar[0], right, bar[1])))
    for layer, rect in mine:
        L.nets[net][layer].append(rect)


def reach_choices(xc: float, ys: list[float], bar: tuple[float, float], t: Template, m: float) -> list[Reach]:
    """The shapes a pin at column x xc may take to the li1 tracks: a strip over its two access
    tracks at the track to its left or to its right, or a bar across both on the access track
    nearest its own li1 (`bar`, the y range that its li1 surely covers)."""
    off, pitch = (nm(v) for v in t["tracks.li1"]["x"])
    k = (nm(xc) - off) // pitch
    left, right = (off + k * pitch) / 1000, (off + (k + 1) * pitch) / 1000
    if nm(left) == nm(xc):
        right = left
    near = min(ys, key=lambda y: (max(bar[0] - y, y - bar[1], 0), y))
    wide = (min(bar[0], near - m), max(bar[1], near + m))
    out = []
    if nm(left) >= off:
        out.append(Reach((left,), tuple(ys), bar))
    if right != left:
        if nm(left) >= off:
            out.append(Reach((left, right), (near,), wide))
        out.append(Reach((right,), tuple(ys), bar))
    return out


def detach(L: Layout, net: str) -> list[tuple[str, tuple]]:
    """Take a pin's reach out of a raw layout, to be put into the graph by reach_edges."""
    out = L.reach_shapes.pop(net, [])
    for layer, rect in out:
        L.shapes.rects[layer].remove(rect)
        if rect in L.nets[net][layer]:
            L.nets[net][layer].remove(rect)
    return out


REACH_RULES = {"li1": "li.3", "met1": "m1.2", "met2": "m2.2"}


def _touch(a: Shape, b: Shape) -> bool:
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def reach_edges(g, L: Layout, net: str, col: int, shapes: list, xs: list[float], t: Template, R: RuleTable) -> None:
    """A new reach in the graph. It may meet another net's shape where the cell stands now; the
    columns of the pin's placement give the order instead: a shape of a column right of the pin's
    stays right of the reach, one of a column left of it stays left, by the layer's spacing (its
    own li1 too, where the two do not touch: a notch keeps li.3). A fixed shape, or one on the
    pin's own column, keeps the order it has. A shape that spans the pin's column, or one that
    meets the reach where it stands, is a rule the reach breaks."""
    loose = {LEFT: 0, RIGHT: nm(L.width)} | {i: nm(x) for i, x in enumerate(xs)}
    mine = [Shape(layer, nm(r[0]), nm(r[1]), nm(r[2]), nm(r[3]), anchor_of(r[0], loose), anchor_of(r[2], loose))
            for layer, r in shapes]
    for a in mine:
        rule = REACH_RULES[a.layer]
        v = nm(R(rule))
        for other, layers in L.nets.items():
            for r in layers.get(a.layer, []):
                b = Shape(a.layer, nm(r[0]), nm(r[1]), nm(r[2]), nm(r[3]), anchor_of(r[0], loose), anchor_of(r[2], loose))
                if max(b.y0 - a.y1, a.y0 - b.y1, 0) >= v:
                    continue
                if other == net and (_touch(a, b) or a.layer != "li1"):
                    continue            # its own li1 that it joins, or its own landings

                cols = {b.left[0], b.right[0]} - {LEFT, RIGHT}
                if not cols or cols == {col}:
                    if b.left[0] == LEFT and b.right[0] == RIGHT:
                        continue            # the frame: rails and their strips, drawn anew at any width
                    right = b.x0 >= a.x1    # a fixed shape, or one on the pin's own column: as they stand
                    if not (right or b.x1 <= a.x0):
                        raise AltrowError(f"pin {net}: its reach meets the {a.layer} of {other} where it stands")
                elif all(c > col for c in cols):
                    right = True
                elif all(c < col for c in cols):
                    right = False
                else:
                    raise AltrowError(f"pin {net}: its reach meets the {a.layer} of {other} across its column")
                if right:
                    g.add(a.right[0], b.left[0], a.right[1] + v - b.left[1], rule)
                else:
                    g.add(b.right[0], a.left[0], b.right[1] + v - a.left[1], rule)
    by_layer: dict = {}
    for a in mine:
        by_layer.setdefault(a.layer, []).append(a)
    neighbours(g, compactor_rules(R, list(t["compactor.rules"])), by_layer, neighbour_strips(t))


PIN_CHOICES = 3     # reach shapes tried per pin (reach_choices), each with one compaction


class LatePin(Exception):
    """A pin that no reach served could not go back on its track once other pins had reached theirs."""
    def __init__(self, pin: str, why: str):
        super().__init__(pin)
        self.pin, self.why = pin, why


def place_pins(cell: Cell, plan: Plan, first, early: set[str], track: tuple, trial, t: Template, R: RuleTable):
    """Pins left to right: each takes the reach that leaves the cell least wide, or goes back on
    its track where none keeps every rule. The pins in `early` are put on their tracks first."""
    ys = track_ys(t, R)
    pc = t.band("poly_contact")
    mid, m = (pc[0] + pc[1]) / 2, R("ct.1") / 2
    pad_li = (pc[0] - R("li.5"), pc[1] + R("li.5"))

    reach, on_track = {}, {plan.pin_cols[name]: track for name in early}
    result = first
    if early:
        try:
            result = trial(first.xs, first.width, reach, on_track)
        except AltrowError as e:
            raise AltrowError(f"{cell.name}: pins {', '.join(sorted(early))} on their tracks: {e} (compactor)") from None
    for name, col in sorted(plan.pin_cols.items(), key=lambda kv: (kv[1], kv[0])):
        if name in early:
            continue
        near = [ys[k] for k in nearest_two(plan.access[name], ys, mid, own_vias(plan.route, name, col))]
        if col % 2 == 1:            # on a gate column: the bar runs at the poly pad
            bar = pad_li
        else:
            y = min(near, key=lambda y: (abs(y - mid), y))
            bar = (y - m, y + m)
        best = None
        for r in reach_choices(result.xs[col], near, bar, t, m)[:PIN_CHOICES]:
            try:
                got = trial(result.xs, result.width, reach | {name: r}, on_track, name)
            except AltrowError:
                continue
            if best is None or got.span < best[1].span - 1e-9:
                best = (r, got)
        if best is not None:
            reach[name], result = best
            continue
        on_track[col] = track
        try:
            result = trial(result.xs, result.width, reach, on_track)
        except AltrowError as e:
            raise LatePin(name, str(e)) from None
    return result, reach, on_track


def compact_logic(cell: Cell, sized: list[Sized], P: list, N: list, loose: Layout, t: Template, R: RuleTable) -> Layout:
    """Part 4: the loose layout drawn raw, its constraint graph and longest path with KAPWR on its
    met2 track (the bound), then each pin in turn, left to right, given the reach to the li1 tracks
    that leaves the cell least wide, its reach joining the graph as fixed shapes and the cell
    compacted again. A pin for which no reach keeps every rule goes back on its track (listed in
    the result). The cell is drawn again at the compacted columns with the same route."""
    plan = loose.plan
    xs = [c["x"] for c in loose.columns]
    kap = {plan.kapwr: tuple(t["tracks.met2"]["x"])} if plan.kapwr is not None else {}

    def trial(xs: list[float], width: float, reach: dict, on_track: dict, new: str | None = None):
        raw = draw_logic(cell, sized, P, N, t, R, plan=plan, xs=xs, width=width, raw=True, reach=reach)
        shapes = detach(raw, new) if new else []
        g = compaction_graph(raw, xs, t, R)
        if new:
            reach_edges(g, raw, new, plan.pin_cols[new], shapes, xs, t, R)
        got = compact(g, len(xs), kap | on_track, t.site)
        if new:             # every pin that reaches keeps its access points where the cell now stands
            drawn = draw_logic(cell, sized, P, N, t, R, plan=plan, xs=got.xs, width=got.width, reach=reach)
            for name in reach:
                points = access_points(drawn, t, R, name)
                if len(points) < int(t["pins.access_points"]):
                    raise AltrowError(f"pin {name}: its reach gives {len(points)} access points")
        return got

    try:
        first = trial(xs, loose.width, {}, {})
    except AltrowError as e:
        raise AltrowError(f"{cell.name}: {e} (compactor)") from None
    track = tuple(t["tracks.li1"]["x"])
    early: set[str] = set()
    for _ in range(len(plan.pin_cols) + 1):
        try:
            result, reach, on_track = place_pins(cell, plan, first, early, track, trial, t, R)
            break
        except LatePin as e:
            if e.pin in early:
                raise AltrowError(f"{cell.name}: pin {e.pin} has no reach to an li1 track and no track of its own: "
                                  f"{e.why} (compactor)") from None
            early.add(e.pin)
    else:
        raise AltrowError(f"{cell.name}: the pins found no places after {len(plan.pin_cols) + 1} passes (compactor)")
    bound, binding = first.bound, first.binding
    result.bound, result.binding = bound, binding
    result.on_track = sorted(name for name, col in plan.pin_cols.items() if col in on_track)
    result.reach = reach
    L = draw_logic(cell, sized, P, N, t, R, plan=plan, xs=result.xs, width=result.width, reach=reach)
    bad = met2_clearance_errors(L, t)
    if bad:
        raise AltrowError(f"{cell.name}: {bad[0]}; the met2 lever has failed for the cell (router)")
    L.rows = (P, N)
    L.loose_width = loose.width
    L.compaction = result
    return L


class RouteShortage(Exception):
    def __init__(self, message: str, column: int):
        super().__init__(message)
        self.column = column


def track_ys(t: Template, R: RuleTable) -> list[float]:
    """met1 tracks a trunk and its via pads may use between the rails, top first."""
    pad = R("ct.1") / 2 + R("m1.4")
    lo = t["rails.width"] / 2 + R("m1.2") + pad
    hi = t.height - lo
    return sorted((y for y in t.tracks_y("met1") if lo - 1e-9 <= y <= hi + 1e-9), reverse=True)


def draw_logic(cell: Cell, sized: list[Sized], P: list, N: list, t: Template, R: RuleTable,
               plan: Plan | None = None, xs: list[float] | None = None, width: float | None = None,
               raw: bool = False, reach: dict | None = None) -> Layout:
    """Draw a placement. Without a plan the columns stand on the loose site grid and the channel is
    routed; with one, the columns stand at xs and the plan's route is drawn, each pin in `reach`
    reaching its tracks. Raw, for the compactor: implants are left unmerged and each pin's two met1
    landings are drawn."""
    if plan is None:
        xs = column_positions(P, N, t, R)
        last = round(xs[-1] / t.site - 0.5)
        width = snap((last + 1 + t["edges.end_sites"]) * t.site)
    xs = [Pos(x, i) for i, x in enumerate(xs)]
    W = Pos(width, RIGHT)
    H = t.height
    L = Layout(cell.name, t.name, W, H)
    local_hvtp = bool(t.band("hvtp")) and any(d.polarity == "p" and d.vt != "hvtp" for d in sized)
    draw_frame(L, t, R, "logic", hvtp_band=not local_hvtp)
    body_labels(L, t)

    pb, nb = t.band("pdiff"), t.band("ndiff")
    pc = t.band("poly_contact")
    lic = R("licon.1")
    m = R("ct.1") / 2
    pad_y = (pc[0] - R("licon.8"), pc[1] + R("licon.8"))

    def finger_y(dev: Sized) -> tuple[float, float]:
        """A finger's diffusion rows, on the channel side of its band: an hvt P finger in the hvt
        band where it fits, an lvt N finger in the lvt band."""
        if dev.polarity == "p":
            hb = t.band("pdiff_hvt")
            lo = hb[0] if hb and dev.vt == "hvtp" and dev.w_finger <= hb[1] - hb[0] + 1e-9 else pb[0]
            return lo, snap(lo + dev.w_finger)
        top = t.band("ndiff_lvt")[1] if dev.vt == "lvtn" else nb[1]
        return snap(top - dev.w_finger), top

    # devices
    for row in (P, N):
        by_dev = defaultdict(list)
        for i, tk in enumerate(row):
            if tk and tk.kind == "G" and tk.dev:
                by_dev[tk.dev.name].append(i)
        for idx in by_dev.values():
            d = row[idx[0]].dev
            gx = [xs[i] for i in idx]
            cx = sorted({xs[i - 1] for i in idx} | {xs[i + 1] for i in idx})
            L.shapes.merge(fingered_fet(R, gx, cx, d.l, d.w_finger, finger_y(d)[0], d.thick, d.vt, d.polarity, pad_y))
    vt_implants(L, P, N, xs, t, R, local_hvtp, raw)
    if t.band("hvi"):
        hv_tip_implant(L, t, R, raw)

    # contacts on every diffusion column, each strap li.3 clear of the poly contacts' li1 where its
    # diffusion leaves room
    strap: dict[tuple[int, str], tuple] = {}
    pad_li = (pc[0] - R("li.5"), pc[1] + R("li.5"))
    strap_room = {"n": (-H, pad_li[0] - R("li.3")), "p": (pad_li[1] + R("li.3"), 2 * H)}
    for i in range(0, len(P), 2):
        for row, pol in ((P, "p"), (N, "n")):
            tk = row[i]
            if not tk or tk.net is None:
                continue
            near = [finger_y(row[j].dev) for j in (i - 1, i + 1) if 0 <= j < len(row) and row[j] and row[j].dev]
            if not near:
                continue
            y0, y1 = max(a for a, _ in near), min(b for _, b in near)
            c, li = contact_row(R, xs[i], y0, y1, "diff", keep=strap_room[pol])
            bad = strap_errors(R, li, c.rects["licon"])
            if bad:
                raise AltrowError(f"{cell.name}: {bad[0]} (contacts)")
            L.shapes.merge(c)
            strap[(i, pol)] = li

    # gate columns: neighbouring gate columns of one net share a poly bar in the channel, and the
    # group's one poly contact stands at its terminal column (its middle), so that the straps
    # between the group's gates face no poly pad's li1
    gate_net, groups, gate_terminal = gate_groups(P, N)
    lmax = {i: max(tk.dev.l for tk in (P[i], N[i]) if tk and tk.dev) for i in gate_net}
    pads = {}
    for i, net in gate_terminal.items():
        sh, li = poly_contact(R, xs[i], pc[0], lmax[i])
        L.shapes.merge(sh)
        pads[i] = li
        L.metal(net, "li1", li)
    for g in groups:
        if len(g) > 1:
            px = lic / 2 + R("licon.8a")
            L.shapes.add("poly", xs[g[0]] - px, pad_y[0], xs[g[-1]] + px, pad_y[1])

    # supplies to their rails, and one net's P and N columns straight through the channel
    lw = t["rails.li_width"]
    for i in range(0, len(P), 2):
        pn = P[i].net if P[i] and (i, "p") in strap else None
        nn = N[i].net if N[i] and (i, "n") in strap else None
        ps, ns = strap.get((i, "p")), strap.get((i, "n"))
        if ps is not None and pn == nn:
            rect = (ps[0], ns[1], ps[2], ps[3])
            if pn == "VPWR":
                rect = (rect[0], rect[1], rect[2], H + lw / 2)
            elif pn == "VGND":
                rect = (rect[0], -lw / 2, rect[2], rect[3])
            L.metal(pn, "li1", rect)
            continue
        for net, li in ((pn, ps), (nn, ns)):
            if li is None:
                continue
            if net == "VPWR":
                L.metal(net, "li1", (li[0], li[1], li[2], H + lw / 2))
            elif net == "VGND":
                L.metal(net, "li1", (li[0], -lw / 2, li[2], li[3]))
            else:
                L.metal(net, "li1", li)

    # the channel, routed; a pin's access tracks are blocked for other nets only where the route
    # left it fewer than two
    ys = track_ys(t, R)
    signal_pins = [p for p in cell.ports if p.use == "signal"]
    if plan is None:
        plan = plan_route(cell, P, N, strap, gate_terminal, groups, gate_net, signal_pins, ys, xs, t, R)
    ch, rt, pin_cols, access = plan.channel, plan.route, plan.pin_cols, plan.access
    draw_route(L, ch, rt, xs, ys, strap, pads, t, R)

    # KAPWR: the via stack to the met2 pin at the KAPWR column nearest the middle; the router has
    # already joined the columns on KAPWR's own track, unless there is only one
    if plan.kapwr is not None:
        ky = t["trunks.kapwr_y"]
        ps = strap[(plan.kapwr, "p")]
        L.metal("KAPWR", "li1", (ps[0], min(ps[1], ky - m), ps[2], max(ps[3], ky + m)))
        kapwr_pin(L, t, R, xs[plan.kapwr], ky)

    # pins: an input's li1 runs from its poly pad across its two access tracks at its column, or
    # reaches the template's li1 tracks wherever the compactor put the column (Reach)
    reach = reach or {}
    at: dict[str, list] = {}
    for p in signal_pins:
        col = pin_cols[p.name]
        near = nearest_two(access[p.name], ys, (t.band("poly_contact")[0] + t.band("poly_contact")[1]) / 2,
                           own_vias(rt, p.name, col))
        r = reach.get(p.name)
        if r is not None:
            draw_reach(L, p.name, r, xs[col], R)
            points = [(Pos(x, LEFT), y) for x in r.xs for y in r.ys]
            L.labels.append(("li1.label", p.name, float(r.xs[0]), r.ys[0]))
        else:
            if col % 2 == 1:        # a pin on a gate column: its li1 runs from the poly pad
                pad = pads[col]
                lo, hi = min(ys[k] for k in near), max(ys[k] for k in near)
                L.metal(p.name, "li1", (xs[col] - lic / 2, min(lo - m, pad[1]), xs[col] + lic / 2, max(hi + m, pad[3])))
            points = [(xs[col], ys[k]) for k in near]
            L.labels.append(("li1.label", p.name, float(xs[col]), sum(ys[k] for k in near) / 2))
        at[p.name] = sorted({x for x, _ in points}, key=float)
        L.pins[p.name] = {"direction": p.direction, "use": "signal", "layers": {}}
        if raw:
            for x, y in points:
                landing = via_stack(R, x, y, "met1", alone=False).rects["met1"][0]
                if near_own(landing, L.nets[p.name]["met1"], R("m1.2")):
                    continue        # the router joins it to the net's own met1 there, which the graph holds
                L.metal(p.name, "met1", landing)
                if r is not None:
                    L.reach_shapes[p.name].append(("met1", landing))
    if any(p.name == "KAPWR" for p in cell.ports):
        L.pins["KAPWR"] = {"direction": "inout", "use": "power", "layers": {}}
    L.pin_xs = {name: tuple(float(x) for x in v) for name, v in at.items()}
    if plan.kapwr is not None:
        L.pin_xs["KAPWR"] = (float(xs[plan.kapwr]),)
    if raw and rt.met2:
        met2_keepout(L, t, R, at, xs[plan.kapwr] if plan.kapwr is not None else None)
    L.columns = [{"x": float(xs[i]), "p": (P[i].net if P[i] else None), "n": (N[i].net if N[i] else None),
                  "kind": "C" if i % 2 == 0 else "G"} for i in range(len(P))]
    L.route = rt
    L.channel = ch
    L.plan = plan
    return L


def plan_route(cell: Cell, P: list, N: list, strap: dict, gate_terminal: dict, groups: list, gate_net: dict,
               signal_pins: list, ys: list[float], xs: list[float], t: Template, R: RuleTable) -> Plan:
    """Route the channel; a pin's access tracks are blocked for other nets only where the route
    left it fewer than two. KAPWR's pin stands at its column nearest the middle; where the template
    has a met2 level, which keeps clear of that pin, its other columns are tried in turn."""
    pin_cols = {p.name: pin_column(cell, p, P, N, groups, gate_net, strap) for p in signal_pins}
    reach = {p.name: pin_reach(p, pin_cols[p.name], strap, ys, R) for p in signal_pins}
    kap = [i for i in range(0, len(P), 2) if P[i] and P[i].net == "KAPWR" and (i, "p") in strap]
    middle = (xs[0] + xs[-1]) / 2
    kap = sorted(kap, key=lambda i: (abs(xs[i] - middle), xs[i])) or [None]
    first = None
    for kapwr in kap if t["trunks.met2_y"] else kap[:1]:
        clear = sorted(set(pin_cols.values()) | ({kapwr} if kapwr is not None else set()))
        try:
            ch, rt, access = route_pins(cell, P, N, strap, gate_terminal, ys, xs, t, R, pin_cols, reach, clear)
        except RouteShortage as e:
            first = first or e
            continue
        lacking = sorted(n for n, ks in access.items() if len(ks) < 2)
        if lacking:
            raise AltrowError(f"{cell.name}: pins {', '.join(lacking)}: fewer than two free met1 tracks (router)")
        bad = check_route(ch, rt)
        if bad:
            raise AltrowError(f"{cell.name}: the route breaks its own rules: {bad[0]} (router)")
        return Plan(rt, ch, pin_cols, access, kapwr)
    raise first


def route_pins(cell: Cell, P: list, N: list, strap: dict, gate_terminal: dict, ys: list[float], xs: list[float],
               t: Template, R: RuleTable, pin_cols: dict, reach: dict, clear: list[int]) -> tuple[Channel, Route, dict]:
    """The channel routed, then again with the access tracks of each pin that was left fewer than
    two blocked for other nets."""
    blocks: set[str] = set()
    for _ in range(len(pin_cols) + 1):
        ch = build_channel(cell, P, N, strap, gate_terminal, ys, xs, t, R, {n: pin_cols[n] for n in blocks}, clear)
        try:
            rt = route(ch)
        except AltrowError as e:
            raise RouteShortage(str(e), densest_column(ch)) from None
        access = {n: free_tracks(rt, n, pin_cols[n], reach[n]) for n in pin_cols}
        short = sorted(n for n, ks in access.items() if len(ks) < 2 and n not in blocks)
        if not short:
            break
        blocks |= set(short)
    return ch, rt, access


def pin_column(cell: Cell, p, P: list, N: list, groups: list, gate_net: dict, strap: dict) -> int:
    """An input pin's gate column (the middle of its first poly group); an output's first column
    joined straight through the channel, or where it has none, the gate column of a gate that it
    drives (a tie cell's outputs)."""
    g = next((g for g in groups if gate_net[g[0]] == p.name), None)
    if p.direction == "input":
        if g is None:
            raise AltrowError(f"{cell.name}: net {p.name}: an input pin that drives no gate (pins)")
        return g[len(g) // 2]
    cols = [i for i in range(0, len(P), 2) if P[i] and N[i] and P[i].net == p.name and N[i].net == p.name
            and (i, "p") in strap and (i, "n") in strap]
    if not cols and g is not None:
        return g[len(g) // 2]
    if not cols:
        raise AltrowError(f"{cell.name}: net {p.name}: an output on no column joined through the channel "
                          "and on no gate (pins)")
    return cols[0]


def build_channel(cell: Cell, P: list, N: list, strap: dict, gate_terminal: dict, ys: list[float],
                  xs: list[float], t: Template, R: RuleTable, pin_blocks: dict[str, int],
                  clear: list[int] = ()) -> Channel:
    """The routing problem: a terminal per strap and per poly group, the lowest track each P strap
    may reach and the highest each N strap may, the pins' access points, the free columns, and the
    neighbouring columns too near for two nets' met1 via pads side by side on one track."""
    m = R("ct.1") / 2
    gap = R("li.3")
    ch = placement_channel(P, N, gate_terminal, len(ys), track_index(ys, t["trunks.kapwr_y"], cell.name, "trunks.kapwr_y"))
    floor = [len(ys) - 1] * ch.columns
    ceiling = [0] * ch.columns
    for i in range(0, ch.columns, 2):
        ps, ns = strap.get((i, "p")), strap.get((i, "n"))
        if ps and ns and P[i].net == N[i].net:
            continue
        if ns:
            floor[i] = max((k for k, y in enumerate(ys) if y - m >= ns[3] + gap - 1e-9), default=-1)
        if ps:
            ceiling[i] = min((k for k, y in enumerate(ys) if y + m <= ps[1] - gap + 1e-9), default=len(ys))
    ch.top_floor, ch.bottom_ceiling = floor, ceiling
    ch.close = close_columns(xs, R)
    ch.li1_free = li1_free_columns(P, N, strap, t, R)
    for y2 in t["trunks.met2_y"]:
        ch.met2_free = met2_columns(P, xs, clear, R, t)
        ch.met2_track = met2_stack_track(ys, y2)
    for net, col in sorted(pin_blocks.items()):
        for y in t["pins.gate_access_y"]:
            ch.blocked[(track_index(ys, y, cell.name, "pins.gate_access_y"), col)] = net
    return ch


def li1_bar_y(t: Template, R: RuleTable) -> tuple[float, float]:
    """The level of the li1 bars: li.1 wide, li.3 under the li1 strip of the VPWR rail."""
    top = t.height - t["rails.li_width"] / 2 - R("li.3")
    return snap(top - R("li.1")), snap(top)


def li1_free_columns(P: list, N: list, strap: dict, t: Template, R: RuleTable) -> set[int]:
    """Columns an li1 bar may cross: gate columns (their poly pads sit low), and diffusion columns
    whose P strap ends li.3 under the bar's level and runs to no supply. A supply's strap runs to
    its rail or, for KAPWR, to its own track over the P row."""
    lo = li1_bar_y(t, R)[0] - R("li.3")
    free = set()
    for i in range(len(P)):
        if i % 2 == 1:
            free.add(i)
            continue
        ps = strap.get((i, "p"))
        nets = {tk.net for tk, pol in ((P[i], "p"), (N[i], "n")) if tk and (i, pol) in strap}
        if nets & {"VPWR", "KAPWR"} or (ps is not None and ps[3] > lo + 1e-9):
            continue
        free.add(i)
    return free


def met2_columns(P: list, xs: list[float], clear: list[int], R: RuleTable, t: Template) -> set[int]:
    """The columns a met2 piece may span, its via pads included, keeping the template's clearance
    in x from each signal pin's column and KAPWR's pin: a block's via1 landing on a pin must not
    meet it."""
    half = via_stack(R, 0.0, 0.0, "met2").rects["met2"][0][2]
    keep = t["trunks.met2_clearance"] + half
    return {i for i in range(len(P)) if all(abs(xs[i] - xs[c]) >= keep - 1e-9 for c in clear)}


def met2_stack_track(ys: list[float], y2: float) -> int:
    """The met1 track nearest the met2 level, where each end of a met2 piece climbs to it."""
    return min(range(len(ys)), key=lambda k: (abs(ys[k] - y2), k))


def met2_keepout(L: Layout, t: Template, R: RuleTable, pin_xs: dict[str, list], kapwr_x: float | None) -> None:
    """For the compactor only: at each pin's access x, a met2 sliver on the met2 level as wide as
    the clearance less m2.2, so that m2.2 keeps the met2 pieces the clearance away from it.
    KAPWR's sliver runs up into its met2 pin, so the two are one shape."""
    y2 = t["trunks.met2_y"][0]
    hw = t["trunks.met2_clearance"] - R("m2.2")
    thin = R.grid
    for name, xs in sorted(pin_xs.items()):
        for x in xs:
            sliver = L.shapes.add("met2", x - hw, y2 - thin, x + hw, y2 + thin)
            if name in L.reach_shapes:
                L.reach_shapes[name].append(("met2", sliver))
    if kapwr_x is not None:
        L.shapes.add("met2", kapwr_x - hw, y2 - thin, kapwr_x + hw, t["kapwr.pin_y"][0])


def met2_clearance_errors(L: Layout, t: Template) -> list[str]:
    """Each met2 piece against each pin's column in x: the template's clearance holds, or the
    met2 lever has failed for the cell."""
    out = []
    keep = t["trunks.met2_clearance"]
    for net, x0, x1 in L.met2_pieces:
        for name, x in ((name, x) for name, at in L.pin_xs.items() for x in at):
            gap = max(x0 - x, x - x1)
            if gap < keep - 1e-9:
                out.append(f"the met2 piece of net {net} comes {max(gap, 0.0):.3f} um in x from pin {name}'s "
                           f"column, under the clearance of {keep:g}")
    return out


def gate_groups(P: list, N: list) -> tuple[dict[int, str], list[list[int]], dict[int, str]]:
    """Each gate column's net; the groups of neighbouring gate columns on one net, which share a
    poly bar; and the column of each group's terminal, its middle."""
    gate_net = {}
    for i in range(1, len(P), 2):
        nets = {tk.net for tk in (P[i], N[i]) if tk and tk.dev}
        if nets:
            (gate_net[i],) = nets
    groups: list[list[int]] = []
    for i in sorted(gate_net):
        if groups and groups[-1][-1] == i - 2 and gate_net[groups[-1][-1]] == gate_net[i]:
            groups[-1].append(i)
        else:
            groups.append([i])
    return gate_net, groups, {g[len(g) // 2]: gate_net[g[0]] for g in groups}


def placement_channel(P: list, N: list, gate_terminal: dict[int, str], tracks: int, kapwr_track: int) -> Channel:
    """The channel a placement asks for, from its tokens alone: a terminal per diffusion column
    (each stands next to a finger and has its contact strap) and per poly group, KAPWR on its own
    track, and the columns that hold nothing free for doglegs."""
    cols = len(P)
    terminals = []
    for i in range(0, cols, 2):
        pn = P[i].net if P[i] else None
        nn = N[i].net if N[i] else None
        if pn is not None and pn not in ("VPWR", "VGND"):
            terminals.append(Terminal(pn, i, "top"))
        if nn is not None and nn not in SUPPLIES:
            terminals.append(Terminal(nn, i, "bottom"))
    for i, net in sorted(gate_terminal.items()):
        terminals.append(Terminal(net, i, "middle"))
    fixed = {"KAPWR": kapwr_track} if any(tm.net == "KAPWR" for tm in terminals) else {}
    free = {i for i in range(cols) if not (P[i] and (P[i].dev or P[i].net is not None))
            and not (N[i] and (N[i].dev or N[i].net is not None)) and i not in gate_terminal}
    return Channel(cols, tracks, terminals, fixed=fixed, blocked={}, free=free, sep=2)


def by_need(found: list[tuple[list, list]], tracks: int, kapwr_track: int) -> list[tuple[list, list]]:
    """Placements in the order the layout routes them: the least need of the router first, then
    the least width; equals keep their order."""
    return sorted(found, key=lambda pn: (placement_need(*pn, tracks, kapwr_track), len(pn[0])))


def placement_need(P: list, N: list, tracks: int, kapwr_track: int) -> int:
    """The tracks the router will need for a placement, known before it routes (a placement whose
    cycles no dogleg breaks needs more than any channel has)."""
    try:
        return need(placement_channel(P, N, gate_groups(P, N)[2], tracks, kapwr_track))
    except AltrowError:
        return 1 << 30


def close_columns(xs: list[float], R: RuleTable) -> set[int]:
    """Columns whose right neighbour is nearer than a met1 via pad's length and m1.2: two nets'
    pads there, side by side on one track, would break the met1 spacing."""
    pad = via_stack(R, 0.0, 0.0, "met1", alone=False).rects["met1"][0]
    reach = (pad[2] - pad[0]) + R("m1.2")
    return {i for i in range(len(xs) - 1) if xs[i + 1] - xs[i] < reach - 1e-9}


def pin_reach(p, col: int, strap: dict, ys: list[float], R: RuleTable) -> list[int]:
    """Tracks a pin's own li1 can reach: any in its gate column, and those within an output's
    strap through the channel."""
    if col % 2 == 1:
        return list(range(len(ys)))
    m = R("ct.1") / 2
    lo, hi = strap[(col, "n")][1], strap[(col, "p")][3]
    return [k for k, y in enumerate(ys) if lo <= y - m and y + m <= hi]


def free_tracks(rt: Route, net: str, col: int, reach: list[int]) -> list[int]:
    """Tracks at a pin's column that no other net's met1 covers."""
    taken = {k for n, k, c0, c1 in rt.segments if n != net and c0 <= col <= c1}
    taken |= {k for n, c, k in rt.vias if n != net and c == col}
    taken |= {k for n, c, a, b in rt.jogs if n != net and c == col for k in (a, b)}
    return [k for k in reach if k not in taken]


def nearest_two(tracks: list[int], ys: list[float], y: float, own: set[int] = frozenset()) -> list[int]:
    """The two tracks nearest y; on a tie the lower one. A track next to one where the pin's own
    net has a via at its column comes last: a router's via there would break ct.2 with that one."""
    def hazard(k):
        return k not in own and (k - 1 in own or k + 1 in own)
    return sorted(sorted(tracks, key=lambda k: (hazard(k), abs(ys[k] - y), ys[k]))[:2])


def own_vias(rt: Route, net: str, col: int) -> set[int]:
    """The tracks where a net has an mcon at a column: its vias, and the ends of its li1 jogs."""
    out = {k for n, c, k in rt.vias if n == net and c == col}
    return out


def track_index(ys: list[float], y: float, cell: str, key: str) -> int:
    for k, v in enumerate(ys):
        if abs(v - y) < 1e-6:
            return k
    raise AltrowError(f"{cell}: {key} {y:g} is not a met1 track between the rails (template)")


def densest_column(ch: Channel) -> int:
    """The leftmost column where the most trunk nets stack."""
    count = load(ch)
    return max(range(ch.columns), key=lambda c: (count[c], -c)) if ch.columns else 0


def draw_route(L: Layout, ch: Channel, rt: Route, xs: list[float], ys: list[float], strap: dict,
               pads: dict, t: Template, R: RuleTable) -> None:
    """Trunks on met1; at each via the terminal's own li1 (strap, poly pad or a jog) runs to the
    track. A dogleg between neighbouring tracks is a met1 bar instead, because two mcons one
    track apart break ct.2; it keeps one mcon only where the net has a terminal in that column."""
    m = R("ct.1") / 2
    half = R("m1.1") / 2
    for net, k, c0, c1 in rt.segments:
        if c1 > c0:
            L.metal(net, "met1", (xs[c0], ys[k] - half, xs[c1], ys[k] + half))

    def sides_at(net: str, c: int) -> set[str]:
        return {tm.side for tm in ch.terminals if tm.net == net and tm.column == c}

    skip = set()
    for net, c, ka, kb in rt.jogs:
        if abs(ka - kb) != 1:
            continue
        upper, lower = min(ka, kb), max(ka, kb)
        sides = sides_at(net, c)
        keep = upper if "top" in sides else lower if sides else None
        skip |= {(net, c, k) for k in (upper, lower) if k != keep}
        pad = via_stack(R, xs[c], ys[upper], "met1", alone=False).rects["met1"][0]
        L.metal(net, "met1", (pad[0], ys[lower] - (pad[3] - ys[upper]), pad[2], pad[3]))
    trunk = {(net, c, k) for net, k, c0, c1 in rt.segments if c1 > c0 for c in range(c0, c1 + 1)}
    trunk |= {(net, c, k) for net, c, ka, kb in rt.jogs if abs(ka - kb) == 1 for k in (ka, kb)}
    for net, c, k in rt.vias:
        if (net, c, k) in skip:
            continue
        y = ys[k]
        vs = via_stack(R, xs[c], y, "met1", alone=(net, c, k) not in trunk)
        for layer, rs in vs.rects.items():
            for r in rs:
                (L.metal(net, layer, r) if layer in METALS else L.shapes.add(layer, *r))
        sides = sides_at(net, c)
        own = [strap[(c, pol)] for pol, side in (("p", "top"), ("n", "bottom")) if side in sides]
        if "middle" in sides:
            own.append(pads[c])
        for li in own:
            L.metal(net, "li1", (li[0], min(li[1], y - m), li[2], max(li[3], y + m)))
        if not own:
            L.metal(net, "li1", (xs[c] - m, y - m, xs[c] + m, y + m))
    for net, c, ka, kb in rt.jogs:
        if abs(ka - kb) > 1:
            y0, y1 = sorted((ys[ka], ys[kb]))
            L.metal(net, "li1", (xs[c] - m, y0 - m, xs[c] + m, y1 + m))
    # met2 pieces: at each end every terminal of the net runs its li1 to the stacks' met1 track,
    # where a via stack climbs to met2; a met2 bar of the least width on the met2 level joins them
    for net, c0, c1 in rt.met2:
        y2, yk = t["trunks.met2_y"][0], ys[ch.met2_track]
        ends = []
        for c in (c0, c1):
            for side in sides_at(net, c):
                li = strap[(c, "p" if side == "top" else "n")] if side != "middle" else pads[c]
                L.metal(net, "li1", (li[0], min(li[1], yk - m), li[2], max(li[3], yk + m)))
            vs = via_stack(R, xs[c], yk, "met2")
            for layer, rs in vs.rects.items():
                for r in rs:
                    (L.metal(net, layer, r) if layer in METALS else L.shapes.add(layer, *r))
            ends.append(vs.rects["met2"][0])
        w2 = R("m2.1") / 2
        L.metal(net, "met2", (ends[0][0], y2 - w2, ends[1][2], y2 + w2))
        L.met2_pieces.append((net, float(ends[0][0]), float(ends[1][2])))

    # li1 bars: the P straps at both ends run up to the bar, which joins them over the columns between
    if rt.bars:
        b0, b1 = li1_bar_y(t, R)
        for net, c0, c1 in rt.bars:
            left, right = strap[(c0, "p")], strap[(c1, "p")]
            for li in (left, right):
                L.metal(net, "li1", (li[0], li[1], li[2], b1))
            L.metal(net, "li1", (left[0], b0, right[2], b1))


def vt_implants(L: Layout, P: list, N: list, xs: list[float], t: Template, R: RuleTable, local_hvtp: bool,
                raw: bool = False) -> None:
    """lvtn round each low-Vt N device, kept half of lvtn.2 from the VGND edge and run to a side
    that is nearer than that. Where the cell holds a P device without hvtp, hvtp stands only over
    the hvt P devices, from the template's hvtp band (or lower, round a finger too wide for the hvt
    band) up to a full-width strip at the top edge, and runs to a side nearer than hvtp.2 (a kit
    neighbour's hvtp meets it there). Boxes of one implant closer than its spacing are merged.
    Raw, for the compactor, each device keeps its own box."""
    W = L.width
    shapes = L.shapes.rects
    lo, hi = t.band("hvtp") or (0.0, 0.0)
    if raw:
        if local_hvtp:
            shapes["hvtp"] = [(b[0], min(lo, b[1]), b[2], hi) for b in shapes.get("hvtp", [])]
        return
    half = R("lvtn.2") / 2
    boxes = sorted(shapes.pop("lvtn", []))
    merged = []
    for b in boxes:
        b = (0.0 if b[0] < half else b[0], b[1], W if W - b[2] < half else b[2], b[3])
        if b[1] < half - 1e-9:
            raise AltrowError(f"{L.cell}: lvtn at y {b[1]:g} within half of lvtn.2 of the VGND edge (bands.ndiff_lvt)")
        if merged and b[0] - merged[-1][2] < R("lvtn.2") - 1e-9:
            a = merged[-1]
            merged[-1] = (a[0], min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
        else:
            merged.append(b)
    shapes["lvtn"] = merged
    space = R("hvtp.2")
    pieces = []
    for b in sorted(shapes.pop("hvtp", [])):
        if local_hvtp:
            b = (0.0 if b[0] < space else b[0], min(lo, b[1]), W if W - b[2] < space else b[2], hi)
        if pieces and b[0] - pieces[-1][2] < space - 1e-9:
            a = pieces[-1]
            pieces[-1] = (a[0], min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
        else:
            pieces.append(b)
    shapes["hvtp"] = pieces
    if not local_hvtp:
        return
    strip = t.band("hvtp_strip")
    shapes["hvtp"].append((0.0, strip[0], W, strip[1]))

    # rules the pieces must keep: hvtp.4 to the gate of a P device without hvtp, lvtn.9 to lvtn
    for i in range(1, len(P), 2):
        d = P[i].dev if P[i] else None
        if d and d.vt != "hvtp":
            g0, g1 = xs[i] - d.l / 2, xs[i] + d.l / 2
            gy1 = t.band("pdiff")[0] + d.w_finger
            for b in shapes["hvtp"]:
                dx = max(b[0] - g1, g0 - b[2], 0.0)
                dy = max(b[1] - gy1, 0.0)
                if (dx * dx + dy * dy) ** 0.5 < R("hvtp.4") - 1e-9:
                    raise AltrowError(f"{L.cell}: device {d.name}: hvtp within hvtp.4 of its gate (implants)")
    for a in shapes["lvtn"]:
        for b in shapes["hvtp"]:
            dx = max(b[0] - a[2], a[0] - b[2], 0.0)
            dy = max(b[1] - a[3], a[1] - b[3], 0.0)
            if (dx * dx + dy * dy) ** 0.5 < R("lvtn.9") - 1e-9:
                raise AltrowError(f"{L.cell}: lvtn at x {a[0]:g} to {a[2]:g} within lvtn.9 of hvtp (implants)")


def hv_tip_implant(L: Layout, t: Template, R: RuleTable, raw: bool = False) -> None:
    """hv: the n+ tip implant round each N diffusion, joined where closer than hvntm.2 (raw, for
    the compactor, one box each)."""
    nb = t.band("ndiff")
    boxes = []
    for r in L.shapes.rects["diff"]:
        if r[3] <= nb[1] + 1e-9:
            e = R("hvntm.3")
            boxes.append([r[0] - e, r[1] - e, r[2] + e, r[3] + e])
    boxes.sort()
    merged = []
    for b in boxes:
        if merged and b[0] - merged[-1][2] < R("hvntm.2") and not raw:
            a = merged[-1]
            merged[-1] = [a[0], min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])]
        else:
            merged.append(b)
    for b in merged:
        L.shapes.add("hvntm", *b)


def compact_plain(cell: Cell, L: Layout, xs: list[float], pinned: dict, t: Template, R: RuleTable):
    """The compactor on a cell without devices: its bound and width, never under its own sites."""
    try:
        result = compact(compaction_graph(L, xs, t, R), len(xs), pinned, t.site)
    except AltrowError as e:
        raise AltrowError(f"{cell.name}: {e} (compactor)") from None
    sites = int(cell.extra.get("sites", 1))
    result.width = max(result.width, snap(sites * t.site))
    return result


def build_layout(cell: Cell, sized: list[Sized], t: Template, R: RuleTable) -> Layout:
    if cell.kind == "tap":
        loose = build_tap(cell, t, R)
        x = t.track_x("li1", 0)
        result = compact_plain(cell, loose, [x], {0: tuple(t["tracks.met2"]["x"])}, t, R)
        L = build_tap(cell, t, R, result.xs[0], result.width)
        L.loose_width, L.compaction = loose.width, result
    elif cell.kind == "fill":
        L = build_fill(cell, t, R)
        L.loose_width, L.compaction = L.width, compact_plain(cell, L, [], {}, t, R)
    else:
        L = build_logic(cell, sized, t, R)
    # pin shapes: the metal of each signal or KAPWR pin's net
    for name, pin in L.pins.items():
        if name in L.nets and name not in ("VPWR", "VGND"):
            pin["layers"] = {layer: list(rs) for layer, rs in L.nets[name].items()}
            for layer, rs in L.nets[name].items():
                if layer == "li1" and pin["use"] == "signal":
                    for r in rs:
                        L.shapes.add("li1.pin", *r)
    bad = short_errors(L) or rail_stack_errors(L, t, R) + access_errors(L, t, R)
    if bad:
        raise AltrowError(f"{bad[0]}{f' (and {len(bad) - 1} more)' if len(bad) > 1 else ''}")
    return L
