"""Density: straps one contact wide, pins that reach the li1 tracks from wherever the compactor put
their columns, and the compactor's bound with the new strap against a hand sum of its rules."""
import pytest

from altrow import AltrowError
from altrow.access import access_errors, access_points
from altrow.block import packs
from altrow.compact import (LEFT, RIGHT, Graph, Pos, Shape, Strip, compact, compactor_rules, constraint_graph,
                            layout_shapes, longest_path, nm)
from altrow.layout import (Layout, Plan, Reach, draw_reach, place_pins, reach_choices, reach_edges)
from altrow.primitives import contact_row, poly_contact
from altrow.route import Route
from altrow.template import load_template
from conftest import ROOT

SRC = ROOT / "templates" / "src.toml"


# ---- a pin's reach to an li1 track

def _gate_pin(rules, xc, reach=None, shift=0.0):
    """A gate pin at an off-track column: its poly pad's li1, and a reach drawn to a track (or a
    strip one grid short of it when shift is given)."""
    t = load_template(SRC)
    L = Layout("altr_t", "src", 2.76, 2.72)
    pc = t.band("poly_contact")
    _, pad = poly_contact(rules, xc, pc[0], 0.15)
    L.metal("A", "li1", pad)
    L.pins["A"] = {"direction": "input", "use": "signal", "layers": {}}
    if reach:
        draw_reach(L, "A", reach, Pos(xc, 0), rules)
    if shift:                                   # every end on the track drawn one grid short of it
        for layer, r in L.reach_shapes["A"]:
            L.nets["A"][layer].remove(r)
            L.nets["A"][layer].append((r[0] + shift, r[1], r[2], r[3]) if r[0] < xc else r)
    return L, t


def test_a_reach_from_an_off_track_gate_gives_two_access_points(rules):
    xc = 0.60                                   # between the li1 tracks at 0.23 and 0.69
    pad_li = (1.075 - rules("li.5"), 1.245 + rules("li.5"))
    r = Reach((0.69,), (1.19, 0.85), pad_li)
    L, t = _gate_pin(rules, xc, r)
    assert access_points(L, t, rules, "A") == [(0.69, 0.85), (0.69, 1.19)]
    assert access_errors(L, t, rules) == []
    # the pad alone, off its track, gives none, and the build refuses it
    bare, _ = _gate_pin(rules, xc)
    assert access_points(bare, t, rules, "A") == []
    assert "pin A has 0 met1 access points" in access_errors(bare, t, rules)[0]


def test_a_reach_one_grid_short_of_its_track_is_refused(rules):
    pad_li = (1.075 - rules("li.5"), 1.245 + rules("li.5"))
    # a strip far enough from the column to stand apart from the bar (0.34 and more)
    r = Reach((0.23,), (1.19, 0.85), pad_li)
    L, t = _gate_pin(rules, 0.60, r)
    assert access_points(L, t, rules, "A") == [(0.23, 0.85), (0.23, 1.19)]
    short, _ = _gate_pin(rules, 0.60, r, shift=rules.grid)
    assert len(access_points(short, t, rules, "A")) < 2
    (err,) = access_errors(short, t, rules)
    assert "pin A" in err and "under the template's 2" in err


def test_a_strip_nearer_than_li3_is_drawn_as_one_shape_with_its_bar(rules):
    # 0.09 from the column: a bar 0.17 tall beside it would leave a notch under li.3
    pad_li = (0.995, 1.325)
    L, _ = _gate_pin(rules, 0.60, Reach((0.69,), (1.19, 0.85), pad_li))
    (bar,) = L.reach_shapes["A"]
    assert bar[1][1] == pytest.approx(0.765) and bar[1][3] == pytest.approx(1.325)
    # 0.37 away: a strip and a bar, the strip clear of the pad by li.3 and more
    L, _ = _gate_pin(rules, 0.60, Reach((0.23,), (1.19, 0.85), pad_li))
    strip, bar = L.reach_shapes["A"]
    assert (0.60 - rules("ct.1") / 2) - strip[1][2] >= rules("li.3")
    assert (bar[1][1], bar[1][3]) == pad_li


@pytest.mark.parametrize("xc,want", [(0.60, [(0.23,), (0.23, 0.69), (0.69,)]), (0.69, [(0.69,)]),
                                     (0.695, [(0.69,), (0.69, 1.15), (1.15,)]), (0.20, [(0.23,)])])
def test_reach_choices(xc, want):
    t = load_template(SRC)
    got = reach_choices(xc, [1.19, 0.85], (0.995, 1.325), t, 0.085)
    assert [r.xs for r in got] == want
    for r in got:
        assert r.ys == ((1.19,) if len(r.xs) == 2 else (1.19, 0.85))


def _one_pin_plan():
    return Plan(route=Route([], [], [], 0), channel=None, pin_cols={"A": 1}, access={"A": [0, 1]}, kapwr=None)


class _Cell:
    name = "altr_t"
    ports = []


def test_a_pin_that_no_reach_serves_goes_back_on_its_track_and_is_listed(rules):
    t = load_template(SRC)
    first = compact(_two_columns(), 2, {}, t.site)
    tried = []

    def trial(xs, width, reach, on_track, new=None):
        tried.append((dict(reach), dict(on_track), new))
        if new:
            raise AltrowError("a positive cycle")
        return compact(_two_columns(), 2, on_track, t.site)

    result, reach, on_track = place_pins(_Cell(), _one_pin_plan(), first, set(), (0.23, 0.46), trial, t, rules)
    assert reach == {} and on_track == {1: (0.23, 0.46)}
    assert [new for *_, new in tried] == ["A", "A", "A", None]
    assert result.xs[1] == pytest.approx(0.69)           # 0.60 moved up to its track


def test_a_pin_takes_the_reach_that_leaves_the_cell_least_wide(rules):
    t = load_template(SRC)
    first = compact(_two_columns(), 2, {}, t.site)

    def trial(xs, width, reach, on_track, new=None):
        g = _two_columns()
        if new and reach[new].xs == (0.69,):
            g.add(1, RIGHT, 500, "wide")                 # the right-hand reach costs width here
        return compact(g, 2, on_track, t.site)

    _, reach, on_track = place_pins(_Cell(), _one_pin_plan(), first, set(), (0.23, 0.46), trial, t, rules)
    assert reach["A"].xs == (0.23,) and on_track == {}


def _two_columns():
    g = Graph([LEFT, 0, 1, RIGHT])
    g.add(LEFT, 0, 260, "a")
    g.add(0, 1, 340, "li.3")
    g.add(1, RIGHT, 260, "b")
    return g


# ---- a reach in the graph: the order comes from the columns

def _reach_layout(other_col, other_x):
    L = Layout("altr_t", "src", Pos(3.0, RIGHT), 2.72)
    L.metal("A", "li1", (Pos(0.515, 1), 0.995, Pos(0.685, 1), 1.325))          # pad at column 1 (0.60)
    L.metal("B", "li1", (Pos(other_x - 0.085, other_col), 0.415, Pos(other_x + 0.085, other_col), 1.2))
    return L


@pytest.mark.parametrize("order", ["right", "left"])
def test_reach_edges_keep_a_shape_of_a_later_column_right_of_the_reach(rules, order):
    t = load_template(SRC)
    xs = [0.26, 0.60, 0.80]
    col, x = (2, 0.80) if order == "right" else (0, 0.26)
    L = _reach_layout(col, x)
    reach = [("li1", (Pos(0.605, LEFT), 0.765, Pos(0.775, LEFT), 1.275))]
    g = Graph([LEFT, 0, 1, 2, RIGHT])
    reach_edges(g, L, "A", 1, reach, xs, t, rules)
    w = g.edges[(LEFT, 2)][0] if order == "right" else g.edges[(0, LEFT)][0]
    if order == "right":
        assert w == nm(0.775 + rules("li.3") + 0.085)           # B's column at least 1.03
    else:
        assert w == nm(0.085 + rules("li.3") - 0.605)           # B's column at most 0.35


def test_reach_edges_refuse_a_shape_across_the_pin_column(rules):
    t = load_template(SRC)
    L = Layout("altr_t", "src", Pos(3.0, RIGHT), 2.72)
    L.metal("B", "li1", (Pos(0.175, 0), 0.8, Pos(0.885, 2), 0.97))          # from column 0 to column 2
    g = Graph([LEFT, 0, 1, 2, RIGHT])
    with pytest.raises(AltrowError, match="across its column"):
        reach_edges(g, L, "A", 1, [("li1", (Pos(0.605, LEFT), 0.765, Pos(0.775, LEFT), 1.275))],
                    [0.26, 0.60, 0.80], t, rules)


def test_layout_shapes_keep_a_fixed_shape_and_refuse_one_half_fixed():
    loose = {LEFT: 0, RIGHT: 3000, 0: 500}
    rects = {"li1": [(Pos(0.6, LEFT), 0.0, Pos(0.77, LEFT), 1.0), (0.0, 0.0, Pos(3.0, RIGHT), 0.17)]}
    (s,) = layout_shapes(rects, loose, {"li1"})
    assert s.left == (LEFT, 600) and s.right == (LEFT, 770)
    with pytest.raises(AltrowError, match="fixed at one end"):
        layout_shapes({"li1": [(Pos(0.6, LEFT), 0.0, Pos(3.0, RIGHT), 1.0)]}, loose, {"li1"})


# ---- the cell as its own neighbour

@pytest.mark.parametrize("distance,rule_value", [(215, 300), (150, 300)])
def test_a_cell_keeps_a_strip_layer_the_strips_distance_from_its_sides(distance, rule_value):
    # diffusion 0.215 from the side is what the neighbour is taken to keep; the cell keeps it too,
    # although the spacing to the strip alone would let it come to 0.085
    from altrow.rules import Rule
    rule = Rule("hvdifftap.15a", "spacing", ("diff",), rule_value / 1000, "hand-made")
    s = Shape("diff", 1000, 0, 1500, 500, (0, -250), (0, 250))
    g = constraint_graph([s], [rule], [Strip("diff", distance, 0, 4070)], 1)
    dist, _ = longest_path(g)
    assert dist[0] == max(distance, rule_value - distance) + 250
    assert dist[RIGHT] == dist[0] + 250 + max(distance, rule_value - distance)


# ---- the bound of a two-column case with the new strap, against a hand sum

def test_the_bound_of_a_strap_beside_a_poly_contact_equals_the_hand_sum(rules):
    t = load_template(SRC)
    # column 0: a contact row over diffusion 0.235 to 0.885 with its strap one contact wide;
    # column 1: a poly contact at the channel. The strap's li1 ends 0.09 under the pad's li1
    # (under li.3), their licons are 0.25 apart in y (past licon.2), so li.3 binds in x.
    c0, c1 = Pos(1.0, 0), Pos(2.0, 1)
    con, strap = contact_row(rules, c0, 0.235, 0.885, "diff")
    pad, pad_li = poly_contact(rules, c1, 1.075, 0.15)
    rects = {"licon": con.rects["licon"] + pad.rects["licon"], "li1": [strap, pad_li], "poly": pad.rects["poly"]}
    loose = {LEFT: 0, RIGHT: 3000, 0: 1000, 1: 2000}
    want = ["li.3", "licon.2", "poly.2", "li.1", "licon.1"]
    use = compactor_rules(rules, [r for r in t["compactor.rules"] if r in want])
    shapes = layout_shapes(rects, loose, {"licon", "li1", "poly"})
    g = constraint_graph(shapes, use, [Strip("li1", 85, 0, 2720), Strip("poly", 105, 0, 2720)], 2)
    dist, _ = longest_path(g)
    half = rules("licon.1") / 2
    poly_half = half + rules("licon.8a")
    hand = (rules("li.3") - 0.085 + half) + (half + rules("li.3") + half) \
        + max(half + rules("li.3") - 0.085, poly_half + rules("poly.2") - 0.105)
    assert strap[3] < pad_li[1] and pad_li[1] - strap[3] < rules("li.3")
    assert dist[RIGHT] == nm(hand)
    assert nm(hand) == 780                        # 0.17 + 0.34 + 0.27: a 0.33 strap would give 0.86


# ---- the block's rows hold the cells whole

@pytest.mark.parametrize("reverse", [False, True])
def test_packs_just_past_a_segments_room(reverse):
    widths = [10.0, 12.0, 6.0]
    widths = widths[::-1] if reverse else widths
    assert packs(widths, [18.0, 10.0])
    assert not packs(widths, [18.0 - 0.005, 10.0])
    assert not packs(widths + [0.5], [18.0, 10.0])
    assert packs([], [1.0])


# ---- two nets' metal never meet; an access point keeps ct.2 from the cell's own cuts

@pytest.mark.parametrize("swap", [False, True])
def test_short_errors_just_past_touching(swap):
    from altrow.layout import short_errors
    a, b = ("A", "B") if not swap else ("B", "A")
    L = Layout("altr_t", "src", 3.0, 2.72)
    L.metal(a, "li1", (0.5, 0.5, 0.67, 1.0))
    L.metal(b, "li1", (0.675, 0.5, 0.845, 1.0))          # 0.005 apart: no short
    assert short_errors(L) == []
    L.metal(b, "met1", (0.5, 1.0, 0.9, 1.14))
    L.metal(a, "met1", (0.9, 1.0, 1.2, 1.14))            # touching: one piece, a short
    (err,) = short_errors(L)
    assert "nets A and B meet on met1" in err
    L.metal(a, "li1", (0.5, 1.0, 0.67, 1.3))             # the same net touching: no short
    assert len(short_errors(L)) == 1


def test_an_access_point_keeps_ct2_from_the_cells_own_cuts(rules):
    t = load_template(SRC)
    m = rules("ct.1") / 2
    x = t.track_x("li1", 2)
    L = Layout("altr_t", "src", 2.76, 2.72)
    L.metal("A", "li1", (x - m, 0.85 - m, x + 0.6, 1.19 + m))
    L.shapes.add("mcon", x + m + rules("ct.2"), 1.19 - m, x + 3 * m + rules("ct.2"), 1.19 + m)
    assert access_points(L, t, rules, "A") == [(x, 0.85), (x, 1.19)]
    near = Layout("altr_t", "src", 2.76, 2.72)
    near.metal("A", "li1", (x - m, 0.85 - m, x + 0.6, 1.19 + m))
    near.shapes.add("mcon", x + m + rules("ct.2") - rules.grid, 1.19 - m, x + 3 * m + rules("ct.2") - rules.grid, 1.19 + m)
    assert access_points(near, t, rules, "A") == [(x, 0.85)]
    # a cut of the cell's own at the crossing itself: the router's via lands on it
    on = Layout("altr_t", "src", 2.76, 2.72)
    on.metal("A", "li1", (x - m, 0.85 - m, x + m, 1.19 + m))
    on.shapes.add("mcon", x - m, 1.19 - m, x + m, 1.19 + m)
    assert access_points(on, t, rules, "A") == [(x, 1.19)]


def test_nearest_two_puts_a_track_beside_an_own_via_last():
    from altrow.layout import nearest_two
    ys = [2.21, 1.87, 1.53, 1.19, 0.85, 0.51]
    assert nearest_two([2, 3, 4], ys, 1.16) == [3, 4]
    assert nearest_two([2, 3, 4], ys, 1.16, own={2}) == [2, 4]          # 3 is beside the via at 2
    assert nearest_two([2, 3, 4, 5], ys, 1.16, own={3}) == [3, 5]       # 2 and 4 are beside it


def test_a_pin_that_cannot_go_back_on_its_track_late_goes_first():
    from altrow.layout import LatePin
    t = load_template(SRC)
    from altrow.rules import load_rules
    rules = load_rules(ROOT / "rules" / "sky130A.toml")
    plan = Plan(route=Route([], [], [], 0), channel=None, pin_cols={"A": 1, "B": 3},
                access={"A": [0, 1], "B": [0, 1]}, kapwr=None)
    g = Graph([LEFT, 0, 1, 2, 3, RIGHT])
    for u, v, w in [(LEFT, 0, 260), (0, 1, 340), (1, 2, 340), (2, 3, 340), (3, RIGHT, 260)]:
        g.add(u, v, w, "li.3")
    first = compact(g, 4, {}, t.site)

    def trial(xs, width, reach, on_track, new=None):
        if new == "B" or (3 in on_track and reach):
            raise AltrowError("a positive cycle")       # B reaches nothing, nor goes on its track once A has
        return compact(g, 4, on_track, t.site)

    with pytest.raises(LatePin) as late:
        place_pins(_Cell(), plan, first, set(), (0.23, 0.46), trial, t, rules)
    assert late.value.pin == "B"
    result, reach, on_track = place_pins(_Cell(), plan, first, {"B"}, (0.23, 0.46), trial, t, rules)
    assert 3 in on_track and reach == {}
