"""The router's levers for a channel short of tracks (architecture, section 4.3): placements in the
order of the need the router will have, li1 bars over the P straps, and met2 pieces clear of the pins."""
import pytest

from altrow import AltrowError
from altrow.layout import (Layout, by_need, li1_bar_y, li1_free_columns, met2_clearance_errors, met2_columns,
                           met2_stack_track, track_ys)
from altrow.place import Tok
from altrow.route import Channel, Terminal, check_route, need, route
from altrow.template import load_template
from conftest import ROOT

SRC = ROOT / "templates" / "src.toml"


def seven_nets(**options):
    """Seven nets over columns 7 and 8 of a 16-column channel of six tracks, nested so that nothing
    constrains another vertically: A from the top in columns 2 and 13, N1 to N6 from the bottom.
    N1 ends outside A's columns, so it may take the top track where A runs on an li1 bar."""
    found = [Terminal("A", 2, "top"), Terminal("A", 13, "top")]
    for k, column in enumerate((0, 1, 3, 4, 5, 6), 1):
        found += [Terminal(f"N{k}", column, "bottom"), Terminal(f"N{k}", 15 - column, "bottom")]
    return Channel(16, 6, found, **options)


# ---- placements by need

def spread_and_local():
    """Two placements of equal width: A and B interleaved (two nets over the middle) or side by side."""
    spread = ([Tok("C", "A"), None, Tok("C", "B"), None, Tok("C", "A"), None, Tok("C", "B")], [None] * 7)
    local = ([Tok("C", "A"), None, Tok("C", "A"), None, Tok("C", "B"), None, Tok("C", "B")], [None] * 7)
    return spread, local


@pytest.mark.parametrize("reverse", [False, True])
def test_the_lesser_need_is_routed_first_whichever_comes_first(reverse):
    spread, local = spread_and_local()
    found = [local, spread][::-1] if reverse else [local, spread]
    assert by_need(found, 6, 0)[0] is local


@pytest.mark.parametrize("reverse", [False, True])
def test_of_equal_need_the_narrower_is_routed_first(reverse):
    _, local = spread_and_local()
    wider = (local[0] + [None, None], local[1] + [None, None])
    found = [wider, local][::-1] if reverse else [wider, local]
    assert by_need(found, 6, 0)[0] is local


# ---- li1 bars

def test_seven_nets_route_in_six_tracks_with_an_li1_bar():
    with pytest.raises(AltrowError, match="need 7 tracks, the channel has 6"):
        route(seven_nets())
    ch = seven_nets(li1_free=set(range(16)))
    rt = route(ch)
    assert rt.bars == [("A", 2, 13)]
    assert "A" not in {net for net, *_ in rt.segments}
    assert rt.tracks_used == 6 and check_route(ch, rt) == []
    assert need(ch) == 6


def test_a_bar_needs_every_column_between_its_ends():
    ch = seven_nets(li1_free=set(range(16)) - {8})
    with pytest.raises(AltrowError, match="need 7 tracks, the channel has 6"):
        route(ch)


def strap_at(top):
    """A P row with one strap of net X in column 8, its top at `top`; the straps of A at its ends."""
    P = [None] * 16
    P[2], P[8], P[13] = Tok("C", "A"), Tok("C", "X"), Tok("C", "A")
    strap = {(2, "p"): (1.0, 1.6, 1.17, 1.9), (8, "p"): (3.0, 1.6, 3.17, top), (13, "p"): (6.0, 1.6, 6.17, 1.9)}
    return P, [None] * 16, strap


def test_a_strap_li3_under_the_bar_leaves_its_column_free(rules):
    t = load_template(SRC)
    lo = li1_bar_y(t, rules)[0] - rules("li.3")
    P, N, strap = strap_at(lo)
    free = li1_free_columns(P, N, strap, t, rules)
    assert 8 in free
    rt = route(seven_nets(li1_free=free))
    assert rt.bars == [("A", 2, 13)]


def test_a_strap_one_grid_too_near_the_bar_is_refused_with_the_nets_named(rules):
    t = load_template(SRC)
    lo = li1_bar_y(t, rules)[0] - rules("li.3")
    P, N, strap = strap_at(lo + rules.grid)
    free = li1_free_columns(P, N, strap, t, rules)
    assert 8 not in free
    with pytest.raises(AltrowError, match=r"nets [A-Z0-9, ]+: need 7 tracks, the channel has 6"):
        route(seven_nets(li1_free=free))


@pytest.mark.parametrize("net", ["VPWR", "KAPWR"])
def test_a_supply_strap_is_never_crossed(rules, net):
    t = load_template(SRC)
    P, N, strap = strap_at(1.9)
    P[8] = Tok("C", net)
    assert 8 not in li1_free_columns(P, N, strap, t, rules)


def test_the_bar_sits_li3_under_the_rail_strip(rules):
    t = load_template(SRC)
    y0, y1 = li1_bar_y(t, rules)
    assert y1 == pytest.approx(2.72 - 0.085 - 0.17)
    assert y1 - y0 == pytest.approx(0.17)


def test_no_other_net_ends_on_the_top_track_under_a_bar():
    # four nets over columns 3 to 5 of three tracks: A runs on a bar from column 1 to 7; B and C
    # end under it, so they keep off the top track, which D, ending outside it, takes
    found = [Terminal("A", 1, "top"), Terminal("A", 7, "top"), Terminal("D", 0, "bottom"), Terminal("D", 8, "bottom"),
             Terminal("C", 2, "bottom"), Terminal("C", 6, "bottom"), Terminal("B", 3, "bottom"), Terminal("B", 5, "bottom")]
    ch = Channel(9, 3, found, li1_free=set(range(9)))
    rt = route(ch)
    assert rt.bars == [("A", 1, 7)]
    assert check_route(ch, rt) == []
    assert all(track != 0 for net, _, track in rt.vias if net in "BC")
    assert {track for net, track, _, _ in rt.segments if net == "D"} == {0}


# ---- met2 pieces

def test_seven_nets_route_in_six_tracks_with_a_met2_piece():
    ch = seven_nets(met2_free=set(range(16)), met2_track=3)
    rt = route(ch)
    assert len(rt.met2) == 1
    net, left, right = rt.met2[0]
    assert left <= 7 and 8 <= right
    assert not any(n == net and c0 < right and left < c1 for n, _, c0, c1 in rt.segments)
    assert rt.tracks_used <= 6 and check_route(ch, rt) == []


def test_a_met2_piece_keeps_off_the_pin_columns():
    ch = seven_nets(met2_free=set(range(16)) - {7, 8}, met2_track=3)
    with pytest.raises(AltrowError, match="need 7 tracks, the channel has 6"):
        route(ch)


def test_no_other_net_passes_a_met2_stack_on_its_track():
    ch = seven_nets(met2_free=set(range(16)), met2_track=3)
    rt = route(ch)
    net, left, right = rt.met2[0]
    for other, track, c0, c1 in rt.segments:
        if other != net and track == 3:
            assert not (c0 <= left <= c1 or c0 <= right <= c1)


def clearance_layout(pin_x):
    L = Layout("altr_t", "src", 10.0, 2.72)
    L.met2_pieces = [("A", 3.0, 5.0)]
    L.pin_xs = {"D": (pin_x,)}
    return L


@pytest.mark.parametrize("side", [-1, 1])
def test_a_met2_piece_029_from_a_pin_column_is_kept_and_028_refused(side):
    t = load_template(SRC)
    edge = 3.0 if side < 0 else 5.0
    assert met2_clearance_errors(clearance_layout(edge + side * 0.29), t) == []
    errors = met2_clearance_errors(clearance_layout(edge + side * 0.28), t)
    assert len(errors) == 1 and "pin D" in errors[0] and "0.280" in errors[0]


def test_met2_columns_keep_the_clearance_and_the_via_pad(rules):
    t = load_template(SRC)
    half = 0.13                                   # via.1a 0.15 with m2.4 0.055 each side
    keep = 0.29 + half
    xs = [0.0, keep, keep - rules.grid, 2.0]
    assert met2_columns([None] * 4, xs, [0], rules, t) == {1, 3}


def test_the_src_met2_stacks_stand_on_the_met1_track_nearest_115(rules):
    t = load_template(SRC)
    ys = track_ys(t, rules)
    assert ys[met2_stack_track(ys, t["trunks.met2_y"][0])] == pytest.approx(1.19)


# ---- garbled channels

@pytest.mark.parametrize("options, message", [
    ({"li1_free": {16}}, "li1-free column 16 is outside"),
    ({"met2_free": {-1}, "met2_track": 3}, "met2 column -1 is outside"),
    ({"met2_free": {2}, "met2_track": 6}, "the met2 stacks' track 6 is not one of"),
    ({"met2_free": {2}}, "the met2 stacks' track None is not one of"),
])
def test_garbled_levers_fail(options, message):
    with pytest.raises(AltrowError, match=message):
        route(seven_nets(**options))


# ---- the channel table's figures

GOOD = ('{"template": "src", "cell": "altr_t", "density": 5, "tracks": 6, "used": 6, "bars": 0, "met2": 1, '
        '"sites": 36}')


def test_figure_lines_are_read(tmp_path):
    from altrow.cli import parse_figures
    got = parse_figures(GOOD + "\n", tmp_path)
    assert got[("src", "altr_t")]["met2"] == 1 and got[("src", "altr_t")]["sites"] == 36


@pytest.mark.parametrize("text, message", [
    ("", "gave no figures"),
    (GOOD + "\nTraceback (most recent call last):\n", "an unreadable line"),
    (GOOD.replace('"met2": 1, ', ""), "lacks its figures"),
    ("[1, 2]", "lacks its figures"),
])
def test_garbled_figure_lines_fail(tmp_path, text, message):
    from altrow.cli import parse_figures
    with pytest.raises(AltrowError, match=message):
        parse_figures(text, tmp_path)


def test_a_tree_without_sources_fails(tmp_path):
    from altrow.cli import channel_figures
    with pytest.raises(AltrowError, match="holds no src/altrow"):
        channel_figures(tmp_path, ["src"])
