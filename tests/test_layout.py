"""The layout step's choices (row flips, alignment, shared contacts) and the pin-access measure,
with unequal values in both orders and cases just past each limit."""
import math

import pytest

from altrow import AltrowError
from altrow.access import access_points
from altrow.layout import Layout, build_layout, close_columns, column_positions, track_ys, vt_clearance
from altrow.primitives import via_stack
from altrow.place import Tok, align, row_tokens
from altrow.retarget import Sized, retarget
from altrow.source import Cell, Device, Port, check_cell
from altrow.template import load_template
from conftest import ROOT, build_cell


def sized(name, pol, d, g, s, nf=1, w=0.42):
    dev = "pfet_01v8_hvt" if pol == "p" else "nfet_01v8"
    return Sized(name, dev, pol, "", False, "data", w, nf, 0.15, d, g, s, "VPB" if pol == "p" else "VNB",
                 dev, w * nf, 0.15, 1.0, 0.02)


def nets(toks):
    return [(t.kind, t.net) if t else None for t in toks]


def test_row_flips_share_diffusion():
    a = sized("A", "n", "X", "I", "VGND")
    b = sized("B", "n", "Y", "X", "VGND")
    toks = row_tokens([a, b])
    assert [t.net for t in toks if t.kind == "C"] == ["X", "VGND", "Y"]        # A flipped to share VGND
    toks = row_tokens([b, a])
    assert [t.net for t in toks if t.kind == "C"] == ["Y", "VGND", "X"]


def test_row_breaks_where_nothing_is_shared():
    a = sized("A", "n", "X", "I", "VGND")
    b = sized("B", "n", "Y", "J", "Z")
    toks = row_tokens([a, b])
    assert [t.kind for t in toks] == ["C", "G", "C", "G", "C", "G", "C"]
    assert toks[3].dev is None                                                   # the empty gate column


def _toks(spec):
    """'C:n G:g ...' to tokens; G:- is an empty gate column."""
    out = []
    for item in spec.split():
        k, n = item.split(":")
        dev = sized("D", "n", "a", n, "b") if k == "G" and n != "-" else None
        out.append(Tok(k, None if n == "-" else n, dev))
    return out


@pytest.mark.parametrize("swap", [False, True])
def test_align_takes_the_narrowest_legal_offset(swap):
    # the gate net B lines up at two offsets; one is narrower
    p = _toks("C:x G:A C:y G:B C:z")
    n = _toks("C:u G:B C:v")
    P, N = (align(p, n, "c") if not swap else align(n, p, "c")[::-1])
    gates = [(a.net if a and a.dev else None, b.net if b and b.dev else None) for a, b in zip(P[1::2], N[1::2])]
    assert ("B", "B") in gates
    assert len(P) == 5


@pytest.mark.parametrize("swap", [False, True])
def test_align_refuses_a_gate_column_of_two_nets(swap):
    p = _toks("C:x G:A C:y")
    n = _toks("C:u G:B C:v")
    P, N = align(p, n, "c") if not swap else align(n, p, "c")
    for a, b in zip(P[1::2], N[1::2]):
        assert not (a and b and a.dev and b.dev and a.net != b.net)
    assert len(P) > 3


def test_align_keeps_vpwr_under_vpwr():
    p = _toks("C:KAPWR G:S C:VPWR G:S C:KAPWR")
    n = _toks("C:VGND G:S C:VPWR")
    P, N = align(p, n, "c")
    for a, b in zip(P[0::2], N[0::2]):
        if b and b.net == "VPWR":
            assert a is None or a.net == "VPWR"


def test_align_fails_when_nothing_fits():
    p = _toks("C:x G:A C:y")
    n = _toks("C:KAPWR G:A C:v")
    with pytest.raises(AltrowError, match="no column alignment"):
        align(p, n, "c")


@pytest.mark.parametrize("order", [["P1", "P2"], ["P2", "P1"]])
def test_shared_contacts_stay_in_the_narrower_finger(order, rules):
    t = load_template(ROOT / "templates" / "src.toml")
    ports = [Port("A", "input"), Port("B", "input"), Port("KAPWR", "inout", "power"),
             Port("VGND", "inout", "ground"), Port("VNB", "inout", "ground"), Port("VPB", "inout", "power"),
             Port("VPWR", "inout", "power"), Port("Y", "output"), Port("Z", "output")]
    c = Cell("altr_t", ports, [
        Device("P1", "pfet_01v8_hvt", 0.95, 0.15, "data", "Y", "A", "KAPWR", "VPB"),
        Device("P2", "pfet_01v8_hvt", 0.42, 0.15, "data", "Z", "B", "KAPWR", "VPB"),
        Device("N1", "nfet_01v8", 0.42, 0.15, "data", "Y", "A", "VGND", "VNB"),
        Device("N2", "nfet_01v8", 0.65, 0.15, "data", "Z", "B", "VGND", "VNB")],
        p_order=order, n_order=["N1", "N2"] if order[0] == "P1" else ["N2", "N1"])
    check_cell(c)
    L = build_layout(c, retarget(c, t, 0.005), t, rules)
    shared = [col for col in L.columns if col["kind"] == "C" and col["p"] == "KAPWR"]
    assert len(shared) == 1
    x = shared[0]["x"]
    pb = t.band("pdiff")[0]
    cuts = [r for r in L.shapes.rects["licon"] if abs((r[0] + r[2]) / 2 - x) < 1e-6 and r[1] >= pb]
    assert cuts and max(r[3] for r in cuts) <= pb + 0.42 - rules("licon.5c") + 1e-9
    nshared = [col for col in L.columns if col["kind"] == "C" and col["n"] == "VGND"]
    xn = nshared[0]["x"]
    nt = t.band("ndiff")[1]
    ncuts = [r for r in L.shapes.rects["licon"] if abs((r[0] + r[2]) / 2 - xn) < 1e-6 and r[3] <= nt]
    assert ncuts and min(r[1] for r in ncuts) >= nt - 0.42 + rules("licon.5c") - 1e-9


# ---- the pin-access measure

def _pin_layout(li, other_met1=None):
    L = Layout("altr_t", "src", 2.76, 2.72)
    L.metal("A", "li1", li)
    if other_met1:
        L.metal("B", "met1", other_met1)
    return L


def test_access_points_just_past_the_li1_edge(rules):
    t = load_template(ROOT / "templates" / "src.toml")
    m = rules("ct.1") / 2
    x = t.track_x("li1", 2)
    L = _pin_layout((x - m, 0.85 - m, x + m, 1.19 + m))
    assert access_points(L, t, rules, "A") == [(x, 0.85), (x, 1.19)]
    L = _pin_layout((x - m, 0.85 - m, x + m, 1.19 + m - 0.005))
    assert access_points(L, t, rules, "A") == [(x, 0.85)]


def test_access_points_just_past_met1_spacing(rules):
    t = load_template(ROOT / "templates" / "src.toml")
    m = rules("ct.1") / 2
    x = t.track_x("li1", 2)
    top = 1.19 + m + rules("m1.4")                     # the landing's top edge at the upper crossing
    li = (x - m, 0.85 - m, x + m, 1.19 + m)
    at = _pin_layout(li, (0.0, top + rules("m1.2"), 2.76, top + rules("m1.2") + 0.14))
    assert len(access_points(at, t, rules, "A")) == 2
    near = _pin_layout(li, (0.0, top + rules("m1.2") - 0.005, 2.76, top + rules("m1.2") + 0.135))
    assert access_points(near, t, rules, "A") == [(x, 0.85)]


def test_close_columns_just_past_met1_spacing(rules):
    """Neighbouring columns are close when two met1 via pads on a trunk, side by side, would break m1.2."""
    pad = via_stack(rules, 0.0, 0.0, "met1", alone=False).rects["met1"][0]
    reach = pad[2] - pad[0] + rules("m1.2")
    assert close_columns([0.0, reach, 2 * reach], rules) == set()
    assert close_columns([0.0, reach - 0.005, 2 * reach], rules) == {0}
    assert close_columns([0.0, reach, 2 * reach - 0.005], rules) == {1}
    assert close_columns([0.0], rules) == set()


def test_access_points_of_a_pin_without_li1_fail(rules):
    t = load_template(ROOT / "templates" / "src.toml")
    L = Layout("altr_t", "src", 2.76, 2.72)
    with pytest.raises(ValueError, match="pin A has no li1"):
        access_points(L, t, rules, "A")


def _interleaved_cell(inputs, order=True):
    """P and N rows of parallel devices whose gates cycle through the inputs twice, so that each
    input joins two poly groups far apart and needs its own trunk across the cell."""
    ports = [Port(n, "input") for n in inputs] + [
        Port("KAPWR", "inout", "power"), Port("VGND", "inout", "ground"), Port("VNB", "inout", "ground"),
        Port("VPB", "inout", "power"), Port("VPWR", "inout", "power"), Port("Y", "output")]
    gates = list(inputs) * 2
    devs = []
    for i, g in enumerate(gates):
        devs.append(Device(f"P{i}", "pfet_01v8_hvt", 0.42, 0.15, "data", "Y", g, "KAPWR", "VPB"))
        devs.append(Device(f"N{i}", "nfet_01v8", 0.42, 0.15, "data", "Y", g, "VGND", "VNB"))
    if not order:
        return Cell("altr_t", ports, devs)
    return Cell("altr_t", ports, devs, p_order=[f"P{i}" for i in range(len(gates))],
                n_order=[f"N{i}" for i in range(len(gates))])


def test_route_of_every_built_cell_keeps_its_rules(built):
    from altrow.route import check_route
    for (tn, name), (cell, sized, L, t) in built.items():
        if cell.kind == "logic":
            assert check_route(L.channel, L.route) == [], (tn, name)


def test_trunks_sit_on_the_template_tracks(rules):
    t = load_template(ROOT / "templates" / "src.toml")
    c = _interleaved_cell(["A", "B"])
    check_cell(c)
    L = build_layout(c, retarget(c, t, 0.005), t, rules)
    ys = set(track_ys(t, rules))
    for net in ("A", "B"):
        trunks = {round((r[1] + r[3]) / 2, 3) for r in L.nets[net]["met1"] if r[2] - r[0] > 0.5}
        assert trunks and trunks <= ys


@pytest.mark.parametrize("inputs,left_out", [("ABCDEFG", "E, F, G"), ("GFEDCBA", "A, B, C")])
def test_tracks_running_out_name_the_nets(inputs, left_out, rules):
    t = load_template(ROOT / "templates" / "src.toml")
    c = _interleaved_cell(list(inputs))
    check_cell(c)
    with pytest.raises(AltrowError, match=rf"altr_t: nets {left_out}: need 8 tracks, the channel has 6, after 4 empty columns \(router\)$"):
        build_layout(c, retarget(c, t, 0.005), t, rules)


def test_src_tracks_between_the_rails(rules):
    t = load_template(ROOT / "templates" / "src.toml")
    assert track_ys(t, rules) == [2.21, 1.87, 1.53, 1.19, 0.85, 0.51]


# ---- implants where Vt differs

def _vt(name, vt, l):
    s = sized(name, "n", "a", "g", "b")
    return Sized(name, s.device, s.polarity, vt, False, "data", 0.42, 1, l, "a", "g", "b", "VNB", s.device, 0.42, l, 1.0, 0.02)


@pytest.mark.parametrize("swap", [False, True])
def test_vt_clearance_takes_the_greatest_pair(swap, rules):
    gap = rules("lvtn.4b") + rules("lvtn.9") + rules("hvtp.3")
    left = [_vt("a", "lvtn", 0.15), _vt("b", "lvtn", 0.5)]
    right = [_vt("c", "hvtp", 0.15)]
    if swap:
        left, right = right, left[::-1]
    assert vt_clearance(left, right, gap) == pytest.approx(0.25 + 0.075 + gap)
    assert vt_clearance([_vt("a", "lvtn", 0.15)], [_vt("c", "", 0.15)], gap) == 0.0


def _mixed_vt_cell(p_type, n_type, wp=0.42, wn=0.42):
    ports = [Port("A", "input"), Port("VGND", "inout", "ground"), Port("VNB", "inout", "ground"),
             Port("VPB", "inout", "power"), Port("VPWR", "inout", "power"), Port("Y", "output"), Port("Z", "output")]
    return Cell("altr_t", ports, [
        Device("P1", p_type, wp, 0.15, "data", "Y", "A", "VPWR", "VPB"),
        Device("N1", n_type, wn, 0.15, "data", "Y", "A", "VGND", "VNB"),
        Device("P2", "pfet_01v8_hvt", 0.42, 0.5, "keeper", "Z", "Y", "VPWR", "VPB"),
        Device("N2", "nfet_01v8", 0.42, 0.5, "keeper", "Z", "Y", "VGND", "VNB")])


def test_low_vt_gate_stands_clear_of_an_hvt_gate(rules):
    t = load_template(ROOT / "templates" / "src.toml")
    c = _mixed_vt_cell("pfet_01v8", "nfet_01v8_lvt")
    L = build_layout(c, retarget(c, t, 0.005), t, rules)
    hvtp = L.shapes.rects["hvtp"]
    # the kit's Magic deck: a low-Vt gate 0.74 from an hvt gate (lvtn.4b + lvtn.9 + hvtp.3), here
    # on the square measure, which is the stricter
    inside = lambda g, rs: any(r[0] <= g[0] and g[2] <= r[2] and r[1] <= g[1] and g[3] <= r[3] for r in rs)
    gate = [(max(p[0], d[0]), max(p[1], d[1]), min(p[2], d[2]), min(p[3], d[3]))
            for p in L.shapes.rects["poly"] for d in L.shapes.rects["diff"]
            if p[0] < d[2] and d[0] < p[2] and p[1] < d[3] and d[1] < p[3]]
    low = [g for g in gate if inside(g, L.shapes.rects["lvtn"])]
    high = [g for g in gate if inside(g, hvtp)]
    assert low and high
    for a in low:
        for b in high:
            assert max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3]) >= 0.74 - 1e-9
    strip = t.band("hvtp_strip")
    assert (0.0, strip[0], L.width, strip[1]) in hvtp
    for r in L.shapes.rects["lvtn"]:
        assert r[1] >= rules("lvtn.2") / 2 - 1e-9
        for h in hvtp:
            dx = max(h[0] - r[2], r[0] - h[2], 0.0)
            dy = max(h[1] - r[3], r[1] - h[3], 0.0)
            assert (dx * dx + dy * dy) ** 0.5 >= rules("lvtn.9") - 1e-9


def test_hvt_only_cells_keep_the_whole_hvtp_band(rules):
    t = load_template(ROOT / "templates" / "src.toml")
    c = _mixed_vt_cell("pfet_01v8_hvt", "nfet_01v8")
    L = build_layout(c, retarget(c, t, 0.005), t, rules)
    band = (0.0, t.band("hvtp")[0], L.width, t.band("hvtp")[1])
    assert band in L.shapes.rects["hvtp"]
    assert all(r[0] >= band[0] and r[2] <= band[2] and r[1] >= band[1] - 0.18 for r in L.shapes.rects["hvtp"])


@pytest.mark.parametrize("wp,wn,ok", [(0.675, 0.42, True), (0.68, 0.42, False), (0.675, 0.425, False)])
def test_src_fingers_just_past_the_mixed_vt_bands(wp, wn, ok, rules):
    t = load_template(ROOT / "templates" / "src.toml")
    c = _mixed_vt_cell("pfet_01v8", "nfet_01v8_lvt", wp, wn)
    if ok:
        build_layout(c, retarget(c, t, 0.005), t, rules)
    else:
        with pytest.raises(AltrowError, match="under the least modelled width"):
            retarget(c, t, 0.005)


@pytest.mark.parametrize("mirror", [False, True])
def test_widening_aims_at_the_densest_column(mirror):
    from altrow.layout import densest_column
    from altrow.route import Channel, Terminal
    spans = [("A", 0, 6), ("B", 1, 5), ("C", 2, 3)]          # three nets cover columns 2 and 3
    if mirror:
        spans = [(n, 9 - b, 9 - a) for n, a, b in spans]
    terms = [Terminal(n, c, "top" if k == 0 else "bottom") for n, a, b in spans for k, c in enumerate((a, b))]
    ch = Channel(10, 6, terms)
    assert densest_column(ch) == (6 if mirror else 2)


@pytest.mark.parametrize("reverse", [False, True])
def test_pin_access_takes_the_two_free_tracks_nearest_the_pad(reverse):
    from altrow.layout import free_tracks, nearest_two
    from altrow.route import Route
    ys = [2.21, 1.87, 1.53, 1.19, 0.85, 0.51]
    segments = [("X", 3, 0, 9), ("Y", 1, 2, 4), ("A", 4, 0, 9)]
    rt = Route(segments[::-1] if reverse else segments, [("Z", 4, 2)], [], 5)
    free = free_tracks(rt, "A", 4, list(range(6)))
    assert free == [0, 4, 5]                       # 1 and 3 carry other nets, 2 has Z's via
    assert nearest_two(free[::-1] if reverse else free, ys, 1.16) == [4, 5]
    assert nearest_two([0, 5], ys, 1.36) == [0, 5]


def _implant_layout(t, lvtn_x0, hvtp_x1):
    """A frame with one lvt box and one hvt box, the hvt box kept clear of any P gate."""
    L = Layout("altr_t", "src", 6.44, t.height)
    L.shapes.add("lvtn", lvtn_x0, 0.37 - 0.18, lvtn_x0 + 0.51, 1.065)
    L.shapes.add("hvtp", 1.0, 1.305, hvtp_x1, 2.2)
    return L


@pytest.mark.parametrize("closer,ok", [(0.0, True), (0.005, False)])
def test_lvtn_just_past_its_spacing_to_hvtp(closer, ok, rules):
    from altrow.layout import vt_implants
    t = load_template(ROOT / "templates" / "src.toml")
    # the hvtp piece runs down to its own bottom at 1.305 (a finger too wide for the hvt band),
    # 0.24 over the lvtn top at 1.065; at dx the corners are just lvtn.9 apart
    dy = min(t.band("hvtp")[0], 1.305) - 1.065
    dx = math.ceil(((rules("lvtn.9") ** 2 - dy ** 2) ** 0.5) / 0.005 - 1e-9) * 0.005
    L = _implant_layout(t, round(2.0 + dx - closer, 3), 2.0)
    if ok:
        vt_implants(L, [None] * 3, [None] * 3, [0.0] * 3, t, rules, True)
    else:
        with pytest.raises(AltrowError, match="within lvtn.9 of hvtp"):
            vt_implants(L, [None] * 3, [None] * 3, [0.0] * 3, t, rules, True)


@pytest.mark.parametrize("space,ok", [(0.18, True), (0.175, False)])
def test_hvtp_just_past_its_spacing_to_a_plain_pfet_gate(space, ok, rules):
    from altrow.layout import vt_implants
    from altrow.place import Tok
    t = load_template(ROOT / "templates" / "src.toml")
    gate = _vt("PG", "", 0.15)
    gx = 3.0
    # an hvt box whose right edge, once the piece is drawn, stands `space` left of the gate
    L = Layout("altr_t", "src", 6.44, t.height)
    L.shapes.add("hvtp", 1.0, 1.305, round(gx - 0.075 - space, 3), 2.2)
    P = [None, Tok("G", "g", gate), None]
    if ok:
        vt_implants(L, P, [None] * 3, [0.0, gx, 0.0], t, rules, True)
    else:
        with pytest.raises(AltrowError, match="hvtp within hvtp.4 of its gate"):
            vt_implants(L, P, [None] * 3, [0.0, gx, 0.0], t, rules, True)


# ---- a gate beside a wider device's diffusion

def _row_of_two(l, w_left, w_right, mirror=False):
    """Two P devices sharing a contact: a gate of length l and width w_left, then one of L 0.15 and
    width w_right; mirror puts them the other way round."""
    a = Sized("A", "pfet_01v8_hvt", "p", "", False, "data", w_left, 1, l, "m", "ga", "s", "VPB",
              "pfet_01v8_hvt", w_left, l, 1.0, 0.02)
    b = Sized("B", "pfet_01v8_hvt", "p", "", False, "data", w_right, 1, 0.15, "d", "gb", "m", "VPB",
              "pfet_01v8_hvt", w_right, 0.15, 1.0, 0.02)
    P = [Tok("C", "s"), Tok("G", "ga", a), Tok("C", "m"), Tok("G", "gb", b), Tok("C", "d")]
    return (P[::-1] if mirror else P), [None] * 5


@pytest.mark.parametrize("mirror", [False, True])
def test_gate_keeps_poly4_from_a_wider_neighbours_diffusion(mirror, rules):
    """One site holds the gate only while l / 2 + poly.4 + the diffusion's half width round a
    contact fits in it; just past that, two; a neighbour no wider needs none of it."""
    t = load_template(ROOT / "templates" / "src.toml")
    hw = rules("licon.1") / 2 + rules("licon.5a")
    l_fit = 2 * (t.site - rules("poly.4") - hw)
    gate, contact = (1, 2) if not mirror else (3, 2)

    def sites(l, w_right):
        xs = column_positions(*_row_of_two(l, 0.47, w_right, mirror), t, rules)
        return round(abs(xs[contact] - xs[gate]) / t.site)

    assert sites(l_fit, 1.0) == 1
    assert sites(l_fit + 0.01, 1.0) == 2
    assert sites(l_fit + 0.01, 0.47) == 1


def _covered(rects, x0, y0, x1, y1):
    """Whether the union of rects covers the box, by its x intervals at every y boundary."""
    ys = sorted({y0, y1} | {v for r in rects for v in (r[1], r[3]) if y0 < v < y1})
    for lo, hi in zip(ys, ys[1:]):
        spans = sorted((r[0], r[2]) for r in rects if r[1] <= lo and r[3] >= hi)
        reach = x0
        for a, b in spans:
            if a > reach + 1e-9:
                break
            reach = max(reach, b)
        if reach < x1 - 1e-9:
            return False
    return True


@pytest.mark.parametrize("tn", ["src", "hv"])
@pytest.mark.parametrize("case", ["altr_fx_tgms_fmn1_on_fmx", "altr_fx_p_row_short"])
def test_the_n_well_spans_the_cell_whatever_its_rows(rules, tn, case):
    # design review, S27: the TGMS flop with FMN1's gate on FMX (its N row ends short of its P row
    # in src), and an inverter whose P row ends short of its N row
    t = load_template(ROOT / "templates" / f"{tn}.toml")
    c, s, L = build_cell(ROOT / "tests" / "cases" / "cells" / f"{case}.py", t, rules)
    nw, side = t.band("nwell"), t["bands.nwell_side"]
    pdiff = [r for r in L.shapes.rects["diff"] if r[1] >= nw[0]]
    ndiff = [r for r in L.shapes.rects["diff"] if r[3] <= nw[0]]
    if case == "altr_fx_p_row_short":       # the case holds what it is for: its P row ends short
        assert (min(r[0] for r in pdiff), max(r[2] for r in pdiff)) != (min(r[0] for r in ndiff), max(r[2] for r in ndiff))
    wells = L.shapes.rects["nwell"]
    assert _covered(wells, -side, nw[0], L.width + side, nw[1]), (tn, case, wells)
    for r in L.shapes.rects["diff"]:
        if r[1] >= nw[0]:
            assert _covered(wells, r[0], r[1], r[2], r[3]), (tn, case, r)


def test_the_n_well_check_sees_a_gap():
    assert _covered([(0, 0, 1, 1), (1, 0, 2, 1)], 0, 0, 2, 1)
    assert not _covered([(0, 0, 1, 1), (1.005, 0, 2, 1)], 0, 0, 2, 1)
    assert not _covered([(0, 0, 2, 0.5)], 0, 0, 2, 1)


def test_a_wide_hv_cell_holds_its_own_tap_pair(rules):
    # design review, S17 and S20: past about 29 um an hv cell's middle lies beyond the latch-up
    # reach of the taps beside it, so it must hold an n-tap and a p-tap near its middle
    t = load_template(ROOT / "templates" / "hv.toml")
    c, s, L = build_cell(ROOT / "tests" / "cases" / "cells" / "altr_fx_wide_hv.py", t, rules)
    assert L.width > 2 * t["tap.max_distance"] - 1.0
    nw = t.band("nwell")[0]
    middle = [r for r in L.shapes.rects.get("tap", []) if abs((r[0] + r[2]) / 2 - L.width / 2) < L.width / 4]
    assert any(r[1] >= nw for r in middle) and any(r[3] <= nw for r in middle), middle
