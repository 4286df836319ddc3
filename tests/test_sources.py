"""Bad cell sources (architecture, section 3.1): each stops that cell with one line naming the
cell, the device or net, and the rule, while the other cells still build."""
import shutil

import pytest

from altrow import AltrowError
from altrow.cli import build
from altrow.retarget import fold, retarget, wl_ratio_error
from altrow.source import load_cell, check_cell
from altrow.template import load_template
from conftest import CASES, ROOT

BAD = {
    "altr_fx_bad_type": "altr_fx_bad_type: device N1: unknown type 'nfet_03v3_nvt'",
    "altr_fx_bad_oneterm": "altr_fx_bad_oneterm: net Z: one terminal only",
    "altr_fx_bad_gate_supply": "altr_fx_bad_gate_supply: device N1: gate on supply KAPWR",
    "altr_fx_bad_order": "altr_fx_bad_order: p_order ['P1', 'P9'] is not a permutation of the P devices ['P1']",
    "altr_fx_bad_vt": "altr_fx_bad_vt: device N1: its channel reaches KAPWR, so it uses pfet_01v8_hvt or nfet_01v8, not nfet_01v8_lvt",
    "altr_fx_bad_narrow": "altr_fx_bad_narrow: device N1: W 0.415 folds into 1 fingers of 0.415, under the least modelled width 0.42",
    "altr_fx_bad_fold": "altr_fx_bad_fold: device N1: W 0.74 folds into 2 fingers of 0.37, under the least modelled width 0.42",
    "altr_fx_bad_fingers": "altr_fx_bad_fingers: device P1: 17 fingers, more than the template's 16 (finger count)",
    "altr_fx_bad_syntax": "altr_fx_bad_syntax: the source does not load: SyntaxError",
    "altr_fx_unroutable": "altr_fx_unroutable: nets E, F, G: need 8 tracks, the channel has 6",
}


def test_bad_sources_fail_alone(project, capsys):
    for p in (CASES / "cells").glob("altr_fx_*.py"):
        shutil.copy(p, project / "cells")
    rc = build(project, ["src"], None, jobs=2, mag=False)
    err = capsys.readouterr().err.splitlines()
    assert rc == 1
    for name, line in BAD.items():
        hits = [e for e in err if f"src: {name}:" in e]
        assert len(hits) == 1, (name, err)
        assert line in hits[0]
        assert not (project / "build" / "src" / "gds" / f"{name}.gds").exists()
        assert not (project / "build" / "src" / "lef" / f"{name}.lef").exists()
    assert len(err) == len(BAD)
    for good in ("altr_fx_inv", "altr_fx_max_fingers"):
        for view in (f"gds/{good}.gds", f"cdl/{good}.cdl", f"lef/{good}.lef"):
            assert (project / "build" / "src" / view).exists(), view
    assert not list((project / "build").rglob("*.tmp"))


def test_least_width_finger_passes_and_narrower_fails():
    assert fold("c", "d", 0.42, 0.65, 0.42, 16, 0.005) == (1, 0.42)
    with pytest.raises(AltrowError, match="under the least modelled width 0.42"):
        fold("c", "d", 0.415, 0.65, 0.42, 16, 0.005)
    # two fingers of 0.42 pass, of 0.415 fail
    assert fold("c", "d", 0.84, 0.65, 0.42, 16, 0.005) == (2, 0.42)
    with pytest.raises(AltrowError, match="2 fingers of 0.415"):
        fold("c", "d", 0.83, 0.65, 0.42, 16, 0.005)


def test_finger_count_limit():
    assert fold("c", "d", 16 * 0.98, 0.98, 0.42, 16, 0.005) == (16, 0.98)
    with pytest.raises(AltrowError, match="17 fingers, more than the template's 16"):
        fold("c", "d", 16 * 0.98 + 0.01, 0.98, 0.42, 16, 0.005)


def test_fold_takes_fewest_fingers_that_fit():
    # just under, at and just over the band
    assert fold("c", "d", 0.975, 0.98, 0.42, 16, 0.005)[0] == 1
    assert fold("c", "d", 0.98, 0.98, 0.42, 16, 0.005)[0] == 1
    assert fold("c", "d", 0.985, 0.98, 0.42, 16, 0.005)[0] == 2


def test_switch_and_keeper_types():
    c = load_cell(ROOT / "cells" / "altr_hdrsw_4.py")
    check_cell(c)
    from dataclasses import replace
    bad = replace(c, devices=[replace(c.devices[0], type="pfet_01v8"), c.devices[1]])
    with pytest.raises(AltrowError, match="altr_hdrsw_4: device PSW: a switch uses pfet_01v8_hvt, not pfet_01v8"):
        check_cell(bad)
    bad = replace(c, devices=[c.devices[0], replace(c.devices[1], type="nfet_01v8_lvt")])
    with pytest.raises(AltrowError, match="device NBL: a switch uses nfet_01v8, not nfet_01v8_lvt"):
        check_cell(bad)


def test_gated_path_types():
    from altrow.source import Cell, Device, Port
    ports = [Port("A", "input"), Port("Y", "output")]
    mk = lambda tp, tn: Cell("altr_x", ports, [Device("P", tp, 0.64, 0.15, "data", "Y", "A", "VPWR", "VPB"),
                                               Device("N", tn, 0.42, 0.15, "data", "Y", "A", "VGND", "VNB")])
    check_cell(mk("pfet_01v8", "nfet_01v8_lvt"))
    with pytest.raises(AltrowError, match="device N: on the gated path, so it uses pfet_01v8 or nfet_01v8_lvt, not nfet_01v8"):
        check_cell(mk("pfet_01v8", "nfet_01v8"))
    with pytest.raises(AltrowError, match="device P: on the gated path"):
        check_cell(mk("pfet_01v8_hvt", "nfet_01v8_lvt"))


def test_wl_invariant_holds_on_every_built_cell(built):
    for (tn, name), (cell, sized, L, t) in built.items():
        for s in sized:
            assert wl_ratio_error(s) <= s.tol, f"W/L invariant: {tn} {name} {s.name} off its scale by {100 * wl_ratio_error(s):.1f}%"
            assert s.w_finger >= t.device(s.device)["least_w"]


def test_wl_invariant_just_past_tolerance():
    from altrow.retarget import Sized
    base = dict(name="X", device="nfet_01v8", polarity="n", vt="", thick=False, role="data", nf=1, l=0.15,
                d="Y", g="A", s="VGND", b="VNB", src_type="nfet_01v8", src_w=1.0, src_l=0.15, scale=1.0, tol=0.02)
    assert wl_ratio_error(Sized(w_finger=0.98, **base)) <= 0.02 + 1e-12
    assert wl_ratio_error(Sized(w_finger=0.975, **base)) > 0.02
    assert wl_ratio_error(Sized(w_finger=1.02, **base)) <= 0.02 + 1e-12
    assert wl_ratio_error(Sized(w_finger=1.025, **base)) > 0.02


def test_hv_retarget_maps_length_and_keeps_wl():
    t = load_template(ROOT / "templates" / "hv.toml")
    c = load_cell(ROOT / "cells" / "altr_aobuf_2.py")
    by = {s.name: s for s in retarget(c, t, 0.005)}
    assert {s.device for s in by.values()} == {"pfet_g5v0d10v5", "nfet_g5v0d10v5"}
    assert all(s.l == 0.5 for s in by.values())
    assert by["N1"].w == pytest.approx(0.42 * 0.5 / 0.15, rel=0.02)


def _port_cell(port_type="nfet_01v8", writer_n="nfet_01v8_lvt", far=None):
    """A keeper node K held from KAPWR, written from W (driven from VPWR) through an nMOS port. With
    far = "KAPWR" or "VPWR", W's own pull-up goes through two P channels in series to that supply
    instead of one to VPWR, and K's through two to the other."""
    from altrow.source import Cell, Device, Port
    ports = [Port("A", "input"), Port("E", "input"), Port("KAPWR", "inout", "power"),
             Port("VGND", "inout", "ground"), Port("VNB", "inout", "ground"), Port("VPB", "inout", "power"),
             Port("VPWR", "inout", "power")]
    near_w, near_k = ("VPWR", "KAPWR") if far != "VPWR" else ("KAPWR", "VPWR")
    w_type = "pfet_01v8" if near_w == "VPWR" else "pfet_01v8_hvt"
    k_type = "pfet_01v8_hvt" if near_k == "KAPWR" else "pfet_01v8"
    devices = [
        Device("WP", w_type, 0.64, 0.15, "data", "W", "A", near_w, "VPB"),
        Device("WN", writer_n, 0.42, 0.15, "data", "W", "A", "VGND", "VNB"),
        Device("PT", port_type, 0.42, 0.15, "data", "K", "E", "W", "VNB"),
        Device("KN", "nfet_01v8", 0.42, 0.5, "keeper", "K", "A", "VGND", "VNB"),
    ]
    if far is None:
        devices.append(Device("KP", "pfet_01v8_hvt", 0.42, 0.5, "keeper", "K", "A", "KAPWR", "VPB"))
    else:
        # K reaches its supply through two P channels; W reaches the other through one
        devices += [Device("KP", "pfet_01v8_hvt", 0.42, 0.5, "keeper", "K", "A", "KX", "VPB"),
                    Device("KQ", k_type, 0.42, 0.15, "data", "KX", "E", near_k, "VPB")]
    return Cell("altr_x", ports, devices)


def test_port_between_keeper_and_writer_takes_the_always_on_type():
    """The port joins a node held from KAPWR to one driven from VPWR, so it is on both; the writer,
    one P channel from VPWR and two (through the port's node) from nothing else, is gated."""
    check_cell(_port_cell())
    with pytest.raises(AltrowError, match="device PT: its channel reaches KAPWR, so it uses pfet_01v8_hvt or nfet_01v8, not nfet_01v8_lvt"):
        check_cell(_port_cell(port_type="nfet_01v8_lvt"))
    with pytest.raises(AltrowError, match="device WN: on the gated path, so it uses pfet_01v8 or nfet_01v8_lvt, not nfet_01v8"):
        check_cell(_port_cell(writer_n="nfet_01v8"))


@pytest.mark.parametrize("far", ["KAPWR", "VPWR"])
def test_the_nearer_pull_up_decides(far):
    """A net takes the supply the fewest P channels reach, in both orders: the writer's N follows
    its own one-channel supply, not the one two channels away."""
    want_n = "nfet_01v8_lvt" if far == "KAPWR" else "nfet_01v8"
    wrong_n = "nfet_01v8" if far == "KAPWR" else "nfet_01v8_lvt"
    check_cell(_port_cell(writer_n=want_n, far=far))
    with pytest.raises(AltrowError, match="device WN: "):
        check_cell(_port_cell(writer_n=wrong_n, far=far))


def test_pull_up_supplies_tie_and_none():
    """Equal reach gives both supplies; a net no P channel reaches gives none."""
    from altrow.source import Cell, Device, Port, _pull_up_supplies
    ports = [Port("A", "input"), Port("KAPWR", "inout", "power"), Port("VPWR", "inout", "power"),
             Port("VGND", "inout", "ground"), Port("VNB", "inout", "ground"), Port("VPB", "inout", "power")]
    c = Cell("altr_x", ports, [
        Device("P1", "pfet_01v8_hvt", 0.42, 0.15, "data", "Y", "A", "KAPWR", "VPB"),
        Device("P2", "pfet_01v8", 0.42, 0.15, "data", "Y", "A", "VPWR", "VPB"),
        Device("N1", "nfet_01v8", 0.42, 0.15, "data", "Y", "A", "Z", "VNB"),
        Device("N2", "nfet_01v8", 0.42, 0.15, "data", "Z", "A", "VGND", "VNB"),
    ])
    up = _pull_up_supplies(c)
    assert up["Y"] == {"KAPWR", "VPWR"}
    assert up["Z"] == set()
    # one P channel to one supply and two to the other, in both orders: the nearer alone
    for near, far in (("VPWR", "KAPWR"), ("KAPWR", "VPWR")):
        c = Cell("altr_x", ports, [
            Device("P1", "pfet_01v8", 0.42, 0.15, "data", "Y", "A", near, "VPB"),
            Device("P2", "pfet_01v8", 0.42, 0.15, "data", "Y", "A", "M", "VPB"),
            Device("P3", "pfet_01v8", 0.42, 0.15, "data", "M", "A", far, "VPB"),
        ])
        up = _pull_up_supplies(c)
        assert up["Y"] == {near}, near
        assert up["M"] == {far}, near


# ---- the five cells drawn after the central block

NEW_CELLS = ["altr_inv_1", "altr_inv_4", "altr_buf_2", "altr_conb_1", "altr_dfxtp_tgms_1"]


@pytest.mark.parametrize("name", NEW_CELLS)
def test_each_new_source_follows_the_supply_rules(name):
    from dataclasses import replace
    from altrow.source import GATED_TYPES
    c = load_cell(ROOT / "cells" / f"{name}.py")
    check_cell(c)
    # a gated-path device given the always-on type, and a keeper given a gated type, are refused
    gated = next(d for d in c.devices if d.role == "data" and d.type in GATED_TYPES)
    flip = {"pfet_01v8": "pfet_01v8_hvt", "nfet_01v8_lvt": "nfet_01v8"}[gated.type]
    bad = replace(c, devices=[replace(d, type=flip) if d is gated else d for d in c.devices])
    with pytest.raises(AltrowError, match=f"{name}: device {gated.name}: on the gated path"):
        check_cell(bad)
    for keeper in (d for d in c.devices if d.role == "keeper"):
        wrong = {"pfet_01v8_hvt": "pfet_01v8", "nfet_01v8": "nfet_01v8_lvt"}[keeper.type]
        bad = replace(c, devices=[replace(d, type=wrong) if d is keeper else d for d in c.devices])
        with pytest.raises(AltrowError, match=f"device {keeper.name}: a keeper"):
            check_cell(bad)


def test_the_tie_cell_has_no_gate_on_a_rail():
    from dataclasses import replace
    from altrow.source import SUPPLIES
    c = load_cell(ROOT / "cells" / "altr_conb_1.py")
    assert all(d.g not in SUPPLIES for d in c.devices)
    assert {d.g for d in c.devices} == {"HI", "LO"}
    # each output drives the other's device: HI pulled up through a gate on LO, LO down through one on HI
    by = {d.d: d for d in c.devices}
    assert (by["HI"].s, by["HI"].g, by["LO"].s, by["LO"].g) == ("VPWR", "LO", "VGND", "HI")
    for rail in ("VPWR", "VGND"):
        bad = replace(c, devices=[replace(c.devices[0], g=rail), c.devices[1]])
        with pytest.raises(AltrowError, match=f"gate on supply {rail}"):
            check_cell(bad)
