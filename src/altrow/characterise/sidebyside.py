"""Our src cells beside the kit's cells of the same function, read from two Liberty files:

    python -m altrow.characterise.sidebyside OURS.lib KIT.lib [--out FILE]

For each pair: area, each input's capacitance, and each output arc's delay and transition (with its
condition, where it has one) at one middle point of our grid (the middle slew and load of the template's index), and leakage. Every
figure is read from a table by interpolation inside its own index; a missing cell, pin or table,
a table whose index does not hold its values, or a point outside an index is an error."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from altrow import AltrowError
from altrow.cli import run_name
from altrow.views import write_atomic
from altrow.views.verilog import read_liberty

# ours -> the kit's cell of the same function (sky130_fd_sc_hd)
PAIRS = {
    "altr_inv_1": "sky130_fd_sc_hd__inv_1",
    "altr_inv_4": "sky130_fd_sc_hd__inv_4",
    "altr_buf_2": "sky130_fd_sc_hd__buf_2",
    "altr_conb_1": "sky130_fd_sc_hd__conb_1",
    "altr_aobuf_2": "sky130_fd_sc_hd__lpflow_clkbufkapwr_2",
    "altr_dfxtp_tgms_1": "sky130_fd_sc_hd__dfxtp_1",
    "altr_dfxtp_wpms_1": "sky130_fd_sc_hd__dfxtp_1",
    "altr_srdfxtp_tgms_1": "sky130_fd_sc_hd__dfxtp_1",
    "altr_srdfxtp_wpms_1": "sky130_fd_sc_hd__dfxtp_1",
}

UNITS = {"time_unit": {"1ns": 1.0, "1ps": 1e-3}, "leakage_power_unit": {"1nW": 1.0, "1pW": 1e-3, "1uW": 1e3}}


def _floats(text: str, where: str) -> list[float]:
    try:
        return [float(v) for v in text.split(",")]
    except ValueError:
        raise AltrowError(f"{where}: an unreadable number in {text!r}") from None


def table(group, where: str) -> tuple[list[float], list[float] | None, np.ndarray]:
    """(index_1, index_2 or None, values) of a table, each index strictly rising and the values
    exactly as many as the indices say."""
    if group is None:
        raise AltrowError(f"{where}: the table is missing")
    try:
        i1 = _floats(group.complex["index_1"][0][0], where)
        i2 = _floats(group.complex["index_2"][0][0], where) if "index_2" in group.complex else None
        rows = [_floats(r, where) for r in group.complex["values"][0]]
    except (KeyError, IndexError):
        raise AltrowError(f"{where}: the table lacks its index or values") from None
    for name, index in (("index_1", i1), ("index_2", i2)):
        if index is not None and any(b <= a for a, b in zip(index, index[1:])):
            raise AltrowError(f"{where}: {name} {index} does not rise")
    want = (len(i1), len(i2)) if i2 is not None else (len(i1),)
    got = (len(rows), *sorted({len(r) for r in rows})) if i2 is not None else (sum(len(r) for r in rows),)
    if got != want:
        raise AltrowError(f"{where}: {got} values for an index of {want}")
    values = np.array(rows if i2 is not None else [v for row in rows for v in row], dtype=float)
    return i1, i2, values


def at(group, x: float, y: float | None, where: str) -> float:
    """A table's value at (x, y), linear in each index; a point outside an index is an error."""
    i1, i2, values = table(group, where)
    if not i1[0] - 1e-12 <= x <= i1[-1] + 1e-12:
        raise AltrowError(f"{where}: {x:g} lies outside its index_1 {i1[0]:g} to {i1[-1]:g}")
    if i2 is None:
        return float(np.interp(x, i1, values))
    if y is None or not i2[0] - 1e-12 <= y <= i2[-1] + 1e-12:
        raise AltrowError(f"{where}: {y} lies outside its index_2 {i2[0]:g} to {i2[-1]:g}")
    return float(np.interp(x, i1, [np.interp(y, i2, row) for row in values]))


def scale(library, key: str, path) -> float:
    text = library.simple.get(key, "").strip('"')
    if text not in UNITS[key]:
        raise AltrowError(f"{path}: {key} {text!r} is not one this reads")
    return UNITS[key][text]


def middle_point(path) -> tuple[float, float]:
    """The middle slew (ns) and load (pF) of our library's delay template."""
    library = read_liberty(path)
    template = next((t for t in library.children("lu_table_template") if t.args[0] == "delay_template"), None)
    if template is None:
        raise AltrowError(f"{path}: no delay_template")
    slews = _floats(template.complex["index_1"][0][0], str(path))
    loads = _floats(template.complex["index_2"][0][0], str(path))
    return slews[len(slews) // 2], loads[len(loads) // 2]


def figures(path, name: str, slew: float, load: float) -> dict[str, float]:
    """A cell's figures: area (um2), each input's capacitance (pF), each output arc's delay and
    transition (ns) at slew (ns) and load (pF), and leakage (nW)."""
    library = read_liberty(path)
    t_unit, p_unit = scale(library, "time_unit", path), scale(library, "leakage_power_unit", path)
    cell = next((c for c in library.children("cell") if c.args[0] == name), None)
    if cell is None:
        raise AltrowError(f"{path}: no cell {name}")
    out = {"area (um2)": float(cell.simple["area"])}
    pins = sorted(cell.children("pin"), key=lambda p: p.args[0])
    for pin in pins:
        if pin.simple.get("direction") == "input":
            out[f"{pin.args[0]} capacitance (pF)"] = float(pin.simple["capacitance"])
    for pin in pins:
        if pin.simple.get("direction") != "output":
            continue
        for timing in pin.children("timing"):
            kind = timing.simple.get("timing_type", "combinational")
            if kind not in ("combinational", "rising_edge", "falling_edge"):
                continue
            when = timing.simple.get("when", "")
            arc = f"{timing.simple['related_pin']} to {pin.args[0]}" + (f" when {when}" if when else "")
            where = f"{path}: {name} {arc}"
            for key, label in (("cell_rise", "delay, rising"), ("cell_fall", "delay, falling"),
                               ("rise_transition", "transition, rising"), ("fall_transition", "transition, falling")):
                out[f"{arc} {label} (ns)"] = at(timing.child(key), slew, load, f"{where} {key}") * t_unit
    out["leakage (nW)"] = float(cell.simple["cell_leakage_power"]) * p_unit
    return out


def side_by_side(ours_path, kit_path, pairs: dict[str, str], run: str) -> str:
    """The side-by-side text; `run` names the command and commit that made it."""
    slew, load = middle_point(ours_path)
    lines = [f"<!-- generated by {run.replace('`', '')}; do not edit -->", "# Our src cells beside the kit's", "",
             f"Read from `{Path(ours_path).name}` (ours, 27 C) and `{Path(kit_path).name}` (the kit's, 25 C) by",
             f"{run}. Delays and transitions are at our grid's middle point, a {slew:g} ns input",
             f"slew and a {load:g} pF load, interpolated in each library's own table. Where the two",
             "cells name a pin or a condition differently the row stands for each under its own name.", ""]
    for ours, kit in pairs.items():
        a = figures(ours_path, ours, slew, load)
        b = figures(kit_path, kit, slew, load)
        lines += [f"## {ours} beside {kit}", "", f"| figure | {ours} | {kit} |", "|---|---|---|"]
        for key in list(a) + [k for k in b if k not in a]:
            cells = [f"{d[key]:.4g}" if key in d else "-" for d in (a, b)]
            lines.append(f"| {key} | {cells[0]} | {cells[1]} |")
        lines.append("")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="sidebyside")
    ap.add_argument("ours")
    ap.add_argument("kit")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    kit = a.kit
    root = os.environ.get("PDK_ROOT", "")
    if root and Path(kit).resolve().is_relative_to(Path(root).resolve()):
        kit = "$PDK_ROOT/" + str(Path(kit).resolve().relative_to(Path(root).resolve()))
    command = " ".join(["python -m altrow.characterise.sidebyside", a.ours, kit] + (["--out", a.out] if a.out else []))
    try:
        text = side_by_side(a.ours, a.kit, PAIRS, run_name(Path.cwd(), command))
    except AltrowError as e:
        print(f"sidebyside: {e}", file=sys.stderr)
        return 1
    print(text, end="")
    if a.out:
        write_atomic(Path(a.out), text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
