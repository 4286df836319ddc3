"""altr_hdrsw_4's SLEEP-state leakage in each committed Liberty, held against the extracted header
asleep as it sits in a block: its rail VPWR (VVDD) driven by nothing but the cell."""
from __future__ import annotations

import os
import re

import pytest

from altrow import AltrowError
from altrow.characterise.bench import Corner, bench_text
from altrow.characterise.cell import leakage_states
from altrow.characterise.models import Model, model
from altrow.characterise.run import corners, spice_options
from altrow.views.verilog import read_liberty
from conftest import CASES, ROOT, run_deck

CELL = "altr_hdrsw_4"
DECK = CASES / "hdrsw" / "asleep.sp"
LIBRARIES = [("src", "tt_027C_1v80"), ("src", "ss_125C_1v60"), ("hv", "tt_027C_3v30"), ("hv", "ss_125C_3v00")]
NODES = {"KAPWR": "kapwr", "SLEEP": "sleep", "VPB": "vpb", "VPWR": "vvdd", "VGND": "0", "VNB": "0"}
SPAN = 0.05
TT = Corner("tt_027C_1v80", "tt", 1.8, 27)
BUFFER = CASES / "characterise" / "altr_fx_buf.spice"


def corner(template: str, name: str) -> Corner:
    found = [c for c in corners(ROOT, template) if c.name == name]
    assert len(found) == 1, f"signoff/altr_{template}.limits.toml has {len(found)} corners {name}"
    return found[0]


def sleep_leakage(template: str, name: str) -> float:
    path = ROOT / "lib" / template / f"altr_{template}__{name}.lib"
    cells = {c.args[0]: c for c in read_liberty(path).children("cell")}
    assert CELL in cells, f"{path} has no {CELL}"
    states = [float(g.simple["value"]) for g in cells[CELL].children("leakage_power") if g.simple.get("when") == "SLEEP"]
    assert len(states) == 1, f"{path}: {CELL} has {len(states)} leakage states when SLEEP"
    return states[0]


def asleep(netlist, template: str, name: str, folder) -> tuple[float, float]:
    """(power from the supplies in nW, VVDD in V) at the end of the hold."""
    c = corner(template, name)
    ports = re.search(rf"^\.subckt {CELL} (.*)$", netlist.read_text(), re.M | re.I)
    assert ports, f"{netlist} has no subcircuit {CELL}"
    text = DECK.read_text().format(
        models=f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice", process=c.process,
        temp=c.temp, vdd=c.vdd, options=spice_options(ROOT, template), netlist=netlist,
        ports=" ".join(NODES[p] for p in ports[1].split()))
    figures, out = run_deck(text, folder)
    assert "asleep_nw" in figures and "vvdd_v" in figures, out[-2000:]
    return figures["asleep_nw"], figures["vvdd_v"]


@pytest.mark.parametrize("template,name", LIBRARIES, ids=[f"{t}-{n}" for t, n in LIBRARIES])
def test_the_header_asleep_leaks_as_its_liberty_says(extracted, template, name, tmp_path):
    liberty = sleep_leakage(template, name)
    power, vvdd = asleep(extracted(template, CELL), template, name, tmp_path)
    assert power > 0, f"{template} {name}: the header asleep draws {power:.4g} nW"
    assert abs(vvdd) < 1e-6, f"{template} {name}: VVDD is still at {vvdd:.4g} V at the end of the hold"
    assert abs(liberty / power - 1) <= SPAN, \
        f"{template} {name}: the Liberty's SLEEP state {liberty:.4g} nW, the header asleep {power:.4g} nW"


# ---------------------------------------------------------------- the rail left to the cell

def test_a_rail_left_to_the_cell_has_no_source_and_the_rails_load():
    lines = bench_text("altr_fx_buf", BUFFER, TT, "", ["A"], ["X"], ["VPWR"]).splitlines()
    assert "C_vpwr vpwr 0 1e-12" in lines
    assert not [line for line in lines if line.lower().startswith("v_vpwr")]
    assert "V_vpb vpb 0 {vdd}" in lines
    held = bench_text("altr_fx_buf", BUFFER, TT, "", ["A"], ["X"]).splitlines()
    assert "V_vpwr vpwr 0 {vdd}" in held and not [line for line in held if line.startswith("C_vpwr")]


@pytest.mark.parametrize("rail", ["VGND", "KAPWR", "VVDD"])
def test_a_rail_that_is_no_supply_port_fails(rail):
    with pytest.raises(AltrowError, match=f"the rail {rail} left to the cell is no supply port"):
        bench_text("altr_fx_buf", BUFFER, TT, "", ["A"], ["X"], [rail])


def test_the_header_leaves_vpwr_to_itself_asleep_only():
    states = {when: rails for when, _, rails in leakage_states(model(CELL))}
    assert states == {"!SLEEP": (), "SLEEP": ("VPWR",)}


def test_a_rail_left_in_no_leakage_state_fails():
    garbled = Model("input_only", inputs=("SLEEP",), left=(("VPWR", "SLEEP&CLK"),))
    with pytest.raises(AltrowError, match="when SLEEP&CLK, which is no leakage state"):
        leakage_states(garbled)
