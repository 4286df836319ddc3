"""The characteriser: its measurements on made-up waveforms, the bisection at its step limit, a
cell with no model failing alone, garbled inputs, and the Liberty writer against the committed
Liberty."""
from pathlib import Path

import numpy as np
import pytest

from altrow import AltrowError
from altrow.characterise.arcs import (BRACKET, DATA_LEAD, SETTLE, SETTLE_PER_F, capture_period, halvings,
                                      ramp_of)
from altrow.characterise.bench import Corner
from altrow.characterise.liberty import library_text, results_from_liberty
from altrow.characterise.measure import MeasureError, bisect, crossing, edge, integral
from altrow.characterise.models import Model
from altrow.characterise.run import characterise_all
from altrow.characterise.session import NgspiceError, Session
from altrow.template import load_template
from altrow.views.verilog import read_liberty
from conftest import CASES, ROOT, TEMPLATES

TT = Corner("tt_027C_1v80", "tt", 1.8, 27)
BUFFER = Model("buffer", inputs=("A",), outputs=("X",), function=(("X", "A"),))


# ---------------------------------------------------------------- measurements

def ramp(t0, t1, v0, v1, stop=10.0, n=1001):
    t = np.linspace(0, stop, n)
    return t, np.interp(t, [t0, t1], [v0, v1])


def test_a_ramp_gives_its_own_delay_and_slew():
    t, v = ramp(2.0, 3.0, 0.0, 1.8)
    mid, slew = edge(t, v, 1.8, True, 0.0)
    assert mid == pytest.approx(2.5) and slew == pytest.approx(0.6)
    t, v = ramp(2.0, 3.0, 1.8, 0.0)
    mid, slew = edge(t, v, 1.8, False, 0.0)
    assert mid == pytest.approx(2.5) and slew == pytest.approx(0.6)


@pytest.mark.parametrize("rising", [True, False])
def test_a_crossing_of_the_other_sense_is_no_crossing(rising):
    t, v = ramp(2.0, 3.0, 0.0, 1.8) if not rising else ramp(2.0, 3.0, 1.8, 0.0)
    with pytest.raises(MeasureError, match="no (rising|falling) crossing"):
        crossing(t, v, 0.9, rising)


@pytest.mark.parametrize("order", [(1.0, 6.0), (6.0, 1.0)])
def test_the_first_crossing_after_a_time_is_taken_whichever_edge_comes_first(order):
    # two rising edges; the one asked for is the first after `after`, never the other
    t = np.linspace(0, 10, 2001)
    first, second = sorted(order)
    v = np.where(t < first, 0.0, 1.8) * np.where((t > first + 1) & (t < second), 0.0, 1.0)
    assert crossing(t, v, 0.9, True, 0.0) == pytest.approx(first, abs=0.01)
    assert crossing(t, v, 0.9, True, first + 0.5) == pytest.approx(second, abs=0.01)


def test_a_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        crossing(np.array([0.0]), np.array([0.0]), 0.9, True)
    with pytest.raises(MeasureError):
        crossing(np.array([0.0, 1.0]), np.array([0.0]), 0.9, True)
    with pytest.raises(MeasureError, match="empty window"):
        integral(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 0.5)


def test_an_integral_of_a_constant():
    t = np.linspace(0, 1, 11)
    assert integral(t, np.full(11, 2.0), 0.25, 0.75) == pytest.approx(1.0)


# ---------------------------------------------------------------- bisection

@pytest.mark.parametrize("steps, found", [(2, 0.5), (3, 0.375), (4, 0.3125)])
def test_a_bisection_stops_at_its_step_limit_on_the_passing_side(steps, found):
    # the threshold 0.3 needs more halvings than given: the answer is the passing end of the last
    # bracket, never under the threshold
    calls = []

    def passes(x):
        calls.append(x)
        return x >= 0.3

    value, width = bisect(passes, 0.0, 1.0, steps)
    assert value == pytest.approx(found) and width == pytest.approx(1 / 2 ** steps)
    assert value >= 0.3 and len(calls) == steps + 2


def test_a_bisection_with_wrong_ends_fails():
    with pytest.raises(MeasureError, match="upper end"):
        bisect(lambda x: x > 2, 0.0, 1.0, 3)
    with pytest.raises(MeasureError, match="lower end"):
        bisect(lambda x: True, 0.0, 1.0, 3)


@pytest.mark.parametrize("width, count", [(0.999e-12, 0), (1e-12, 1), (1.999e-12, 1), (2e-12, 2),
                                          (0.6e-9, 10), (3e-9, 12)])
def test_a_search_halves_its_bracket_until_it_is_under_a_picosecond(width, count):
    assert halvings(width) == count
    assert width / 2 ** count < BRACKET
    if count:
        assert width / 2 ** (count - 1) >= BRACKET


def test_a_search_finds_a_threshold_within_a_picosecond_from_either_span():
    for lo, hi in ((-0.3e-9, 0.3e-9), (-1.5e-9, 1.5e-9)):
        threshold = 0.1234567e-9
        value, width = bisect(lambda x: x >= threshold, lo, hi, halvings(hi - lo))
        assert 0 <= value - threshold < 1e-12 and width < 1e-12


# ---------------------------------------------------------------- captures

@pytest.mark.parametrize("template", TEMPLATES)
def test_d_changes_its_lead_ahead_of_a_capture_and_after_the_clocks_return(template):
    t = load_template(ROOT / "templates" / f"{template}.toml")
    data_ramp = ramp_of(0.05e-9)
    for slew in (t["index.slew_ns"][0] * 1e-9, t["index.slew_ns"][-1] * 1e-9):
        for load in (t["index.load_pf"][0] * 1e-12, t["index.load_pf"][-1] * 1e-12):
            r = ramp_of(slew)
            period = capture_period(r, data_ramp, load)
            # out settles in the half period after the active edge
            assert period / 2 >= r + SETTLE + SETTLE_PER_F * load
            # D's ramp starts after the clock's return edge, DATA_LEAD ahead of the next capture
            assert period - DATA_LEAD - data_ramp / 2 >= period / 2 + r / 2


def test_the_data_lead_is_over_three_times_the_longest_setup():
    longest = 0.0
    for path in committed():
        for cell in read_liberty(path).children("cell"):
            for pin in cell.children("pin"):
                for timing in pin.children("timing"):
                    if not timing.simple.get("timing_type", "").startswith("setup"):
                        continue
                    for key in ("rise_constraint", "fall_constraint"):
                        rows = timing.child(key).complex["values"][0]
                        longest = max(longest, *(float(v) for row in rows for v in row.split(",")))
    assert 0 < longest * 1e-9 < DATA_LEAD / 3, f"the longest setup is {longest:.3f} ns"


# ---------------------------------------------------------------- ngspice

def test_ngspice_names_a_missing_vector():
    session = Session()
    with pytest.raises(NgspiceError, match="no vector"):
        session.vector("v(nothing)")


def test_a_cell_with_no_model_fails_alone_and_the_others_are_written(tmp_path):
    jobs = []
    for cell in ("altr_fx_buf", "altr_fx_buf_narrow"):
        netlist = tmp_path / f"{cell}.spice"
        netlist.write_text((CASES / "characterise" / f"{cell}.spice").read_text().replace(
            ".subckt altr_fx_buf ", f".subckt {cell} "))
        jobs.append((cell, str(netlist), TT, "gmin=1e-15", [0.05, 0.2], [0.001, 0.01], str(tmp_path / cell), "tables",
                     BUFFER))
    done, errors = characterise_all(jobs, 2)
    assert [r["cell"] for r in done] == ["altr_fx_buf"]
    assert len(errors) == 1 and errors[0][0] == "altr_fx_buf_narrow"
    assert "could not find a valid modelname" in errors[0][2]
    ports = {"altr_fx_buf": ["A", "VGND", "VNB", "VPB", "VPWR", "X"]}
    text = library_text("altr_fx", TT, None, "make lib", done, ports, {"altr_fx_buf": 1.0})
    assert 'cell ("altr_fx_buf")' in text and "altr_fx_buf_narrow" not in text
    rise = done[0]["arcs"][0]["tables"]["cell_rise"]
    assert 0.01 < rise[0][0] < rise[1][1] < 1.0          # ns: slower with more slew and load


# ---------------------------------------------------------------- the writer

def committed():
    return sorted(p for tn in TEMPLATES for p in (ROOT / "lib" / tn).glob(f"altr_{tn}__*.lib"))


def test_every_template_has_its_committed_liberty():
    names = {p.name for p in committed()}
    assert names == {"altr_src__tt_027C_1v80.lib", "altr_src__ss_125C_1v60.lib",
                     "altr_hv__tt_027C_3v30.lib", "altr_hv__ss_125C_3v00.lib"}


@pytest.mark.parametrize("path", committed(), ids=lambda p: p.name)
def test_the_writer_gives_back_the_committed_liberty(path):
    template = load_template(ROOT / "templates" / f"{path.parent.name}.toml")
    corner, results, ports, areas = results_from_liberty(path)
    assert library_text(path.stem, corner, template, "make lib", results, ports, areas) == path.read_text()


def test_a_garbled_liberty_fails(tmp_path):
    path = committed()[0]
    bad = tmp_path / path.name
    bad.write_text(path.read_text().replace("cell_rise", "cell_rise (", 1))
    with pytest.raises(AltrowError):
        results_from_liberty(bad)
    with pytest.raises(AltrowError):
        results_from_liberty(tmp_path / "missing.lib")


# ---------------------------------------------------------------- the side by side with the kit

def test_a_lookup_between_and_just_past_a_tables_index(tmp_path):
    from altrow.characterise.compare import lookup
    from altrow.views.verilog import parse_liberty
    group = parse_liberty('library (x) { t (tpl) { index_1 ("0.1, 0.3"); index_2 ("1, 3"); '
                          'values ("10, 30", "20, 40"); } }').child("t")
    assert lookup(group, 0.2, 2.0) == pytest.approx(25.0)
    assert lookup(group, 0.1, 1.0) == pytest.approx(10.0)
    with pytest.raises(AltrowError, match="outside its index_1"):
        lookup(group, 0.3001, 2.0)
    with pytest.raises(AltrowError, match="outside its index_2"):
        lookup(group, 0.2, 0.999)
    with pytest.raises(AltrowError, match="missing"):
        lookup(None, 0.2)


@pytest.mark.parametrize("cell, expected", [
    ("altr_aobuf_2", {"A": "KAPWR", "X": "KAPWR"}),
    ("altr_dfxtp_wpms_1", {"CLK": "VPWR", "D": "VPWR", "Q": "VPWR"}),
    ("altr_srdfxtp_tgms_1", {"CLK": "KAPWR", "D": "VPWR", "SLEEP": "KAPWR", "Q": "VPWR"}),
    ("altr_hdrsw_4", {"SLEEP": "KAPWR"}),
])
def test_each_pin_belongs_to_the_supply_of_its_stage(cell, expected):
    from altrow.characterise.models import related_power
    from altrow.source import load_cell
    assert related_power(load_cell(ROOT / "cells" / f"{cell}.py")) == expected


@pytest.mark.parametrize("tn", TEMPLATES)
def test_the_wpms_retention_flop_states_sleep_against_clk(tn):
    # design review, S23: SLEEP rising against CLK rising is stated as a setup and hold
    from altrow.views.verilog import read_liberty
    path = next(p for p in committed() if p.parent.name == tn and "__tt_" in p.name)
    cell = next(c for c in read_liberty(path).children("cell") if c.args[0] == "altr_srdfxtp_wpms_1")
    sleep = next(p for p in cell.children("pin") if p.args[0] == "SLEEP")
    kinds = {(t.simple.get("related_pin"), t.simple.get("timing_type")) for t in sleep.children("timing")}
    assert {("CLK", "setup_rising"), ("CLK", "hold_rising")} <= kinds


def test_an_inverter_is_negative_unate_with_its_edges_the_right_way_round(tmp_path):
    from altrow.characterise.models import Model
    inverter = Model("buffer", inputs=("A",), outputs=("Y",), function=(("Y", "!A"),))
    netlist = CASES / "characterise" / "altr_fx_inv.spice"
    job = ("altr_fx_inv", str(netlist), TT, "gmin=1e-15", [0.05], [0.001, 0.01], str(tmp_path / "inv"), "tables", inverter)
    done, errors = characterise_all([job], 1)
    assert not errors
    (arc,) = done[0]["arcs"]
    assert (arc["pin"], arc["related"], arc["sense"]) == ("Y", "A", "negative_unate")
    t = arc["tables"]
    # the weak hvt P pulls Y up: Y rising (A falling) is the slow edge, at both loads
    for j in range(2):
        assert t["cell_rise"][0][j] > 1.5 * t["cell_fall"][0][j] > 0
        assert t["rise_transition"][0][j] > t["fall_transition"][0][j] > 0
    # Y rising draws the load's C V^2 from the supply, which rise_power leaves out: the 9 fF more
    # load changes rise_power by far less than its 29 fJ
    assert abs(t["rise_power"][0][1] - t["rise_power"][0][0]) < 0.3 * 0.009 * 1.8 ** 2
