"""altr_inv_1: inverter on the gated rail, Y = !A. Both devices are the gated types (threshold
follows the supply), each one finger of the src bands: pfet_01v8 at the svt band's 0.65 and
nfet_01v8_lvt at the lvt band's 0.42."""
from altrow.source import Cell, Device, Port

CELL = Cell(
    name="altr_inv_1",
    ports=[Port("A", "input"), Port("VGND", "inout", "ground"), Port("VNB", "inout", "ground"),
           Port("VPB", "inout", "power"), Port("VPWR", "inout", "power"), Port("Y", "output")],
    devices=[
        #      name  type             w     l     role    d    g    s       b
        Device("P1", "pfet_01v8",     0.65, 0.15, "data", "Y", "A", "VPWR", "VPB"),
        Device("N1", "nfet_01v8_lvt", 0.42, 0.15, "data", "Y", "A", "VGND", "VNB"),
    ],
    function="!A",
    about="inverter on the gated rail",
)
