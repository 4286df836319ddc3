"""A flop of ours beside a kit flop, read from two Liberty files at one slew and load:

    python -m altrow.characterise.compare OURS.lib CELL KIT.lib KIT_CELL [--slew NS] [--load PF]

Figures are interpolated in each library's own tables."""
from __future__ import annotations

import argparse
import sys

from altrow import AltrowError
from altrow.characterise.sidebyside import at
from altrow.views.verilog import read_liberty


def lookup(group, x: float, y: float | None = None) -> float:
    """A table's value at (x, y), linear in each index inside the table; outside it is an error
    (the side-by-side's reader, sidebyside.at)."""
    if group is None:
        raise AltrowError("a table is missing")
    return at(group, x, y, group.name)


def cell_of(library, name: str):
    for cell in library.children("cell"):
        if cell.args[0] == name:
            return cell
    raise AltrowError(f"no cell {name} in the library")


def flop_figures(path, name: str, slew: float, load: float) -> dict[str, float]:
    cell = cell_of(read_liberty(path), name)
    pins = {p.args[0]: p for p in cell.children("pin")}
    q = pins["Q"]
    clock = next(t for t in q.children("timing") if t.simple.get("timing_type") == "rising_edge"
                 and t.simple["related_pin"] == "CLK")
    setup = next(t for t in pins["D"].children("timing") if t.simple.get("timing_type") == "setup_rising")
    clk_power = pins["CLK"].children("internal_power")
    q_power = q.children("internal_power")
    if not clk_power or not q_power:
        raise AltrowError(f"{name}: an internal_power group is missing")
    return {
        "area_um2": float(cell.simple["area"]),
        "clk_to_q_rise_ns": lookup(clock.child("cell_rise"), slew, load),
        "clk_to_q_fall_ns": lookup(clock.child("cell_fall"), slew, load),
        "setup_rise_ns": lookup(setup.child("rise_constraint"), slew, slew),
        "setup_fall_ns": lookup(setup.child("fall_constraint"), slew, slew),
        "clock_energy_pj": lookup(clk_power[0].child("rise_power"), slew) + lookup(clk_power[0].child("fall_power"), slew),
        "q_energy_pj": lookup(q_power[0].child("rise_power"), slew, load) + lookup(q_power[0].child("fall_power"), slew, load),
        "leakage_nw": float(cell.simple["cell_leakage_power"]),
    }


def table(ours: dict, kit: dict, our_name: str, kit_name: str) -> str:
    lines = [f"| figure | {our_name} | {kit_name} | ratio |", "|---|---|---|---|"]
    for key in ours:
        ratio = ours[key] / kit[key] if kit[key] else float("nan")
        lines.append(f"| {key} | {ours[key]:.4g} | {kit[key]:.4g} | {ratio:.2f} |")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="compare")
    ap.add_argument("ours")
    ap.add_argument("cell")
    ap.add_argument("kit")
    ap.add_argument("kit_cell")
    ap.add_argument("--slew", type=float, default=0.05)
    ap.add_argument("--load", type=float, default=0.002)
    a = ap.parse_args(argv)
    try:
        ours = flop_figures(a.ours, a.cell, a.slew, a.load)
        kit = flop_figures(a.kit, a.kit_cell, a.slew, a.load)
    except (AltrowError, StopIteration, KeyError) as e:
        print(f"compare: {str(e) or type(e).__name__}", file=sys.stderr)
        return 1
    print(table(ours, kit, a.cell, a.kit_cell))
    return 0


if __name__ == "__main__":
    sys.exit(main())
