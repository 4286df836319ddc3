"""Place and route one altrow cell among sky130_fd_sc_hd cells in OpenROAD and count what it costs the block.

    python3 block/met2_cost.py LEF RUN_FOLDER SEED
"""
from __future__ import annotations

import argparse
import os
import random
import re
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = Path(__file__).with_name("met2_cost.tcl")
ALTROW_LEFS = ROOT / "lef" / "src"
TOP = "met2_cost_block"

UNDER_TEST = 8
HD_CELLS = 60
PORTS_IN = 6
TAIL = 12
ITERATIONS = 16
TIMEOUT = 3600
CLOCK = "CLK"

# sky130_fd_sc_hd cell -> (data inputs, output, clocked)
HD = {
    "inv_1": (("A",), "Y", False),
    "buf_2": (("A",), "X", False),
    "nand2_1": (("A", "B"), "Y", False),
    "nor2_1": (("A", "B"), "Y", False),
    "xor2_1": (("A", "B"), "X", False),
    "dfxtp_1": (("D",), "Q", True),
}
HD_WEIGHTS = (3, 2, 4, 3, 1, 3)


class MeasureError(Exception):
    pass


# cell under test

def macro_name(lef: Path) -> str:
    names = re.findall(r"^\s*MACRO\s+(\S+)", lef.read_text(), re.M)
    if len(names) != 1:
        raise MeasureError(f"{lef} holds {len(names)} macros, expected one")
    return names[0]


def read_macro(lef: Path) -> tuple[str, list[str], list[str]]:
    """The macro of a one-cell LEF: its name, signal inputs and signal outputs."""
    text = lef.read_text()
    name = macro_name(lef)
    inputs, outputs = [], []
    for pin, body in re.findall(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        use = re.search(r"\bUSE\s+(\w+)", body)
        if use and use[1] != "SIGNAL":
            continue
        direction = re.search(r"\bDIRECTION\s+(\w+)", body)
        if direction is None:
            raise MeasureError(f"{lef}: pin {pin} has no DIRECTION")
        (inputs if direction[1] == "INPUT" else outputs).append(pin)
    if not inputs or len(outputs) != 1:
        raise MeasureError(f"{lef}: {name} needs signal inputs and one output, has {inputs} and {outputs}")
    return name, inputs, outputs


def other_lefs(macro: str) -> list[Path]:
    """altrow's src LEFs but the one that defines the cell under test."""
    return [lef for lef in sorted(ALTROW_LEFS.glob("*.lef")) if macro_name(lef) != macro]


# netlist

def netlist(macro: str, inputs: list[str], output: str, seed: int) -> tuple[str, list[str]]:
    """A seeded random netlist, and the names of its instances under test."""
    rng = random.Random(seed)
    kinds = rng.choices(list(HD), weights=HD_WEIGHTS, k=HD_CELLS)
    # The first input of each instance takes the oldest net that has no load yet, so every output is
    # loaded within a few instances. Keeping the cells under test out of the last TAIL places makes
    # sure that each of their Q pins is among them.
    for _ in range(UNDER_TEST):
        kinds.insert(rng.randrange(len(kinds) - TAIL + 1), macro)

    ports_in = [f"in{k}" for k in range(PORTS_IN)]
    driven = list(ports_in)
    unloaded = list(ports_in)
    loads = {net: 0 for net in ports_in}
    instances, under_test = [], []
    counts = {macro: 0, **{kind: 0 for kind in HD}}

    for kind in kinds:
        if kind == macro:
            name = f"test_{counts[kind]}"
            master, data, out, clocked = macro, [p for p in inputs if p != CLOCK], output, CLOCK in inputs
            under_test.append(name)
        else:
            name = f"hd_{kind}_{counts[kind]}"
            master = f"sky130_fd_sc_hd__{kind}"
            data, out, clocked = HD[kind]
        counts[kind] += 1

        connections = {}
        for pin in data:
            if unloaded and not connections:
                net = unloaded.pop(0)
            else:
                choices = [n for n in driven if n not in connections.values()] or driven
                net = rng.choice(choices)
                if net in unloaded:
                    unloaded.remove(net)
            connections[pin] = net
            loads[net] += 1
        if clocked:
            connections[CLOCK] = "clk"
        net = f"n{len(instances)}"
        connections[out] = net
        driven.append(net)
        unloaded.append(net)
        loads[net] = 0
        instances.append((master, name, connections))

    for master, name, connections in instances:
        if master == macro and loads[connections[output]] == 0:
            raise MeasureError(f"seed {seed}: {name}/{output} drives nothing")

    ports_out = {net: f"out{k}" for k, net in enumerate(unloaded)}
    ports = ["clk", *ports_in, *ports_out.values()]
    lines = [f"module {TOP} ({', '.join(ports)});", "  input clk;"]
    lines += [f"  input {port};" for port in ports_in]
    lines += [f"  output {port};" for port in ports_out.values()]
    wires = ", ".join(net for net in driven[PORTS_IN:] if net not in ports_out)
    lines += textwrap.wrap(f"wire {wires};", 96, initial_indent="  ", subsequent_indent="    ")
    for master, name, connections in instances:
        pins = ", ".join(f".{pin}({ports_out.get(net, net)})" for pin, net in connections.items())
        lines.append(f"  {master} {name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n", under_test


# log

def whole_number(text: str, what: str) -> int:
    if not re.fullmatch(r"\d+", text):
        raise MeasureError(f"cannot read {what} from {text!r}")
    return int(text)


def parse_log(text: str, under_test: set[str]) -> dict[str, int]:
    """Figures from an OpenROAD log of met2_cost.tcl; a MeasureError for anything missing or garbled."""
    figures = {}
    for name in ("instances_under_test", "met2_obstructions"):
        found = re.findall(rf"^met2_cost: {name}(.*)$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"log has {len(found)} '{name}' lines, expected one")
        figures[name] = whole_number(found[0].strip(), name)

    # pin access
    reports = re.findall(r"DRT-0073\].*$", text, re.M)
    no_access = {re.fullmatch(r"DRT-0073\]\s+No access point for (\S+)/(\S+?)( \(\S+\))?\.?\s*", line)
                 for line in reports}
    if None in no_access:
        raise MeasureError("cannot read every DRT-0073 line")
    pins = {(match[1], match[2]) for match in no_access}
    if "met2_cost: routed" not in text:
        if pins:
            first = "/".join(sorted(pins)[0])
            raise MeasureError(f"detailed_route stopped at DRT-0073 (no access point for {first}), so no violation count")
        raise MeasureError("log does not reach 'met2_cost: routed'")
    if "Complete pin access" not in text:
        raise MeasureError("log has no 'Complete pin access' line")
    figures["pins_without_access"] = sum(1 for instance, _ in pins if instance in under_test)
    figures["pins_without_access_all"] = len(pins)

    # detailed routing, the last run of it if there were several
    start = text.rfind("Start detail routing")
    end = text.find("Complete detail routing", max(start, 0))
    if start < 0 or end < 0:
        raise MeasureError("log has no completed detailed routing")
    counts = re.findall(r"Number of violations = (.*?)\.?\s*$", text[start:end], re.M)
    if not counts:
        raise MeasureError("log has no 'Number of violations' line")
    figures["drc_violations"] = whole_number(counts[-1], "the violation count")
    figures["drc_violations_initial"] = whole_number(counts[0], "the first violation count")
    figures["drc_iterations"] = len(counts)

    # access points per signal pin of the cell under test
    points = re.findall(r"^met2_cost: access_points (\S+) (.*)$", text, re.M)
    if not points:
        raise MeasureError("log has no 'access_points' line")
    for pin, count in points:
        if f"access_points_{pin}" in figures:
            raise MeasureError(f"log has two 'access_points' lines for pin {pin}")
        figures[f"access_points_{pin}"] = whole_number(count.strip(), f"the access points of pin {pin}")
    return figures


# run

def platform() -> Path:
    """The sky130hd platform of OpenROAD-flow-scripts, under $FLOW_HOME."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise MeasureError("FLOW_HOME is not set; it names the flow folder of OpenROAD-flow-scripts")
    return Path(home) / "platforms" / "sky130hd"


def header(lef: Path, macro: str) -> str:
    lefs = " ".join(f"{{{path}}}" for path in [*other_lefs(macro), lef])
    return "\n".join([
        f"set platform {{{platform()}}}",
        f"set altrow_lefs [list {lefs}]",
        "set netlist block.v",
        f"set top {TOP}",
        f"set cell {macro}",
        f"set iterations {ITERATIONS}",
    ]) + "\n\n"


def measure(lef: Path, run: Path, seed: int) -> dict[str, int]:
    lef = lef.resolve()
    run = run.resolve()
    if run == ROOT or ROOT in run.parents:
        raise MeasureError(f"run folder {run} is inside the repository")
    if shutil.which("openroad") is None:
        raise MeasureError("openroad is not on PATH")
    for path in (platform() / "lef" / "sky130_fd_sc_hd.tlef", platform() / "make_tracks.tcl", lef):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")

    macro, inputs, outputs = read_macro(lef)
    verilog, under_test = netlist(macro, inputs, outputs[0], seed)
    run.mkdir(parents=True, exist_ok=True)
    (run / "block.v").write_text(verilog)
    (run / "run.tcl").write_text(header(lef, macro) + FLOW.read_text())
    log = run / "openroad.log"

    # The whole output is kept, so a crash still leaves its last lines for the message below.
    with log.open("w") as out:
        try:
            done = subprocess.run(["openroad", "-exit", "-no_init", "run.tcl"], cwd=run, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"openroad timed out after {TIMEOUT} s, see {log}") from None
    text = log.read_text(errors="replace")

    if done.returncode != 0:
        errors = re.findall(r"^\[ERROR .*$", text, re.M)
        last = errors[-1] if errors else (text.strip().splitlines() or ["no output"])[-1]
        raise MeasureError(f"openroad exited {done.returncode}: {last.strip()}")

    figures = parse_log(text, set(under_test))
    if figures["instances_under_test"] != len(under_test):
        raise MeasureError(f"OpenROAD linked {figures['instances_under_test']} of {len(under_test)} {macro}")
    return figures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("lef", type=Path, help="LEF of the cell under test")
    parser.add_argument("run", type=Path, help="run folder, outside the repository")
    parser.add_argument("seed", type=int)
    args = parser.parse_args(argv)
    try:
        figures = measure(args.lef, args.run, args.seed)
    except (MeasureError, OSError) as error:
        print(f"met2_cost: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
