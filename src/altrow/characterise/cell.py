"""One cell at one corner: its bench sourced once, then every table its model asks for. The
result is plain data in Liberty's units (ns, pF, pJ, nW), ready for the writer."""
from __future__ import annotations

import itertools
from pathlib import Path

import numpy as np

from altrow import AltrowError
from altrow.characterise.arcs import (Bench, Clock, capture, clock_edges, clock_to_out, combinational, constraint,
                                      edges, energy, held, leakage, pin_capacitance, ramp_of)
from altrow.characterise.bench import POWER, Corner, bench_text, subckt_ports
from altrow.characterise.models import Capture, Model, model
from altrow.characterise.session import Session

NS, PF, PJ, NW = 1e-9, 1e-12, 1e-12, 1e-9


def side_of(pins: tuple) -> dict:
    return {f"{pin}_v0": level for pin, level in pins}


def clock_of(c: Capture) -> Clock:
    return Clock(c.pin, c.rising, side_of(c.side))


def when_all(*terms: str) -> str:
    return "&".join(t for t in terms if t)


def leakage_states(m: Model) -> list[tuple[str, dict, tuple]]:
    """(when, run parameters, the rails left to the cell) for every state the cell is held in."""
    states = held_states(m)
    unknown = [when for _, when in m.left if when not in [w for w, _ in states]]
    if unknown:
        raise AltrowError(f"the model leaves a rail to the cell when {unknown[0]}, which is no leakage state")
    return [(when, changes, tuple(rail for rail, state in m.left if state == when)) for when, changes in states]


def held_states(m: Model) -> list[tuple[str, dict]]:
    if m.kind in ("buffer", "input_only"):
        pin = m.inputs[0]
        return [(f"{'' if level else '!'}{pin}", held(pin, bool(level))) for level in (0, 1)]
    if m.kind == "tie":
        return [("", {})]
    if m.kind != "flop":
        return []
    c = m.captures[0]
    fixed = side_of(m.held) | side_of(c.side)
    side_when = "&".join(f"{'' if v else '!'}{p}" for p, v in dict(m.held + c.side).items())
    out = []
    for clk, d, q in itertools.product((0, 1), repeat=3):
        changes = dict(fixed)
        # capture q with one clock pulse, then take the clock and D to the state's levels
        times = [1e-9] if clk else [1e-9, 2e-9]
        changes |= edges(c.pin, times, 1e-10)
        changes |= edges(m.data, [3e-9] if d != q else [], 1e-10, start_high=bool(q))
        when = when_all(f"{'' if clk else '!'}{c.pin}", f"{'' if d else '!'}{m.data}", f"{'' if q else '!'}{m.outputs[0]}",
                        side_when)
        out.append((when, changes))
    return out


def groups(cell: str) -> list[str]:
    """The arc groups of a cell, each a task of its own: the tables, and each setup or hold search
    of each capture and data edge."""
    m = model(cell)
    out = ["tables"]
    if m.kind == "flop":
        out += [f"constraint:{k}:{kind}:{edge}" for k in range(len(m.captures)) for kind in ("setup", "hold")
                for edge in ("rise", "fall")]
    return out


def open_bench(cell: str, m: Model, netlist: Path, corner: Corner, options: str, folder: Path,
               session: Session | None = None, left: tuple = ()) -> Bench:
    """The cell's bench, sourced into the session (a new one unless given), which then runs it;
    the rails in `left` have no source."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{cell}.{corner.name}{''.join(f'.{rail}_left' for rail in left)}.sp"
    deck.write_text(bench_text(cell, netlist, corner, options, list(m.inputs), list(m.outputs), list(left)))
    session = session or Session()
    session.command(f"source {deck}")
    ports = subckt_ports(netlist, cell)
    return Bench(session, corner.vdd, list(m.inputs), list(m.outputs),
                 [p for p in POWER if p in ports and p not in left], base=side_of(m.held))


def left_leakage(cell: str, m: Model, netlist: Path, corner: Corner, options: str, folder: Path,
                 session: Session) -> dict[str, float]:
    """when -> W of the states that leave a rail to the cell, each on a bench without that rail's
    source. They are sourced before the cell's own bench, so that it is the session's circuit after."""
    states = leakage_states(m)
    found = {}
    for left in sorted({rails for _, _, rails in states if rails}):
        bench = open_bench(cell, m, netlist, corner, options, folder, session, left)
        found |= {when: leakage(bench, changes) for when, changes, rails in states if rails == left}
    return found


def characterise(cell: str, netlist: Path, corner: Corner, options: str, slews_ns: list[float],
                 loads_pf: list[float], folder: Path, group: str = "tables", m: Model | None = None) -> dict:
    """One arc group of one cell at one corner, by the cell's model (its own, unless given)."""
    m = m or model(cell)
    result = {"cell": cell, "corner": corner.name, "group": group, "kind": m.kind, "model": m, "slews": slews_ns,
              "loads": loads_pf, "capacitance": {}, "leakage": [], "arcs": [], "constraints": [],
              "input_power": {}}
    if m.kind == "physical":
        return result
    session = Session()
    left = left_leakage(cell, m, netlist, corner, options, folder, session) if group == "tables" else {}
    bench = open_bench(cell, m, netlist, corner, options, folder, session)
    slews = [s * NS for s in slews_ns]
    loads = [c * PF for c in loads_pf]
    if group.startswith("constraint:"):
        _, index, kind, edge_name = group.split(":")
        result["constraints"].append(search(bench, m, m.captures[int(index)], kind, edge_name == "rise", slews, loads))
        return result

    # leakage first: every energy below is taken less the mean of it
    states = [(when, left[when] if rails else leakage(bench, changes)) for when, changes, rails in leakage_states(m)]
    result["leakage"] = [(when, watts / NW) for when, watts in states]
    bench.leak = float(np.mean([w for _, w in states])) if states else 0.0

    # input capacitance, with the flop's clock low while D moves
    middle = slews[len(slews) // 2]
    for pin in m.inputs:
        side = held(m.captures[0].pin, False) if m.kind == "flop" and pin != m.captures[0].pin else {}
        rise, fall = pin_capacitance(bench, pin, middle, side)
        result["capacitance"][pin] = (rise / PF, fall / PF)

    if m.kind == "buffer":
        for out, expression in m.function:
            pin, inverting = expression.removeprefix("!"), expression.startswith("!")
            tables = combinational(bench, pin, out, slews, loads, {}, inverting)
            result["arcs"].append(arc_entry(out, pin, "combinational", "",
                                            "negative_unate" if inverting else "positive_unate", tables))
    if m.kind == "flop":
        flop(bench, m, slews, loads, result)
    return result


def merge(parts: list[dict]) -> dict:
    """One cell's groups at one corner, joined; the rise and fall searches of one constraint
    become one timing group."""
    whole = dict(parts[0])
    for key in ("arcs", "leakage"):
        whole[key] = [x for p in parts for x in p[key]]
    joined: dict[tuple, dict] = {}
    for part in parts:
        for con in part["constraints"]:
            key = (con["pin"], con["related"], con["type"], con["when"])
            joined.setdefault(key, {}).update(con)
    whole["constraints"] = [joined[k] for k in sorted(joined)]
    for key in ("capacitance", "input_power"):
        whole[key] = {k: v for p in parts for k, v in p[key].items()}
    whole["group"] = "all"
    return whole


def arc_entry(pin: str, related: str, timing_type: str, when: str, sense: str, tables: dict) -> dict:
    scaled = {}
    for key, table in tables.items():
        scaled[key] = (np.asarray(table) / (PJ if key.endswith("power") else NS)).tolist()
    return {"pin": pin, "related": related, "type": timing_type, "when": when, "sense": sense, "tables": scaled}


def constraint_slews(slews: list[float]) -> list[float]:
    return [slews[0], slews[len(slews) // 2], slews[-1]]


def flop(bench: Bench, m: Model, slews: list[float], loads: list[float], result: dict) -> None:
    out = m.outputs[0]
    for c in m.captures:
        tables = clock_to_out(bench, clock_of(c), m.data, out, slews, loads)
        edge_type = "rising_edge" if c.rising else "falling_edge"
        result["arcs"].append(arc_entry(out, c.pin, edge_type, c.when, "non_unate", tables))

    # the clock pin's own energy, with D and Q low: a first pulse makes Q low, the second is measured
    c = m.captures[0]
    clock = clock_of(c)
    rise_e, fall_e = [], []
    for slew in slews:
        r = ramp_of(slew)
        period = 2 * (r + 2e-9)
        first = 0.5e-9 + r
        second = first + period
        changes = clock_edges(clock, first, period, 2, r) | clock.side
        w = bench.run(changes, second + period, r)
        active = energy(bench, w, second - r / 2, second + period / 2 - r / 2)
        back = energy(bench, w, second + period / 2 - r / 2, second + period - r / 2)
        rise_e.append((active if c.rising else back) / PJ)
        fall_e.append((back if c.rising else active) / PJ)
    result["input_power"][c.pin] = {"rise": rise_e, "fall": fall_e, "when": when_all(f"!{m.data}", f"!{out}")}


def search(bench: Bench, m: Model, c: Capture, kind: str, data_rising: bool, slews: list[float],
           loads: list[float]) -> dict:
    """One setup or hold table (3 by 3: the clock's slew by D's) for one data edge, each point
    started from its neighbour's answer, the first with a wide search."""
    out = m.outputs[0]
    clock = clock_of(c)
    picks = constraint_slews(slews)
    load = loads[0]
    found = np.zeros((3, 3))
    # setup of D rising, or hold of D falling, ends with out rising
    ends_high = data_rising if kind == "setup" else not data_rising
    start = 0.0
    for i, clock_slew in enumerate(picks):
        reference = capture(bench, clock, m.data, out, clock_slew, load)["cell_rise" if ends_high else "cell_fall"]
        for j, data_slew in enumerate(picks):
            wide = i == 0 and j == 0
            start = constraint(bench, clock, m.data, out, kind, data_rising, clock_slew, data_slew, start,
                               reference, load, wide)
            found[i, j] = start / NS
        start = found[i, 0] * NS
    suffix = "rising" if c.rising else "falling"
    key = "rise" if data_rising else "fall"
    return {"pin": m.data, "related": c.pin, "type": f"{kind}_{suffix}", "when": c.when, key: found.tolist(),
            "slews": [s / NS for s in picks]}
