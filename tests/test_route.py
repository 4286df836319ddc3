"""Part 3 channel router, held to its lower bounds, with a case just past each limit."""
import random

import pytest

from altrow import AltrowError
from altrow.route import Channel, Route, Terminal, check_route, density, route

# the Yoshimura and Kuh example, the net of each column along the top and the bottom (0 for none)
TEXTBOOK_TOP = [1, 1, 4, 5, 1, 6, 7, 0, 4, 9, 10, 10]
TEXTBOOK_BOTTOM = [2, 3, 5, 3, 5, 2, 6, 8, 9, 8, 7, 9]


def terminals(*spec):
    return [Terminal(net, column, side) for net, column, side in spec]


def textbook(tracks=8, reverse=False):
    found = []
    for column, (up, down) in enumerate(zip(TEXTBOOK_TOP, TEXTBOOK_BOTTOM)):
        if up:
            found.append(Terminal(f"N{up}", column, "top"))
        if down:
            found.append(Terminal(f"N{down}", column, "bottom"))
    return Channel(12, tracks, found[::-1] if reverse else found, sep=1)


def cyclic(free=frozenset({1}), tracks=8, swap=False):
    a, b = ("B", "A") if swap else ("A", "B")
    return Channel(3, tracks, terminals((a, 0, "top"), (b, 0, "bottom"), (b, 2, "top"), (a, 2, "bottom")),
                   free=set(free))


def two_nets(**options):
    """A on columns 0 to 2 and B on 1 to 3, both from the top, so neither constrains the other."""
    return Channel(4, 4, terminals(("A", 0, "top"), ("A", 2, "top"), ("B", 1, "top"), ("B", 3, "top")), **options)


def track_of(rt, net):
    return {track for name, track, _, _ in rt.segments if name == net}


def test_intervals_take_exactly_the_density():
    """With no vertical constraint the left edge needs only the density."""
    ch = Channel(10, 6, terminals(("A", 0, "top"), ("A", 3, "top"), ("B", 1, "top"), ("B", 5, "bottom"),
                                  ("C", 2, "bottom"), ("C", 7, "top"), ("D", 4, "top"), ("D", 9, "bottom"),
                                  ("E", 6, "bottom"), ("E", 8, "top")))
    rt = route(ch)
    assert density(ch) == 3
    assert rt.tracks_used == 3
    assert check_route(ch, rt) == []


def test_textbook_channel():
    """The textbook channel routes legally in its five tracks."""
    ch = textbook()
    rt = route(ch)
    assert check_route(ch, rt) == []
    assert rt.tracks_used == density(ch) == 5


def test_cycle_is_broken_by_a_dogleg():
    """A cycle through A and B routes with A jogging in the free column."""
    ch = cyclic()
    rt = route(ch)
    assert check_route(ch, rt) == []
    assert rt.jogs == [("A", 1, 0, 4)]
    assert rt.tracks_used == 5


def test_cycle_without_a_free_column_fails():
    """With no free column the cycle is named."""
    with pytest.raises(AltrowError, match=r"^nets A, B: a vertical constraint cycle"):
        route(cyclic(free=()))


def test_channel_too_small_names_its_nets():
    """A channel one track short fails, naming the nets left over."""
    assert route(textbook(tracks=5)).tracks_used == 5
    with pytest.raises(AltrowError, match=r"^nets N2, N8: need 5 tracks, the channel has 4 \(router\)$"):
        route(textbook(tracks=4))

    # the dogleg's own chain A, B, A at two tracks per step
    assert check_route(cyclic(tracks=5), route(cyclic(tracks=5))) == []
    with pytest.raises(AltrowError, match=r"^nets A: need 5 tracks, the channel has 4 \(router\)$"):
        route(cyclic(tracks=4))


@pytest.mark.parametrize("sep", [2, 3])
def test_via_separation(sep):
    """Vias of two nets in one column at sep - 1 tracks are refused, at sep they pass."""
    ch = Channel(3, 6, terminals(("A", 0, "top"), ("A", 2, "top"), ("B", 0, "bottom"), ("B", 2, "bottom")), sep=sep)

    def hand(gap):
        return Route([("A", 0, 0, 2), ("B", gap, 0, 2)],
                     [("A", 0, 0), ("A", 2, 0), ("B", 0, gap), ("B", 2, gap)], [], gap + 1)

    assert any(f"less than {sep} tracks apart" in p for p in check_route(ch, hand(sep - 1)))
    assert check_route(ch, hand(sep)) == []
    assert track_of(route(ch), "B") == {sep}


def test_listing_order_does_not_change_the_route():
    """Terminals listed in either order give the same route."""
    assert route(textbook()) == route(textbook(reverse=True))
    ch = cyclic()
    flipped = Channel(ch.columns, ch.tracks, ch.terminals[::-1], free=ch.free)
    assert route(ch) == route(flipped)


def test_left_end_wins_the_track():
    """Of two nets ready for one track, the one with the lesser left end takes it."""
    spec = [("A", 0, "top"), ("A", 2, "top"), ("B", 1, "top"), ("B", 3, "top")]
    for listing in (spec, spec[::-1]):
        rt = route(Channel(4, 4, terminals(*listing)))
        assert (track_of(rt, "A"), track_of(rt, "B")) == ({0}, {1})
    swapped = [({"A": "B", "B": "A"}[net], column, side) for net, column, side in spec]
    for listing in (swapped, swapped[::-1]):
        rt = route(Channel(4, 4, terminals(*listing)))
        assert (track_of(rt, "B"), track_of(rt, "A")) == ({0}, {1})


def test_name_breaks_the_dogleg_tie():
    """Where either net of a cycle could jog, the lesser name does."""
    for swap in (False, True):
        rt = route(cyclic(swap=swap))
        assert [jog[0] for jog in rt.jogs] == ["A"]
        assert check_route(cyclic(swap=swap), rt) == []


def test_fixed_track():
    """A fixed net keeps its track ahead of a net with a lesser left end."""
    loose = route(two_nets())
    assert track_of(loose, "B") == {1}
    ch = two_nets(fixed={"B": 0})
    assert any("fixed to track 0" in p for p in check_route(ch, loose))
    rt = route(ch)
    assert check_route(ch, rt) == []
    assert (track_of(rt, "B"), track_of(rt, "A")) == ({0}, {1})


def test_blocked_point():
    """Another net's metal keeps off a point kept for a pin."""
    loose = route(two_nets())
    ch = two_nets(blocked={(0, 0): "P"})
    assert any("kept for P" in p for p in check_route(ch, loose))
    rt = route(ch)
    assert check_route(ch, rt) == []
    assert (track_of(rt, "B"), track_of(rt, "A")) == ({0}, {1})


def test_top_floor():
    """A top via stays at or above its column's floor, jog ends included."""
    loose = route(two_nets())
    ch = two_nets(top_floor=[3, 0, 3, 3])
    assert any("below the top floor 0" in p for p in check_route(ch, loose))
    rt = route(ch)
    assert check_route(ch, rt) == []
    assert (track_of(rt, "B"), track_of(rt, "A")) == ({0}, {1})

    # a jog in B's terminal column is B's own li1 run further down
    jogged = Route([("A", 1, 0, 2), ("B", 0, 1, 1), ("B", 3, 1, 3)],
                   [("A", 0, 1), ("A", 2, 1), ("B", 1, 0), ("B", 1, 3), ("B", 3, 3)], [("B", 1, 0, 3)], 4)
    assert check_route(two_nets(), jogged) == []
    assert any("track 3 in column 1, below the top floor 0" in p for p in check_route(ch, jogged))


def test_bottom_ceiling():
    """A bottom via stays at or below its column's ceiling."""
    spec = terminals(("A", 0, "bottom"), ("A", 2, "bottom"), ("B", 1, "bottom"), ("B", 3, "bottom"))
    loose = route(Channel(4, 4, spec))
    assert track_of(loose, "B") == {1}
    ch = Channel(4, 4, spec, bottom_ceiling=[0, 3, 0, 0])
    assert any("above the bottom ceiling 3" in p for p in check_route(ch, loose))
    rt = route(ch)
    assert check_route(ch, rt) == []
    assert (track_of(rt, "A"), track_of(rt, "B")) == ({0}, {3})


def test_gate_pad_keeps_other_nets_clear():
    """A top net in a pad's column stays above the pad, and the gate net reaches its own."""
    ch = Channel(5, 5, terminals(("A", 1, "top"), ("A", 3, "top"), ("G", 1, "middle"), ("G", 4, "bottom")),
                 pads={1: 1})
    rt = route(ch)
    assert check_route(ch, rt) == []
    assert (track_of(rt, "A"), track_of(rt, "G")) == ({0}, {2})
    low = Route([("A", 1, 1, 3), ("G", 3, 1, 4)], [("A", 1, 1), ("A", 3, 1), ("G", 1, 3), ("G", 4, 3)], [], 4)
    assert "column 1: li1 of nets A and G overlap" in check_route(ch, low)


def test_nets_in_one_column_need_no_trunk():
    """A net joined straight across its column, or with one terminal, is left alone."""
    ch = Channel(3, 2, terminals(("X", 0, "top"), ("X", 0, "bottom"), ("Y", 1, "top"), ("Z", 2, "middle")))
    rt = route(ch)
    assert (rt.segments, rt.vias, rt.jogs, rt.tracks_used) == ([], [], [], 0)
    assert check_route(ch, rt) == []


def test_check_finds_a_broken_net():
    """A trunk that misses a terminal column is reported."""
    ch = two_nets()
    rt = route(ch)
    cut = Route([s if s[0] != "A" else ("A", s[1], 0, 1) for s in rt.segments], rt.vias, rt.jogs, rt.tracks_used)
    problems = check_route(ch, cut)
    assert "net A: via on track 0 in column 2 meets no trunk of its own" in problems
    assert "net A: the top terminal in column 2 is not reached" in problems


def test_close_columns_keep_two_nets_off_one_track():
    """A ends in column 1 and B starts in column 2: they share a track unless columns 1 and 2 are close."""
    spec = terminals(("A", 0, "top"), ("A", 1, "top"), ("B", 2, "top"), ("B", 3, "top"))
    for close in (set(), {0}, {2}):
        rt = route(Channel(4, 4, spec, close=close))
        assert track_of(rt, "A") == track_of(rt, "B") == {0}, close
    ch = Channel(4, 4, spec, close={1})
    rt = route(ch)
    assert check_route(ch, rt) == []
    assert track_of(rt, "A") != track_of(rt, "B")
    # the route that shares the track is refused by the check once the columns are close
    shared = route(Channel(4, 4, spec))
    assert check_route(ch, shared) == ["track 0, columns 1 and 2: met1 of nets A and B in close columns"]
    # one track is then too few
    with pytest.raises(AltrowError, match="router"):
        route(Channel(4, 1, spec, close={1}))


@pytest.mark.parametrize("ch, message", [
    (Channel(3, 4, terminals(("A", 0, "top"), ("A", 2, "top")), close={2}), "close column 2 has no neighbour"),
    (Channel(3, 4, terminals(("A", 0, "top"), ("A", 2, "top")), close={-1}), "close column -1 has no neighbour"),
    (Channel(3, 4, terminals(("A", 0, "top"), ("A", 3, "top"))), "column 3 is outside"),
    (Channel(3, 4, terminals(("A", -1, "top"), ("A", 2, "top"))), "column -1 is outside"),
    (Channel(3, 4, terminals(("A", 0, "top"), ("A", 2, "left"))), "unknown side 'left'"),
    (Channel(3, 4, terminals(("A", 0, "top"), ("A", 2, "top")), fixed={"A": 4}), "fixed track 4 is outside"),
    (Channel(3, 4, terminals(("A", 0, "top"), ("A", 2, "top")), fixed={"A": -1}), "fixed track -1 is outside"),
    (Channel(3, -1, terminals(("A", 0, "top"), ("A", 2, "top"))), "-1 tracks is a negative count"),
])
def test_garbled_input(ch, message):
    """Garbled channels fail with one line."""
    with pytest.raises(AltrowError, match=message):
        route(ch)


def random_channel(seed):
    rng = random.Random(seed)
    columns, tracks = rng.randint(2, 14), rng.randint(1, 8)
    nets = [f"n{k}" for k in range(rng.randint(1, 5))]
    found = []
    for column in range(columns):
        if column % 2 and rng.random() < 0.5:
            found.append(Terminal(rng.choice(nets), column, "middle"))
            continue
        found += [Terminal(rng.choice(nets), column, side) for side in ("top", "bottom") if rng.random() < 0.7]
    free = {c for c in range(columns) if c not in {t.column for t in found}}
    floor = [rng.randint(-1, tracks - 1) for _ in range(columns)] if rng.random() < 0.3 else None
    blocked = {(rng.randrange(tracks), rng.randrange(columns)): rng.choice(nets)} if rng.random() < 0.3 else {}
    close = {c for c in range(columns - 1) if rng.random() < 0.3}
    return Channel(columns, tracks, found, top_floor=floor, blocked=blocked, free=free,
                   sep=rng.choice([1, 2, 3]), close=close), rng


def outcome(ch):
    try:
        return route(ch)
    except AltrowError as e:
        return str(e)


@pytest.mark.parametrize("seed", range(0, 400, 40))
def test_random_channels(seed):
    """Every route the router returns passes its check, whatever order the terminals come in."""
    for k in range(seed, seed + 40):
        ch, rng = random_channel(k)
        first = outcome(ch)
        if isinstance(first, Route):
            assert check_route(ch, first) == [], k
        shuffled = rng.sample(ch.terminals, len(ch.terminals))
        assert outcome(Channel(ch.columns, ch.tracks, shuffled, top_floor=ch.top_floor, blocked=ch.blocked,
                               free=ch.free, sep=ch.sep, close=ch.close)) == first, k


def _greedy_trap():
    """Both left-edge orders leave a net out here; a track assignment exists (found by a search)."""
    terms = [Terminal("A", 1, "top"), Terminal("A", 0, "bottom"), Terminal("B", 0, "top"), Terminal("B", 5, "top"),
             Terminal("C", 3, "bottom"), Terminal("C", 4, "top"), Terminal("D", 5, "bottom"),
             Terminal("E", 2, "bottom"), Terminal("E", 3, "top")]
    return terms, dict(top_floor=[3, 3, 1, 3, 1, 2], bottom_ceiling=[0] * 6, sep=1)


@pytest.mark.parametrize("reverse", [False, True])
def test_search_places_what_the_left_edge_orders_miss(reverse):
    from altrow import route as router
    terms, extra = _greedy_trap()
    ch = Channel(6, 4, terms[::-1] if reverse else terms, **extra)
    sides = router._sides(ch)
    pieces, edges = router._acyclic(ch, sides)
    allowed = {p: router._allowed(ch, sides, p) for p in pieces}
    for rank in router.RANKS:
        assert len(router._left_edge(ch, pieces, edges, allowed, rank)) < len(pieces)
    rt = route(ch)
    assert check_route(ch, rt) == []
    assert rt == route(Channel(6, 4, terms, **extra))


def test_search_gives_up_within_its_count(monkeypatch):
    from altrow import route as router
    terms, extra = _greedy_trap()
    monkeypatch.setattr(router, "SEARCH_NODES", 1)
    with pytest.raises(AltrowError, match=r"nets .*: no legal track among the channel's 4"):
        route(Channel(6, 4, terms, **extra))
