"""Part 1, device primitives: fingered FET, contact row, tap and via stack. Each is a function
of the rule table and its arguments; it returns plain shapes (layer -> rectangles, um) and the
terminals that the next step wires. Every distance comes from the rule table by the kit's name."""
from __future__ import annotations

import math
from collections import defaultdict
from dataclasses import dataclass, field

from altrow import AltrowError
from altrow.rules import RuleTable

Rect = tuple[float, float, float, float]


def snap(v: float, grid: float = 0.005) -> float:
    """Round to the grid; an x that hangs on a column keeps its anchor (the compactor's Pos)."""
    out = round(round(v / grid) * grid, 4)
    anchor = getattr(v, "anchor", None)
    return type(v)(out, anchor) if anchor is not None else out


def snap_up(v: float, grid: float = 0.005) -> float:
    """Round up to the grid: for extents that must reach a least area or width."""
    return round(math.ceil(v / grid - 1e-9) * grid, 4)


@dataclass
class Shapes:
    rects: dict[str, list[Rect]] = field(default_factory=lambda: defaultdict(list))

    def add(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> Rect:
        if x1 <= x0 or y1 <= y0:
            raise AltrowError(f"empty shape on {layer}: {x0, y0, x1, y1}")
        r = (snap(x0), snap(y0), snap(x1), snap(y1))
        self.rects[layer].append(r)
        return r

    def merge(self, other: "Shapes") -> None:
        for layer, rs in other.rects.items():
            self.rects[layer].extend(rs)


def contact_row(R: RuleTable, x: float, y0: float, y1: float, under: str,
                keep: tuple[float, float] | None = None) -> tuple[Shapes, Rect]:
    """A column of licon centred on x over diffusion or tap spanning [y0, y1]; returns the contacts
    and the li1 strap that covers them, one contact wide (licon.1) with li.5 past the row's ends,
    as the kit draws its straps. Where `keep` is given and the diffusion holds a contact there,
    the strap stays within it (clear of the poly contacts' li1), with as many contacts as fit."""
    w, sp = R("licon.1"), R("licon.2")
    end = R("licon.5c") if under == "diff" else R("licon.7")   # enclosure at the row's ends
    lo, hi = y0 + end, y1 - end
    if keep is not None:
        k0, k1 = max(lo, keep[0] + R("li.5")), min(hi, keep[1] - R("li.5"))
        if k1 - k0 >= w - 1e-9:
            lo, hi = k0, k1
    avail = hi - lo
    n = int(math.floor((avail + sp) / (w + sp) + 1e-9))
    if n < 1:
        raise AltrowError(f"contact row at x={x:g}: {under} of {y1 - y0:g} holds no contact (licon.1, licon.5c/licon.7)")
    span = n * w + (n - 1) * sp
    start = snap(lo + (avail - span) / 2)
    s = Shapes()
    for i in range(n):
        yb = start + i * (w + sp)
        s.add("licon", x - w / 2, yb, x + w / 2, yb + w)
    li = (snap(x - w / 2), snap(start - R("li.5")), snap(x + w / 2), snap(start + span + R("li.5")))
    return s, li


def strap_errors(R: RuleTable, li: Rect, cuts: list[Rect]) -> list[str]:
    """An li1 strap against the contacts it covers: li.1 wide, every contact inside it, and li.5
    past the row at both ends (a strap one contact wide has nothing to spare sideways)."""
    out = []
    if li[2] - li[0] < R("li.1") - 1e-9:
        out.append(f"li1 strap at x {li[0]:g} is {li[2] - li[0]:.3f} wide, under li.1 ({R('li.1'):g})")
    if not cuts:
        return out
    lo, hi = min(c[1] for c in cuts), max(c[3] for c in cuts)
    if any(c[0] < li[0] - 1e-9 or c[2] > li[2] + 1e-9 for c in cuts):
        out.append(f"li1 strap at x {li[0]:g} does not cover its contacts sideways")
    for end, gap in (("bottom", lo - li[1]), ("top", li[3] - hi)):
        sideways = min(min(c[0] for c in cuts) - li[0], li[2] - max(c[2] for c in cuts))
        if gap < R("li.5") - 1e-9 and sideways < R("li.5") - 1e-9:
            out.append(f"li1 strap at x {li[0]:g} ends {gap:.3f} past its contacts at the {end}, under li.5 "
                       f"({R('li.5'):g})")
    return out


def diff_half_width(R: RuleTable) -> float:
    """Half the x extent of diffusion around a contact column (licon.1 / 2 + licon.5a)."""
    return R("licon.1") / 2 + R("licon.5a")


def fingered_fet(R: RuleTable, gates_x: list[float], contacts_x: list[float], l: float, w: float,
                 y0: float, thick: bool, vt: str, polarity: str, poly_to: tuple[float, float]) -> Shapes:
    """A fingered FET: diffusion from the first contact column to the last, one poly gate of
    length l per finger at gates_x, from the diffusion's far end (poly.8) to poly_to (the
    channel), and the device's Vt implant over its gates. The diffusion band is [y0, y0 + w]."""
    if w < R("difftap.2") - 1e-9:
        raise AltrowError(f"fingered FET: W {w:g} under the least transistor width {R('difftap.2'):g} (difftap.2)")
    least_l = R("hvpoly.13") if thick else R("poly.1a")
    if l < least_l - 1e-9:
        raise AltrowError(f"fingered FET: L {l:g} under {least_l:g} ({'hvpoly.13' if thick else 'poly.1a'})")
    hw = diff_half_width(R)
    s = Shapes()
    x0, x1 = min(contacts_x) - hw, max(contacts_x) + hw
    for g in gates_x:
        if g - l / 2 - R("poly.7") < x0 - 1e-9 or g + l / 2 + R("poly.7") > x1 + 1e-9:
            raise AltrowError(f"fingered FET: diffusion ends within poly.7 of the gate at x={g:g}")
    s.add("diff", x0, y0, x1, y0 + w)
    y1 = y0 + w
    for g in gates_x:
        if polarity == "p":
            s.add("poly", g - l / 2, poly_to[0], g + l / 2, y1 + R("poly.8"))
        else:
            s.add("poly", g - l / 2, y0 - R("poly.8"), g + l / 2, poly_to[1])
    if vt:
        enc = R("hvtp.3") if vt == "hvtp" else R("lvtn.4b")
        s.add(vt, min(gates_x) - l / 2 - enc, y0 - enc, max(gates_x) + l / 2 + enc, y1 + enc)
    return s


def poly_contact(R: RuleTable, x: float, y0: float, l: float) -> tuple[Shapes, Rect]:
    """A poly contact centred on x with its licon bottom at y0: licon, the poly pad around it
    (licon.8, and licon.8a sideways) as wide as the gate at least, and its li1 pad (li.5 up
    and down). Returns the shapes and the li1 pad."""
    w = R("licon.1")
    s = Shapes()
    s.add("licon", x - w / 2, y0, x + w / 2, y0 + w)
    px = max(w / 2 + R("licon.8a"), l / 2)
    s.add("poly", x - px, y0 - R("licon.8"), x + px, y0 + w + R("licon.8"))
    li = (snap(x - w / 2), snap(y0 - R("li.5")), snap(x + w / 2), snap(y0 + w + R("li.5")))
    return s, li


def tap(R: RuleTable, kind: str, x: float, y0: float, y1: float) -> tuple[Shapes, Rect]:
    """A tap column: n+ (kind 'n') or p+ ('p') tap of one contact's width at x over [y0, y1],
    contacted (licon.7 at its ends); returns the shapes and the li1 strap."""
    w = R("licon.1")
    if w < R("difftap.1"):
        raise AltrowError("tap: narrower than difftap.1")
    s = Shapes()
    s.add("tap", x - w / 2, y0, x + w / 2, y1)
    c, li = contact_row(R, x, y0, y1, "tap")
    s.merge(c)
    return s, li


def via_stack(R: RuleTable, x: float, y: float, top: str, alone: bool = True) -> Shapes:
    """Stacked contacts from li1 up to `top` (met1 or met2) centred at (x, y), each metal pad
    enclosing its cuts by the rule table's enclosures. A met1 pad keeps m1.5 along x, as the kit's
    L1M1_PR; one that stands alone is stretched along x to the least area (m1.6), while one on a
    trunk or a bar takes its area from that."""
    s = Shapes()
    m = R("ct.1") / 2
    s.add("mcon", x - m, y - m, x + m, y + m)
    # met1 over mcon: m1.4 all round, m1.5 one way (x)
    ex, ey = m + R("m1.5"), m + R("m1.4")
    if top == "met2":
        v = R("via.1a") / 2
        ex, ey = max(ex, v + R("via.5a")), max(ey, v + R("via.4a"))
    if alone or top == "met2":
        ex = max(ex, snap_up(R("m1.6") / (4 * ey)))
    s.add("met1", x - ex, y - ey, x + ex, y + ey)
    if top == "met2":
        s.add("via", x - v, y - v, x + v, y + v)
        mx, my = v + R("m2.4"), v + R("m2.5")
        my = max(my, snap_up(R("m2.6") / (4 * mx)))
        s.add("met2", x - mx, y - my, x + mx, y + my)
    elif top != "met1":
        raise AltrowError(f"via stack: no stack to {top}")
    return s
