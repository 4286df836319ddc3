"""Cell sources: one Cell per cells/NAME.py, written for the src devices, with no coordinates."""
from __future__ import annotations

import importlib.util
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from altrow import AltrowError

SRC_TYPES = {"pfet_01v8": "p", "pfet_01v8_hvt": "p", "nfet_01v8": "n", "nfet_01v8_lvt": "n"}
ROLES = ("data", "keeper", "switch")
SUPPLIES = ("VPWR", "VGND", "KAPWR")          # rails and the keep-alive supply
BODIES = ("VPB", "VNB")
# Threshold follows the supply (architecture, section 3.1).
ALWAYS_ON_TYPES = {"pfet_01v8_hvt", "nfet_01v8"}
GATED_TYPES = {"pfet_01v8", "nfet_01v8_lvt"}
# A switch's threshold follows leakage, not speed: the header and the bleeder conduct only on one
# side of a sleep and leak through every other moment, so both take the lowest-leakage type of their
# polarity (the kit's own bleeder cell is standard-Vt NMOS).
SWITCH_TYPES = {"p": "pfet_01v8_hvt", "n": "nfet_01v8"}


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    w: float
    l: float
    role: str
    d: str
    g: str
    s: str
    b: str


@dataclass(frozen=True)
class Port:
    name: str
    direction: str          # input, output, inout
    use: str = "signal"     # signal, power, ground


@dataclass
class Cell:
    name: str
    ports: list[Port]
    devices: list[Device]
    p_order: list[str] | None = None
    n_order: list[str] | None = None
    function: str = ""
    kind: str = "logic"     # logic, tap, fill
    about: str = ""
    extra: dict = field(default_factory=dict)

    @property
    def port_names(self) -> list[str]:
        return [p.name for p in self.ports]

    def polarity(self, dev: Device) -> str:
        return SRC_TYPES[dev.type]


def load_cell(path: str | Path) -> Cell:
    """Import cells/NAME.py and return its CELL."""
    path = Path(path)
    spec = importlib.util.spec_from_file_location(f"altrow_cell_{path.stem}", path)
    mod = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(mod)
    except Exception as e:  # a cell source that cannot be read stops that cell only
        raise AltrowError(f"{path.stem}: the source does not load: {type(e).__name__}: {e}") from None
    cell = getattr(mod, "CELL", None)
    if not isinstance(cell, Cell):
        raise AltrowError(f"{path.stem}: the source defines no CELL")
    if cell.name != path.stem:
        raise AltrowError(f"{path.stem}: CELL is named '{cell.name}', not after its file")
    return cell


def _channel_groups(cell: Cell) -> list[tuple[set[str], set[str]]]:
    """Channel-connected groups: devices joined through source and drain, broken at supplies.
    Returns (device names, supplies touched) per group."""
    parent = {d.name: d.name for d in cell.devices}

    def find(a):
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    by_net = defaultdict(list)
    for d in cell.devices:
        for net in (d.d, d.s):
            if net not in SUPPLIES:
                by_net[net].append(d.name)
    for names in by_net.values():
        for other in names[1:]:
            parent[find(other)] = find(names[0])
    groups = defaultdict(lambda: (set(), set()))
    for d in cell.devices:
        g = groups[find(d.name)]
        g[0].add(d.name)
        g[1].update(n for n in (d.d, d.s) if n in SUPPLIES)
    return list(groups.values())


def _pull_up_supplies(cell: Cell) -> dict[str, set[str]]:
    """The supply that pulls each net up: VPWR or KAPWR, whichever the fewest P channels in series
    reach from the net (both where they tie). A write port or a pass gate between a node held
    from KAPWR and one driven from VPWR is then on both, while the writer behind it, one channel
    from VPWR, is on VPWR alone. A net that no P channel reaches has none."""
    p_edges = defaultdict(list)
    for d in cell.devices:
        if SRC_TYPES.get(d.type) == "p":
            p_edges[d.d].append(d.s)
            p_edges[d.s].append(d.d)
    found = {}
    for net in {n for d in cell.devices for n in (d.d, d.s)} - set(SUPPLIES):
        seen, frontier, hit = {net}, [net], set()
        while frontier and not hit:
            nxt = []
            for a in frontier:
                for b in p_edges[a]:
                    if b in ("VPWR", "KAPWR"):
                        hit.add(b)
                    elif b not in seen and b not in SUPPLIES:
                        seen.add(b)
                        nxt.append(b)
            frontier = nxt
        found[net] = hit
    return found


def check_cell(cell: Cell) -> None:
    """Refuse a bad source with one line naming the cell, the device or net, and the rule."""
    c = cell.name
    names = [p.name for p in cell.ports]
    if len(set(names)) != len(names):
        raise AltrowError(f"{c}: a port is listed twice")
    seen = set()
    for d in cell.devices:
        if d.name in seen:
            raise AltrowError(f"{c}: device {d.name}: the name is used twice")
        seen.add(d.name)
        if d.type not in SRC_TYPES:
            raise AltrowError(f"{c}: device {d.name}: unknown type '{d.type}' (src types: {', '.join(sorted(SRC_TYPES))})")
        if d.role not in ROLES:
            raise AltrowError(f"{c}: device {d.name}: unknown role '{d.role}' (roles: {', '.join(ROLES)})")
        if not (d.w > 0 and d.l > 0):
            raise AltrowError(f"{c}: device {d.name}: W and L must be positive")
        if d.g in SUPPLIES or d.g in BODIES:
            raise AltrowError(f"{c}: device {d.name}: gate on supply {d.g}")
        want_b = "VPB" if SRC_TYPES[d.type] == "p" else "VNB"
        if d.b != want_b:
            raise AltrowError(f"{c}: device {d.name}: body on {d.b}, not {want_b}")
    # a net with one terminal
    count = defaultdict(int)
    for d in cell.devices:
        for net in (d.d, d.g, d.s):
            count[net] += 1
    for net, n in count.items():
        if n == 1 and net not in names and net not in SUPPLIES:
            raise AltrowError(f"{c}: net {net}: one terminal only")
    for p in cell.ports:
        if p.use == "signal" and p.name not in count:
            raise AltrowError(f"{c}: net {p.name}: signal port with no terminal")
    # orders must be permutations of their rows
    for order, pol in ((cell.p_order, "p"), (cell.n_order, "n")):
        if order is None:
            continue
        row = sorted(d.name for d in cell.devices if SRC_TYPES[d.type] == pol)
        if sorted(order) != row:
            raise AltrowError(f"{c}: {pol}_order {order} is not a permutation of the {pol.upper()} devices {row}")
    # threshold follows the supply, strength follows the role
    # A device takes the supplies of its own terminals and the pull-up supply of each net it
    # joins; a device on neither (an N-only path) takes those of its channel-connected group.
    by_name = {d.name: d for d in cell.devices}
    pull_up = _pull_up_supplies(cell)
    for devs, group_supplies in _channel_groups(cell):
        for name in sorted(devs):
            d = by_name[name]
            supplies = {n for n in (d.d, d.s) if n in ("VPWR", "KAPWR")}
            for net in (d.d, d.s):
                supplies |= pull_up.get(net, set())
            if not supplies:
                supplies = group_supplies
            if d.role == "switch":
                want = SWITCH_TYPES[SRC_TYPES[d.type]]
                if d.type != want:
                    raise AltrowError(f"{c}: device {name}: a switch uses {want}, not {d.type}")
            elif d.role == "keeper" or "KAPWR" in supplies:
                if d.type not in ALWAYS_ON_TYPES:
                    why = "a keeper" if d.role == "keeper" else "its channel reaches KAPWR"
                    raise AltrowError(f"{c}: device {name}: {why}, so it uses pfet_01v8_hvt or nfet_01v8, not {d.type}")
            elif "VPWR" in supplies:
                if d.type not in GATED_TYPES:
                    raise AltrowError(f"{c}: device {name}: on the gated path, so it uses pfet_01v8 or nfet_01v8_lvt, not {d.type}")
