"""altr_hdrsw_4's SLEEP-state leakage in each committed Liberty, held against the extracted header
asleep as it sits in a block: its rail VPWR (VVDD) driven by nothing but the cell."""
from __future__ import annotations

import os
import re
import subprocess
import tomllib

import pytest

from altrow.views.verilog import read_liberty
from conftest import CASES, ROOT, run_deck

CELL = "altr_hdrsw_4"
DECK = CASES / "hdrsw" / "asleep.sp"
LIBRARIES = [("src", "tt_027C_1v80"), ("src", "ss_125C_1v60"), ("hv", "tt_027C_3v30"), ("hv", "ss_125C_3v00")]
NODES = {"KAPWR": "kapwr", "SLEEP": "sleep", "VPB": "vpb", "VPWR": "vvdd", "VGND": "0", "VNB": "0"}
SPAN = 0.05


def corner(template: str, name: str) -> dict:
    limits = tomllib.loads((ROOT / "signoff" / f"altr_{template}.limits.toml").read_text())
    found = [c for c in limits.get("corner", []) if c["name"] == name]
    assert len(found) == 1, f"signoff/altr_{template}.limits.toml has {len(found)} corners {name}"
    return found[0]


def sleep_leakage(template: str, name: str) -> float:
    path = ROOT / "lib" / template / f"altr_{template}__{name}.lib"
    cells = {c.args[0]: c for c in read_liberty(path).children("cell")}
    assert CELL in cells, f"{path} has no {CELL}"
    states = [float(g.simple["value"]) for g in cells[CELL].children("leakage_power") if g.simple.get("when") == "SLEEP"]
    assert len(states) == 1, f"{path}: {CELL} has {len(states)} leakage states when SLEEP"
    return states[0]


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """The header's netlist from `signoff extract` in each template, as the characteriser takes it."""
    out = {}
    for template in ("src", "hv"):
        folder = tmp_path_factory.mktemp(f"extracted_{template}")
        done = subprocess.run(["signoff", "extract", f"signoff/altr_{template}.toml", CELL, "--to", str(folder)],
                              cwd=ROOT, capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]
        out[template] = folder / f"{CELL}.spice"
    return out


def asleep(netlist, template: str, name: str, folder) -> tuple[float, float]:
    """(power from the supplies in nW, VVDD in V) at the end of the hold."""
    c = corner(template, name)
    ports = re.search(rf"^\.subckt {CELL} (.*)$", netlist.read_text(), re.M | re.I)
    assert ports, f"{netlist} has no subcircuit {CELL}"
    config = tomllib.loads((ROOT / "signoff" / f"altr_{template}.toml").read_text())
    text = DECK.read_text().format(
        models=f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice", process=c["process"],
        temp=c["temp"], vdd=c["vdd"], options=config["spice"]["options"], netlist=netlist,
        ports=" ".join(NODES[p] for p in ports[1].split()))
    figures, out = run_deck(text, folder)
    assert "asleep_nw" in figures and "vvdd_v" in figures, out[-2000:]
    return figures["asleep_nw"], figures["vvdd_v"]


@pytest.mark.parametrize("template,name", LIBRARIES, ids=[f"{t}-{n}" for t, n in LIBRARIES])
def test_the_header_asleep_leaks_as_its_liberty_says(netlists, template, name, tmp_path):
    liberty = sleep_leakage(template, name)
    power, vvdd = asleep(netlists[template], template, name, tmp_path)
    assert power > 0, f"{template} {name}: the header asleep draws {power:.4g} nW"
    assert abs(vvdd) < 1e-6, f"{template} {name}: VVDD is still at {vvdd:.4g} V at the end of the hold"
    assert abs(liberty / power - 1) <= SPAN, \
        f"{template} {name}: the Liberty's SLEEP state {liberty:.4g} nW, the header asleep {power:.4g} nW"
