"""altr_conb_1: tie-high and tie-low outputs on the gated rail, HI = 1 and LO = 0. HI is pulled up
through P1, whose gate is LO, and LO pulled down through N1, whose gate is HI, so that no gate sits
on a rail (a gate tied to a rail is an oxide stress and an ESD path the kit's tie cells avoid). The
pair has one state that holds: each device's leakage pulls its output toward its own rail, which
turns the other device on. No P channel reaches LO, so N1 is on no gated path and takes
nfet_01v8: a tie cell needs no speed, and the standard threshold leaks less and keeps its lvtn
clear of the kit neighbour's hvtp (lvtn.9) at the cell's sides."""
from altrow.source import Cell, Device, Port

CELL = Cell(
    name="altr_conb_1",
    ports=[Port("HI", "output"), Port("LO", "output"), Port("VGND", "inout", "ground"),
           Port("VNB", "inout", "ground"), Port("VPB", "inout", "power"), Port("VPWR", "inout", "power")],
    devices=[
        #      name  type             w     l     role    d     g     s       b
        Device("P1", "pfet_01v8",     0.42, 0.15, "data", "HI", "LO", "VPWR", "VPB"),
        Device("N1", "nfet_01v8",     0.42, 0.15, "data", "LO", "HI", "VGND", "VNB"),
    ],
    function="HI=1 LO=0",
    about="tie high and tie low",
)
