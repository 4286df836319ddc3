#!/usr/bin/env python3
"""Writes the retention benches, one per retention flop, from benches/retention.sp.in."""
import string
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# bench name: cell, storage nodes, the slave node read at the end of the hold
FLOPS = {
    "retention_wpms": ("altr_srdfxtp_wpms_1", ("ma", "mb", "sl", "sb"), "sl", "SL (the slave's !D)"),
    "retention_tgms": ("altr_srdfxtp_tgms_1", ("m1", "m2", "s1", "s2"), "s1", "S1 (the slave's D)"),
}


class Deck(string.Template):
    delimiter = "@"


def deck(bench: str) -> str:
    cell, nodes, held, held_note = FLOPS[bench]
    watched = " ".join(f"x{k}.{n}" for k in range(1, 5) for n in nodes)
    text = (HERE / "retention.sp.in").read_text()
    return Deck(text).substitute(bench=bench, cell=cell, upper=", ".join(n.upper() for n in nodes),
                                 watched=watched, held=held, held_note=held_note)


def main(argv: list[str]) -> int:
    for bench in argv or sorted(FLOPS):
        (HERE / f"{bench}.sp").write_text(deck(bench))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
