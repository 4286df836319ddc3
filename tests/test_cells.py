"""Every built cell, in both templates: sites, tracks, pins, supplies."""
import re

import pytest

from altrow.access import access_points
from altrow.views.cdl import cdl_text
from altrow.views.lef import lef_text
from conftest import ROOT, TEMPLATES

LAYERS_UP = [("tap", "licon"), ("diff", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"),
             ("met1", "via"), ("via", "met2")]


def _touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def connected(L, start_layer, start_rect, goal_layer):
    """Rectangles of goal_layer reached from start_rect through the contact layers (a small
    connectivity walk over the drawn shapes, for tests)."""
    rects = L.shapes.rects
    seen = {(start_layer, start_rect)}
    todo = [(start_layer, start_rect)]
    pairs = LAYERS_UP + [(b, a) for a, b in LAYERS_UP] + [(l, l) for l in ("li1", "met1", "met2")]
    while todo:
        layer, r = todo.pop()
        for a, b in pairs:
            if a != layer:
                continue
            for q in rects.get(b, []):
                if (b, q) not in seen and _touch(r, q):
                    seen.add((b, q))
                    todo.append((b, q))
    return [r for l, r in seen if l == goal_layer]


def test_width_is_whole_sites(built):
    for (tn, name), (c, s, L, t) in built.items():
        n = L.width / t.site
        assert abs(n - round(n)) < 1e-6, (tn, name, L.width)
        assert L.height == t.height


@pytest.mark.parametrize("tn, name", [(tn, p.stem) for tn in TEMPLATES
                                      for p in sorted((ROOT / "cells").glob("altr_*.py"))])
def test_every_signal_pin_has_two_access_points(built, rules, tn, name):
    c, s, L, t = built[(tn, name)]
    for p in c.ports:
        if p.use == "signal":
            pts = access_points(L, t, rules, p.name)
            assert len(pts) >= t["pins.access_points"], (tn, name, p.name, pts)


def test_kapwr_on_met2_and_on_no_rail(built):
    for (tn, name), (c, s, L, t) in built.items():
        if "KAPWR" not in c.port_names:
            assert "KAPWR" not in L.nets
            continue
        pin = L.pins["KAPWR"]["layers"]
        assert pin.get("met2"), (tn, name)
        for layer, rs in L.nets["KAPWR"].items():
            for r in rs:
                assert r[0] > 0 and r[2] < L.width, (tn, name, layer, r)          # never reaches a side
                rail = t["rails.width"] / 2
                assert r[1] > rail and r[3] < L.height - rail, (tn, name, layer, r)  # clear of both rails
        # the met2 pin sits on a met2 track
        for r in pin["met2"]:
            xc = (r[0] + r[2]) / 2
            off, pitch = t["tracks.met2"]["x"]
            assert abs(((xc - off) / pitch) - round((xc - off) / pitch)) < 1e-6, (tn, name, xc)


def test_rails_are_vpwr_and_vgnd_only(built):
    for (tn, name), (c, s, L, t) in built.items():
        rail = t["rails.width"] / 2
        for net, layers in L.nets.items():
            for r in layers.get("met1", []):
                full = r[0] <= 0 and r[2] >= L.width
                if full:
                    assert net in ("VPWR", "VGND"), (tn, name, net)
                    assert any(r[1] == pytest.approx(a) and r[3] == pytest.approx(b)
                               for a, b in ((-rail, rail), (L.height - rail, L.height + rail))), (tn, name, r)


def test_tap_ntap_is_on_kapwr_and_ptap_on_vgnd(built):
    for tn in ("src", "hv"):
        c, s, L, t = built[(tn, "altr_tap_1")]
        nw = t.band("nwell")
        taps = L.shapes.rects["tap"]
        ntap = [r for r in taps if r[1] >= nw[0]]
        ptap = [r for r in taps if r[3] <= nw[0]]
        assert len(ntap) == 1 and len(ptap) == 1
        met2 = connected(L, "tap", ntap[0], "met2")
        assert met2 and all(r in L.nets["KAPWR"]["met2"] for r in met2)
        assert any(any(_touch(r, q) for q in L.shapes.rects["met2.pin"]) for r in met2)
        li = connected(L, "tap", ptap[0], "li1")
        assert any(r in L.nets["VGND"]["li1"] for r in li)
        assert not connected(L, "tap", ptap[0], "met2")
        # the n-tap never reaches the VPWR rail
        assert not any(r in L.nets["VPWR"].get("met1", []) for r in connected(L, "tap", ntap[0], "met1"))


def test_header_and_bleeder_connect_as_drawn(built):
    for tn in ("src", "hv"):
        c, s, L, t = built[(tn, "altr_hdrsw_4")]
        # every P contact column reaches either the KAPWR pin or the VPWR rail, never both
        for col in L.columns:
            if col["kind"] == "C" and col["p"]:
                assert col["p"] in ("KAPWR", "VPWR")
            if col["kind"] == "C" and col["n"]:
                assert col["n"] in ("VPWR", "VGND")
            if col["kind"] == "C" and col["n"] == "VPWR":
                assert col["p"] in ("VPWR", None)


def test_cdl_ports_follow_the_lef(built):
    for (tn, name), (c, s, L, t) in built.items():
        cdl = cdl_text(c, s, tn, "make")
        lef = lef_text(c, L, t, "make")
        ports = re.search(r"^\.subckt \S+ (.*)$", cdl, re.M).group(1).split()
        pins = re.findall(r"^  PIN (\S+)", lef, re.M)
        assert ports == sorted(pins), (tn, name)
        assert cdl.startswith(f"* {name} ({tn}): generated by `make`")
        assert lef.startswith(f"# {name} ({tn}): generated by `make`")
