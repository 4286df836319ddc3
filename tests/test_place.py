"""Placement: Euler orders, given orders, pairing, widening."""
import dataclasses

import pytest

from altrow import AltrowError
from altrow.layout import build_layout
from altrow.place import _supply_ok, breaks, least_breaks, place, widen
from altrow.retarget import Sized, retarget
from altrow.source import load_cell
from altrow.template import load_template
from conftest import ROOT


def sized(name, pol, d, g, s, nf=1, vt=""):
    dev = "pfet_01v8" if pol == "p" else "nfet_01v8"
    return Sized(name, dev, pol, vt, False, "data", 0.42, nf, 0.15, d, g, s, "VPB" if pol == "p" else "VNB",
                 dev, 0.42 * nf, 0.15, 1.0, 0.02)


def inverter(name, a, y):
    return [sized(f"P{name}", "p", y, a, "VPWR"), sized(f"N{name}", "n", y, a, "VGND")]


def row(devs, pol):
    return [d for d in devs if d.polarity == pol]


def gate_order(toks):
    return [t.dev.name for t in toks[1::2] if t and t.dev]


def columns(P, N):
    """(P device, N device) of every gate column."""
    return [(p.dev.name if p and p.dev else None, n.dev.name if n and n.dev else None) for p, n in zip(P[1::2], N[1::2])]


def check_placement(P, N, devices):
    """Every finger once, diffusion on both sides of it, one gate net a column, supplies on their rails."""
    assert len(P) == len(N) and len(P) % 2 == 1
    for toks, pol in ((P, "p"), (N, "n")):
        count = {}
        for i in range(1, len(toks), 2):
            t = toks[i]
            if t and t.dev:
                count[t.dev.name] = count.get(t.dev.name, 0) + 1
                nets = {toks[i - 1].net, toks[i + 1].net}
                assert nets == {t.dev.s, t.dev.d}
        assert count == {d.name: d.nf for d in row(devices, pol)}
        for i in range(0, len(toks), 2):
            near = [j for j in (i - 1, i + 1) if 0 <= j < len(toks) and toks[j] and toks[j].dev]
            assert (toks[i] is not None and toks[i].net is not None) == bool(near)
    for p, n in zip(P[1::2], N[1::2]):
        if p and n and p.dev and n.dev:
            assert p.net == n.net
    for p, n in zip(P[0::2], N[0::2]):
        assert _supply_ok(p.net if p else None, n.net if n else None)


# ---- textbook networks

def nand(k):
    ins = "ABC"[:k]
    devs = [sized(f"P{a}", "p", "Y", a, "VPWR") for a in ins]
    chain = ["Y"] + [f"n{i}" for i in range(1, k)] + ["VGND"]
    devs += [sized(f"N{a}", "n", chain[i], a, chain[i + 1]) for i, a in enumerate(ins)]
    return devs


def aoi21():
    return [sized("PA1", "p", "p1", "A1", "VPWR"), sized("PA2", "p", "p1", "A2", "VPWR"),
            sized("PB1", "p", "Y", "B1", "p1"),
            sized("NA1", "n", "Y", "A1", "n1"), sized("NA2", "n", "n1", "A2", "VGND"),
            sized("NB1", "n", "Y", "B1", "VGND")]


def aoi22():
    # Y = !(A.B + C.D); B A C D runs through both rows
    return [sized("PA", "p", "p1", "A", "VPWR"), sized("PB", "p", "p1", "B", "VPWR"),
            sized("PC", "p", "Y", "C", "p1"), sized("PD", "p", "Y", "D", "p1"),
            sized("NA", "n", "Y", "A", "n1"), sized("NB", "n", "n1", "B", "VGND"),
            sized("NC", "n", "Y", "C", "n2"), sized("ND", "n", "n2", "D", "VGND")]


def three_inverters():
    # each row is a star: VPWR (VGND) of degree 3 and X, Y, Z of degree 1, so four odd nets,
    # two trails and one break a row
    return inverter("1", "A", "X") + inverter("2", "B", "Y") + inverter("3", "C", "Z")


@pytest.mark.parametrize("network,least,width", [
    (nand(2), 0, 2), (nand(3), 0, 3), (aoi21(), 0, 3), (aoi22(), 0, 4), (three_inverters(), 1, 4)])
def test_euler_order_reaches_the_least_breaks(network, least, width):
    """The derived order has the least breaks the row graphs allow, and no wider than the devices need."""
    assert least_breaks(row(network, "p")) == least
    assert least_breaks(row(network, "n")) == least
    for devices in (network, network[::-1]):
        P, N = place("altr_t", devices, None, None)
        check_placement(P, N, devices)
        assert breaks(P, N) == (least, least)
        assert len(P) == 2 * width + 1


def test_least_breaks_counts_every_finger():
    # a two-finger device is a double edge: Y and VPWR stay even
    assert least_breaks([sized("P1", "p", "Y", "A", "VPWR", nf=2), sized("P2", "p", "Z", "B", "VPWR")]) == 0
    assert least_breaks([sized("P1", "p", "Y", "A", "VPWR", nf=2), sized("P2", "p", "Z", "B", "W")]) == 1
    assert least_breaks([]) == 0


def test_folded_pairs_leave_their_shorter_row_empty_at_the_ends():
    # a NAND3 with two-finger PA and PC: the N stack runs through only if NA and NC stand on the
    # inner side of their columns, so the empty N slots fall at the two ends
    devices = [sized("PA", "p", "Y", "A", "VPWR", nf=2), sized("PB", "p", "Y", "B", "VPWR"),
               sized("PC", "p", "Y", "C", "VPWR", nf=2),
               sized("NA", "n", "Y", "A", "n2"), sized("NB", "n", "n2", "B", "n1"), sized("NC", "n", "n1", "C", "VGND")]
    for listing in (devices, devices[::-1]):
        P, N = place("altr_t", listing, None, None)
        check_placement(P, N, listing)
        assert breaks(P, N) == (0, 0) and len(P) == 11
        cols = columns(P, N)
        assert {cols[0], cols[-1]} == {("PA", None), ("PC", None)}


def test_supplies_reach_their_rails():
    # of the four flips that join the two columns, only Y over V keeps VGND in the P row and
    # VPWR in the N row off the other row's nets
    devices = [sized("PG", "p", "VGND", "B", "Y"), sized("NB", "n", "VPWR", "C", "V")]
    for listing in (devices, devices[::-1]):
        P, N = place("altr_t", listing, None, None)
        check_placement(P, N, listing)
        assert len(P) == 5
        assert (P[2].net, N[2].net) == ("Y", "V")


# ---- given orders

@pytest.mark.parametrize("order", [["P1", "P2"], ["P2", "P1"]])
def test_given_order_is_kept(order):
    devices = inverter("1", "A", "X") + inverter("2", "X", "Y")
    n_order = ["N" + name[1:] for name in order]
    P, N = place("altr_t", devices, order, n_order)
    check_placement(P, N, devices)
    assert gate_order(P) == order
    assert gate_order(N) == n_order
    assert breaks(P, N) == (0, 0)


def nand2_inverter():
    # Y = !(A.B) drives the inverter C: A B C runs through both rows; A C B breaks both
    return [sized("PA", "p", "Y", "A", "VPWR"), sized("PB", "p", "Y", "B", "VPWR"),
            sized("PC", "p", "Z", "Y", "VPWR"),
            sized("NA", "n", "Y", "A", "n1"), sized("NB", "n", "n1", "B", "VGND"),
            sized("NC", "n", "Z", "Y", "VGND")]


def test_derived_order_takes_the_narrower_of_two_orders():
    devices = nand2_inverter()
    P, N = place("altr_t", devices, ["PA", "PC", "PB"], ["NA", "NC", "NB"])
    assert len(P) == 9 and breaks(P, N) == (1, 1)
    found = []
    for listing in (devices, devices[::-1]):
        P, N = place("altr_t", listing, None, None)
        check_placement(P, N, listing)
        assert len(P) == 7 and breaks(P, N) == (0, 0)
        found.append((columns(P, N), [t.net if t else None for t in P], [t.net if t else None for t in N]))
    assert found[0] == found[1]


# ---- pairing

@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("reverse", [False, True])
def test_pairs_share_their_drain(swap, reverse):
    """Of two P and two N devices on one gate, each P device stands over the N device on its drain."""
    y, z = ("Z", "Y") if swap else ("Y", "Z")
    devices = [sized("P1", "p", y, "A", "VPWR"), sized("P2", "p", z, "A", "VPWR"),
               sized("N1", "n", "Y", "A", "VGND"), sized("N2", "n", "Z", "A", "VGND")]
    if reverse:
        devices = devices[::-1]
    P, N = place("altr_t", devices, None, None)
    check_placement(P, N, devices)
    want = {("P1", "N2"), ("P2", "N1")} if swap else {("P1", "N1"), ("P2", "N2")}
    assert set(columns(P, N)) == want


@pytest.mark.parametrize("vt,shared", [(("hvtp", "lvtn"), False), (("", ""), True), (("hvtp", ""), True),
                                       (("", "lvtn"), True)])
def test_lvtn_never_stands_under_hvtp(vt, shared):
    devices = [sized("P1", "p", "Y", "A", "VPWR", vt=vt[0]), sized("N1", "n", "Y", "A", "VGND", vt=vt[1])]
    P, N = place("altr_t", devices, None, None)
    check_placement(P, N, devices)
    assert (("P1", "N1") in columns(P, N)) == shared
    assert len(P) == (3 if shared else 5)


# ---- garbled orders

@pytest.mark.parametrize("p_order,n_order,message", [
    ("P1", ["N1", "N2"], r"altr_t: p_order 'P1' is not a list of device names"),
    (["P1", "P3"], ["N1", "N2"], r"altr_t: p_order names P3, which is not a device of its row"),
    (["P1", "P2"], ["N1", "P2"], r"altr_t: n_order names P2, which is not a device of its row"),
    (["P1", "P2"], ["N2", "N2"], r"altr_t: n_order names N2 twice"),
    (["P1"], ["N1", "N2"], r"altr_t: p_order leaves out P2"),
    (["P1", "P2"], None, r"altr_t: p_order is given and n_order is missing"),
    (None, ["N1", "N2"], r"altr_t: n_order is given and p_order is missing"),
])
def test_garbled_order_fails(p_order, n_order, message):
    devices = inverter("1", "A", "X") + inverter("2", "X", "Y")
    with pytest.raises(AltrowError, match=message):
        place("altr_t", devices, p_order, n_order)


# ---- widening

def test_widen_goes_to_a_break():
    # X P1 VPWR P2 Y | VPWR P3 Z: the VPWR column at 2 is shared, the break sits between 4 and 6
    devices = three_inverters()
    P, N = place("altr_t", devices, ["P1", "P2", "P3"], ["N1", "N2", "N3"])
    assert [t.net if t else None for t in P[0::2]] == ["X", "VPWR", "Y", "VPWR", "Z"]
    P2, N2 = widen(P, N, 2)
    check_placement(P2, N2, devices)
    assert len(P2) == len(P) + 2
    assert P2[5] is None and P2[6] is None and N2[5] is None and N2[6] is None
    assert P2[:5] == P[:5] and P2[7:] == P[5:]
    assert breaks(P2, N2) == breaks(P, N)


@pytest.mark.parametrize("near,left", [(1, True), (3, False)])
def test_widen_goes_to_an_end_without_a_break(near, left):
    devices = nand(2)
    P, N = place("altr_t", devices, ["PA", "PB"], ["NA", "NB"])
    assert breaks(P, N) == (0, 0) and len(P) == 5
    P2, N2 = widen(P, N, near)
    check_placement(P2, N2, devices)
    assert (P2, N2) == (([None, None] + P, [None, None] + N) if left else (P + [None, None], N + [None, None]))


# ---- a flip-flop

@pytest.mark.parametrize("template", ["src", "hv"])
def test_flip_flop_places(template):
    devices = retarget(load_cell(ROOT / "cells" / "altr_dfxtp_wpms_1.py"),
                       load_template(ROOT / "templates" / f"{template}.toml"), 0.005)
    P, N = place("altr_dfxtp_wpms_1", devices, None, None)
    check_placement(P, N, devices)
    got = breaks(P, N)
    assert got[0] >= least_breaks(row(devices, "p")) and got[1] >= least_breaks(row(devices, "n"))
    for p, n in zip(P[1::2], N[1::2]):
        if p and n and p.dev and n.dev:
            assert not (p.dev.vt == "hvtp" and n.dev.vt == "lvtn")


def test_net_density_counts_the_most_nets_over_one_column():
    from altrow.place import Tok, net_density
    P = [Tok("C", "A"), None, Tok("C", "B"), None, Tok("C", "A")]
    N = [Tok("C", "VGND"), None, Tok("C", "C"), None, Tok("C", "C")]
    assert net_density(P, N) == 2                  # A spans all three columns, C the last two
    assert net_density(N, P) == 2


@pytest.mark.parametrize("reverse", [False, True])
def test_least_dense_of_equal_placements(reverse, monkeypatch):
    """Of two placements equal in width and breaks, the one whose nets stack less is taken,
    whichever the search offered first."""
    from altrow import place as placer
    from altrow.place import Tok
    spread = ([Tok("C", "A"), None, Tok("C", "B"), None, Tok("C", "A"), None, Tok("C", "B")], [None] * 7)
    local = ([Tok("C", "A"), None, Tok("C", "A"), None, Tok("C", "B"), None, Tok("C", "B")], [None] * 7)
    paths = ["spread", "local"][::-1] if reverse else ["spread", "local"]
    monkeypatch.setattr(placer, "_tokens", lambda path: spread if path == "spread" else local)
    assert placer.least_dense(paths) == local


def test_the_placer_alone_routes_the_tgms_flop_in_src(rules):
    """altr_srdfxtp_tgms_1 gives its order in its source. Without it, every placement that the
    searches keep needs a seventh met1 track in src, where a routable order exists."""
    cell = load_cell(ROOT / "cells" / "altr_srdfxtp_tgms_1.py")
    own = dataclasses.replace(cell, p_order=None, n_order=None)
    t = load_template(ROOT / "templates" / "src.toml")
    build_layout(own, retarget(own, t, rules.grid), t, rules)
