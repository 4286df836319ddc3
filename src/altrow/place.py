"""Transistor placement: a P row and an N row of diffusion (C) and gate (G) columns."""
from __future__ import annotations

from dataclasses import dataclass

import networkx as nx

from altrow import AltrowError
from altrow.retarget import Sized
from altrow.source import SUPPLIES

@dataclass
class Tok:
    kind: str                 # "C" diffusion column, "G" gate column
    net: str | None = None    # C: diffusion net; G: gate net
    dev: Sized | None = None  # G: the device of this finger
    strip: int = -1           # C and G: diffusion strip index in the row


def _diffusion_sequence(d: Sized, first: str) -> list[str]:
    """The diffusion nets of a device's fingers from one end: source and drain alternate."""
    other = d.d if first == d.s else d.s
    return [first] + [other if k % 2 == 0 else first for k in range(d.nf)]


def row_tokens(devs: list[Sized]) -> list[Tok]:
    """One row as alternating C and G tokens. Each device's flip is chosen to share its first
    diffusion with the previous device's last; where it cannot, the row breaks (an empty G) and
    the flip whose far end the next device can share is taken."""
    toks: list[Tok] = []
    strip = 0
    for i, d in enumerate(devs):
        options = [_diffusion_sequence(d, d.s), _diffusion_sequence(d, d.d)]
        pick = next((o for o in options if toks and o[0] == toks[-1].net), None)
        if pick is None:
            nxt = devs[i + 1] if i + 1 < len(devs) else None
            pick = next((o for o in options if nxt is not None and o[-1] in (nxt.s, nxt.d)), options[0])
            if toks:
                toks.append(Tok("G", None, None, -1))
                strip += 1
            toks.append(Tok("C", pick[0], None, strip))
        for net in pick[1:]:
            toks.append(Tok("G", d.g, d, strip))
            toks.append(Tok("C", net, None, strip))
    return toks


def _supply_ok(pn: str | None, nn: str | None) -> bool:
    """A diffusion column whose supplies can reach their rails: the N row never holds KAPWR, VPWR
    in the N row needs VPWR or nothing above, VGND in the P row needs VGND or nothing below."""
    if nn == "KAPWR":
        return False
    if nn == "VPWR" and pn not in ("VPWR", None):
        return False
    return not (pn == "VGND" and nn not in ("VGND", None))


def _pad(toks: list[Tok], before: int, total: int) -> list[Tok | None]:
    out: list[Tok | None] = [None] * (2 * before) + list(toks)
    out += [None] * (total - len(out))
    return out


def align(ptoks: list[Tok], ntoks: list[Tok], cell: str) -> tuple[list, list]:
    """Place the N row against the P row at the offset (in gate columns) that keeps every shared
    gate column on one gate net and lets every supply column reach its rail; the narrowest wins,
    then the one with most columns joined straight through the channel."""
    best = None
    lp, ln = len(ptoks), len(ntoks)
    for k in range(-(ln // 2) - 1, lp // 2 + 2):
        bp, bn = max(0, -k), max(0, k)
        total = max(2 * bp + lp, 2 * bn + ln)
        P, N = _pad(ptoks, bp, total), _pad(ntoks, bn, total)
        ok, through = True, 0
        for i in range(total):
            p, n = P[i], N[i]
            if i % 2 == 1:    # gate column
                if p and n and p.dev and n.dev and p.net != n.net:
                    ok = False
                    break
            else:
                pn, nn = (p.net if p else None), (n.net if n else None)
                if not _supply_ok(pn, nn):
                    ok = False
                    break
                if pn and pn == nn and pn not in SUPPLIES:
                    through += 1
        if ok:
            score = (total, -through, abs(k))
            if best is None or score < best[0]:
                best = (score, P, N)
    if best is None:
        raise AltrowError(f"{cell}: no column alignment of the P and N rows keeps gates and supplies apart (placement)")
    return best[1], best[2]


# ---------------------------------------------------------------- derived order

SEARCH_NODES = 200_000    # partial placements the search may try for one cell
KEPT = 200                # complete placements kept to choose the least dense from


def place(cell: str, devices: list[Sized], p_order: list[str] | None, n_order: list[str] | None) -> tuple[list, list]:
    """The aligned P and N token lists of a cell: the first of its placements."""
    return placements(cell, devices, p_order, n_order)[0]


def placements(cell: str, devices: list[Sized], p_order: list[str] | None,
               n_order: list[str] | None) -> list[tuple[list, list]]:
    """The aligned P and N token lists of a cell's placements: those that tie the best in density,
    width and breaks, then those that tie the best in width and breaks, each least dense first.
    Given orders are kept and only the flips are chosen, which gives one placement; without them
    the columns are paired, ordered and flipped by the search below."""
    rows = {pol: sorted((d for d in devices if d.polarity == pol), key=lambda d: d.name) for pol in "pn"}
    if (p_order is None) != (n_order is None):
        given, missing = ("p_order", "n_order") if n_order is None else ("n_order", "p_order")
        raise AltrowError(f"{cell}: {given} is given and {missing} is missing; a source gives both orders "
                          f"or neither (placement)")
    if p_order is not None:
        p = _checked_order(cell, "p_order", p_order, rows["p"])
        n = _checked_order(cell, "n_order", n_order, rows["n"])
        return [align(row_tokens(p), row_tokens(n), cell)]

    units = []
    for p, n in pair_columns(rows["p"], rows["n"]):
        units.append(_variants(p, n))
        if not units[-1]:
            raise AltrowError(f"{cell}: device {(p or n).name}: no flip keeps its supplies clear of the other "
                              f"row (placement)")
    # two searches: for the least density (by units, an estimate) and for the least width; the
    # layout then takes the least need of the router, computed per placement, and the least width
    found, seen = [], set()
    for dense in (True, False):
        search = _Search(units, SEARCH_NODES, dense)
        search.run()
        for P, N in by_density(search.equals()):
            key = tuple((tk.kind, tk.net, tk.dev.name if tk.dev else None) if tk else None for tk in P + N)
            if key not in seen:
                seen.add(key)
                found.append((P, N))
    return found


def net_density(P: list, N: list) -> int:
    """The most signal nets of two or more columns whose spans cover one column: the tracks the
    channel needs at least."""
    spans: dict[str, list[int]] = {}
    for row in (P, N):
        for i, tk in enumerate(row):
            if tk and tk.net and tk.net not in SUPPLIES:
                spans.setdefault(tk.net, []).append(i)
    count = [0] * len(P)
    for cols in spans.values():
        if len(set(cols)) < 2:
            continue
        for i in range(min(cols), max(cols) + 1):
            count[i] += 1
    return max(count, default=0)


def least_dense(paths: list[tuple]) -> tuple[list, list]:
    """Of placements equal in width and breaks, the one whose nets stack least; then the first."""
    return by_density(paths)[0]


def by_density(paths: list[tuple]) -> list[tuple[list, list]]:
    """Placements equal in width and breaks, least dense first; equals keep their order."""
    found = [_tokens(path) for path in paths]
    return sorted(found, key=lambda pn: net_density(*pn))


def _checked_order(cell: str, which: str, order, row: list[Sized]) -> list[Sized]:
    """A source's order of one row, refused unless it lists every device of the row once."""
    if not isinstance(order, (list, tuple)) or not all(isinstance(name, str) for name in order):
        raise AltrowError(f"{cell}: {which} {order!r} is not a list of device names (placement)")
    by_name = {d.name: d for d in row}
    seen: set[str] = set()
    for name in order:
        if name not in by_name:
            raise AltrowError(f"{cell}: {which} names {name}, which is not a device of its row (placement)")
        if name in seen:
            raise AltrowError(f"{cell}: {which} names {name} twice (placement)")
        seen.add(name)
    left = [name for name in by_name if name not in seen]
    if left:
        raise AltrowError(f"{cell}: {which} leaves out {', '.join(left)} (placement)")
    return [by_name[name] for name in order]


# ---------------------------------------------------------------- columns of paired devices

def _may_pair(p: Sized, n: Sized) -> bool:
    # lvtn.9 keeps an lvt N gate further from the hvtp over an hvt P gate than one column allows,
    # so these two take separate columns
    if p.g != n.g or (n.vt == "lvtn" and p.vt == "hvtp"):
        return False
    return bool(_variants(p, n))


def pair_columns(p_devs: list[Sized], n_devs: list[Sized]) -> list[tuple[Sized | None, Sized | None]]:
    """P and N devices on one gate net paired into columns, as many pairs as the nets allow. A P
    device takes, where it can, an N device on its own drain net, then the first by name."""
    p_devs = sorted(p_devs, key=lambda d: d.name)
    n_devs = sorted(n_devs, key=lambda d: d.name)
    options = {p.name: sorted((n for n in n_devs if _may_pair(p, n)), key=lambda n: (n.d != p.d, n.name))
               for p in p_devs}
    partner: dict[str, Sized] = {}      # N name -> P device

    # augmenting paths, so a later P device can move an earlier one to its next choice
    def augment(p: Sized, seen: set[str]) -> bool:
        for n in options[p.name]:
            if n.name in seen:
                continue
            seen.add(n.name)
            if n.name not in partner or augment(partner[n.name], seen):
                partner[n.name] = p
                return True
        return False

    for p in p_devs:
        augment(p, set())
    of_p = {partner[n.name].name: n for n in n_devs if n.name in partner}
    units = [(p, of_p.get(p.name)) for p in p_devs] + [(None, n) for n in n_devs if n.name not in partner]
    return sorted(units, key=lambda u: (u[0].name if u[0] else "", u[1].name if u[1] else ""))


@dataclass(frozen=True)
class _Variant:
    label: tuple      # P name, N name, variant number: the tie-break between equal placements
    rows: tuple       # P and N slots: nets at even indices, devices at odd, None where empty
    runs: tuple       # runs of fingers in each row
    span: int


def _row_slots(d: Sized | None, span: int) -> list[tuple]:
    """The ways one device fills its row over span gate columns: either flip, and at the left or
    the right where it has fewer fingers than the span."""
    if d is None:
        return [(None,) * (2 * span + 1)]
    out: list[tuple] = []
    for first in (d.s, d.d):
        nets = _diffusion_sequence(d, first)
        for offset in sorted({0, span - d.nf}):
            slots: list = [None] * (2 * span + 1)
            for k in range(d.nf):
                at = 2 * (offset + k)
                slots[at], slots[at + 1], slots[at + 2] = nets[k], d, nets[k + 1]
            if tuple(slots) not in out:
                out.append(tuple(slots))
    return out


def _runs(slots: tuple) -> int:
    count, inside = 0, False
    for k in range(1, len(slots), 2):
        if slots[k] is not None and not inside:
            count += 1
        inside = slots[k] is not None
    return count


def _variants(p: Sized | None, n: Sized | None) -> list[_Variant]:
    """Every legal filling of one column pair: flips and offsets whose supplies reach the rails."""
    span = max(d.nf for d in (p, n) if d is not None)
    out = []
    for ps in _row_slots(p, span):
        for ns in _row_slots(n, span):
            if all(_supply_ok(ps[i], ns[i]) for i in range(0, 2 * span + 1, 2)):
                label = (p.name if p else "", n.name if n else "", len(out))
                out.append(_Variant(label, (ps, ns), (_runs(ps), _runs(ns)), span))
    return out


# ---------------------------------------------------------------- diffusion graphs

def row_graph(devs: list[Sized]) -> nx.MultiGraph:
    """Diffusion nets as nodes and one edge per finger."""
    g = nx.MultiGraph()
    for d in devs:
        for _ in range(d.nf):
            g.add_edge(d.s, d.d)
    return g


def _trails(devs: list[Sized]) -> tuple[int, frozenset]:
    """The fewest trails that cover every finger, and the nets they touch."""
    g = row_graph(devs)
    count = 0
    for part in nx.connected_components(g):
        odd = sum(1 for net in part if g.degree(net) % 2)
        count += max(1, odd // 2)
    return count, frozenset(g.nodes)


def least_breaks(devs: list[Sized]) -> int:
    """The fewest diffusion breaks any order of one row can have."""
    return max(0, _trails(devs)[0] - 1)


# ---------------------------------------------------------------- search

_START = ((False, None), (False, None))    # per row: any strip yet, net open at the right end


def _step(states: tuple, v: _Variant) -> tuple[int, int, tuple]:
    """One more column pair on the right: the gap it needs (0 or 1), the breaks it adds, and the
    rows' states after it. A gap is needed where an open net meets a different net in either row,
    or where the merged diffusion column would leave a supply off its rail."""
    tails = (states[0][1], states[1][1])
    heads = (v.rows[0][0], v.rows[1][0])
    clash = any(t and h and t != h for t, h in zip(tails, heads))
    gap = 1 if clash or not _supply_ok(tails[0] or heads[0], tails[1] or heads[1]) else 0
    added = 0
    after = []
    for (has, tail), slots, runs in zip(states, v.rows, v.runs):
        new = runs - (1 if not gap and tail and slots[0] else 0)
        added += new - 1 if new and not has else new
        after.append((has or runs > 0, slots[-1]))
    return gap, added, tuple(after)


class _Search:
    """Depth-first branch and bound over column orders and flips. A placement is scored by its
    density (the most trunk nets over one unit, the channel's need before any vertical
    constraint; zero where the search is only for width), then its gaps (the width less the
    fixed spans), then its breaks, then its labels in order. A branch is cut when its lower bound
    cannot beat the best placement so far, or when the same columns already reached the same row
    states at no greater score."""

    def __init__(self, units: list[list[_Variant]], budget: int, dense: bool = True):
        self.units = units
        self.dense = dense
        self.budget = budget
        self.nodes = 0
        self.full = (1 << len(units)) - 1
        self.best: tuple | None = None       # gaps, breaks, labels, path
        self.memo: dict = {}
        self.trail_memo: dict = {}
        self.found: list[tuple] = []
        self.row_devices = [[next((x for x in u[0].rows[r][1::2] if x is not None), None) for u in units]
                            for r in (0, 1)]
        self.net_units = _trunk_nets(units)

    def run(self) -> tuple:
        # greedy descents first, so a search that runs out of nodes still returns a placement
        for first in self.children(0, _START, 0):
            if self.best is not None and self.nodes >= self.budget:
                break
            self.descend(first)
        self.visit(0, _START, 0, 0, 0, (), ())
        return self.best[4]

    def load(self, mask: int, u: int) -> int:
        """Trunk nets over unit u placed right of mask: its own, and those it leaves open on both
        sides (none where the search is not for density)."""
        if not self.dense:
            return 0
        after = self.full & ~(mask | 1 << u)
        return sum(1 for net, bits in self.net_units.items()
                   if bits >> u & 1 or (bits & mask and bits & after))

    def open_nets(self, mask: int) -> int:
        """Trunk nets with units both placed and still to come: each crosses the next unit."""
        if not self.dense:
            return 0
        rest = self.full & ~mask
        return sum(1 for bits in self.net_units.values() if bits & mask and bits & rest)

    def children(self, mask: int, states: tuple, dens: int) -> list[tuple]:
        """Every next column pair, best first; of those reaching the same states only the first."""
        out = []
        for u, variants in enumerate(self.units):
            if not mask >> u & 1:
                here = max(dens, self.load(mask, u))
                for v in variants:
                    self.nodes += 1
                    gap, added, after = _step(states, v)
                    # ranked by the density it reaches, then the breaks it adds and the least still
                    # to come, so that the greedy descents already avoid steps that strand an odd net
                    ahead = added + self.bound(mask | 1 << u, after)
                    out.append((here, gap, ahead, v.label, added, after, u, v))
        out.sort(key=lambda c: c[:4])
        kept, seen = [], set()
        for here, gap, _, label, added, after, u, v in out:
            if (u, after) not in seen:
                seen.add((u, after))
                kept.append((here, gap, added, after, label, u, v))
        return kept

    def descend(self, first: tuple) -> None:
        mask, gaps, broken, labels, path = 0, 0, 0, (), ()
        step = first
        for _ in range(len(self.units)):
            dens, gap, added, states, label, u, v = step
            mask |= 1 << u
            gaps, broken = gaps + gap, broken + added
            labels, path = labels + (label,), path + ((v, gap),)
            if mask == self.full:
                break
            step = self.children(mask, states, dens)[0]
        self.offer((dens, gaps, broken, labels), path)

    def offer(self, key: tuple, path: tuple) -> None:
        if self.best is None or key < self.best[:4]:
            self.best = (*key, path)
            self.found = [f for f in self.found if f[0][:3] <= key[:3]]
        # every complete placement as good in density, width and breaks is kept for the router's sake
        if len(self.found) < KEPT and key[:3] <= self.best[:3]:
            self.found.append((key, path))

    def equals(self) -> list[tuple]:
        """Paths of the placements that tie the best in density, width and breaks, best labels first."""
        top = self.best[:3]
        return [self.best[4]] + [path for key, path in sorted(self.found, key=lambda f: f[0])
                                 if key[:3] == top and path != self.best[4]]

    def bound(self, mask: int, states: tuple) -> int:
        """Breaks still to come: the trails that cover the remaining fingers of each row, less
        one where the first of them may continue the row's open net."""
        rest = self.full & ~mask
        extra = 0
        for r, (has, tail) in enumerate(states):
            trails, nets = self.row_trails(r, rest)
            if trails:
                extra += trails if has and tail not in nets else trails - 1
        return extra

    def row_trails(self, r: int, rest: int) -> tuple[int, frozenset]:
        key = (r, rest)
        if key not in self.trail_memo:
            devs = [d for u, d in enumerate(self.row_devices[r]) if rest >> u & 1 and d is not None]
            self.trail_memo[key] = _trails(devs)
        return self.trail_memo[key]

    def visit(self, mask: int, states: tuple, dens: int, gaps: int, broken: int, labels: tuple, path: tuple) -> None:
        key = (dens, gaps, broken, labels)
        if mask == self.full:
            self.offer(key, path)
            return
        seen = self.memo.get((mask, states))
        if seen is not None and seen <= key:
            return
        self.memo[(mask, states)] = key
        low = (max(dens, self.open_nets(mask)), gaps, broken + self.bound(mask, states))
        best = self.best
        if best is not None and (low > best[:3] or (low == best[:3] and labels > best[3][:len(labels)])):
            return
        if self.nodes >= self.budget:
            return
        for here, gap, added, after, label, u, v in self.children(mask, states, dens):
            self.visit(mask | 1 << u, after, here, gaps + gap, broken + added, labels + (label,),
                       path + ((v, gap),))
            if self.nodes >= self.budget:
                return


def _trunk_nets(units: list[list[_Variant]]) -> dict[str, int]:
    """The nets that the channel carries as trunks (every net but the rails, KAPWR included), each
    with the units it touches as a bit mask. A net of one unit is kept where it reaches two of
    that unit's columns."""
    columns: dict[str, list[tuple[int, int]]] = {}
    for u, variants in enumerate(units):
        nets = {}
        for slots in variants[0].rows:
            for i, x in enumerate(slots):
                net = x if i % 2 == 0 else (x.g if x is not None else None)
                if net is not None and net not in ("VPWR", "VGND"):
                    nets.setdefault(net, set()).add(i)
        for net, cols in nets.items():
            columns.setdefault(net, []).append((u, len(cols)))
    return {net: sum(1 << u for u, _ in seen) for net, seen in columns.items()
            if len(seen) > 1 or seen[0][1] > 1}


# ---------------------------------------------------------------- tokens

def _slots(path: tuple) -> tuple[list, list]:
    """Both rows' slots end to end, a gap being one empty gate column."""
    rows: tuple[list, list] = ([], [])
    for v, gap in path:
        for row, slots in zip(rows, v.rows):
            if not row:
                row.extend(slots)
            elif gap:
                row.extend((None,) + slots)
            else:
                row[-1] = row[-1] or slots[0]
                row.extend(slots[1:])
    return rows


def _row_of(slots: list) -> list[Tok | None]:
    """Tokens of one row's slots, with strip numbers; an empty gate column between two diffusion
    columns is an empty G token, as row_tokens writes a break."""
    toks: list[Tok | None] = []
    strip = -1
    for i, x in enumerate(slots):
        if i % 2 == 0:
            if x is not None and not (i > 0 and slots[i - 1] is not None):
                strip += 1
            toks.append(Tok("C", x, None, strip) if x is not None else None)
        elif x is not None:
            toks.append(Tok("G", x.g, x, strip))
        else:
            toks.append(Tok("G", None, None, -1) if slots[i - 1] is not None and slots[i + 1] is not None else None)
    return toks


def _tokens(path: tuple) -> tuple[list, list]:
    p, n = _slots(path)
    return _row_of(p), _row_of(n)


# ---------------------------------------------------------------- reports and widening

def _finger(row: list, i: int) -> bool:
    return 0 <= i < len(row) and row[i] is not None and row[i].dev is not None


def breaks(P: list, N: list) -> tuple[int, int]:
    """Diffusion breaks in each row: strips less one."""
    def count(row: list) -> int:
        starts = sum(1 for i in range(0, len(row), 2) if row[i] is not None and row[i].net is not None
                     and not _finger(row, i - 1))
        return max(0, starts - 1)
    return count(P), count(N)


def widen(P: list, N: list, near: int) -> tuple[list, list]:
    """One empty column pair, at the inner diffusion column nearest near where neither row's
    diffusion runs through (a break, or nothing in that row), or else at the nearer end."""
    def through(row: list, i: int) -> bool:
        return _finger(row, i - 1) and _finger(row, i + 1)

    last = len(P) - 1
    inner = [i for i in range(2, last, 2) if not through(P, i) and not through(N, i)]
    at = min(inner or [0, last], key=lambda i: (abs(i - near), i))

    # the diffusion column stays with the finger it serves
    def split(row: list) -> list:
        if _finger(row, at + 1):
            return row[:at] + [None, None] + row[at:]
        return row[:at + 1] + [None, None] + row[at + 1:]
    return split(P), split(N)
