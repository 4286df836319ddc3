"""The retention_wpms bench's own measurements, run on made-up waveforms: the control section of
benches/retention_wpms.sp is kept as it is, and the cells are replaced by sources that give each
flop's Q, storage nodes and KAPWR current, VVDD and the buffered SLEEP."""
import re

import pytest

from conftest import ROOT, run_deck as run

BENCH = ROOT / "benches" / "retention_wpms.sp"
VDD = 1.8
NODES = [f"x{k}.{n}" for k in range(1, 5) for n in ("ma", "mb", "sl", "sb")]


def bench_parts() -> tuple[list[str], str]:
    """The bench's parameter and option lines, and its control section."""
    text = BENCH.read_text()
    head = [line for line in text.splitlines() if re.match(r"\.(param|csparam|option)\b", line)]
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    return head, control


def deck(q=(0.0, 0.0, VDD, VDD), current_na=(0.1, 0.1, 0.1, 0.1), vvdd_floor=0.0, vvdd_awake=VDD,
         drift=0.0, hold_s="1") -> str:
    """A netlist of sources in place of the cells. drift is how far every storage node moves, in
    volts per second, through the whole run."""
    head, control = bench_parts()
    lines = ["retention_wpms under test: sources in place of the cells", f".param vdd={VDD}"]
    if hold_s is not None:
        lines.append(f".param hold_s={hold_s}")
    lines += head
    lines += [
        "VKAP kap 0 {vdd}",
        "VSLP slp 0 pwl(0 0 {t_sleep} 0 {t_sleep + t_edge} {vdd} {t_wake} {vdd} {t_wake + t_edge} 0)",
        # VVDD falls 1 ns after SLEEP to its floor and comes back 1 ns after the wake
        f"VVVDD vvdd 0 pwl(0 {vvdd_awake} {{t_sleep + 1n}} {vvdd_awake} {{t_sleep + 2n}} {vvdd_floor} "
        f"{{t_wake + 1n}} {vvdd_floor} {{t_wake + 2n}} {vvdd_awake})",
    ]
    for k in range(1, 5):
        lines.append(f"VQ{k} q{k} 0 {q[k - 1]}")
        lines.append(f"VK{k} kap k{k} 0")
        lines.append(f"IK{k} k{k} 0 {current_na[k - 1] * 0.5e-9}")
        lines.append(f"VB{k} kap b{k} 0")
        lines.append(f"IB{k} b{k} 0 {current_na[k - 1] * 0.5e-9}")
    for n in NODES:
        lines.append(f"V{n.replace('.', '_')} {n} 0 pwl(0 0.9 100 {0.9 + drift * 100})")
    return "\n".join(lines) + "\n" + control + "\n.end\n"


def test_a_healthy_run_prints_every_figure(tmp_path):
    f, out = run(deck(), tmp_path)
    for name in ("q_margin_pct", "vvdd_hold_pct", "kapwr_sleep_na", "collapse_us", "wake_ns"):
        assert name in f, (name, out[-2000:])
    assert f["q_margin_pct"] == pytest.approx(100.0)
    assert f["vvdd_hold_pct"] == pytest.approx(0.0, abs=1e-6)
    assert f["kapwr_sleep_na"] == pytest.approx(0.1, rel=1e-3)
    # SLEEP passes vdd/2 100 ps into its 200 ps edge; VVDD starts its 1 ns ramp 1 ns after the
    # edge starts and passes 10% (falling) or 90% (rising) 0.9 ns into it: 1.8 ns both ways
    assert f["collapse_us"] == pytest.approx(1.8e-3, rel=0.01)
    assert f["wake_ns"] == pytest.approx(1.8, rel=0.01)


@pytest.mark.parametrize("worst", [0, 3])
def test_q_margin_is_the_least_of_the_four(tmp_path, worst):
    q = [0.0, 0.0, VDD, VDD]
    q[worst] = 0.3 if worst < 2 else VDD - 0.3        # 83.3% on the written side
    other = 1 if worst == 0 else 2
    q[other] = 0.1 if other < 2 else VDD - 0.1        # 94.4%
    f, out = run(deck(q=tuple(q)), tmp_path)
    assert f["q_margin_pct"] == pytest.approx(100 * (VDD - 0.3) / VDD, rel=1e-4), out[-2000:]


@pytest.mark.parametrize("worst", [0, 3])
def test_sleep_current_is_the_greatest_of_the_four(tmp_path, worst):
    current = [0.1, 0.2, 0.3, 0.4] if worst == 3 else [0.4, 0.3, 0.2, 0.1]
    f, out = run(deck(current_na=tuple(current)), tmp_path)
    assert f["kapwr_sleep_na"] == pytest.approx(0.4, rel=1e-3), out[-2000:]


def test_settling_just_within_and_just_past_its_bound(tmp_path):
    """1% of vdd over the last tenth of the hold: 0.99% settles in the first hold of 1 s, and a
    drift that never falls under 1% leaves every figure out."""
    f, out = run(deck(drift=0.0099 * VDD / 0.1), tmp_path)
    assert "hold 1 of at most 4" in out and "hold 2 of" not in out
    assert "q_margin_pct" in f
    f, out = run(deck(drift=0.0101 * VDD / 0.1), tmp_path)
    assert "hold 4 of at most 4" in out
    assert not {"q_margin_pct", "vvdd_hold_pct", "kapwr_sleep_na"} & set(f), out[-2000:]


def test_q_is_read_only_once_vvdd_is_back(tmp_path):
    f, _ = run(deck(vvdd_awake=0.96 * VDD), tmp_path)
    assert "q_margin_pct" in f
    f, out = run(deck(vvdd_awake=0.94 * VDD), tmp_path)
    assert "q_margin_pct" not in f
    assert "VVDD is not back over 95%" in out


def test_a_vvdd_that_never_collapses_leaves_out_only_the_collapse_time(tmp_path):
    f, out = run(deck(vvdd_floor=0.2 * VDD), tmp_path)
    assert "collapse_us" not in f
    assert f["vvdd_hold_pct"] == pytest.approx(20.0, rel=1e-3)
    assert "q_margin_pct" in f and "kapwr_sleep_na" in f


def test_a_missing_hold_fails(tmp_path):
    f, out = run(deck(hold_s=None), tmp_path)
    assert not {"q_margin_pct", "vvdd_hold_pct", "kapwr_sleep_na"} & set(f)
    assert re.search(r"error|undefined", out, re.I)


def test_a_garbled_hold_fails(tmp_path):
    f, out = run(deck(hold_s="one"), tmp_path)
    assert not {"q_margin_pct", "vvdd_hold_pct", "kapwr_sleep_na"} & set(f)
    assert re.search(r"error|undefined", out, re.I)
