"""The x-compactor on small hand-made graphs and shapes, and on every built logic cell."""
import re

import pytest

from altrow import AltrowError
from altrow.compact import (LEFT, RIGHT, Graph, PositiveCycle, Shape, Strip, binding_rules, compact,
                            compactor_rules, constraint_graph, longest_path, nm)
from altrow.rules import Rule, RuleTable
from altrow.source import load_cell
from conftest import ROOT, TEMPLATES

PITCH = 1000    # loose x of column c is c * PITCH, nm
SITE = 0.46

LOGIC = [(tn, p.stem) for tn in TEMPLATES for p in sorted((ROOT / "cells").glob("altr_*.py"))
         if load_cell(p).kind == "logic"]


def box(layer, column, x0, x1, y0=0, y1=500):
    """A shape hung on one column at its loose x."""
    at = column * PITCH
    return Shape(layer, x0, y0, x1, y1, (column, x0 - at), (column, x1 - at))


def rule(name, layers, value, uncovered=False):
    return Rule(name, "spacing", tuple(layers), value, "hand-made", uncovered)


def squeeze(shapes, rules, strips=(), columns=2):
    g = constraint_graph(shapes, list(rules), list(strips), columns)
    return g, compact(g, columns, {}, SITE)


def three_columns():
    g = Graph([LEFT, 0, 1, RIGHT])
    g.add(LEFT, 0, 100, "a")
    g.add(0, 1, 300, "b")
    g.add(1, RIGHT, 100, "c")
    return g


# longest path

def test_longest_path_on_a_small_graph():
    # 0 = 100 (a), 1 = max(50, 100 + 200) = 300 (c), 2 = max(300 + 150, 100 + 300) = 450 (d),
    # right = max(450 + 80, 300 + 100) = 530 (f)
    g = Graph([LEFT, 0, 1, 2, RIGHT])
    for u, v, w, name in [(LEFT, 0, 100, "a"), (LEFT, 1, 50, "b"), (0, 1, 200, "c"), (1, 2, 150, "d"),
                          (0, 2, 300, "e"), (2, RIGHT, 80, "f"), (1, RIGHT, 100, "g")]:
        g.add(u, v, w, name)
    dist, pred = longest_path(g)
    assert dist == {LEFT: 0, 0: 100, 1: 300, 2: 450, RIGHT: 530}
    assert binding_rules(pred) == ["a", "c", "d", "f"]
    assert compact(g, 3, {}, SITE).binding == ["a", "c", "d", "f"]


def test_positive_cycle_names_its_rules():
    g = Graph([LEFT, 0, 1, RIGHT])
    g.add(LEFT, 0, 0, "start")
    g.add(0, 1, 10, "ruleA")
    g.add(1, 0, 10, "ruleB")
    with pytest.raises(PositiveCycle) as caught:
        longest_path(g)
    assert sorted(caught.value.rules) == ["ruleA", "ruleB"]


def test_positive_self_loop_names_its_rule():
    g = Graph([LEFT, 0, RIGHT])
    g.add(0, 0, 5, "ruleC")
    with pytest.raises(PositiveCycle) as caught:
        longest_path(g)
    assert caught.value.rules == ["ruleC"]


# spacing

def test_li1_pair_ends_exactly_at_the_rule(rules):
    g, result = squeeze([box("li1", 0, 0, 170), box("li1", 1, 1000, 1170)], [rules.rules["li.3"]])
    assert g.edges[(0, 1)] == (340, "li.3")
    assert nm(result.xs[1]) - (nm(result.xs[0]) + 170) == 170


@pytest.mark.parametrize("dy, kept", [(165, True), (170, False)])
def test_li1_vertical_gap_limit(rules, dy, kept):
    upper = box("li1", 1, 1000, 1170, 500 + dy, 1000 + dy)
    g, result = squeeze([box("li1", 0, 0, 170), upper], [rules.rules["li.3"]])
    if kept:
        assert g.edges[(0, 1)] == (340, "li.3")
        assert result.xs == [0.0, 0.34]
    else:
        assert g.edges[(0, 1)] == (0, "column order")
        assert result.xs == [0.0, 0.0]


def test_diagonal_pair_keeps_the_whole_rule(rules):
    # 100 nm apart in y: Magic's square corner wants the whole 170 in x, not sqrt(170^2 - 100^2)
    g, result = squeeze([box("li1", 0, 0, 170, 0, 500), box("li1", 1, 1000, 1170, 600, 1100)],
                        [rules.rules["li.3"]])
    assert nm(result.xs[1]) - (nm(result.xs[0]) + 170) == 170


# the greater of two constraints

@pytest.mark.parametrize("order", [[(10, "ten"), (20, "twenty")], [(20, "twenty"), (10, "ten")]])
def test_graph_keeps_the_greater_edge(order):
    g = Graph([LEFT, 0, 1, RIGHT])
    for w, name in order:
        g.add(0, 1, w, name)
    assert g.edges[(0, 1)] == (20, "twenty")


def test_graph_keeps_the_first_of_a_tie():
    g = Graph([LEFT, 0, 1, RIGHT])
    g.add(0, 1, 20, "first")
    g.add(0, 1, 20, "second")
    assert g.edges[(0, 1)] == (20, "first")


@pytest.mark.parametrize("swap", [False, True])
def test_two_rules_on_one_pair_give_the_greater(swap):
    near, far = rule("near", ["poly", "diff"], 0.075), rule("far", ["diff", "poly"], 0.1)
    order = [far, near] if swap else [near, far]
    g, result = squeeze([box("poly", 0, 0, 150), box("diff", 1, 1000, 1500)], order)
    assert g.edges[(0, 1)] == (250, "far")
    assert nm(result.xs[1]) - (nm(result.xs[0]) + 150) == 100


# rule table entries the compactor cannot use

@pytest.mark.parametrize("name", ["li.99", "li.6", "odd.1"])
def test_unusable_rule_is_named(rules, name):
    odd = rule("odd.1", ["li1", "met1", "met2"], 0.1)
    table = RuleTable(rules.kit, rules.grid, rules.layers, rules.rules | {"odd.1": odd})
    with pytest.raises(AltrowError, match=re.escape(f"'{name}'")):
        compactor_rules(table, ["li.3", name])


# pins and sites

def test_pins_move_up_to_their_next_track():
    # column 0 from 100 to the track at 230; column 1 is then at 530 and goes on to 230 + 460
    result = compact(three_columns(), 2, {0: (0.23, 0.46), 1: (0.23, 0.46)}, SITE)
    assert result.xs == [0.23, 0.69]
    assert result.pinned == {0: 0.23, 1: 0.69}
    assert result.bound == 0.5
    assert result.width == 0.92


def test_pin_on_a_track_stays():
    result = compact(three_columns(), 2, {1: (0.0, 0.2)}, SITE)
    assert result.xs == [0.1, 0.4]
    assert result.pinned == {1: 0.4}


@pytest.mark.parametrize("span, width", [(460, 0.46), (461, 0.92), (920, 0.92)])
def test_width_rounds_up_to_whole_sites(span, width):
    g = Graph([LEFT, RIGHT])
    g.add(LEFT, RIGHT, span, "span")
    assert compact(g, 0, {}, SITE).width == width


# the worst neighbour beyond each side

@pytest.mark.parametrize("name", ["diff.3", "difftap.3"])
def test_neighbour_strip_keeps_diff_off_the_sides(rules, name):
    # the src template puts its diff strip 135 nm out and keeps difftap.3 (270) in x
    spacing = rules.rules[name] if name in rules.rules else rule(name, ["diff"], 0.27)
    strip = Strip("diff", 135, 0, 2720)
    g, result = squeeze([box("diff", 0, 0, 500)], [spacing], [strip], columns=1)
    assert nm(result.xs[0]) == 135
    assert nm(result.bound) - (nm(result.xs[0]) + 500) == 135


def test_two_diff_shapes_keep_difftap3(rules):
    g, result = squeeze([box("diff", 0, 0, 500), box("diff", 1, 1000, 1500)], [rules.rules["difftap.3"]])
    assert nm(result.xs[1]) - (nm(result.xs[0]) + 500) == 270


# uncovered second layer

@pytest.mark.parametrize("uncovered", [True, False])
def test_uncovered_rule_skips_a_covered_gate(uncovered):
    # hvtp on columns 0 and 1; the gate on column 1 sits inside its own hvtp, the one on column 2 is bare
    shapes = [box("hvtp", 0, 0, 400), box("hvtp", 1, 1000, 1600), box("gate", 1, 1200, 1350, 100, 400),
              box("gate", 2, 2000, 2150)]
    g = constraint_graph(shapes, [rule("hvtp.4", ["hvtp", "gate"], 0.18, uncovered)], [], 3)
    assert (g.edges[(0, 1)][1] == "hvtp.4") is not uncovered
    assert g.edges[(0, 2)] == (580, "hvtp.4")
    assert g.edges[(1, 2)] == (780, "hvtp.4")


@pytest.mark.parametrize("uncovered", [True, False])
def test_neighbour_hvtp_skips_a_covered_gate(uncovered):
    # a gate 100 nm from the left side under its own hvtp, beside the neighbour's hvtp strip
    shapes = [box("hvtp", 0, 0, 400), box("gate", 0, 100, 250, 100, 400)]
    strips = [Strip("hvtp", 0, 0, 500)]
    g = constraint_graph(shapes, [rule("hvtp.4", ["hvtp", "gate"], 0.18, uncovered)], strips, 1)
    assert (g.edges[(LEFT, 0)] == (80, "hvtp.4")) is not uncovered


# built cells

@pytest.mark.parametrize("tn, name", LOGIC)
def test_compacted_cell_is_no_wider_and_whole_sites(built, tn, name):
    c, s, L, t = built[(tn, name)]
    width = L.compaction.width
    assert width <= L.loose_width + 1e-9
    assert nm(width) % nm(t.site) == 0
    assert L.width == width


@pytest.mark.parametrize("inside", [True, False])
def test_inner_edge_of_a_merged_diffusion_keeps_no_spacing(rules, inside):
    # a narrow diffusion whose left edge lies inside a wider one (a shared contact) is no edge
    # that poly.4 sees; once the wider one stops short of it, the edge is bare again
    poly = box("poly", 0, 0, 150, 0, 900)
    wide = box("diff", 0, -300, 400 if inside else 200, 0, 900)
    narrow = box("diff", 1, 300, 900, 0, 400)
    g = constraint_graph([poly, wide, narrow], [rules.rules["poly.4"]], [], 2)
    assert any(r == "poly.4" for w, r in g.edges.values()) is not inside


@pytest.mark.parametrize("excess,ok", [(0.46, True), (0.465, False), (0.0, True)])
def test_within_one_site_just_past_its_limit(excess, ok):
    from altrow.cli import within_one_site
    assert within_one_site(3.68 + excess, 3.68, 0.46) is ok


@pytest.mark.parametrize("width,bound,site", [(0.0, 1.0, 0.46), (1.0, -0.1, 0.46), (1.0, 1.0, 0.0), (None, 1.0, 0.46)])
def test_within_one_site_refuses_a_garbled_figure(width, bound, site):
    from altrow.cli import within_one_site
    with pytest.raises((AltrowError, TypeError)):
        within_one_site(width, bound, site)


def test_kit_area_of_a_missing_cell_fails(tmp_path):
    from altrow.cli import kit_areas
    lef = tmp_path / "kit.lef"
    lef.write_text("MACRO kit_inv_1\n  SIZE 1.38 BY 2.72 ;\nEND kit_inv_1\n")
    assert kit_areas(lef, ["kit_inv_1"]) == {"kit_inv_1": pytest.approx(3.7536)}
    with pytest.raises(AltrowError, match="kit_buf_2"):
        kit_areas(lef, ["kit_buf_2"])


@pytest.mark.parametrize("tn,name", LOGIC)
def test_compacted_cell_meets_the_graph_drawn_from_it(built, rules, tn, name):
    # drawn raw again at its compacted columns with its pins' reaches, the cell's own constraint graph holds there
    from altrow.layout import compaction_graph, draw_logic
    cell, sized, L, t = built[(tn, name)]
    xs = [c["x"] for c in L.columns]
    raw = draw_logic(cell, sized, *L.rows, t, rules, plan=L.plan, xs=xs, width=L.width, raw=True,
                     reach=L.compaction.reach)
    g = compaction_graph(raw, xs, t, rules)
    at = {LEFT: 0, RIGHT: nm(L.width)} | {i: nm(x) for i, x in enumerate(xs)}
    broken = [(u, v, w, r) for (u, v), (w, r) in g.edges.items() if at[v] - at[u] < w]
    assert not broken


def test_kit_areas_match_the_kit_sizes():
    # sky130_fd_sc_hd: lpflow_clkbufkapwr_2 is 4 sites (1.84 x 2.72), dfxtp_1 16 sites (7.36 x 2.72)
    import os
    from pathlib import Path
    from altrow.cli import KIT_NEAREST, kit_areas
    lef = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
    areas = kit_areas(lef, sorted(KIT_NEAREST.values()))
    assert areas["sky130_fd_sc_hd__lpflow_clkbufkapwr_2"] == pytest.approx(1.84 * 2.72, abs=1e-6)
    assert areas["sky130_fd_sc_hd__dfxtp_1"] == pytest.approx(7.36 * 2.72, abs=1e-6)


@pytest.mark.parametrize("row", [["diff", 0.135, 0.0], ["diff", "0.135", 0.0, 2.72], [0.135, "diff", 0.0, 2.72]])
def test_garbled_neighbour_row_fails_with_its_template(row):
    from altrow.layout import neighbour_strips
    from altrow.template import Template, load_template
    t = load_template(ROOT / "templates" / "src.toml")
    data = dict(t.data)
    data["compactor"] = dict(data["compactor"], neighbour=[row])
    with pytest.raises(AltrowError, match="template src: compactor.neighbour row"):
        neighbour_strips(Template(t.path, data))
