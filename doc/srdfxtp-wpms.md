# altr_srdfxtp_wpms_1: retention through a one-second sleep

altr_srdfxtp_wpms_1 is the WPMS retention flip-flop. Its latches are those of altr_dfxtp_wpms_1,
each a pair of weak keepers written from both sides through nMOS ports. The keepers and the clock
generator are supplied from KAPWR and keep the bit while the gated rail VPWR (VVDD) is off. The
writers I1 to I4 and the output stage I5 sit on VPWR and collapse with it.

## How it works

The clock generator makes the two port phases from CLK and SLEEP:

| net | function | opens |
|---|---|---|
| CKB | !CLK | |
| CKM | NOR(CLK, SLEEP) | master ports PMA, PMB |
| CKS | NOR(CKB, SLEEP) | slave ports PSA, PSB |

Awake, this is the reference flop's clocking. While SLEEP is 1 both phases are 0, so no node held
from KAPWR has a path to the collapsed writers. CKS is made from CKB and not from CKM. At the wake
SLEEP falls with CLK low, and NOR(CKM, SLEEP) would go high for one gate delay before CKM rises,
opening the slave to writers that are still at 0 V. With CKB high the slave phase stays 0. We
reasoned this out and did not simulate the NOR(CKM, SLEEP) variant.

| pin | direction | function |
|---|---|---|
| CLK | input | rising edge captures D; held low from before SLEEP rises until VVDD is back |
| D | input | data |
| SLEEP | input | 1 asleep: both port phases off; drives altr_hdrsw_4 off and its bleeder on |
| Q | output | D at the last rising edge; valid after the wake, before the next CLK edge |
| KAPWR | power | keep-alive supply: keepers and clock generator |
| VPWR, VGND | power, ground | gated rail and ground |
| VPB, VNB | n-well, p-well | bodies, tied by altr_tap_1 (the n-well to KAPWR) |

We gate I1 to I5, not only I1 to I3 as the plan's cell table has it. With the slave written from
the master keeper the reference flop lost its data by charge sharing through the slave port (design
review, F1), so the drawn topology writes the slave from I3 and I4.

## Sizes that differ from the reference

The devices are those of altr_dfxtp_wpms_1 (*altr_dfxtp_wpms_1: schematic sizing and write
margin*) except for the following.

| devices | src W / L | why |
|---|---|---|
| CKBP, CKMP1, CKMP2, CKSP1, CKSP2 | pfet_01v8_hvt 0.42 / 0.15 | on KAPWR, always-on type |
| CKBN, CKMN1, CKMN2, CKSN1, CKSN2 | nfet_01v8 0.42 / 0.28 | on KAPWR; one finger in the hv N band |
| PMA, PMB, PSA, PSB | nfet_01v8 0.42 / 0.28 | a port joins a KAPWR node to a VPWR node, so it takes the always-on type and leaks less asleep |
| KMAP, KMBP, KSAP, KSBP | pfet_01v8_hvt 0.47 / 0.55 | see below |
| I2P, I3P, I4P | pfet_01v8 0.52 / 0.15 | one finger in the hv P band |

The keepers' PMOS are not 0.42/0.5 because the kit's ss model of pfet_01v8_hvt misbehaves at that
size. With its gate at its source and 1.8 V across it, a 0.42/0.5 device conducts 0.13 uA at
-40 C and 1.3 uA at 125 C at ss, against 0.6 pA at tt, ff, sf and fs. 0.42/0.45 is worse (3.7 uA
at 27 C and 1.6 V), while 0.42/0.55, 0.46/0.55, 0.47/0.55 and 0.5/0.58 read 0.6 to 0.9 pA at
every corner. With the first keepers the schematic's sleep current at ss, 125 C in src was
1168 nA, and an operating point put 584 nA in each of the two off keeper PMOS. The new size keeps W/L at 0.85, the least that hv draws at its keeper length of
1.0 without a finger under 0.42. altr_dfxtp_wpms_1 now uses the same keeper PMOS.

I2P, I3P and I4P drive nodes that only a port reads. At 0.65 each folded into two hv fingers and
the hv cell came out 30.24 um wide, with LU.2 and LU.3 failing in its middle. At 0.52 each is one
finger and the hv cell is 27.36 um wide.

| template | width | sites | reference flop |
|---|---|---|---|
| src | 22.54 um | 49 | 20.70 um, 45 sites |
| hv | 27.36 um | 57 | 24.48 um, 51 sites |

These are the widths before the compactor. Since commit 2dd4292 the retention flop is 46 sites in
src (21.16 um) and 49 in hv (23.52 um), and the reference flop 35 and 44 (*The x-compactor*).

## The retention bench

`benches/retention_wpms.sp` uses library cells only: one altr_hdrsw_4 makes VVDD from KAPWR, one
altr_aobuf_2 buffers SLEEP and another buffers CLK, and four flops sit on VVDD, one for each pair
of stored bit and held D. Each flop's KAPWR and VPB pins have their own 0 V sources.

| flop | stored bit | D during the sleep |
|---|---|---|
| X1 | 0 | 0 |
| X2 | 0 | 1 (changed at 50 ns) |
| X3 | 1 | 0 (changed at 50 ns) |
| X4 | 1 | 1 |

CLK writes the bit at 10 and 30 ns and stays low from 40 ns to the end. SLEEP rises at 60 ns and
falls after the hold. The hold is 1 s (the rows' `hold_s`) with steps of up to 5 ms, and it is
doubled (at most three times) until VVDD and every MA, MB, SL and SB have moved by less than 1% of
vdd over its last tenth. Q is read at the end of the run, 9.94 us after the wake and with no CLK
edge since, once VVDD is back over 95%. The sleep current is each flop's KAPWR and VPB current at
the end of the hold. Every hold in the runs below settled in the first 1 s.

Two things had to be dealt with in the deck. Over the hold's long steps the trapezoidal rule rang
from point to point (a flop's KAPWR current swung between +7.8 and -7.8 uA where the operating
point gives picoamps), so the deck uses Gear integration. A measure's result keeps six digits,
which put the wake 60 ns early, so the SLEEP and VVDD crossings are found by walking the points.
`tests/test_retention_bench.py` runs the deck's control section on sources in place of the cells,
and `tests/test_margin_bench.py` does the same for wpms_margin.

## Results after extraction

From `signoff run signoff/altr_src.toml -D set=ci` and `signoff run signoff/altr_hv.toml -D
set=ci` at commit e08c59e, on the extracted netlists (the runs at 59e7c5b gave the same figures).
Q margin is the least of the four flops, sleep current the greatest. Collapse runs from the buffered SLEEP at vdd/2 to VVDD under 10%, wake
from SLEEP falling to VVDD over 90%. With only four flops on VVDD both take nanoseconds.

| template | corner | temp | Q margin | VVDD at end of hold | sleep current | collapse | wake |
|---|---|---|---|---|---|---|---|
| src | tt | -40 C | 100.0% | 5.8e-6 % | 0.0155 nA | 1.24 ns | 0.24 ns |
| src | tt | 27 C | 100.0% | 8.0e-6 % | 0.0163 nA | 1.60 ns | 0.25 ns |
| src | tt | 125 C | 99.998% | 2.4e-4 % | 0.324 nA | 2.25 ns | 0.24 ns |
| src | ss | -40 C | 100.0% | 2.5e-6 % | 0.0055 nA | 1.74 ns | 0.38 ns |
| src | ss | 27 C | 100.0% | 3.5e-6 % | 0.0059 nA | 2.34 ns | 0.38 ns |
| src | ss | 125 C | 99.999% | 1.8e-4 % | 0.249 nA | 3.21 ns | 0.35 ns |
| hv | tt | -40 C | 100.0% | 1.8e-8 % | 0.00012 nA | 2.75 ns | 0.20 ns |
| hv | tt | 27 C | 100.0% | 4.2e-8 % | 0.0091 nA | 3.22 ns | 0.24 ns |
| hv | tt | 125 C | 100.0% | 4.4e-5 % | 0.919 nA | 4.16 ns | 0.27 ns |
| hv | ss | -40 C | 100.0% | 2.2e-8 % | 0.00008 nA | 3.38 ns | 0.24 ns |
| hv | ss | 27 C | 100.0% | 3.2e-8 % | 0.0027 nA | 3.95 ns | 0.30 ns |
| hv | ss | 125 C | 100.0% | 1.9e-5 % | 0.368 nA | 5.06 ns | 0.34 ns |

The locked limits are a Q margin of at least 90%, VVDD at most 10% and a sleep current of at most
500 nA, so the least headroom is in the sleep current at hv, tt, 125 C (0.92 nA). In hv the
flops whose master and slave hold different bits (X2, X3) draw about 50% more than X1 and X4.

The write margin of this cell, from the sign-off runs at commit e08c59e (wpms_margin, now covering
both WPMS cells):

| template | least of the four, this cell | where | least over both cells (the row) |
|---|---|---|---|
| src | 34.70% | tt, -40 C, master D = 1 | 34.70% (this cell) |
| hv | 40.05% | tt, -40 C, master D = 1 | 40.05% (this cell) |

## Sleep current from the off devices

`benches/retention_wpms_hand.sp` sums the off devices of X2 in hv at tt, 125 C from the kit's
models, each alone with vdd across it and its gate at its source. The one exception is PMB, whose
far side D2 is held by nothing (I2N's gate is at 0 V and I2P's source is the collapsed VVDD), so
PMB, I2N and I2P are drawn together and D2 settles at 98 mV.

| devices | current |
|---|---|
| CKBN | 0.379 nA |
| PSA (SL to D3, which I3N holds at 0 V) | 0.379 nA |
| PMB (MB to D2) | 0.066 nA |
| KMBN, KSAN, off keeper NMOS | 2 x 0.024 nA |
| CKMP1 | 0.012 nA |
| CKSP1 and CKSP2 in series | 0.002 nA |
| KMAP, KSBP, off keeper PMOS | 2 x 0.0007 nA |
| sum | 0.886 nA |

The bench gives 0.885 nA for X2 at the same point on the schematic (`signoff sim
signoff/altr_hv.toml retention_wpms --schematic --corner tt_027C_3v30 --at temp=125 --at
hold_s=1` at 59e7c5b), within 0.2%. The extracted figure above (0.919 nA) is 4% higher, because
the extracted devices carry their drawn diffusion areas. Two off nfet_g5v0d10v5 of 0.75/0.5 carry
85% of the current, so a port or clock device left on, or a keeper twice as wide, would show.

## Planted faults

From the same two sign-off runs.

| fault | what the patch plants | src | hv |
|---|---|---|---|
| keeper_on_gated_rail | slave keeper PMOS on VPWR (its ports take the gated type so that the cell still builds) | caught by retention_wpms_q (4 of 6 points under 90%) | caught by retention_wpms_q (Q near 0% at 27 and 125 C) |
| keeper_on_gated_rail_refused | slave keeper PMOS on VPWR alone | the build refuses it: "on the gated path" | the same |
| master_port_open | CKM = NOR(CLK, CKS), which is 1 asleep | caught by retention_wpms_sleep since 4b49627 (4 of 6 points over 500 nA, up to 8.3 uA at tt, 125 C), before that no catch because the patched cell did not route | caught by retention_wpms_sleep (8.1 to 26.5 uA) |
| bleeder_inverted | the bleeder gated by !SLEEP through an inverter on KAPWR | caught by retention_wpms_collapse (18% to 77%) | caught by retention_wpms_collapse (at 4 of 6 points) |

With the slave keeper on the gated rail the slave floats through the sleep. At -40 C its charge
can outlast the hold: in hv at ss, -40 C Q still read 100%, and at tt, -40 C the slave nodes were
still moving after a hold of 8 s, so that run printed no Q at all.

Until 4b49627 the patched master_port_open cell did not route in src, and the fault escaped
there. Every patch we tried (CKM = !CLK, the ports on CKB, CKM = NOR(CLK, CKS), CKMN2 on CLK) left
the channel one track short. With the router's levers (*Routing a full src channel*) it builds
with an li1 bar for KAPWR and a met2 piece for CKM, and it is as wide as the unpatched cell.

## Open items

- The src channel has little slack for this cell. It routes on met1 alone, and the met2 level
  is the only room left.
- No Verilog or Liberty yet, so signoff's logic check does not bind the function. The retention
  bench and the write margin are the only runs of this cell.
