"""altr_buf_2: buffer on the gated rail, X = A: an input inverter of the least width and an output
inverter twice altr_inv_1 (two fingers of each device)."""
from altrow.source import Cell, Device, Port

CELL = Cell(
    name="altr_buf_2",
    ports=[Port("A", "input"), Port("VGND", "inout", "ground"), Port("VNB", "inout", "ground"),
           Port("VPB", "inout", "power"), Port("VPWR", "inout", "power"), Port("X", "output")],
    devices=[
        #      name  type             w     l     role    d     g     s       b
        Device("P1", "pfet_01v8",     0.42, 0.15, "data", "AB", "A",  "VPWR", "VPB"),
        Device("N1", "nfet_01v8_lvt", 0.42, 0.15, "data", "AB", "A",  "VGND", "VNB"),
        Device("P2", "pfet_01v8",     1.30, 0.15, "data", "X",  "AB", "VPWR", "VPB"),
        Device("N2", "nfet_01v8_lvt", 0.84, 0.15, "data", "X",  "AB", "VGND", "VNB"),
    ],
    function="A",
    about="buffer on the gated rail",
)
