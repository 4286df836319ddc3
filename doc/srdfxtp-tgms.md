# altr_srdfxtp_tgms_1: retention through a one-second sleep

altr_srdfxtp_tgms_1 is the TGMS retention flip-flop: a master and a slave latch, each written
through a transmission gate and held by a clocked inverter. The master (I1, its gate TM, I2 and
its feedback FM) sits on the gated rail VPWR (VVDD) and collapses with it. The slave's inverter
KS, its feedback FS and the clock generator are supplied from KAPWR, so the slave keeps its bit
as a latch, not as charge, while VVDD is off. The output stage I5 is on VPWR.

## How it works

| net | function | opens |
|---|---|---|
| CKB | !CLK | |
| CKS | NOR(CKB, SLEEP) | slave gate TS, master feedback FM |
| CKSB | !CKS | master gate TM, slave feedback FS |

Awake, CKS follows CLK two gate delays late, and the cell is a plain rising-edge TGMS flop. With
CLK low the master is transparent and the slave holds; with CLK high the master holds and the
slave follows it. While SLEEP is 1, CKS is 0 and CKSB is 1 whatever CLK does, so the slave's gate
is off and its feedback is on. The bit stays in the loop KS and FS, and nothing held from KAPWR
has a path to the collapsed master.

SLEEP forces only the slave's phase. The plan asks for both port phases to be forced off, as in
the WPMS flop. Here the master's gate joins D1 and M1, and both are driven from VPWR and collapse
with it, so an open master gate in sleep joins nothing held from KAPWR. A master phase of its own
would also add two clock nets along the master, in a channel that src already fills. We therefore
clock both gates from CKS and CKSB.

| pin | direction | function |
|---|---|---|
| CLK | input | rising edge captures D; held low from before SLEEP rises until VVDD is back |
| D | input | data |
| SLEEP | input | 1 asleep: the slave's gate off and its feedback on; drives altr_hdrsw_4 off and its bleeder on |
| Q | output | D at the last rising edge; valid after the wake, before the next CLK edge |
| KAPWR | power | keep-alive supply: clock generator and slave |
| VPWR, VGND | power, ground | gated rail and ground |
| VPB, VNB | n-well, p-well | bodies, tied by altr_tap_1 (the n-well to KAPWR) |

## Devices

| devices | src type, W / L | hv W / L (g5v0d10v5) | why |
|---|---|---|---|
| CKBP, CKSP1, CKSP2, CKIP, KSP, FSP2 | pfet_01v8_hvt 0.42 / 0.15 | 1.4 / 0.5 | on KAPWR, always-on type |
| CKBN, CKSN1, CKSN2, CKIN, KSN, FSN2 | nfet_01v8 0.42 / 0.28 | 0.75 / 0.5 | on KAPWR; one finger in the hv N band |
| TSP, TSN | pfet_01v8_hvt 0.42 / 0.15, nfet_01v8 0.42 / 0.28 | 1.4 / 0.5, 0.75 / 0.5 | the slave's gate joins a KAPWR node to a VPWR node, so it takes the always-on types, as the WPMS ports do |
| FSP1, FSN1 | pfet_01v8_hvt 0.47 / 0.55, nfet_01v8 0.42 / 0.5 | 0.425 / 1.0, 0.42 / 1.0 | the feedback's data devices, role keeper, so hv weakens them by its keeper length; the PMOS size avoids the ss model fault described for altr_srdfxtp_wpms_1 |
| I1P, I2P | pfet_01v8 0.52 / 0.15 | 1.73 / 0.5 | one finger in the hv P band |
| TMP, FMP1, FMP2 | pfet_01v8 0.42 / 0.15 | 1.4 / 0.5 | |
| I1N, I2N, TMN, FMN1, FMN2 | nfet_01v8_lvt 0.42 / 0.28 | 0.75 / 0.5 | |
| I5P, I5N | pfet_01v8 0.84 / 0.15, nfet_01v8_lvt 0.42 / 0.15 | two fingers each | the output, as in the WPMS flops |

Neither latch has a write fight, because each feedback is off while its gate writes. The sizes are
therefore those of the WPMS cells' clock generator and writers, and the schematic was simulated
with the retention bench before the drawn checks were run (`signoff sim signoff/altr_src.toml
retention_tgms --schematic`, and the same for hv). Those runs met every row by a wide margin (Q
margin at least 99.999%, sleep current at most 0.11 nA in src and 1.14 nA in hv), and no size was
changed after them.

## Placement

The source gives its column order: master, clock generator, slave, output. D enters at the left
and Q leaves at the right. Without the order, each placement that the two placement searches keep
needs a seventh met1 track in src, and none routes in six (the test
`test_the_placer_alone_routes_the_tgms_flop_in_src`, a listed miss). The given order routes with
met1 alone, with no li1 bar or met2 piece, in both templates. The same order is used in hv, where
the placer's own order also routes and is as wide.

| template | altr_srdfxtp_tgms_1 | altr_srdfxtp_wpms_1 |
|---|---|---|
| src | 19.32 um, 42 sites, 52.55 um2 | 21.16 um, 46 sites, 57.56 um2 |
| hv | 19.20 um, 40 sites, 78.14 um2 | 23.52 um, 49 sites, 95.73 um2 |

The areas are signoff's figures `CELL.area_um2` from the runs at commit 153c513. The TGMS flop
is 9% smaller in src and 18% smaller in hv. It has 28 devices to the WPMS flop's 32.

## The retention bench

`benches/retention_tgms.sp` is the retention_wpms bench with the TGMS flop in place of the WPMS
flop. Both are written by `python3 benches/retention.py` from `benches/retention.sp.in`, and a
test checks that the committed decks are what the generator writes. One altr_hdrsw_4 makes VVDD
from KAPWR, two altr_aobuf_2 buffer SLEEP and CLK, and four flops X1 to X4 hold the four pairs of
stored bit (0, 0, 1, 1) and held D (0, 1, 0, 1), with D changed at 50 ns after the clock is held
low at 40 ns. The hold is 1 s and is doubled, at most three times, until VVDD and every M1, M2, S1
and S2 have moved by less than 1% of vdd over its last tenth. Q is read 9.94 us after the wake,
with no CLK edge since, once VVDD is back over 95%.

## Results after extraction

From `signoff run signoff/altr_src.toml -D set=ci` and `signoff run signoff/altr_hv.toml -D
set=ci` at commit 153c513, on the extracted netlists. Q margin is the least of the four flops and
sleep current the greatest. Collapse runs from the buffered SLEEP at vdd/2 to VVDD under 10%, and
wake from SLEEP falling to VVDD over 90%. Every hold settled in its first second.

| template | corner | temp | Q margin | VVDD at end of hold | sleep current | collapse | wake |
|---|---|---|---|---|---|---|---|
| src | tt | -40 C | 100.0% | 4.4e-6 % | 0.0129 nA | 1.17 ns | 0.20 ns |
| src | tt | 27 C | 100.0% | 6.5e-6 % | 0.0143 nA | 1.47 ns | 0.22 ns |
| src | tt | 125 C | 99.999% | 2.2e-4 % | 0.306 nA | 2.15 ns | 0.22 ns |
| src | ss | -40 C | 100.0% | 1.7e-6 % | 0.0047 nA | 1.53 ns | 0.29 ns |
| src | ss | 27 C | 100.0% | 2.5e-6 % | 0.0051 nA | 2.13 ns | 0.31 ns |
| src | ss | 125 C | 100.0% | 1.6e-4 % | 0.238 nA | 2.99 ns | 0.31 ns |
| hv | tt | -40 C | 100.0% | 1.7e-8 % | 0.00013 nA | 2.46 ns | 0.17 ns |
| hv | tt | 27 C | 100.0% | 4.1e-8 % | 0.0122 nA | 2.83 ns | 0.21 ns |
| hv | tt | 125 C | 100.0% | 4.3e-5 % | 1.16 nA | 3.70 ns | 0.24 ns |
| hv | ss | -40 C | 100.0% | 2.1e-8 % | 0.00008 nA | 2.96 ns | 0.20 ns |
| hv | ss | 27 C | 100.0% | 3.1e-8 % | 0.0035 nA | 3.41 ns | 0.25 ns |
| hv | ss | 125 C | 100.0% | 1.8e-5 % | 0.441 nA | 4.46 ns | 0.30 ns |

The locked limits are a Q margin of at least 90%, VVDD at most 10% and a sleep current of at most
500 nA, so the rows `retention_tgms_q`, `_collapse` and `_sleep` are met with a wide margin. The
sleep current is close to the WPMS flop's in the same runs (src 0.331 nA, hv 0.910 nA at tt,
125 C), which has four more devices but the same kinds of off paths from KAPWR.

## Planted fault

The fault `tgms_feedback_removed` is a patch that removes the slave's feedback (FSP1, FSP2, FSN2
and FSN1). S1 is then held only as charge while the slave's gate is closed. The patch must also
give the slave's gate the gated types, since S1 is now pulled up only from VPWR through it and the
source check would refuse the always-on types. It also drops the source's column order, which
names the removed devices.

In the same runs the fault is caught by `spec:retention_tgms_q` in both templates. S1 drifts to
the same level whether it stored a 0 or a 1, and after the wake at least one flop, in most runs
two, reads the wrong value.

| template | corner | temp | Q margin | hold |
|---|---|---|---|---|
| src | tt | -40 C | 0.0% | settled after 8 s |
| src | tt | 27 C | 0.0% | settled after 4 s |
| src | tt | 125 C | 0.0008% | 1 s |
| src | ss | -40 C | 0.0% | settled after 8 s |
| src | ss | 27 C | no figure | storage nodes still moving after 8 s |
| src | ss | 125 C | 0.0002% | 1 s |
| hv | tt | -40 C | no figure | storage nodes still moving after 8 s |
| hv | tt | 27 C | 0.0% | 1 s |
| hv | tt | 125 C | 0.0% | 1 s |
| hv | ss | -40 C | no figure | storage nodes still moving after 8 s |
| hv | ss | 27 C | 0.0% | 1 s |
| hv | ss | 125 C | 0.0% | 1 s |

A run that prints no figure fails its row too, but each template also has runs with a Q margin
near 0%. The gate's types do not make the catch. We edited the patched src CDL in a copy, outside
the build, to give the gate back its always-on types, and `signoff sim signoff/altr_src.toml
retention_tgms --schematic` on it still gave a Q margin under 0.001% in all six runs. In hv both kinds
map to the same thick-oxide devices.

## Function

The `tgms_function` bench clocks the cell awake (SLEEP low, VPWR and KAPWR at vdd) with D
changing between edges and reads Q 4 ns after each edge. On the extracted netlists, `signoff sim
signoff/altr_src.toml tgms_function --at temp=-40,27,125` and the same for hv at commit 153c513
gave every read past 90% of the rail on its side (`q_ok = 1`) at tt and ss and at -40, 27 and
125 C in both templates. No row uses this bench, so `signoff run` does not run it.
