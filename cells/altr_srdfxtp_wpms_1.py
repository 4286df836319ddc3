"""altr_srdfxtp_wpms_1: the WPMS retention flip-flop, rising edge, with a SLEEP pin. Its latches are
those of altr_dfxtp_wpms_1: each a keeper pair written from both sides through nMOS ports. The
keepers and the clock generator are supplied from KAPWR and hold the bit through a sleep; the
writers I1 to I4 and the output stage I5 are on the gated rail VPWR. I3 and I4 are gated too, not
only I1 to I3 as the plan's first list had it: the slave is written from both sides, and a slave
written by the master's keeper through its port loses the master by charge sharing (design review,
F1). The clock generator forces both port phases off while SLEEP is 1, CKM = NOR(CLK, SLEEP) and
CKS = NOR(CKB, SLEEP) with CKB = !CLK, so that during the hold no node held from KAPWR has a
conducting path to the collapsed rail (architecture, section 2). CKS takes CKB, not CKM: with CLK
low it stays 0 while SLEEP falls at the wake, where NOR(CKM, SLEEP) would pulse high for one gate
delay, before CKM rises, and open the slave to the collapsed writers. The ports join a node held from KAPWR to one driven
from VPWR, so they are standard-Vt (threshold follows the supply) and leak the less in sleep.
I2P, I3P and I4P are 0.52 wide, not the reference's 0.65: none of them drives a node that a stage
reads, and at 0.52 each is one finger in the hv P band (1.735 at L 0.5), which keeps the hv cell
(27.36 um) within the latch-up reach of the taps on both sides; at 0.65 it was 30.24 um and
failed LU.2 and LU.3 in its middle. The keepers' PMOS are 0.47/0.55, not 0.42/0.5: the kit's ss
model of pfet_01v8_hvt at W 0.42 and L 0.45 to 0.5 conducts 0.1 to 3.7 uA with its gate at its
source (0.6 pA at tt and in the neighbouring sizes), which read as a sleep current of 1.17 uA at
ss, 125 C; 0.47/0.55 is as weak (W/L 0.85, the least that hv draws at its keeper length of 1.0)."""
from altrow.source import Cell, Device, Port

CELL = Cell(
    name="altr_srdfxtp_wpms_1",
    ports=[Port("CLK", "input"), Port("D", "input"), Port("SLEEP", "input"), Port("Q", "output"),
           Port("KAPWR", "inout", "power"), Port("VGND", "inout", "ground"), Port("VNB", "inout", "ground"),
           Port("VPB", "inout", "power"), Port("VPWR", "inout", "power")],
    devices=[
        #      name     type             w     l     role      d      g       s       b
        # clock generator on KAPWR: CKM = NOR(CLK, SLEEP) opens the master ports,
        # CKS = NOR(CKB, SLEEP) the slave ports, CKB = !CLK
        Device("CKBP",  "pfet_01v8_hvt", 0.42, 0.15, "data",   "CKB",  "CLK",   "KAPWR", "VPB"),
        Device("CKBN",  "nfet_01v8",     0.42, 0.28, "data",   "CKB",  "CLK",   "VGND",  "VNB"),
        Device("CKMP1", "pfet_01v8_hvt", 0.42, 0.15, "data",   "CKMX", "SLEEP", "KAPWR", "VPB"),
        Device("CKMP2", "pfet_01v8_hvt", 0.42, 0.15, "data",   "CKM",  "CLK",   "CKMX",  "VPB"),
        Device("CKMN1", "nfet_01v8",     0.42, 0.28, "data",   "CKM",  "CLK",   "VGND",  "VNB"),
        Device("CKMN2", "nfet_01v8",     0.42, 0.28, "data",   "CKM",  "SLEEP", "VGND",  "VNB"),
        Device("CKSP1", "pfet_01v8_hvt", 0.42, 0.15, "data",   "CKSX", "SLEEP", "KAPWR", "VPB"),
        Device("CKSP2", "pfet_01v8_hvt", 0.42, 0.15, "data",   "CKS",  "CKB",   "CKSX",  "VPB"),
        Device("CKSN1", "nfet_01v8",     0.42, 0.28, "data",   "CKS",  "CKB",   "VGND",  "VNB"),
        Device("CKSN2", "nfet_01v8",     0.42, 0.28, "data",   "CKS",  "SLEEP", "VGND",  "VNB"),
        # master writers on VPWR: D1 = !D, D2 = D
        Device("I1P",   "pfet_01v8",     1.00, 0.15, "data",   "D1",   "D",     "VPWR",  "VPB"),
        Device("I1N",   "nfet_01v8_lvt", 0.42, 0.28, "data",   "D1",   "D",     "VGND",  "VNB"),
        Device("I2P",   "pfet_01v8",     0.52, 0.15, "data",   "D2",   "D1",    "VPWR",  "VPB"),
        Device("I2N",   "nfet_01v8_lvt", 0.42, 0.28, "data",   "D2",   "D1",    "VGND",  "VNB"),
        # master: ports and keeper on KAPWR (MA = !D, MB = D)
        Device("PMA",   "nfet_01v8",     0.42, 0.28, "data",   "MA",   "CKM",   "D1",    "VNB"),
        Device("PMB",   "nfet_01v8",     0.42, 0.28, "data",   "MB",   "CKM",   "D2",    "VNB"),
        Device("KMAP",  "pfet_01v8_hvt", 0.47, 0.55, "keeper", "MA",   "MB",    "KAPWR", "VPB"),
        Device("KMAN",  "nfet_01v8",     0.42, 0.5,  "keeper", "MA",   "MB",    "VGND",  "VNB"),
        Device("KMBP",  "pfet_01v8_hvt", 0.47, 0.55, "keeper", "MB",   "MA",    "KAPWR", "VPB"),
        Device("KMBN",  "nfet_01v8",     0.42, 0.5,  "keeper", "MB",   "MA",    "VGND",  "VNB"),
        # slave writers on VPWR: D3 = !MB = !D, D4 = !MA = D
        Device("I3P",   "pfet_01v8",     0.52, 0.15, "data",   "D3",   "MB",    "VPWR",  "VPB"),
        Device("I3N",   "nfet_01v8_lvt", 0.42, 0.28, "data",   "D3",   "MB",    "VGND",  "VNB"),
        Device("I4P",   "pfet_01v8",     0.52, 0.15, "data",   "D4",   "MA",    "VPWR",  "VPB"),
        Device("I4N",   "nfet_01v8_lvt", 0.42, 0.28, "data",   "D4",   "MA",    "VGND",  "VNB"),
        # slave: ports and keeper on KAPWR (SL = !D, SB = D)
        Device("PSA",   "nfet_01v8",     0.42, 0.28, "data",   "SL",   "CKS",   "D3",    "VNB"),
        Device("PSB",   "nfet_01v8",     0.42, 0.28, "data",   "SB",   "CKS",   "D4",    "VNB"),
        Device("KSAP",  "pfet_01v8_hvt", 0.47, 0.55, "keeper", "SL",   "SB",    "KAPWR", "VPB"),
        Device("KSAN",  "nfet_01v8",     0.42, 0.5,  "keeper", "SL",   "SB",    "VGND",  "VNB"),
        Device("KSBP",  "pfet_01v8_hvt", 0.47, 0.55, "keeper", "SB",   "SL",    "KAPWR", "VPB"),
        Device("KSBN",  "nfet_01v8",     0.42, 0.5,  "keeper", "SB",   "SL",    "VGND",  "VNB"),
        # output on VPWR
        Device("I5P",   "pfet_01v8",     0.84, 0.15, "data",   "Q",    "SL",    "VPWR",  "VPB"),
        Device("I5N",   "nfet_01v8_lvt", 0.42, 0.15, "data",   "Q",    "SL",    "VGND",  "VNB"),
    ],
    function="IQ",
    about="WPMS retention flip-flop, rising edge, state kept on KAPWR through SLEEP",
)
