"""Pin access: the met1 track crossings where a router can drop onto a signal pin.

An access point of pin P is a crossing (x on the template's li1 x tracks, y on its met1 y tracks)
where a whole mcon (ct.1 square) lies inside one of P's li1 rectangles, keeps ct.2 from every mcon of
the cell (or is one of them), and a met1 landing round that mcon (m1.4 all round, m1.5 along x)
keeps m1.2 from every met1 shape of another net."""
from __future__ import annotations

from typing import TYPE_CHECKING

from altrow.rules import RuleTable
from altrow.template import Template

if TYPE_CHECKING:
    from altrow.layout import Layout


def _inside(inner, outer, eps=1e-6) -> bool:
    return (inner[0] >= outer[0] - eps and inner[1] >= outer[1] - eps and
            inner[2] <= outer[2] + eps and inner[3] <= outer[3] + eps)


def _gap(a, b) -> float:
    """Euclidean distance between two rectangles (0 if they touch or overlap)."""
    dx = max(0.0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0.0, max(a[1], b[1]) - min(a[3], b[3]))
    return (dx * dx + dy * dy) ** 0.5


def access_points(L: Layout, t: Template, R: RuleTable, pin: str) -> list[tuple[float, float]]:
    if pin not in L.nets or "li1" not in L.nets[pin]:
        raise ValueError(f"{L.cell}: pin {pin} has no li1")
    m = R("ct.1") / 2
    lx, ly = m + R("m1.5"), m + R("m1.4")
    others = [r for net, layers in L.nets.items() if net != pin for r in layers.get("met1", [])]
    off, pitch = t[f"tracks.li1"]["x"]
    xs, x = [], off
    while x < L.width:
        xs.append(round(x, 4))
        x += pitch
    cuts = [tuple(round(v, 4) for v in c) for c in L.shapes.rects.get("mcon", [])]
    found = []
    for y in t.tracks_y("met1"):
        for x in xs:
            cut = (x - m, y - m, x + m, y + m)
            if not any(_inside(cut, r) for r in L.nets[pin]["li1"]):
                continue
            own = tuple(round(v, 4) for v in cut)
            if any(c != own and _gap(cut, c) < R("ct.2") - 1e-6 for c in cuts):
                continue
            landing = (x - lx, y - ly, x + lx, y + ly)
            if all(_gap(landing, r) >= R("m1.2") - 1e-6 for r in others):
                found.append((x, y))
    return found


def access_errors(L: Layout, t: Template, R: RuleTable) -> list[str]:
    """Each signal pin with fewer access points than the template asks (pins.access_points)."""
    want = int(t["pins.access_points"])
    out = []
    for name, pin in sorted(L.pins.items()):
        if pin.get("use") == "signal":
            got = access_points(L, t, R, name)
            if len(got) < want:
                out.append(f"{L.cell}: pin {name} has {len(got)} met1 access points, under the template's {want} (pins)")
    return out
