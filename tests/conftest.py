"""Shared fixtures, and the listed misses: a test named in signoff/pending as altrow:miss:NAME is a
failing case kept in. It runs every time; its failure is reported and does not fail the session,
and its passing fails the session (strict), so that its row is dropped once it is mended."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from altrow.layout import build_layout
from altrow.retarget import retarget
from altrow.rules import load_rules
from altrow.source import check_cell, load_cell
from altrow.template import load_template

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TEMPLATES = ("src", "hv")


def listed_misses() -> dict[str, str]:
    rows = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.startswith("altrow:miss:") and not line.startswith("altrow:miss:*"):
            key, _, reason = line.partition(" ")
            rows[key.removeprefix("altrow:miss:")] = reason.strip()
    return rows


def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    names = {item.name for item in items}
    lost = sorted(set(misses) - names)
    whole = {Path(str(item.fspath)).name for item in items} >= {p.name for p in (ROOT / "tests").glob("test_*.py")}
    if lost and whole and not config.getoption("-k"):
        raise pytest.UsageError(f"signoff/pending lists misses with no test: {', '.join(lost)}")
    for item in items:
        if item.name in misses:
            item.add_marker(pytest.mark.xfail(strict=True, reason=f"listed miss: {misses[item.name]}"))


@pytest.fixture(scope="session")
def rules():
    return load_rules(ROOT / "rules" / "sky130A.toml")


@pytest.fixture(scope="session", params=TEMPLATES)
def template(request):
    return load_template(ROOT / "templates" / f"{request.param}.toml")


def build_cell(path, t, R):
    cell = load_cell(path)
    check_cell(cell)
    sized = retarget(cell, t, R.grid)
    return cell, sized, build_layout(cell, sized, t, R)


@pytest.fixture(scope="session")
def built(rules):
    """Every cell of cells/ built in both templates: {(template, cell): (cell, sized, layout, template)}."""
    out = {}
    for tn in TEMPLATES:
        t = load_template(ROOT / "templates" / f"{tn}.toml")
        for p in sorted((ROOT / "cells").glob("altr_*.py")):
            c, s, L = build_cell(p, t, rules)
            out[(tn, c.name)] = (c, s, L, t)
    return out


@pytest.fixture
def project(tmp_path):
    """A scratch project root with the real templates and rules, and no cells yet."""
    for d in ("templates", "rules"):
        shutil.copytree(ROOT / d, tmp_path / d)
    (tmp_path / "cells").mkdir()
    return tmp_path


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """extracted(template, cell): the cell's netlist from `signoff extract`, as the characteriser
    takes it, extracted once a session."""
    found = {}

    def netlist(template: str, cell: str) -> Path:
        if (template, cell) not in found:
            folder = tmp_path_factory.mktemp(f"extracted_{template}_{cell}")
            done = subprocess.run(["signoff", "extract", f"signoff/altr_{template}.toml", cell, "--to", str(folder)],
                                  cwd=ROOT, capture_output=True, text=True, timeout=300)
            assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]
            found[(template, cell)] = folder / f"{cell}.spice"
        return found[(template, cell)]
    return netlist


def run_deck(text: str, folder: Path) -> tuple[dict[str, float], str]:
    """Run a deck in ngspice in folder; the figures it prints as 'name = number', and its output."""
    (folder / "bench.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    out = done.stdout + done.stderr
    figures = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+)\s+=\s+(\S+)\s*$", out, re.M)}
    return figures, out
