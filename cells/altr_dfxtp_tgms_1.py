"""altr_dfxtp_tgms_1: the clock-gated TGMS reference flip-flop, rising edge, everything on VPWR. It is
altr_srdfxtp_tgms_1 without SLEEP, so the energy study compares like with like: the master (I1,
its transmission gate TM, I2 and its clocked feedback FM) and the slave (TS, KS and its clocked
feedback FS) have the same devices and sizes, and the clock generator is that flop's CKB and CKI
stages with CKS = !CKSB, CKSB = !CLK (without SLEEP its NOR is an inverter, and CKB is CKSB).
Every device is on the gated rail, so the data devices take the gated types; the slave's
feedback keepers keep the keeper types and lengths."""
from altrow.source import Cell, Device, Port

CELL = Cell(
    name="altr_dfxtp_tgms_1",
    ports=[Port("CLK", "input"), Port("D", "input"), Port("Q", "output"),
           Port("VGND", "inout", "ground"), Port("VNB", "inout", "ground"),
           Port("VPB", "inout", "power"), Port("VPWR", "inout", "power")],
    devices=[
        #      name     type             w     l     role      d      g       s       b
        # clock generator: CKSB = !CLK, CKS = !CKSB
        Device("CKBP",  "pfet_01v8",     0.42, 0.15, "data",   "CKSB", "CLK",  "VPWR", "VPB"),
        Device("CKBN",  "nfet_01v8_lvt", 0.42, 0.28, "data",   "CKSB", "CLK",  "VGND", "VNB"),
        Device("CKIP",  "pfet_01v8",     0.42, 0.15, "data",   "CKS",  "CKSB", "VPWR", "VPB"),
        Device("CKIN",  "nfet_01v8_lvt", 0.42, 0.28, "data",   "CKS",  "CKSB", "VGND", "VNB"),
        # master: D1 = !D, M1 = !D while CLK is low, M2 = D
        Device("I1P",   "pfet_01v8",     0.52, 0.15, "data",   "D1",   "D",    "VPWR", "VPB"),
        Device("I1N",   "nfet_01v8_lvt", 0.42, 0.28, "data",   "D1",   "D",    "VGND", "VNB"),
        Device("TMP",   "pfet_01v8",     0.42, 0.15, "data",   "M1",   "CKS",  "D1",   "VPB"),
        Device("TMN",   "nfet_01v8_lvt", 0.42, 0.28, "data",   "M1",   "CKSB", "D1",   "VNB"),
        Device("I2P",   "pfet_01v8",     0.52, 0.15, "data",   "M2",   "M1",   "VPWR", "VPB"),
        Device("I2N",   "nfet_01v8_lvt", 0.42, 0.28, "data",   "M2",   "M1",   "VGND", "VNB"),
        Device("FMP1",  "pfet_01v8",     0.42, 0.15, "data",   "FMX",  "M2",   "VPWR", "VPB"),
        Device("FMP2",  "pfet_01v8",     0.42, 0.15, "data",   "M1",   "CKSB", "FMX",  "VPB"),
        Device("FMN2",  "nfet_01v8_lvt", 0.42, 0.28, "data",   "M1",   "CKS",  "FMY",  "VNB"),
        Device("FMN1",  "nfet_01v8_lvt", 0.42, 0.28, "data",   "FMY",  "M2",   "VGND", "VNB"),
        # slave: S1 = D while CLK is high, S2 = !D
        Device("TSP",   "pfet_01v8",     0.42, 0.15, "data",   "S1",   "CKSB", "M2",   "VPB"),
        Device("TSN",   "nfet_01v8_lvt", 0.42, 0.28, "data",   "S1",   "CKS",  "M2",   "VNB"),
        Device("KSP",   "pfet_01v8",     0.42, 0.15, "data",   "S2",   "S1",   "VPWR", "VPB"),
        Device("KSN",   "nfet_01v8_lvt", 0.42, 0.28, "data",   "S2",   "S1",   "VGND", "VNB"),
        Device("FSP1",  "pfet_01v8_hvt", 0.47, 0.55, "keeper", "FSX",  "S2",   "VPWR", "VPB"),
        Device("FSP2",  "pfet_01v8",     0.42, 0.15, "data",   "S1",   "CKS",  "FSX",  "VPB"),
        Device("FSN2",  "nfet_01v8_lvt", 0.42, 0.28, "data",   "S1",   "CKSB", "FSY",  "VNB"),
        Device("FSN1",  "nfet_01v8",     0.42, 0.5,  "keeper", "FSY",  "S2",   "VGND", "VNB"),
        # output
        Device("I5P",   "pfet_01v8",     0.84, 0.15, "data",   "Q",    "S2",   "VPWR", "VPB"),
        Device("I5N",   "nfet_01v8_lvt", 0.42, 0.15, "data",   "Q",    "S2",   "VGND", "VNB"),
    ],
    # Without SLEEP's NOR the P row loses the break that the VPWR and KAPWR split gave
    # altr_srdfxtp_tgms_1's order, and the N row's break after TMN leaves every gate column after
    # it unaligned: the placer's own search keeps seven placements, none of which routes in src's
    # six met1 tracks. This order is that flop's without its SLEEP devices, with the CKSB-to-CKS
    # inverter moved into the master (CKIP between FMP2 and FMP1, CKIN between TMN and FMN1); it
    # was found by trying small moves of that order, and it routes in six.
    p_order=["I1P", "I2P", "TMP", "FMP2", "CKIP", "FMP1", "CKBP", "TSP", "FSP2", "KSP", "FSP1", "I5P"],
    n_order=["I1N", "I2N", "FMN2", "TMN", "CKIN", "FMN1", "CKBN", "FSN2", "TSN", "KSN", "FSN1", "I5N"],
    function="IQ",
    about="clock-gated TGMS reference flip-flop, rising edge",
)
