"""Part 3, the channel router: met1 trunks by the left-edge rule under vertical constraints, with doglegs."""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field

from altrow import AltrowError

SIDES = ("top", "middle", "bottom")
ABOVE = (("top", "bottom"), ("top", "middle"), ("middle", "bottom"))
RANKS = ("left", "chain")
SEARCH_NODES = 100_000
MET2_PAIRED = 12          # met2 options of which every pair apart is tried, where no one alone routes


@dataclass(frozen=True)
class Terminal:
    net: str
    column: int
    side: str


@dataclass
class Channel:
    columns: int
    tracks: int
    terminals: list[Terminal]
    fixed: dict[str, int] = field(default_factory=dict)
    top_floor: list[int] | None = None
    bottom_ceiling: list[int] | None = None
    blocked: dict[tuple[int, int], str] = field(default_factory=dict)
    free: set[int] = field(default_factory=set)
    sep: int = 2
    pads: dict[int, int] = field(default_factory=dict)     # column -> track level of its gate pad
    # columns c whose neighbour c + 1 is too near for two nets' via pads on one track (met1 spacing):
    # there a net's piece that ends in c and another's that starts in c + 1 may not share the track
    close: set[int] = field(default_factory=set)
    # columns that an li1 bar over the P straps may cross (their straps stay clear of its level):
    # a net's piece between two of its top terminals may run there instead of on a met1 track
    li1_free: set[int] = field(default_factory=set)
    # a met2 level over the channel: the columns a met2 piece may span (clear of the pins), and
    # the met1 track where each end of a piece has its via stack, which the router treats as a
    # via of the piece's net
    met2_free: set[int] = field(default_factory=set)
    met2_track: int | None = None

    def floor(self, column: int) -> int:
        return self.tracks - 1 if self.top_floor is None else self.top_floor[column]

    def ceiling(self, column: int) -> int:
        return 0 if self.bottom_ceiling is None else self.bottom_ceiling[column]

    def anchor(self, column: int, side: str) -> int:
        """Where a terminal's own li1 starts, in track units: the strap just outside the channel or the pad."""
        if side == "top":
            return -1
        if side == "bottom":
            return self.tracks
        return self.pads.get(column, (self.tracks - 1) // 2)


@dataclass
class Route:
    segments: list[tuple[str, int, int, int]]
    vias: list[tuple[str, int, int]]
    jogs: list[tuple[str, int, int, int]]
    tracks_used: int
    bars: list[tuple[str, int, int]] = field(default_factory=list)    # li1 bars: net, left and right column
    met2: list[tuple[str, int, int]] = field(default_factory=list)    # met2 pieces: net, left and right column


@dataclass(frozen=True, order=True)
class Piece:
    """One trunk piece of a net between two stops (terminal or dogleg columns)."""
    left: int
    net: str
    right: int


def apart(ch: Channel, a: Piece, b: Piece) -> bool:
    """Two pieces of different nets may share a track: they overlap in no column, and where one ends
    in the column just before the other starts, those columns are not close."""
    first, second = (a, b) if a.right < b.left else (b, a)
    if not first.right < second.left:
        return False
    return not (second.left == first.right + 1 and first.right in ch.close)


# input

def _validate(ch: Channel) -> None:
    if ch.tracks < 0:
        raise AltrowError(f"channel: {ch.tracks} tracks is a negative count (router)")
    if ch.columns < 0:
        raise AltrowError(f"channel: {ch.columns} columns is a negative count (router)")
    if ch.sep < 1:
        raise AltrowError(f"channel: via separation {ch.sep} is less than one track (router)")
    for name, limits in (("top_floor", ch.top_floor), ("bottom_ceiling", ch.bottom_ceiling)):
        if limits is not None and len(limits) != ch.columns:
            raise AltrowError(f"channel: {name} has {len(limits)} entries for {ch.columns} columns (router)")
    for term in ch.terminals:
        if term.side not in SIDES:
            raise AltrowError(f"net {term.net}: unknown side {term.side!r} in column {term.column} (router)")
        if not 0 <= term.column < ch.columns:
            raise AltrowError(f"net {term.net}: column {term.column} is outside the channel's {ch.columns} columns (router)")
        if term.column in ch.free:
            raise AltrowError(f"net {term.net}: column {term.column} holds a terminal but is listed free (router)")
    for net, track in sorted(ch.fixed.items()):
        if not 0 <= track < ch.tracks:
            raise AltrowError(f"net {net}: fixed track {track} is outside the channel's {ch.tracks} tracks (router)")
    for (track, column), net in sorted(ch.blocked.items()):
        if not (0 <= track < ch.tracks and 0 <= column < ch.columns):
            raise AltrowError(f"net {net}: blocked point (track {track}, column {column}) is outside the channel (router)")
    for column in sorted(ch.free):
        if not 0 <= column < ch.columns:
            raise AltrowError(f"channel: free column {column} is outside the channel's {ch.columns} columns (router)")
    for column in sorted(ch.close):
        if not 0 <= column < ch.columns - 1:
            raise AltrowError(f"channel: close column {column} has no neighbour to its right in the channel's "
                              f"{ch.columns} columns (router)")
    for column in sorted(ch.met2_free):
        if not 0 <= column < ch.columns:
            raise AltrowError(f"channel: met2 column {column} is outside the channel's {ch.columns} columns (router)")
    if ch.met2_free and not (ch.met2_track is not None and 0 <= ch.met2_track < ch.tracks):
        raise AltrowError(f"channel: the met2 stacks' track {ch.met2_track} is not one of the channel's {ch.tracks} (router)")
    for column in sorted(ch.li1_free):
        if not 0 <= column < ch.columns:
            raise AltrowError(f"channel: li1-free column {column} is outside the channel's {ch.columns} columns (router)")
    for column, track in sorted(ch.pads.items()):
        if not (0 <= column < ch.columns and 0 <= track < ch.tracks):
            raise AltrowError(f"channel: pad (track {track}, column {column}) is outside the channel (router)")
    _one_net_per_side(ch)
    _straight_nets_alone(ch)


def _one_net_per_side(ch: Channel) -> None:
    owner = {}
    for term in sorted(ch.terminals, key=lambda t: (t.column, t.side, t.net)):
        first = owner.setdefault((term.column, term.side), term.net)
        if first != term.net:
            raise AltrowError(f"column {term.column}: {term.side} terminals of two nets, {first} and {term.net} (router)")


def _straight_nets_alone(ch: Channel) -> None:
    """A net whose top and bottom meet in its only column fills that column with li1."""
    sides = _sides(ch)
    for net, columns in sorted(sides.items()):
        if len(columns) != 1:
            continue
        (column, kinds), = columns.items()
        if {"top", "bottom"} <= kinds:
            others = sorted(n for n, cols in sides.items() if n != net and column in cols)
            if others:
                raise AltrowError(f"net {net}: runs straight across column {column}, which also holds net {others[0]} (router)")


def _sides(ch: Channel) -> dict[str, dict[int, set[str]]]:
    sides: dict[str, dict[int, set[str]]] = {}
    for term in ch.terminals:
        sides.setdefault(term.net, {}).setdefault(term.column, set()).add(term.side)
    return sides


def load(channel: Channel) -> list[int]:
    """Per column, the trunk nets (terminals in two or more columns) whose span covers it."""
    _validate(channel)
    spans = [(min(cols), max(cols)) for cols in _sides(channel).values() if len(cols) > 1]
    return [sum(1 for lo, hi in spans if lo <= column <= hi) for column in range(channel.columns)]


def density(channel: Channel) -> int:
    """The most trunk nets whose span covers one column."""
    return max(load(channel), default=0)


# vertical constraint graph

def _pieces(sides: dict, jogs: dict[str, set[int]]) -> list[Piece]:
    """Deutsch's split: a piece between each pair of neighbouring stops of a net."""
    pieces = []
    for net, columns in sorted(sides.items()):
        if len(columns) < 2:
            continue
        stops = sorted(set(columns) | jogs.get(net, set()))
        pieces += [Piece(a, net, b) for a, b in zip(stops, stops[1:])]
    return sorted(pieces)


def _edges(ch: Channel, pieces: list[Piece]) -> dict[Piece, dict[Piece, set[int]]]:
    """Piece -> the pieces that must lie at least sep tracks below it, with the columns that say so."""
    ends = defaultdict(list)
    for piece in pieces:
        ends[piece.left].append(piece)
        ends[piece.right].append(piece)
    owner = {(term.column, term.side): term.net for term in ch.terminals}
    edges: dict[Piece, dict[Piece, set[int]]] = {piece: {} for piece in pieces}
    for column in sorted(ends):
        for upper, lower in ABOVE:
            a, b = owner.get((column, upper)), owner.get((column, lower))
            if a is None or b is None or a == b:
                continue
            for p in ends[column]:
                for q in ends[column]:
                    if p.net == a and q.net == b:
                        edges[p].setdefault(q, set()).add(column)
    return edges


def _predecessors(pieces: list[Piece], edges: dict) -> dict[Piece, set[Piece]]:
    preds = {piece: set() for piece in pieces}
    for p, outs in edges.items():
        for q in outs:
            preds[q].add(p)
    return preds


def _topological(pieces: list[Piece], edges: dict) -> tuple[list[Piece], set[Piece]]:
    """Kahn's order, and the pieces left over because they lie on or behind a cycle."""
    preds = _predecessors(pieces, edges)
    waiting = {piece: len(preds[piece]) for piece in pieces}
    queue = sorted((p for p in pieces if not waiting[p]), reverse=True)
    order = []
    for _ in range(len(pieces)):
        if not queue:
            break
        piece = queue.pop()
        order.append(piece)
        for q in sorted(edges[piece], reverse=True):
            waiting[q] -= 1
            if not waiting[q]:
                queue.append(q)
    return order, set(pieces) - set(order)


def _find_cycle(pieces: list[Piece], edges: dict) -> list[Piece] | None:
    _, stuck = _topological(pieces, edges)
    if not stuck:
        return None

    # every stuck piece has a stuck predecessor, so stepping back as many times as there are
    # stuck pieces lands on a cycle, which we then walk once
    preds = _predecessors(pieces, edges)

    def back(piece: Piece) -> Piece:
        return min(q for q in preds[piece] if q in stuck)

    start = min(stuck)
    for _ in range(len(stuck)):
        start = back(start)
    loop = [start]
    for _ in range(len(stuck)):
        step = back(loop[-1])
        if step == start:
            break
        loop.append(step)
    return list(reversed(loop))


def _longest(pieces: list[Piece], edges: dict, sep: int) -> int:
    """Tracks the longest constraint chain needs on its own."""
    return max(_below(pieces, edges, sep).values(), default=-1) + 1


# doglegs

def _dogleg(ch: Channel, cycle: list[Piece], edges: dict, jogs: dict[str, set[int]]) -> tuple[str, int] | None:
    """A piece of the cycle entered at one end and left at the other, and a free column between
    the two, not yet holding a jog. We allow one jog per free column to keep their li1 apart."""
    taken = set().union(*jogs.values()) if jogs else set()
    options = []
    for k, piece in enumerate(cycle):
        if piece.net in ch.fixed:
            continue
        into = edges[cycle[k - 1]][piece]
        out = edges[piece][cycle[(k + 1) % len(cycle)]]
        if {frozenset(into), frozenset(out)} != {frozenset({piece.left}), frozenset({piece.right})}:
            continue
        spare = [c for c in range(piece.left + 1, piece.right) if c in ch.free and c not in taken]
        if spare:
            options.append((piece.net, spare[0]))
    return min(options, default=None)


def _acyclic(ch: Channel, sides: dict) -> tuple[list[Piece], dict]:
    jogs: dict[str, set[int]] = {}
    pieces = _pieces(sides, jogs)
    edges = _edges(ch, pieces)
    cycle = _find_cycle(pieces, edges)
    for _ in range(len(ch.free)):
        split = _dogleg(ch, cycle, edges, jogs) if cycle else None
        if split is None:
            break
        net, column = split
        jogs.setdefault(net, set()).add(column)
        pieces = _pieces(sides, jogs)
        edges = _edges(ch, pieces)
        cycle = _find_cycle(pieces, edges)
    if cycle:
        names = ", ".join(sorted({piece.net for piece in cycle}))
        raise AltrowError(f"nets {names}: a vertical constraint cycle that no dogleg breaks (router)")
    return pieces, edges


# track assignment

def _allowed(ch: Channel, sides: dict, piece: Piece, bars: list[tuple[str, int, int]] = (),
             met2: list[tuple[str, int, int]] = ()) -> set[int]:
    """Tracks a piece may take: floors, ceilings and other nets' pads at its ends, fixed and blocked.
    A via on the top track reaches up to an li1 bar's level, so no piece of another net ends on
    the top track in a column that a bar crosses. Each end of a met2 piece is a via of its net on
    the met2 stacks' track: no other net's piece passes there on that track, and no piece ends
    there a track or less from it (mcons of one net too would break ct.2)."""
    pad_tracks = set()
    for net, left, right in met2:
        k = ch.met2_track
        for column in (left, right):
            if net != piece.net and piece.left <= column <= piece.right:
                pad_tracks.add(k)
            if column in (piece.left, piece.right):
                pad_tracks |= {k - 1, k + 1} | ({k} if net != piece.net else set())
    lo, hi = 0, ch.tracks - 1
    if any(net != piece.net and left < column < right for net, left, right in bars
           for column in (piece.left, piece.right)):
        lo = 1
    for column in (piece.left, piece.right):
        own = sides[piece.net].get(column, set())
        padded = any(net != piece.net and "middle" in cols.get(column, ()) for net, cols in sides.items())
        if "top" in own:
            hi = min(hi, ch.floor(column), ch.anchor(column, "middle") - 1 if padded else hi)
        if "bottom" in own:
            lo = max(lo, ch.ceiling(column), ch.anchor(column, "middle") + 1 if padded else lo)
    if piece.net in ch.fixed:
        lo, hi = max(lo, ch.fixed[piece.net]), min(hi, ch.fixed[piece.net])
    blocked = {t for (t, c), net in ch.blocked.items() if net != piece.net and piece.left <= c <= piece.right}
    return {t for t in range(lo, hi + 1) if t not in blocked and t not in pad_tracks}


def _below(pieces: list[Piece], edges: dict, sep: int) -> dict[Piece, int]:
    """Tracks each piece's longest constraint chain needs under it."""
    order, _ = _topological(pieces, edges)
    depth = {piece: 0 for piece in pieces}
    for piece in reversed(order):
        for q in edges[piece]:
            depth[piece] = max(depth[piece], depth[q] + sep)
    return depth


def _left_edge(ch: Channel, pieces: list[Piece], edges: dict, allowed: dict, rank: str = "left") -> dict[Piece, int]:
    """Fill tracks from the top. At each track the ready pieces go in by left end, then name,
    except that a piece for which this is the last allowed track (a fixed net's own track, or a
    top floor) goes first, so that no other net takes its place. With rank "chain", a piece with
    a longer constraint chain under it goes before the left end decides."""
    preds = _predecessors(pieces, edges)
    below = _below(pieces, edges, ch.sep) if rank == "chain" else {}
    placed: dict[Piece, int] = {}
    for track in range(ch.tracks):
        ready = [p for p in pieces if p not in placed and track in allowed[p]
                 and all(q in placed and placed[q] + ch.sep <= track for q in preds[p])]
        ready.sort(key=lambda p: (max(allowed[p]) > track, -below.get(p, 0), p.left, p.net, p.right))
        here: list[Piece] = []
        for piece in ready:
            if all(o.net == piece.net or apart(ch, o, piece) for o in here):
                placed[piece] = track
                here.append(piece)
    return placed


# result

def _search(ch: Channel, pieces: list[Piece], edges: dict, allowed: dict) -> dict[Piece, int] | None:
    """Depth-first track assignment, the most constrained piece first, within SEARCH_NODES tries."""
    preds = _predecessors(pieces, edges)
    succs = {p: set(edges[p]) for p in pieces}
    order = sorted(pieces, key=lambda p: (len(allowed[p]), p.left, p.net, p.right))
    placed: dict[Piece, int] = {}
    tries = 0

    def fits(piece: Piece, track: int) -> bool:
        for other, k in placed.items():
            if k == track and other.net != piece.net and not apart(ch, other, piece):
                return False
        if any(q in placed and placed[q] + ch.sep > track for q in preds[piece]):
            return False
        return not any(q in placed and track + ch.sep > placed[q] for q in succs[piece])

    def walk(i: int) -> bool:
        nonlocal tries
        if i == len(order):
            return True
        piece = order[i]
        for track in sorted(allowed[piece]):
            tries += 1
            if tries > SEARCH_NODES:
                return False
            if fits(piece, track):
                placed[piece] = track
                if walk(i + 1):
                    return True
                del placed[piece]
        return False

    return dict(placed) if walk(0) else None


def _via_track(ch: Channel, column: int, kinds: set[str], levels: list[int]) -> int:
    if "top" in kinds:
        return levels[0]
    if "bottom" in kinds:
        return levels[-1]
    pad = ch.anchor(column, "middle")
    return min(levels, key=lambda t: (abs(t - pad), t))


def _assemble(ch: Channel, sides: dict, pieces: list[Piece], placed: dict[Piece, int],
              bars: list[tuple[str, int, int]]) -> Route:
    segments, vias, jogs = [], [], []
    for net in sorted({piece.net for piece in pieces}):
        own = [piece for piece in pieces if piece.net == net and piece in placed]

        # trunks, merged where neighbouring pieces share a track
        if not own:
            continue
        start = own[0]
        for before, after in zip(own, own[1:]):
            if after.left != before.right:          # an li1 bar between them
                segments.append((net, placed[before], start.left, before.right))
                start = after
            elif placed[after] != placed[before]:
                segments.append((net, placed[before], start.left, before.right))
                low, high = sorted((placed[before], placed[after]))
                jogs.append((net, before.right, low, high))
                start = after
        segments.append((net, placed[own[-1]], start.left, own[-1].right))

        # a via per terminal column that a trunk reaches, and one at each end of a jog
        points = set()
        for column, kinds in sides[net].items():
            levels = sorted({placed[p] for p in own if column in (p.left, p.right)})
            if levels:
                points.add((column, _via_track(ch, column, kinds, levels)))
        for jog_net, column, low, high in jogs:
            if jog_net == net:
                points |= {(column, low), (column, high)}
        vias += [(net, column, track) for column, track in sorted(points)]
    return Route(sorted(segments), vias, sorted(jogs), max(placed.values(), default=-1) + 1, sorted(bars))


def _load(ch: Channel, pieces: list[Piece]) -> list[int]:
    """Per column, the nets whose met1 pieces cover it."""
    nets = defaultdict(set)
    for piece in pieces:
        for column in range(piece.left, piece.right + 1):
            nets[column].add(piece.net)
    return [len(nets[column]) for column in range(ch.columns)]


def _need(ch: Channel, pieces: list[Piece], edges: dict) -> int:
    return max(max(_load(ch, pieces), default=0), _longest(pieces, edges, ch.sep))


def _bars(ch: Channel, sides: dict, pieces: list[Piece]) -> list[tuple[str, int, int]]:
    """li1 bars: pieces between two top terminals of their net whose inner columns are all free
    at the bar's level, as many as one level holds (bars of two nets share no column), the earliest ending
    first. A fixed net's piece may be a bar too: its own track stays its only met1 track."""
    fits = [p for p in pieces if "top" in sides[p.net].get(p.left, ()) and "top" in sides[p.net].get(p.right, ())
            and all(c in ch.li1_free for c in range(p.left + 1, p.right))]
    chosen, end, last = [], -1, None
    for p in sorted(fits, key=lambda p: (p.right, p.left, p.net)):
        if p.left > end or (p.left == end and p.net == last):
            chosen.append((p.net, p.left, p.right))
            end, last = p.right, p.net
    return chosen


def _without(pieces: list[Piece], edges: dict, bars: list[tuple[str, int, int]]) -> tuple[list[Piece], dict]:
    gone = {Piece(left, net, right) for net, left, right in bars}
    kept = [p for p in pieces if p not in gone]
    return kept, {p: {q: cols for q, cols in edges[p].items() if q not in gone} for p in kept}


def _assign(ch: Channel, sides: dict, pieces: list[Piece], edges: dict, bars: list[tuple[str, int, int]],
            met2: list[tuple[str, int, int]] = ()) -> tuple[dict[Piece, int], list[str]]:
    """Tracks for the met1 pieces: the plain left-edge order first, then the longest constraint
    chains first, then a bounded search for the cases the greedy orders miss."""
    allowed = {piece: _allowed(ch, sides, piece, bars, met2) for piece in pieces}
    for rank in RANKS:
        placed = _left_edge(ch, pieces, edges, allowed, rank)
        missing = sorted({piece.net for piece in pieces if piece not in placed})
        if not missing:
            return placed, []
    found = _search(ch, pieces, edges, allowed)
    if found is not None:
        return found, []
    return placed, missing


def _reaches(ch: Channel, sides: dict, net: str, column: int, track: int) -> bool:
    """Every terminal of the net in the column can run its li1 to the track."""
    kinds = sides.get(net, {}).get(column, set())
    return bool(kinds) and ("top" not in kinds or track <= ch.floor(column)) and \
        ("bottom" not in kinds or track >= ch.ceiling(column))


def _met2_options(ch: Channel, sides: dict, pieces: list[Piece]) -> list[Piece]:
    """Pieces that may run on the met2 level: every column of their span clear of the pins, and
    at each end every terminal of their net reaches the stacks' track. The densest first, then
    the shortest. A fixed net keeps its track."""
    load = _load(ch, pieces)
    options = []
    for p in pieces:
        if p.net in ch.fixed or not all(c in ch.met2_free for c in range(p.left, p.right + 1)):
            continue
        if all(_reaches(ch, sides, p.net, c, ch.met2_track) for c in (p.left, p.right)):
            options.append(p)
    return sorted(options, key=lambda p: (-max(load[p.left:p.right + 1]), p.right - p.left, p.left, p.net))


def need(channel: Channel) -> int:
    """The tracks a channel needs at least, before any is assigned: its density, or the tracks
    that its longest vertical constraint chain takes once doglegs have broken the cycles. The
    li1 bars that fit are capacity where they stand."""
    _validate(channel)
    sides = _sides(channel)
    pieces, edges = _acyclic(channel, sides)
    bars = _bars(channel, sides, pieces) if channel.li1_free else []
    return _need(channel, *_without(pieces, edges, bars))


def route(channel: Channel) -> Route:
    """met1 trunks only where they fit; else with every li1 bar that fits and the rest on met1;
    else also with one met2 piece, or two apart, and the rest on met1."""
    ch = channel
    _validate(ch)
    sides = _sides(ch)
    pieces, edges = _acyclic(ch, sides)
    bars: list[tuple[str, int, int]] = []
    placed, missing = _assign(ch, sides, pieces, edges, bars)
    if missing and ch.li1_free:
        bars = _bars(ch, sides, pieces)
        if bars:
            pieces, edges = _without(pieces, edges, bars)
            placed, missing = _assign(ch, sides, pieces, edges, bars)
    met2: list[tuple[str, int, int]] = []
    if missing and ch.met2_free:
        # pieces on the met2 level: the first option that lets the rest route, else the first
        # pair of options apart from each other
        options = [(p.net, p.left, p.right) for p in _met2_options(ch, sides, pieces)]
        tries = [[o] for o in options] + [[a, b] for i, a in enumerate(options[:MET2_PAIRED])
                                         for b in options[i + 1:MET2_PAIRED] if a[2] < b[1] or b[2] < a[1]]
        for chosen in tries:
            chosen = sorted(chosen, key=lambda o: o[1])
            rest, rest_edges = _without(pieces, edges, chosen)
            found, lacking = _assign(ch, sides, rest, rest_edges, bars, chosen)
            if not lacking:
                pieces, edges, placed, missing, met2 = rest, rest_edges, found, [], chosen
                break
    if missing:
        names = ", ".join(missing)
        need = _need(ch, pieces, edges)
        if need > ch.tracks:
            raise AltrowError(f"nets {names}: need {need} tracks, the channel has {ch.tracks} (router)")
        raise AltrowError(f"nets {names}: no legal track among the channel's {ch.tracks}, "
                          f"though the lower bound is {need} (router)")
    rt = _assemble(ch, sides, pieces, placed, bars)
    rt.met2 = met2
    return rt


# checking a route

def _points(rt: Route) -> list[tuple[str, int, int]]:
    """Every mcon and met1 pad: the vias and both ends of each jog."""
    ends = [(net, column, t) for net, column, a, b in rt.jogs for t in (a, b)]
    return sorted(set(rt.vias) | set(ends))


def _check_extent(ch: Channel, rt: Route) -> list[str]:
    problems = []
    if rt.tracks_used > ch.tracks:
        problems.append(f"the route uses {rt.tracks_used} tracks, the channel has {ch.tracks}")
    limit = min(ch.tracks, rt.tracks_used)
    bounds = f"the route's {limit} tracks and {ch.columns} columns"
    for net, track, c0, c1 in rt.segments:
        if not (0 <= track < limit and 0 <= c0 <= c1 < ch.columns):
            problems.append(f"net {net}: trunk on track {track}, columns {c0} to {c1}, lies outside {bounds}")
    for net, column, track in _points(rt):
        if not (0 <= track < limit and 0 <= column < ch.columns):
            problems.append(f"net {net}: via at track {track}, column {column}, lies outside {bounds}")
    return problems


def _metal(rt: Route) -> dict[tuple[int, int], set[str]]:
    metal = defaultdict(set)
    for net, track, c0, c1 in rt.segments:
        for column in range(c0, c1 + 1):
            metal[(track, column)].add(net)
    for net, column, track in _points(rt):
        metal[(track, column)].add(net)
    return metal


def _check_metal(ch: Channel, rt: Route) -> list[str]:
    problems = []
    metal = _metal(rt)
    for (track, column), nets in sorted(metal.items()):
        if len(nets) > 1:
            problems.append(f"track {track}, column {column}: met1 of nets {', '.join(sorted(nets))}")
        if column in ch.close:
            for other in sorted(metal.get((track, column + 1), set()) - nets):
                for net in sorted(nets - {other}):
                    problems.append(f"track {track}, columns {column} and {column + 1}: met1 of nets {net} and "
                                    f"{other} in close columns")
    for (track, column), owner in sorted(ch.blocked.items()):
        for net in sorted(metal.get((track, column), set()) - {owner}):
            problems.append(f"track {track}, column {column}: net {net} on a point kept for {owner}")
    for net, track, c0, c1 in rt.segments:
        if net in ch.fixed and track != ch.fixed[net]:
            problems.append(f"net {net}: trunk on track {track}, fixed to track {ch.fixed[net]}")
    for net, column, track in _points(rt):
        if net in ch.fixed and track != ch.fixed[net]:
            problems.append(f"net {net}: via on track {track} in column {column}, fixed to track {ch.fixed[net]}")
    return problems


def _check_vias(ch: Channel, rt: Route) -> list[str]:
    problems = []
    points = _points(rt)
    for i, (net, column, track) in enumerate(points):
        for other, column2, track2 in points[i + 1:]:
            if column2 == column and other != net and abs(track2 - track) < ch.sep:
                problems.append(f"column {column}: vias of {net} (track {track}) and {other} (track {track2}) "
                                f"are less than {ch.sep} tracks apart")
    return problems


def _li1(ch: Channel, rt: Route, sides: dict) -> dict[int, list[tuple[int, int, str]]]:
    """Column -> li1 spans in track units: straps and pads run to their net's vias, jogs join trunks."""
    spans = defaultdict(list)
    reached = {(net, column) for net, column, _ in rt.vias}
    for net, columns in sides.items():
        for column, kinds in columns.items():
            anchors = [ch.anchor(column, kind) for kind in kinds]
            if len(columns) == 1 and (net, column) not in reached:
                spans[column].append((min(anchors), max(anchors), net))
            else:
                spans[column] += [(a, a, net) for a in anchors]
    for net, column, track in rt.vias:
        for kind in sides.get(net, {}).get(column, ()):
            a = ch.anchor(column, kind)
            spans[column].append((min(a, track), max(a, track), net))
    for net, column, a, b in rt.jogs:
        spans[column].append((min(a, b), max(a, b), net))
    for net, left, right in rt.met2:
        for column in (left, right):
            for kind in sides.get(net, {}).get(column, ()):
                a = ch.anchor(column, kind)
                spans[column].append((min(a, ch.met2_track), max(a, ch.met2_track), net))
    return spans


def _check_li1(ch: Channel, rt: Route, sides: dict) -> list[str]:
    problems = set()
    for column, spans in sorted(_li1(ch, rt, sides).items()):
        for i, (lo, hi, net) in enumerate(spans):
            for lo2, hi2, other in spans[i + 1:]:
                if other != net and max(lo, lo2) <= min(hi, hi2):
                    problems.add(f"column {column}: li1 of nets {min(net, other)} and {max(net, other)} overlap")

    # floors and ceilings hold for every via of the net in the column, jog ends included
    for net, column, track in _points(rt):
        kinds = sides.get(net, {}).get(column, set())
        if "top" in kinds and track > ch.floor(column):
            problems.add(f"net {net}: via on track {track} in column {column}, below the top floor {ch.floor(column)}")
        if "bottom" in kinds and track < ch.ceiling(column):
            problems.add(f"net {net}: via on track {track} in column {column}, above the bottom ceiling {ch.ceiling(column)}")

    # jogs stay in free columns or in their own terminal columns
    jog_ends = {(net, column) for net, column, _, _ in rt.jogs}
    for net, column, _, _ in rt.jogs:
        if column not in ch.free and column not in sides.get(net, {}):
            problems.add(f"net {net}: jog in column {column}, which is neither free nor its own terminal column")
    for net, column, _ in rt.vias:
        if column not in sides.get(net, {}) and (net, column) not in jog_ends:
            problems.add(f"net {net}: via in column {column}, which holds neither its terminal nor its jog")
    return sorted(problems)


def _root(parent: dict, node) -> object:
    for _ in range(len(parent)):
        if parent[node] == node:
            break
        node = parent[node]
    return node


def _join(parent: dict, a, b) -> None:
    parent[_root(parent, a)] = _root(parent, b)


def _check_connected(ch: Channel, rt: Route, sides: dict) -> list[str]:
    problems = []
    parent = {}
    for term in ch.terminals:
        parent[("terminal", term.net, term.column, term.side)] = ("terminal", term.net, term.column, term.side)
    for i in range(len(rt.segments)):
        parent[("trunk", i)] = ("trunk", i)

    def trunks(net: str, column: int, track: int) -> list:
        return [("trunk", i) for i, (n, t, c0, c1) in enumerate(rt.segments) if n == net and t == track and c0 <= column <= c1]

    def terminals(net: str, column: int) -> list:
        return [("terminal", net, column, kind) for kind in sorted(sides.get(net, {}).get(column, ()))]

    # overlapping trunks of a net on one track
    for i, (net, track, c0, c1) in enumerate(rt.segments):
        for j, (net2, track2, d0, d1) in enumerate(rt.segments[i + 1:], i + 1):
            if net2 == net and track2 == track and c0 <= d1 and d0 <= c1:
                _join(parent, ("trunk", i), ("trunk", j))

    # vias join a column's terminals to a trunk, jogs join two trunks
    for net, column, track in rt.vias:
        found = trunks(net, column, track)
        if not found:
            problems.append(f"net {net}: via on track {track} in column {column} meets no trunk of its own")
        nodes = found + terminals(net, column)
        for node in nodes[1:]:
            _join(parent, node, nodes[0])
    for net, column, a, b in rt.jogs:
        upper, lower = trunks(net, column, a), trunks(net, column, b)
        if not (upper and lower):
            problems.append(f"net {net}: jog in column {column} from track {a} to {b} does not meet two trunks")
        nodes = upper + lower
        for node in nodes[1:]:
            _join(parent, node, nodes[0])

    # an li1 bar joins the top terminals at its ends
    for net, left, right in rt.bars:
        nodes = [("terminal", net, column, "top") for column in (left, right)
                 if "top" in sides.get(net, {}).get(column, ())]
        for node in nodes[1:]:
            _join(parent, node, nodes[0])

    # a met2 piece joins every terminal of its net in its two end columns
    for net, left, right in rt.met2:
        nodes = terminals(net, left) + terminals(net, right)
        for node in nodes[1:]:
            _join(parent, node, nodes[0])

    # a net in one column is joined by its own li1
    for net, columns in sides.items():
        if len(columns) == 1:
            (column, _), = columns.items()
            nodes = terminals(net, column)
            for node in nodes[1:]:
                _join(parent, node, nodes[0])

    # every part of a net in one piece
    routed = {net for net, *_ in rt.segments} | {net for net, *_ in rt.vias}
    for net in sorted(routed - set(sides)):
        problems.append(f"net {net}: routed but not in the channel")
    for net, columns in sorted(sides.items()):
        nodes = [node for column in sorted(columns) for node in terminals(net, column)]
        nodes += [("trunk", i) for i, segment in enumerate(rt.segments) if segment[0] == net]
        if len(nodes) < 2:
            continue
        home = _root(parent, nodes[0])
        for node in nodes[1:]:
            if _root(parent, node) == home:
                continue
            if node[0] == "terminal":
                problems.append(f"net {net}: the {node[3]} terminal in column {node[2]} is not reached")
            else:
                _, track, c0, c1 = rt.segments[node[1]]
                problems.append(f"net {net}: trunk on track {track}, columns {c0} to {c1}, is cut off")
    return problems


def _check_bars(ch: Channel, rt: Route, sides: dict) -> list[str]:
    problems = []
    for net, left, right in rt.bars:
        for column in (left, right):
            if "top" not in sides.get(net, {}).get(column, ()):
                problems.append(f"net {net}: li1 bar ends in column {column}, which holds no top terminal of its own")
        for column in range(left + 1, right):
            if column not in ch.li1_free:
                problems.append(f"net {net}: li1 bar crosses column {column}, whose li1 reaches its level")
        for other, column, track in _points(rt):
            if other != net and track == 0 and left < column < right:
                problems.append(f"net {net}: li1 bar crosses column {column}, where {other} has a via on the top track")
    ordered = sorted(rt.bars, key=lambda b: (b[1], b[2]))
    for (net, _, right), (other, left, _) in zip(ordered, ordered[1:]):
        if left < right or (left == right and net != other):
            problems.append(f"li1 bars of nets {net} and {other} share column {left}")
    return problems


def _check_met2(ch: Channel, rt: Route, sides: dict) -> list[str]:
    problems = []
    k = ch.met2_track
    ends = set()
    for net, left, right in rt.met2:
        for column in range(left, right + 1):
            if column not in ch.met2_free:
                problems.append(f"net {net}: met2 piece over column {column}, which is kept clear of the pins")
        for column in (left, right):
            if not _reaches(ch, sides, net, column, k):
                problems.append(f"net {net}: met2 piece ends in column {column}, where its terminals do not reach track {k}")
            ends.add((net, column))
    for net, column in sorted(ends):
        for other, track, c0, c1 in rt.segments:
            if other != net and track == k and c0 <= column <= c1:
                problems.append(f"net {other}: met1 on track {track} in column {column}, on the met2 stack of {net}")
        for other, c, track in _points(rt):
            if c == column and (abs(track - k) == 1 or (track == k and other != net)):
                problems.append(f"net {other}: via on track {track} in column {column}, too near the met2 stack of {net}")
    ordered = sorted(rt.met2, key=lambda b: (b[1], b[2]))
    for (net, _, right), (other, left, _) in zip(ordered, ordered[1:]):
        if left <= right:
            problems.append(f"met2 pieces of nets {net} and {other} share column {left}")
    return problems


def check_route(channel: Channel, route: Route) -> list[str]:
    """Every rule the router keeps, as a list of violations (empty for a legal route)."""
    _validate(channel)
    sides = _sides(channel)
    return (_check_extent(channel, route) + _check_metal(channel, route) + _check_vias(channel, route)
            + _check_li1(channel, route, sides) + _check_bars(channel, route, sides) + _check_met2(channel, route, sides)
            + _check_connected(channel, route, sides))
