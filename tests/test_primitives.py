"""Part 1 primitives, held to the rule values they were built from, with a case just past each limit."""
import pytest

from altrow import AltrowError
from altrow.primitives import contact_row, fingered_fet, poly_contact, strap_errors, tap, via_stack


def w(r):
    return round(r[2] - r[0], 4)


def h(r):
    return round(r[3] - r[1], 4)


def enclosure(outer, inner):
    return (round(inner[0] - outer[0], 4), round(inner[1] - outer[1], 4),
            round(outer[2] - inner[2], 4), round(outer[3] - inner[3], 4))


def test_contact_row_on_diffusion(rules):
    R = rules
    y0, y1 = 0.0, 0.98
    s, li = contact_row(R, 1.0, y0, y1, "diff")
    cuts = s.rects["licon"]
    assert all(w(c) == R("licon.1") and h(c) == R("licon.1") for c in cuts)
    gaps = [round(b[1] - a[3], 4) for a, b in zip(cuts, cuts[1:])]
    assert all(g >= R("licon.2") for g in gaps)
    assert cuts[0][1] - y0 >= R("licon.5c") - 1e-9 and y1 - cuts[-1][3] >= R("licon.5c") - 1e-9
    e = enclosure(li, (cuts[0][0], cuts[0][1], cuts[-1][2], cuts[-1][3]))
    # one contact wide, with li.5 past the row at both ends, as the kit draws its straps
    assert w(li) == R("licon.1") and e[1] == R("li.5") and e[3] == R("li.5")
    assert strap_errors(R, li, cuts) == []


@pytest.mark.parametrize("end", [1, 3])
def test_a_strap_one_grid_short_of_li5_is_refused(rules, end):
    R = rules
    s, li = contact_row(R, 1.0, 0.0, 0.98, "diff")
    cuts = s.rects["licon"]
    short = list(li)
    short[end] += R.grid if end == 1 else -R.grid
    (err,) = strap_errors(R, tuple(short), cuts)
    assert "under li.5" in err and ("bottom" if end == 1 else "top") in err
    narrow = (li[0] + R.grid, li[1], li[2], li[3])
    assert any("under li.1" in e for e in strap_errors(R, narrow, cuts))


def test_a_contact_row_keeps_its_strap_in_the_room_given(rules):
    R = rules
    # an N finger 0.65 tall under the channel: the strap stays under the poly contacts' li1 less li.3
    room = (-1.0, 0.825)
    s, li = contact_row(R, 1.0, 0.235, 0.885, "diff", keep=room)
    assert li[3] <= room[1] + 1e-9 and len(s.rects["licon"]) == 1
    s, li = contact_row(R, 1.0, 0.235, 0.885, "diff")
    assert li[3] > room[1] and len(s.rects["licon"]) == 2
    # a room that holds no contact is not taken: the strap stands where the diffusion has it
    s, li = contact_row(R, 1.0, 0.465, 0.885, "diff", keep=(-1.0, 0.40))
    assert len(s.rects["licon"]) == 1 and li[3] > 0.40


def test_contact_row_just_past_its_least_diffusion(rules):
    R = rules
    least = R("licon.1") + 2 * R("licon.5c")
    s, _ = contact_row(R, 0, 0, least, "diff")
    assert len(s.rects["licon"]) == 1
    with pytest.raises(AltrowError, match="holds no contact"):
        contact_row(R, 0, 0, least - 0.005, "diff")
    # one more contact fits exactly at the next pitch, and not 0.005 before it
    two = 2 * R("licon.1") + R("licon.2") + 2 * R("licon.5c")
    assert len(contact_row(R, 0, 0, two, "diff")[0].rects["licon"]) == 2
    assert len(contact_row(R, 0, 0, two - 0.005, "diff")[0].rects["licon"]) == 1


def test_fingered_fet(rules):
    R = rules
    s = fingered_fet(R, [1.0, 1.92], [0.54, 1.46, 2.38], 0.15, 0.65, 0.235, False, "", "n", (1.025, 1.295))
    (diff,) = s.rects["diff"]
    assert h(diff) == 0.65
    assert diff[0] == pytest.approx(0.54 - R("licon.1") / 2 - R("licon.5a"))
    for g in s.rects["poly"]:
        assert w(g) == 0.15
        assert diff[1] - g[1] == pytest.approx(R("poly.8"))          # end cap past the diffusion
        assert g[3] == 1.295                                         # up to the channel pad
    assert 1.0 - 0.075 - diff[0] >= R("poly.7")


def test_fingered_fet_vt_implant_encloses_gates(rules):
    R = rules
    s = fingered_fet(R, [1.0], [0.54, 1.46], 0.15, 0.42, 1.485, False, "hvtp", "p", (1.025, 1.295))
    (vt,) = s.rects["hvtp"]
    assert enclosure(vt, (0.925, 1.485, 1.075, 1.905)) == (R("hvtp.3"),) * 4


def test_fingered_fet_just_past_limits(rules):
    R = rules
    fingered_fet(R, [1.0], [0.54, 1.46], 0.15, R("difftap.2"), 0.2, False, "", "n", (1, 1.3))
    with pytest.raises(AltrowError, match="difftap.2"):
        fingered_fet(R, [1.0], [0.54, 1.46], 0.15, R("difftap.2") - 0.005, 0.2, False, "", "n", (1, 1.3))
    with pytest.raises(AltrowError, match=r"poly\.1a"):
        fingered_fet(R, [1.0], [0.54, 1.46], 0.145, 0.42, 0.2, False, "", "n", (1, 1.3))
    fingered_fet(R, [1.0], [0.52, 1.48], 0.5, 0.42, 0.2, True, "", "n", (1, 1.3))
    with pytest.raises(AltrowError, match="hvpoly.13"):
        fingered_fet(R, [1.0], [0.52, 1.48], 0.495, 0.42, 0.2, True, "", "n", (1, 1.3))
    # diffusion past the gate: poly.7 exactly holds; 0.005 less fails
    x = 1.0 - 0.075 - R("poly.7") + R("licon.1") / 2 + R("licon.5a")
    fingered_fet(R, [1.0], [x, 1.46], 0.15, 0.42, 0.2, False, "", "n", (1, 1.3))
    with pytest.raises(AltrowError, match="poly.7"):
        fingered_fet(R, [1.0], [x + 0.005, 1.46], 0.15, 0.42, 0.2, False, "", "n", (1, 1.3))


def test_poly_contact(rules):
    R = rules
    s, li = poly_contact(R, 1.0, 1.075, 0.15)
    (cut,) = s.rects["licon"]
    (pad,) = s.rects["poly"]
    e = enclosure(pad, cut)
    assert min(e) == R("licon.8") and max(e) == R("licon.8a")
    assert enclosure(li, cut) == (0, R("li.5"), 0, R("li.5"))
    s, _ = poly_contact(R, 1.0, 1.5, 0.5)      # a thick-oxide gate wider than the pad
    assert w(s.rects["poly"][0]) == 0.5


def test_tap_is_contacted_at_its_ends(rules):
    R = rules
    s, li = tap(R, "n", 0.23, 1.52, 2.465)
    (t,) = s.rects["tap"]
    cuts = s.rects["licon"]
    assert cuts[0][1] - t[1] >= R("licon.7") - 1e-9 and t[3] - cuts[-1][3] >= R("licon.7") - 1e-9
    assert w(t) >= R("difftap.1")
    assert w(li) == R("li.1")                                    # a narrow strap at a side


def test_via_stack(rules):
    R = rules
    s = via_stack(R, 1.0, 2.0, "met2")
    (mcon,), (m1,), (via,), (m2,) = s.rects["mcon"], s.rects["met1"], s.rects["via"], s.rects["met2"]
    assert w(mcon) == R("ct.1") and w(via) == R("via.1a")
    e1, ev1, e2 = enclosure(m1, mcon), enclosure(m1, via), enclosure(m2, via)
    assert min(e1) >= R("m1.4") and max(e1) >= R("m1.5")
    assert min(ev1) >= R("via.4a") and max(ev1) >= R("via.5a")
    assert min(e2) >= R("m2.4") and max(e2) >= R("m2.5")
    assert w(m1) * h(m1) >= R("m1.6") and w(m2) * h(m2) >= R("m2.6")
    s = via_stack(R, 1.0, 2.0, "met1")
    assert "via" not in s.rects and w(s.rects["met1"][0]) * h(s.rects["met1"][0]) >= R("m1.6")
    # on a trunk: the kit's L1M1_PR, m1.5 along x and m1.4 across, its area the trunk's
    (mcon,), (m1,) = via_stack(R, 1.0, 2.0, "met1", alone=False).rects["mcon"], via_stack(R, 1.0, 2.0, "met1", alone=False).rects["met1"]
    assert enclosure(m1, mcon) == (R("m1.5"), R("m1.4"), R("m1.5"), R("m1.4"))
    assert w(m1) == 0.29 and h(m1) == 0.23
    with pytest.raises(AltrowError, match="no stack to met3"):
        via_stack(R, 1.0, 2.0, "met3")
