"""Setup, hold and clock-to-Q of the committed Liberty simulated again on the extracted flops, with
our own stimulus: a capture passes when Q ends on the new level with its clock-to-Q within 10% of
the Liberty's own at that clock slew and Q load. Each figure must lie within the rule's 5% or 2 ps
of what the cell does."""
from __future__ import annotations

import numpy as np
import pytest

from altrow.characterise.arcs import edges, ramp_of
from altrow.characterise.bench import Corner, bench_text, defaults
from altrow.characterise.measure import edge
from altrow.characterise.models import model
from altrow.characterise.run import corners, spice_options
from altrow.characterise.session import Session
from altrow.characterise.sidebyside import at
from altrow.views.verilog import read_liberty
from conftest import ROOT

NS, PS = 1e-9, 1e-12
LOAD = 0.0005          # pF: the load index's first point, the Q load of every search
DEGRADE = 0.10
PERIOD = 10 * NS       # between the two captures of a run, far longer than any clock-to-Q
FIRST = 1 * NS         # the capture that sets Q to the old level
STEP = 0.5 * PS        # the least passing value is bisected to this


def rule(value: float) -> float:
    """The rule's allowance at a figure (s): 5% or 2 ps, whichever is more."""
    return max(2 * PS, 0.05 * abs(value))


def corner(template: str, name: str) -> Corner:
    found = [c for c in corners(ROOT, template) if c.name == name]
    assert len(found) == 1, f"signoff/altr_{template}.limits.toml has {len(found)} corners {name}"
    return found[0]


def liberty_cell(template: str, name: str, cell: str):
    path = ROOT / "lib" / template / f"altr_{template}__{name}.lib"
    cells = {c.args[0]: c for c in read_liberty(path).children("cell")}
    assert cell in cells, f"{path} has no {cell}"
    return cells[cell]


def timing(cell, pin: str, related: str, timing_type: str):
    pins = [p for p in cell.children("pin") if p.args[0] == pin]
    assert len(pins) == 1, f"{cell.args[0]} has {len(pins)} pins {pin}"
    found = [t for t in pins[0].children("timing")
             if t.simple.get("related_pin", "").strip('"') == related and t.simple.get("timing_type") == timing_type]
    assert len(found) == 1, f"{cell.args[0]}: {len(found)} {timing_type} timing groups of {pin} against {related}"
    return found[0]


def table(group, name: str, x: float, y: float) -> float:
    found = group.child(name)
    assert found is not None, f"no {name}"
    return at(found, x, y, name) * NS


class Flop:
    """One extracted flop's bench at one corner, CLK rising captures, SLEEP held low."""

    def __init__(self, netlist, template: str, name: str, cell: str, folder):
        self.c = corner(template, name)
        m = model(cell)
        self.inputs, self.out = list(m.inputs), m.outputs[0]
        options = spice_options(ROOT, template)
        deck = folder / "bench.sp"
        deck.write_text(bench_text(cell, netlist, self.c, options, self.inputs, [self.out]))
        self.session = Session()
        self.session.command(f"source {deck}")

    def run(self, clock_slew: float, data: dict, stop: float):
        clock = edges("CLK", [FIRST, FIRST + PERIOD / 2, FIRST + PERIOD], ramp_of(clock_slew))
        params = defaults(self.inputs, [self.out]) | clock | data | {f"cl_{self.out}": LOAD * 1e-12}
        self.session.run(params, stop, min(10 * PS, clock["CLK_r"] / 5, data["D_r"] / 5))
        return self.session.vector("time"), self.session.vector(f"v({self.out.lower()})")

    def capture(self, clock_slew: float, data_times: list[float], data_slew: float, before: bool):
        """(Q was at `before` ahead of the capture at FIRST + PERIOD and ends on the other level,
        clock-to-Q, Q's slew)."""
        tc = FIRST + PERIOD
        stop = tc + 0.4 * PERIOD
        t, q = self.run(clock_slew, edges("D", data_times, ramp_of(data_slew), start_high=before), stop)
        vdd = self.c.vdd

        def level(when: float, high: bool) -> bool:
            v = float(np.interp(when, t, q))
            return v >= 0.9 * vdd if high else v <= 0.1 * vdd

        if not level(tc - ramp_of(clock_slew), before) or not level(stop, not before):
            return False, np.inf, np.inf
        mid, slew = edge(t, q, vdd, not before, tc - ramp_of(clock_slew))
        return True, mid - tc, slew


def passes(flop: Flop, kind: str, data_rising: bool, clock_slew: float, data_slew: float, gap: float,
           reference: float) -> bool:
    tc = FIRST + PERIOD
    captured = data_rising if kind == "setup" else not data_rising
    # setup: D changes gap ahead of the capture; hold: D takes the new level early and leaves it gap after
    times = [tc - gap] if kind == "setup" else [FIRST + PERIOD / 4, tc + gap]
    ended, delay, _ = flop.capture(clock_slew, times, data_slew, before=not captured)
    return ended and delay <= (1 + DEGRADE) * reference


def least_passing(flop, kind, data_rising, clock_slew, data_slew, reference, lo, hi) -> float:
    assert passes(flop, kind, data_rising, clock_slew, data_slew, hi, reference), f"{hi / PS:.2f} ps does not pass"
    assert not passes(flop, kind, data_rising, clock_slew, data_slew, lo, reference), f"{lo / PS:.2f} ps passes"
    while hi - lo > STEP:
        middle = (lo + hi) / 2
        if passes(flop, kind, data_rising, clock_slew, data_slew, middle, reference):
            hi = middle
        else:
            lo = middle
    return hi


# (template, corner, cell, constraint, D rising) at the constraint tables' middle point
CONSTRAINTS = [
    ("src", "tt_027C_1v80", "altr_dfxtp_tgms_1", "hold", False),
    ("src", "tt_027C_1v80", "altr_srdfxtp_tgms_1", "hold", False),
    ("hv", "ss_125C_3v00", "altr_srdfxtp_tgms_1", "setup", False),
    ("hv", "tt_027C_3v30", "altr_srdfxtp_tgms_1", "setup", False),
]


@pytest.mark.parametrize("template,name,cell,kind,data_rising", CONSTRAINTS,
                         ids=[f"{t}-{n}-{c}-{k}-{'rise' if r else 'fall'}" for t, n, c, k, r in CONSTRAINTS])
def test_a_constraint_lies_within_the_rule_of_the_least_that_passes(extracted, tmp_path, template, name, cell, kind,
                                                                   data_rising):
    lib = liberty_cell(template, name, cell)
    group = timing(lib, "D", "CLK", f"{kind}_rising")
    slews = [float(v) for v in group.child("rise_constraint").complex["index_1"][0][0].split(",")]
    middle = slews[len(slews) // 2]
    value = table(group, "rise_constraint" if data_rising else "fall_constraint", middle, middle)
    ends_high = data_rising if kind == "setup" else not data_rising
    reference = table(timing(lib, "Q", "CLK", "rising_edge"), "cell_rise" if ends_high else "cell_fall", middle, LOAD)
    flop = Flop(extracted(template, cell), template, name, cell, tmp_path)
    found = least_passing(flop, kind, data_rising, middle * NS, middle * NS, reference, value - 30 * PS, value + 10 * PS)
    assert abs(value - found) <= rule(found), \
        f"{kind} of D {'rising' if data_rising else 'falling'}: Liberty {value / PS:.2f} ps, least passing {found / PS:.2f} ps"


def test_clock_to_q_with_d_well_clear_of_the_setup(extracted, tmp_path):
    """hv ss_125C_3v00, altr_dfxtp_wpms_1, CLK to Q rising at the fastest clock slew and lightest load,
    with D set 3 ns before the edge."""
    template, name, cell, clock_slew = "hv", "ss_125C_3v00", "altr_dfxtp_wpms_1", 0.02
    arc = timing(liberty_cell(template, name, cell), "Q", "CLK", "rising_edge")
    flop = Flop(extracted(template, cell), template, name, cell, tmp_path)
    tc = FIRST + PERIOD
    ended, delay, slew = flop.capture(clock_slew * NS, [tc - 3 * NS], 0.05 * NS, before=False)
    assert ended, "Q did not rise"
    for figure, key, measured in (("clock-to-Q", "cell_rise", delay), ("slew", "rise_transition", slew)):
        value = table(arc, key, clock_slew, LOAD)
        assert abs(value - measured) <= rule(measured), \
            f"{figure}: Liberty {value / PS:.1f} ps, with D well clear {measured / PS:.1f} ps"
