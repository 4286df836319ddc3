"""altr_inv_4: inverter on the gated rail, Y = !A, four times altr_inv_1: four fingers of each
device, every finger as wide as altr_inv_1's."""
from altrow.source import Cell, Device, Port

CELL = Cell(
    name="altr_inv_4",
    ports=[Port("A", "input"), Port("VGND", "inout", "ground"), Port("VNB", "inout", "ground"),
           Port("VPB", "inout", "power"), Port("VPWR", "inout", "power"), Port("Y", "output")],
    devices=[
        #      name  type             w     l     role    d    g    s       b
        Device("P1", "pfet_01v8",     2.60, 0.15, "data", "Y", "A", "VPWR", "VPB"),
        Device("N1", "nfet_01v8_lvt", 1.68, 0.15, "data", "Y", "A", "VGND", "VNB"),
    ],
    function="!A",
    about="inverter on the gated rail, four times altr_inv_1",
)
