"""The wpms_margin bench's own arithmetic, run on made-up levels: the control section of
benches/wpms_margin.sp is kept as it is, and the cells are replaced by sources that give each
written node's level and each reading stage's trip point."""
import re

import pytest

from conftest import ROOT, run_deck as run

BENCH = ROOT / "benches" / "wpms_margin.sp"
VDD = 1.8
# margin name -> (written node, node whose trip point reads it)
MARGINS = {
    "master_d1_pct": ("xm1w.ma", "xta.mb"), "master_d0_pct": ("xm0w.mb", "xtb.ma"),
    "slave_d1_pct": ("xs1w.sl", "xta.sb"), "slave_d0_pct": ("xs0w.sb", "xtb.sl"),
    "r_master_d1_pct": ("xrm1w.ma", "xrta.mb"), "r_master_d0_pct": ("xrm0w.mb", "xrtb.ma"),
    "r_slave_d1_pct": ("xrs1w.sl", "xrta.sb"), "r_slave_d0_pct": ("xrs0w.sb", "xrtb.sl"),
}
HELD = {"vm1wmb": "xm1w.mb", "vm0wma": "xm0w.ma", "vs1wsb": "xs1w.sb", "vs0wsl": "xs0w.sl",
        "vrm1wmb": "xrm1w.mb", "vrm0wma": "xrm0w.ma", "vrs1wsb": "xrs1w.sb", "vrs0wsl": "xrs0w.sl"}
OTHER = ["xm1o.mb", "xm0o.ma", "xs1o.sb", "xs0o.sl", "xrm1o.mb", "xrm0o.ma", "xrs1o.sb", "xrs0o.sl"]


def deck(levels: dict[str, float], trip=0.8, first=(1.5, 1.0), leave_out=()) -> str:
    """levels: written node -> its DC level; every stage trips at `trip`; first: D1 of each cell's
    master D = 0 write, and the trip of I2 that reads it."""
    text = BENCH.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    lines = ["wpms_margin under test: sources in place of the cells", f".param vdd={VDD}",
             "VPWR vpwr 0 {vdd}", "VSWEEP sweep 0 0"]
    for name, node in HELD.items():
        lines.append(f"{name.upper()} {node} 0 0")
    for node in OTHER:
        lines.append(f"V{node.replace('.', '_')} {node} 0 0.2")
    for written, reader in MARGINS.values():
        if written not in leave_out:
            lines.append(f"V{written.replace('.', '_')} {written} 0 {levels.get(written, 0.2)}")
        if reader not in leave_out:
            # the reader equals the sweep exactly at its trip point
            lines.append(f"E{reader.replace('.', '_')} {reader} 0 VOL = '{2 * trip} - V(sweep)'")
    for cell, prefix in (("", "x"), ("r", "xr")):
        lines.append(f"V{prefix}m0o_d1 {prefix}m0o.d1 0 {first[0]}")
        lines.append(f"E{prefix}ta_d2 {prefix}ta.d2 0 VOL = '{2 * first[1]} - V(sweep)'")
    return "\n".join(lines) + "\n" + control + "\n.end\n"


def test_each_margin_is_its_trip_less_its_level(tmp_path):
    levels = {written: 0.1 + 0.02 * k for k, (written, _) in enumerate(MARGINS.values())}
    f, out = run(deck(levels), tmp_path)
    for k, name in enumerate(MARGINS):
        assert f[name] == pytest.approx(100 * (0.8 - (0.1 + 0.02 * k)) / VDD, abs=0.3), (name, out[-1500:])
    assert f["first_stage_pct"] == pytest.approx(100 * (1.5 - 1.0) / VDD, abs=0.3)
    assert f["r_first_stage_pct"] == pytest.approx(100 * (1.5 - 1.0) / VDD, abs=0.3)


@pytest.mark.parametrize("worst", list(MARGINS))
def test_least_is_the_least_of_the_eight(tmp_path, worst):
    """The least margin wherever it stands, the first of the eight or the last."""
    levels = {written: 0.2 for written, _ in MARGINS.values()}
    levels[MARGINS[worst][0]] = 0.6
    f, out = run(deck(levels), tmp_path)
    assert f["least_pct"] == pytest.approx(100 * (0.8 - 0.6) / VDD, abs=0.3), out[-1500:]
    assert f["least_pct"] == pytest.approx(f[worst], abs=1e-6)


def test_a_missing_trip_point_is_an_error(tmp_path):
    """ngspice's measure of a missing node reads 0 and goes on, so the run must show the error,
    which voids it under signoff."""
    f, out = run(deck({}, leave_out=("xrtb.sl",)), tmp_path)
    assert re.search(r"^Error: no such vector as v\(xrtb\.sl\)", out, re.M), out[-1500:]
