"""altrow build: every cell source in cells/ for every template: CDL, GDS, .mag and LEF.

    python -m altrow.cli build [--templates src hv] [--cells NAME ...] [--jobs N] [--root DIR]
    python -m altrow.cli compaction [--templates src hv] [--out doc/compaction-table.md]
    python -m altrow.cli channels --before COMMIT [--templates src hv] [--out doc/channel-table.md]
    python -m altrow.cli block [--templates src hv] [--name altr_central] [--jobs N]
    python -m altrow.cli lib [--templates src hv] [--corners NAME ...] [--jobs N]
    python -m altrow.cli cells [--readme README.md]

A bad cell source or template stops that cell or template only, with one line naming what is
wrong; the command then exits 1. Views go to build/<template>/{gds,cdl,lef,mag}/."""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from collections import Counter
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from altrow import AltrowError
from altrow.layout import build_layout
from altrow.retarget import retarget, wl_ratio_error
from altrow.rules import rules_for_kit
from altrow.source import check_cell, load_cell
from altrow.template import load_template
from altrow.views import write_atomic
from altrow.views.cdl import cdl_text
from altrow.views.gds import write_gds
from altrow.views.lef import lef_text, site_lef_text
from altrow.views.mag import mag_script

COMMAND = "make"


VIEWS = (("cdl", "cdl"), ("gds", "gds"), ("lef", "lef"), ("mag", "mag"))


def staging(root: Path, template: str) -> Path:
    """Where a build writes each cell's views before they are whole."""
    return root / "build" / template / ".staging"


def check_src_devices(cell, root: Path, grid: float) -> None:
    """A source is written for the src devices, so it is held to them in every template: a
    device the src template cannot make is refused in hv too, with the same message."""
    try:
        src = load_template(root / "templates" / "src.toml")
    except AltrowError as e:
        raise AltrowError(f"{cell.name}: the src devices, which every source is held to, cannot be read: {e}") from None
    retarget(cell, src, grid)


def build_one(root: str, template: str, cell_path: str) -> tuple[str, str, str | None]:
    """Build one cell in one template into the staging folder; returns (template, cell, error
    line or None). An error that names no cell is given the cell's name."""
    root = Path(root)
    name = Path(cell_path).stem
    try:
        t = load_template(root / "templates" / f"{template}.toml")
        R = rules_for_kit(root, t["kit"])
        cell = load_cell(cell_path)
        check_cell(cell)
        check_src_devices(cell, root, R.grid)
        sized = retarget(cell, t, R.grid)
        for s in sized:
            if wl_ratio_error(s) > s.tol + 1e-9:
                raise AltrowError(f"{cell.name}: device {s.name}: W/L off its role's scale by "
                                  f"{100 * wl_ratio_error(s):.1f}% (W/L invariant, tolerance {100 * s.tol:g}%)")
        out = staging(root, template)
        write_atomic(out / "cdl" / f"{name}.cdl", cdl_text(cell, sized, template, COMMAND))
        L = build_layout(cell, sized, t, R)
        write_gds(L, R, out / "gds" / f"{name}.gds")
        write_atomic(out / "lef" / f"{name}.lef", lef_text(cell, L, t, COMMAND))
        return template, name, None
    except AltrowError as e:
        message = str(e)
        return template, name, message if message.startswith(f"{name}:") else f"{name}: {message}"


def settle_views(root: Path, template: str, name: str, whole: bool, kinds: list[str]) -> None:
    """A cell's views go into build/<template>/ together once all are whole; a cell that failed
    loses its old ones, so that nothing reads a stale view as current."""
    out = root / "build" / template
    for kind, ext in VIEWS:
        if kind not in kinds:
            continue
        target = out / kind / f"{name}.{ext}"
        staged = staging(root, template) / kind / f"{name}.{ext}"
        if whole:
            target.parent.mkdir(parents=True, exist_ok=True)
            os.replace(staged, target)
        else:
            target.unlink(missing_ok=True)


def _ignore_interrupt() -> None:
    import signal
    signal.signal(signal.SIGINT, signal.SIG_IGN)


def build(root: Path, templates: list[str], cells: list[str] | None, jobs: int, mag: bool = True) -> int:
    t0 = time.monotonic()
    paths = sorted((root / "cells").glob("altr_*.py"))
    if cells:
        paths = [p for p in paths if p.stem in cells]
        missing = set(cells) - {p.stem for p in paths}
        if missing:
            print(f"altrow: no source cells/{sorted(missing)[0]}.py", file=sys.stderr)
            return 1
    failed = 0
    good: dict[str, list[str]] = {}
    for tname in templates:
        try:
            t = load_template(root / "templates" / f"{tname}.toml")
            rules_for_kit(root, t["kit"])
        except AltrowError as e:
            print(f"altrow: {e}", file=sys.stderr)
            failed += 1
            continue
        good[tname] = []
        shutil.rmtree(staging(root, tname), ignore_errors=True)
        if t["site.lef"]:
            write_atomic(root / "build" / tname / "lef" / Path(t["site.lef"]).name, site_lef_text(t, COMMAND))
    work = [(str(root), tn, str(p)) for tn in good for p in paths]
    broken: dict[str, list[str]] = {tn: [] for tn in good}
    with ProcessPoolExecutor(max_workers=max(1, jobs), initializer=_ignore_interrupt) as ex:
        for tname, name, err in ex.map(build_one, *zip(*work)) if work else []:
            if err:
                print(f"altrow: {tname}: {err}; its views are removed from build/{tname}", file=sys.stderr)
                failed += 1
                broken[tname].append(name)
            else:
                good[tname].append(name)
    kinds = ["cdl", "gds", "lef"] + (["mag"] if mag else [])
    if mag:
        procs = []
        kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A"
        rc = kit / "libs.tech" / "magic" / "sky130A.magicrc"
        for tname, names in good.items():
            if not names:
                continue
            stage = staging(root, tname)
            (stage / "mag").mkdir(parents=True, exist_ok=True)
            script = stage / "mag" / "save_mag.tcl"
            write_atomic(script, mag_script(sorted(names), stage / "gds", stage / "mag"))
            if not shutil.which("magic") or not rc.exists():
                why = ("magic is not on PATH" if not shutil.which("magic")
                       else f"the kit's magicrc {rc} is missing (PDK_ROOT is {os.environ.get('PDK_ROOT') or 'unset'})")
                print(f"altrow: {tname}: {why}; no .mag views written, and the cells' views are removed", file=sys.stderr)
                failed += 1
                broken[tname] += names
                good[tname] = []
                continue
            procs.append((tname, subprocess.Popen(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                                                  cwd=stage / "mag", stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                                  stdin=subprocess.DEVNULL, text=True)))
        for tname, p in procs:
            log, _ = p.communicate(timeout=300)
            (root / "build" / tname).mkdir(parents=True, exist_ok=True)
            (root / "build" / tname / "save_mag.log").write_text(log)
            missing = [n for n in good[tname] if not (staging(root, tname) / "mag" / f"{n}.mag").exists()]
            if p.returncode != 0 or missing:
                print(f"altrow: {tname}: magic did not save {', '.join(missing) or 'its views'} "
                      f"(build/{tname}/save_mag.log); their views are removed", file=sys.stderr)
                failed += 1
                lost = missing or list(good[tname])
                broken[tname] += lost
                good[tname] = [n for n in good[tname] if n not in lost]
    # no interrupt between one view of a cell and the next
    import signal
    previous = signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        for tname in good:
            for name in good[tname]:
                settle_views(root, tname, name, True, kinds)
            for name in broken[tname]:
                settle_views(root, tname, name, False, ["cdl", "gds", "lef", "mag"])
            shutil.rmtree(staging(root, tname), ignore_errors=True)
    finally:
        signal.signal(signal.SIGINT, previous)
    n = sum(len(v) for v in good.values())
    where = ", ".join(f"build/{tn}/" for tn in good) or "nowhere"
    print(f"altrow: built {n} cell views in {len(good)} templates ({where}: cdl, gds, lef"
          + (", mag" if mag else "") + f") in {time.monotonic() - t0:.1f} s" + (f"; {failed} failed" if failed else ""))
    return 1 if failed else 0


KIT_NEAREST = {"altr_aobuf_2": "sky130_fd_sc_hd__lpflow_clkbufkapwr_2", "altr_dfxtp_wpms_1": "sky130_fd_sc_hd__dfxtp_1",
               "altr_srdfxtp_wpms_1": "sky130_fd_sc_hd__dfxtp_1", "altr_srdfxtp_tgms_1": "sky130_fd_sc_hd__dfxtp_1"}


def within_one_site(width: float, bound: float, site: float) -> bool:
    """The compactor target: a cell at most one site wider than its constraint-graph bound."""
    if not (width > 0 and bound >= 0 and site > 0):
        raise AltrowError(f"compaction: width {width!r}, bound {bound!r} and site {site!r} must be lengths")
    return round((width - bound) * 1000) <= round(site * 1000)


def kit_areas(lef: Path, names: list[str]) -> dict[str, float]:
    """Areas (um2) of kit cells from the kit's LEF; a cell it lacks is an error."""
    text = lef.read_text()
    out = {}
    for name in names:
        m = re.search(rf"MACRO {re.escape(name)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
        if not m:
            raise AltrowError(f"compaction: {lef.name} has no SIZE for {name}")
        out[name] = float(m[1]) * float(m[2])
    return out


def run_name(root: Path, command: str) -> str:
    """A generated table's run: its command and the commit, marked where the layout sources differ."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "src", "cells", "templates", "rules"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return f"`{command}` at {commit or 'no commit'}" + (" with changes" if dirty else "")


def binding_counts(binding: list[str], most: int = 3) -> str:
    """The rules that bind most of a longest path, most first (ties by name), with their counts."""
    counts = Counter(b for b in binding if b not in ("cell side", "column order"))
    ranked = sorted(counts.items(), key=lambda kv: (-kv[1], kv[0]))[:most]
    return ", ".join(f"{name} ({n})" for name, n in ranked) or "-"


def compaction(root: Path, templates: list[str], out: Path | None, before: str | None = None) -> int:
    """Build every cell in memory and tabulate its width before and after the compactor against
    its constraint-graph bound; the share within one site is the compactor target. With a commit
    `before`, each cell's width at that commit too, built by that commit's own sources."""
    old = figures_at(root, before, templates, "compaction") if before else {}
    rows = []
    for tname in templates:
        t = load_template(root / "templates" / f"{tname}.toml")
        R = rules_for_kit(root, t["kit"])
        for path in sorted((root / "cells").glob("altr_*.py")):
            cell = load_cell(path)
            check_cell(cell)
            L = build_layout(cell, retarget(cell, t, R.grid), t, R)
            r = L.compaction
            over = (L.width - r.bound) / t.site
            was = old.get((tname, cell.name), {}).get("sites")
            if before and was is None and L.channel is not None:
                drawn = subprocess.run(["git", "cat-file", "-e", f"{before}:cells/{cell.name}.py"], cwd=root,
                                       capture_output=True).returncode == 0
                if drawn:
                    raise AltrowError(f"compaction: {before} gave no width for {tname} {cell.name}")
                was = "not drawn"
            rows.append((tname, cell.name, round(L.loose_width / t.site), r.bound, round(L.width / t.site),
                         within_one_site(L.width, r.bound, t.site), binding_counts(r.binding), L.loose_width * t.height,
                         L.width * t.height, t.site,
                         f"{over:.2f} over, on a track: {', '.join(r.on_track)}" if r.on_track else f"{over:.2f} over",
                         "-" if was is None else was))
    kit = kit_areas(Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
                    / "lef" / "sky130_fd_sc_hd.lef", sorted(set(KIT_NEAREST.values())))
    run = run_name(root, "python -m altrow.cli compaction" + (f" --before {before}" if before else ""))
    lines = [f"<!-- generated by {run.replace('`', '')}; do not edit -->", "# Compaction table", "",
             f"Run: {run}. Widths in sites; the bound is the longest path of the constraint graph before",
             "the pins reach their tracks and the width is rounded up to whole sites."
             + (f" Sites at {before} are that commit's widths, built by its own sources" if before else ""),
             "(`-`: a cell without devices, which that measure does not build; not drawn: no source there).", "",
             "| template | cell | loose sites | " + (f"sites at {before} | " if before else "")
             + "bound (um) | bound (sites) | sites after | within one site | three rules binding most of the bound's path | area after (um2) |",
             "|---|---|---|" + ("---|" if before else "") + "---|---|---|---|---|---|"]
    for tn, name, loose, bound, after, ok, rule, _, area, site, why, was in rows:
        lines.append(f"| {tn} | {name} | {loose} | " + (f"{was} | " if before else "") + f"{bound:.3f} | {bound / site:.2f} | "
                     f"{after} | {'yes' if ok else 'no, ' + why} | {rule} | {area:.2f} |")
    hits = sum(1 for row in rows if row[5])
    lines += ["", f"Within one site of the bound: {hits} of {len(rows)} cells ({100 * hits / len(rows):.0f}%).", "",
              "| src cell | area loose (um2) | area after (um2) | kit's nearest cell | its area (um2) | after over the kit's |",
              "|---|---|---|---|---|---|"]
    for tn, name, _, _, _, _, _, loose_area, area, site, why, was in rows:
        if tn == "src" and name in KIT_NEAREST:
            k = KIT_NEAREST[name]
            lines.append(f"| {name} | {loose_area:.2f} | {area:.2f} | {k} | {kit[k]:.2f} | {area / kit[k]:.2f} |")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if out:
        write_atomic(out, text)
    return 0


# Run in a subprocess against a tree's own sources, so that an earlier commit is measured by its
# own code. It reads only what every version since the channel router has: build_layout, the
# layout's channel and route, and the router's density.
FIGURES = r"""
import json, sys
from pathlib import Path
from altrow.layout import build_layout
from altrow.retarget import retarget
from altrow.route import density
from altrow.rules import rules_for_kit
from altrow.source import check_cell, load_cell
from altrow.template import load_template
root = Path(sys.argv[1])
for tname in sys.argv[2:]:
    t = load_template(root / "templates" / f"{tname}.toml")
    R = rules_for_kit(root, t["kit"])
    for path in sorted((root / "cells").glob("altr_*.py")):
        cell = load_cell(path)
        check_cell(cell)
        L = build_layout(cell, retarget(cell, t, R.grid), t, R)
        if L.channel is None:
            continue
        rt = L.route
        print(json.dumps({"template": tname, "cell": cell.name, "density": density(L.channel),
                          "tracks": L.channel.tracks, "used": rt.tracks_used,
                          "bars": len(getattr(rt, "bars", [])), "met2": len(getattr(rt, "met2", [])),
                          "sites": round(L.width / t.site)}))
"""
FIGURE_KEYS = ("template", "cell", "density", "tracks", "used", "bars", "met2", "sites")


def channel_figures(tree: Path, templates: list[str]) -> dict[tuple[str, str], dict]:
    """Per template and cell of a source tree, measured by that tree's own code: the channel's
    density, its tracks and those the route uses, li1 bars, met2 pieces, and the width in sites."""
    if not (tree / "src" / "altrow").is_dir():
        raise AltrowError(f"channels: {tree} holds no src/altrow")
    env = dict(os.environ, PYTHONPATH=str(tree / "src"))
    run = subprocess.run([sys.executable, "-c", FIGURES, str(tree), *templates], cwd=tree, env=env,
                         capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        last = (run.stderr.strip().splitlines() or ["no message"])[-1]
        raise AltrowError(f"channels: the figures of {tree} did not build: {last}")
    return parse_figures(run.stdout, tree)


def parse_figures(text: str, tree: Path) -> dict[tuple[str, str], dict]:
    """The figure lines of one tree, each a JSON object with every key; anything else fails."""
    out = {}
    for line in text.splitlines():
        try:
            row = json.loads(line)
        except json.JSONDecodeError:
            raise AltrowError(f"channels: an unreadable line from {tree}: {line[:80]!r}") from None
        if not isinstance(row, dict) or set(row) != set(FIGURE_KEYS):
            raise AltrowError(f"channels: a line from {tree} lacks its figures: {line[:80]!r}")
        out[(row["template"], row["cell"])] = row
    if not out:
        raise AltrowError(f"channels: {tree} gave no figures")
    return out


def figures_at(root: Path, rev: str, templates: list[str], what: str) -> dict[tuple[str, str], dict]:
    """channel_figures of the layout sources at commit `rev`, measured by that commit's own code."""
    with tempfile.TemporaryDirectory() as tmp:
        archive = subprocess.run(["git", "archive", rev, "src", "cells", "templates", "rules"], cwd=root,
                                 capture_output=True)
        if archive.returncode != 0:
            raise AltrowError(f"{what}: git archive {rev} failed: {archive.stderr.decode().strip()}")
        subprocess.run(["tar", "-x", "-C", tmp], input=archive.stdout, check=True)
        return channel_figures(Path(tmp), templates)


def channels(root: Path, templates: list[str], before: str, out: Path | None) -> int:
    """The channel of every drawn cell before and after: density, tracks used, the router's
    levers and the width in sites, the earlier commit measured by its own sources."""
    old = figures_at(root, before, templates, "channels")
    new = channel_figures(root, templates)
    run = run_name(root, f"python -m altrow.cli channels --before {before}")
    lines = [f"<!-- generated by {run.replace('`', '')}; do not edit -->", "# Channel table", "",
             f"Run: {run}. Before is commit {before}, built by its own sources. Density is the most nets over",
             "one column, KAPWR included; a net on an li1 bar or a met2 piece still counts there.", "",
             "| template | cell | tracks | density before | density after | tracks used before | tracks used after "
             "| li1 bars | met2 pieces | sites before | sites after |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for key in sorted(new):
        a, b = old.get(key), new[key]
        cells = [str(a[k]) if a else "not drawn" for k in ("density",)] + [str(b["density"])]
        cells += [str(a["used"]) if a else "not drawn", str(b["used"]), str(b["bars"]), str(b["met2"]),
                  str(a["sites"]) if a else "not drawn", str(b["sites"])]
        lines.append(f"| {key[0]} | {key[1]} | {b['tracks']} | " + " | ".join(cells) + " |")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if out:
        write_atomic(out, text)
    return 0


def blocks(root: Path, templates: list[str], name: str, jobs: int) -> int:
    """Each template's block, side by side; a failing one is named and the others go on."""
    from concurrent.futures import ThreadPoolExecutor
    from altrow.block import run_block

    start = time.monotonic()
    threads = max(1, jobs // len(templates))
    failed = 0

    def one(template):
        try:
            return run_block(root, template, name, threads), None
        except AltrowError as e:
            return None, f"altrow: {template}: {e}"

    with ThreadPoolExecutor(len(templates)) as pool:
        for line, error in pool.map(one, templates):
            if error:
                print(error, file=sys.stderr)
                failed += 1
            else:
                print(line)
    print(f"altrow: make block took {time.monotonic() - start:.0f} s")
    return 1 if failed else 0


CELLS_BEGIN = "<!-- the cells: generated by `python -m altrow.cli cells --readme README.md` from cells/; do not edit -->"
CELLS_END = "<!-- end of the cells -->"


def cell_list(root: Path) -> str:
    """One line per cell source: its name and what it is."""
    lines = []
    for path in sorted((root / "cells").glob("altr_*.py")):
        cell = load_cell(path)
        lines.append(f"| `{cell.name}` | {cell.about or 'no description in its source'} |")
    return "\n".join(["| cell | what it is |", "|---|---|"] + lines)


def readme_cells(root: Path, readme: Path) -> int:
    """Write the cell list into the README between its markers."""
    text = readme.read_text()
    if text.count(CELLS_BEGIN) != 1 or text.count(CELLS_END) != 1:
        print(f"altrow: {readme} lacks its cell list's markers", file=sys.stderr)
        return 1
    head, rest = text.split(CELLS_BEGIN)
    _, tail = rest.split(CELLS_END)
    write_atomic(readme, f"{head}{CELLS_BEGIN}\n{cell_list(root)}\n{CELLS_END}{tail}")
    return 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="altrow")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build")
    b.add_argument("--templates", nargs="+", default=["src", "hv"])
    b.add_argument("--cells", nargs="+")
    b.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    b.add_argument("--root", default=".")
    b.add_argument("--no-mag", action="store_true")
    c = sub.add_parser("compaction")
    c.add_argument("--templates", nargs="+", default=["src", "hv"])
    c.add_argument("--root", default=".")
    c.add_argument("--out")
    c.add_argument("--before")
    h = sub.add_parser("channels")
    h.add_argument("--templates", nargs="+", default=["src", "hv"])
    h.add_argument("--root", default=".")
    h.add_argument("--before", required=True)
    h.add_argument("--out")
    k = sub.add_parser("block")
    k.add_argument("--templates", nargs="+", default=["src", "hv"])
    k.add_argument("--name", default="altr_central")
    k.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    k.add_argument("--root", default=".")
    m = sub.add_parser("lib")
    m.add_argument("--templates", nargs="+", default=["src", "hv"])
    m.add_argument("--corners", nargs="+")
    m.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    m.add_argument("--root", default=".")
    w = sub.add_parser("liberty")
    w.add_argument("--templates", nargs="+", default=["src", "hv"])
    w.add_argument("--root", default=".")
    cl = sub.add_parser("cells")
    cl.add_argument("--root", default=".")
    cl.add_argument("--readme")
    a = ap.parse_args(argv)
    if a.cmd == "cells":
        root = Path(a.root).resolve()
        try:
            if a.readme:
                return readme_cells(root, Path(a.readme))
            print(cell_list(root))
            return 0
        except AltrowError as e:
            print(f"altrow: {e}", file=sys.stderr)
            return 1
    if a.cmd == "liberty":
        from altrow.characterise.run import rewrite_liberty
        try:
            return rewrite_liberty(Path(a.root).resolve(), a.templates)
        except AltrowError as e:
            print(f"altrow: {e}", file=sys.stderr)
            return 1
    if a.cmd == "lib":
        from altrow.characterise.run import make_lib
        from altrow.views.verilog import write_verilog
        root = Path(a.root).resolve()
        try:
            rc = make_lib(root, a.templates, a.corners, a.jobs)
            for template in a.templates:
                for path in sorted((root / "lib" / template).glob(f"altr_{template}__tt_*.lib")):
                    written = write_verilog(path, template, root)
                    print(f"altrow: lib: wrote {len(written)} Verilog models from {path.relative_to(root)}")
            return rc
        except AltrowError as e:
            print(f"altrow: {e}", file=sys.stderr)
            return 1
    if a.cmd == "block":
        return blocks(Path(a.root).resolve(), a.templates, a.name, a.jobs)
    if a.cmd == "channels":
        try:
            return channels(Path(a.root).resolve(), a.templates, a.before, Path(a.out) if a.out else None)
        except AltrowError as e:
            print(f"altrow: {e}", file=sys.stderr)
            return 1
    if a.cmd == "compaction":
        try:
            return compaction(Path(a.root).resolve(), a.templates, Path(a.out) if a.out else None, a.before)
        except AltrowError as e:
            print(f"altrow: {e}", file=sys.stderr)
            return 1
    if a.cmd == "build":
        return build(Path(a.root).resolve(), a.templates, a.cells, a.jobs, not a.no_mag)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main())
    except KeyboardInterrupt:
        print("altrow: interrupted; every view in build/ is whole, and a rerun builds the rest", file=sys.stderr)
        sys.exit(130)
