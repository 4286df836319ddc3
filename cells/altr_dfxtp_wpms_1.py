"""altr_dfxtp_wpms_1: the clock-gated WPMS reference flip-flop, rising edge, everything on VPWR.
Each latch is a keeper pair written from both sides through nMOS ports, as in an SRAM cell. I1 and
I2 write the master while CLK is low; I3 and I4 read the master and write the slave while CLK is
high, so neither keeper ever has to drive the other latch. I5 reads the slave. The keepers are all
long and weak, and every writer overpowers its keeper through its port (the wpms_margin bench).
The nMOS sit at L 0.28 so that the hv N band (0.77) holds each in one finger and the hv cell stays
within the latch-up reach of the taps on both sides; I1P is wide so that D1 holds up while PMA
carries the master keeper's pull (altr_dfxtp_wpms_1: schematic sizing and write margin). The
keepers' PMOS are 0.47/0.55: at 0.42/0.5 the kit's ss model of pfet_01v8_hvt conducts microamps
with its gate at its source, which also read into the ss write margins."""
from altrow.source import Cell, Device, Port

CELL = Cell(
    name="altr_dfxtp_wpms_1",
    ports=[Port("CLK", "input"), Port("D", "input"), Port("Q", "output"),
           Port("VGND", "inout", "ground"), Port("VNB", "inout", "ground"),
           Port("VPB", "inout", "power"), Port("VPWR", "inout", "power")],
    devices=[
        #      name    type             w     l     role      d      g      s       b
        # clock: CKM opens the master ports, CKS the slave ports
        Device("CK1P", "pfet_01v8",     0.42, 0.15, "data",   "CKM", "CLK", "VPWR", "VPB"),
        Device("CK1N", "nfet_01v8_lvt", 0.42, 0.28, "data",   "CKM", "CLK", "VGND", "VNB"),
        Device("CK2P", "pfet_01v8",     0.42, 0.15, "data",   "CKS", "CKM", "VPWR", "VPB"),
        Device("CK2N", "nfet_01v8_lvt", 0.42, 0.28, "data",   "CKS", "CKM", "VGND", "VNB"),
        # master writers: D1 = !D, D2 = D
        Device("I1P",  "pfet_01v8",     1.00, 0.15, "data",   "D1",  "D",   "VPWR", "VPB"),
        Device("I1N",  "nfet_01v8_lvt", 0.42, 0.28, "data",   "D1",  "D",   "VGND", "VNB"),
        Device("I2P",  "pfet_01v8",     0.65, 0.15, "data",   "D2",  "D1",  "VPWR", "VPB"),
        Device("I2N",  "nfet_01v8_lvt", 0.42, 0.28, "data",   "D2",  "D1",  "VGND", "VNB"),
        # master: ports and keeper (MA = !D, MB = D)
        Device("PMA",  "nfet_01v8_lvt", 0.42, 0.28, "data",   "MA",  "CKM", "D1",   "VNB"),
        Device("PMB",  "nfet_01v8_lvt", 0.42, 0.28, "data",   "MB",  "CKM", "D2",   "VNB"),
        Device("KMAP", "pfet_01v8_hvt", 0.47, 0.55, "keeper", "MA",  "MB",  "VPWR", "VPB"),
        Device("KMAN", "nfet_01v8",     0.42, 0.5,  "keeper", "MA",  "MB",  "VGND", "VNB"),
        Device("KMBP", "pfet_01v8_hvt", 0.47, 0.55, "keeper", "MB",  "MA",  "VPWR", "VPB"),
        Device("KMBN", "nfet_01v8",     0.42, 0.5,  "keeper", "MB",  "MA",  "VGND", "VNB"),
        # slave writers: D3 = !MB = !D, D4 = !MA = D
        Device("I3P",  "pfet_01v8",     0.65, 0.15, "data",   "D3",  "MB",  "VPWR", "VPB"),
        Device("I3N",  "nfet_01v8_lvt", 0.42, 0.28, "data",   "D3",  "MB",  "VGND", "VNB"),
        Device("I4P",  "pfet_01v8",     0.65, 0.15, "data",   "D4",  "MA",  "VPWR", "VPB"),
        Device("I4N",  "nfet_01v8_lvt", 0.42, 0.28, "data",   "D4",  "MA",  "VGND", "VNB"),
        # slave: ports and keeper (SL = !D, SB = D)
        Device("PSA",  "nfet_01v8_lvt", 0.42, 0.28, "data",   "SL",  "CKS", "D3",   "VNB"),
        Device("PSB",  "nfet_01v8_lvt", 0.42, 0.28, "data",   "SB",  "CKS", "D4",   "VNB"),
        Device("KSAP", "pfet_01v8_hvt", 0.47, 0.55, "keeper", "SL",  "SB",  "VPWR", "VPB"),
        Device("KSAN", "nfet_01v8",     0.42, 0.5,  "keeper", "SL",  "SB",  "VGND", "VNB"),
        Device("KSBP", "pfet_01v8_hvt", 0.47, 0.55, "keeper", "SB",  "SL",  "VPWR", "VPB"),
        Device("KSBN", "nfet_01v8",     0.42, 0.5,  "keeper", "SB",  "SL",  "VGND", "VNB"),
        # output
        Device("I5P",  "pfet_01v8",     0.84, 0.15, "data",   "Q",   "SL",  "VPWR", "VPB"),
        Device("I5N",  "nfet_01v8_lvt", 0.42, 0.15, "data",   "Q",   "SL",  "VGND", "VNB"),
    ],
    function="IQ",
    about="clock-gated WPMS reference flip-flop, rising edge",
)
