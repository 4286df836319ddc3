"""What each central cell's Liberty says, as plain data: its kind, pins, function and the captures
that clock it. The characteriser measures what this names and nothing else."""
from __future__ import annotations

from dataclasses import dataclass, field

from altrow import AltrowError


@dataclass(frozen=True)
class Capture:
    """An active edge of `pin` that makes the flop take D, with `when` true (Liberty syntax) and
    the other pins held at `side` (pin -> level)."""
    pin: str
    rising: bool
    when: str = ""
    side: tuple = ()


@dataclass(frozen=True)
class Model:
    kind: str                          # physical, input_only, buffer, tie, flop
    inputs: tuple = ()
    outputs: tuple = ()
    function: tuple = ()               # (output, expression) of a buffer, an inverter or a tie
    clocked_on: str = ""               # a flop's ff group
    next_state: str = "D"
    captures: tuple = ()
    data: str = "D"
    held: tuple = ()                   # inputs held at a level in every run: (pin, level)
    left: tuple = ()                   # (supply, when): a rail the cell drives, left to it in that leakage state
    note: str = ""


MODELS = {
    "altr_tap_1": Model("physical"),
    "altr_fill_1": Model("physical"),
    # Asleep, the header's VPWR is the row's VVDD, which nothing else drives.
    "altr_hdrsw_4": Model("input_only", inputs=("SLEEP",), left=(("VPWR", "SLEEP"),),
                          note="no logic: the hdrsw bench stands in for its logic and arcs"),
    "altr_aobuf_2": Model("buffer", inputs=("A",), outputs=("X",), function=(("X", "A"),)),
    "altr_buf_2": Model("buffer", inputs=("A",), outputs=("X",), function=(("X", "A"),)),
    "altr_inv_1": Model("buffer", inputs=("A",), outputs=("Y",), function=(("Y", "!A"),)),
    "altr_inv_4": Model("buffer", inputs=("A",), outputs=("Y",), function=(("Y", "!A"),)),
    "altr_conb_1": Model("tie", outputs=("HI", "LO"), function=(("HI", "1"), ("LO", "0"))),
    "altr_dfxtp_tgms_1": Model("flop", inputs=("CLK", "D"), outputs=("Q",), clocked_on="CLK",
                               captures=(Capture("CLK", True),)),
    "altr_dfxtp_wpms_1": Model("flop", inputs=("CLK", "D"), outputs=("Q",), clocked_on="CLK",
                               captures=(Capture("CLK", True),)),
    # The WPMS retention flop is a plain flop on CLK while SLEEP is low; the sleep contract keeps
    # CLK low while SLEEP is high, and signoff is told so.
    "altr_srdfxtp_wpms_1": Model("flop", inputs=("CLK", "D", "SLEEP"), outputs=("Q",), clocked_on="CLK",
                                 captures=(Capture("CLK", True, "!SLEEP", (("SLEEP", 0),)),),
                                 held=(("SLEEP", 0),)),
    # Both TGMS ports take CKS = CLK & !SLEEP, so SLEEP falling with CLK high is a capture too.
    "altr_srdfxtp_tgms_1": Model("flop", inputs=("CLK", "D", "SLEEP"), outputs=("Q",), clocked_on="CLK&!SLEEP",
                                 captures=(Capture("CLK", True, "!SLEEP", (("SLEEP", 0),)),
                                           Capture("SLEEP", False, "CLK", (("CLK", 1),)))),
}


def related_power(cell) -> dict[str, str]:
    """The supply each signal pin belongs to, from the cell's source: an output's is the one that
    pulls it up; an input's is that of the stages it drives, KAPWR where any of them is on
    KAPWR, since their driver must stay up with them."""
    from altrow.source import _pull_up_supplies

    ups = _pull_up_supplies(cell)
    out = {}
    for port in cell.ports:
        if port.use != "signal":
            continue
        if port.direction == "output":
            found = ups.get(port.name, set())
        else:
            found = set().union(*[ups.get(d.d, set()) | ups.get(d.s, set()) | ({d.d, d.s} & {"VPWR", "KAPWR"})
                                  for d in cell.devices if d.g == port.name])
        out[port.name] = "KAPWR" if "KAPWR" in found else "VPWR"
    return out


def model(cell: str) -> Model:
    if cell not in MODELS:
        raise AltrowError(f"{cell}: the characteriser has no model of this cell")
    return MODELS[cell]
