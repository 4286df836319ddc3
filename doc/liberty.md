# Liberty and Verilog of the cells

`make lib` characterises the drawn cells (twelve since the other five were drawn) in both templates at each corner of the
specification (src tt_027C_1v80 and ss_125C_1v60, hv tt_027C_3v30 and ss_125C_3v00) and writes
`lib/<template>/altr_<template>__<corner>.lib`. The Verilog models in `verilog/<template>/` are
written from the tt Liberty, with their specify delays taken from the middle of its tables.

## How a cell is characterised

The netlists are the ones `signoff extract` writes from Magic's extraction, the same ones signoff
simulates. Each cell is split into arc groups: its tables (delay, slew, energy, capacitance and
leakage), and for a flop each setup or hold search of each capture and data edge. Every group of
every corner is a task for a pool of worker processes, one task per process, each with one
ngspice session through the shared library, single-threaded, in a run folder of its own. A
session sources the cell's testbench once (the kit's continuous models, about 0.3 s) and then
runs it again and again with `alterparam` and `reset`, which takes milliseconds. A group that
fails is named with ngspice's own message, and its cell is left out of that corner's Liberty
while the others are written.

| figure | how it is measured |
|---|---|
| delay, slew | a straight input ramp whose 20-80% time is the table's slew, 50% to 50% delay, 20-80% slew |
| clock to Q | as delay and slew, with D changed 5 ns before each capture, over three times the longest setup of any flop, so that no capture is pushed out by its setup |
| internal energy | energy from every supply (VPWR, KAPWR, VPB) over the edge, less the cell's leakage, and less C_load·vdd² where the output rises |
| clock energy | a flop's CLK pulse with D and Q low, after a first pulse that sets Q low |
| pin capacitance | the charge the input's source gives over an edge, over vdd, at the middle slew |
| leakage | each state set in a few nanoseconds and then held for 100 us with Gear integration; where the cell drives a rail in that state (the header's VPWR, the row's VVDD, when SLEEP is high), that rail has no source and carries 1 pF for the row |
| setup, hold | bisection, with Q loaded by the load index's first point (0.5 fF): the capture must end on the right value with clock-to-Q within 10% of an unconstrained capture; from ±1.5 ns for a table's first point, then from ±0.3 ns around the neighbouring point's answer, halved until the bracket is under 1 ps (12 and 10 halvings, more where the answer lies outside that bracket), and the passing end is taken; negative values are searched too |

The leakage is held so long because a node that still moves by a millivolt per nanosecond draws
more current through its capacitance than a flop leaks, and the trapezoidal rule rings over long
steps (its supply current swung by ±0.4 uA from one point to the next against 0.5 nA of leakage).

## The cells' models

| cell | Liberty |
|---|---|
| altr_tap_1, altr_fill_1 | area and pg_pins only, dont_use |
| altr_hdrsw_4 | SLEEP's capacitance and leakage; no function. The retention bench, whose VVDD the header alone drives, stands in for its logic and arcs in signoff |
| altr_aobuf_2 | X = A, with the delay, slew and energy tables |
| altr_dfxtp_wpms_1 | ff clocked_on CLK, next_state D |
| altr_srdfxtp_wpms_1 | ff clocked_on CLK, with SLEEP low in every arc; signoff is told `legal = "!(CLK & SLEEP)"`, the sleep contract |
| altr_srdfxtp_tgms_1 | ff clocked_on CLK&!SLEEP: Q arcs from CLK rising (when !SLEEP) and from SLEEP falling (when CLK), D setup and hold against both |
| altr_dfxtp_tgms_1 | ff clocked_on CLK, next_state D |
| altr_inv_1, altr_inv_4 | Y = !A, negative unate: Y's rise is measured on A's falling edge and its fall on A's rising edge |
| altr_buf_2 | X = A, as altr_aobuf_2 |
| altr_conb_1 | HI = 1 and LO = 0, no arcs and no input; one leakage state, the cell's own figure |

Every cell carries pg_pins VPWR (primary power), KAPWR (backup power) where it has it, VGND,
VPB (n-well) and VNB (p-well), with a voltage_map at the library level.

## Runs

`make lib` on the sources of commit 5e274a1 wrote all four libraries, every cell in each, in
1309 s on 8 workers (src at both corners in about 12 minutes, hv in about 10), with a peak of
0.98 GB in one worker. An earlier run of one template at one corner
(`make lib TEMPLATES=src CORNERS=tt_027C_1v80`) took 331 s. `signoff run ... --only
logic,liberty,arcs` on that Liberty passed every item of the seven drawn cells in both templates
(src 28 logic, 80 liberty and 150 arcs items, hv 28, 80 and 143, less the undrawn cells' 10 each).
After the density work, `make lib` on the layout sources of commit bc2d506 wrote them again in
1370 s on 8 workers, with a placement search of four more processes running beside it for part
of that time. With the other five cells drawn, `make lib` on the sources of 88e7098 wrote them
with all twelve cells in 1326 s on 8 workers. The committed Liberty comes from `make lib` on commit eda6e5d, in 2384 s on 8 workers. The current side by side of every src cell with the
kit's cell of the same function is *Our src cells beside the kit's* (`doc/kit-side-by-side.md`).

## altr_dfxtp_wpms_1 beside the kit's dfxtp_1

Both are read from their own tt Liberty at a 0.05 ns slew and a 2 fF load, ours at 27 C
(`lib/src/altr_src__tt_027C_1v80.lib` from `make lib` on commit eda6e5d; the first table, at 5e274a1, had an area of 45.04, 0.373 and 0.460 ns clock to Q and 0.0998 pJ of Q energy), the kit's
at 25 C (`sky130_fd_sc_hd__tt_025C_1v80.lib`), with
`python -m altrow.characterise.compare lib/src/altr_src__tt_027C_1v80.lib altr_dfxtp_wpms_1 $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib sky130_fd_sc_hd__dfxtp_1`.
Setup is at 0.05 ns on both the clock and D; clock energy is the CLK pin's rise plus fall with D
and Q still; Q energy is Q's rise plus fall energy from CLK.

| figure | altr_dfxtp_wpms_1 | sky130_fd_sc_hd__dfxtp_1 | ratio |
|---|---|---|---|
| area (um2) | 37.54 | 20.02 | 1.88 |
| clock to Q, Q rising (ns) | 0.356 | 0.296 | 1.20 |
| clock to Q, Q falling (ns) | 0.437 | 0.289 | 1.51 |
| setup, D rising (ns) | 0.342 | 0.054 | 6.3 |
| setup, D falling (ns) | 0.337 | 0.112 | 3.0 |
| clock energy (pJ) | 0.0349 | 0.0398 | 0.88 |
| Q energy (pJ) | 0.0936 | 0.0379 | 2.5 |
| leakage, mean of the states (nW) | 0.486 | 0.0084 | 58 |

Our flop is larger, slower to set up and leakier. The setup is long because its master is written
through nMOS ports with a keeper fighting them. The leakage comes from its low-threshold gated
devices (nfet_01v8_lvt). The kit's own dfxtp_1 netlist (its `spice/sky130_fd_sc_hd.spice`) held in
the same eight states by our bench at tt, 27 C leaks 11 to 21 pW (mean 15.7 pW), so the kit's
Liberty figure is of the same order and ours is about 30 times it. That run was made once with the
characteriser's bench and leakage routine on a copy of the kit's subcircuit and was not kept.

## What is not characterised yet

- The WPMS retention flop states no SLEEP constraint against CLK. Its Liberty is a plain flop on
  CLK with SLEEP low, and signoff is told that CLK and SLEEP are never high together.
- No minimum pulse width is stated for any clock.
- Internal energy is stated for outputs and for each flop's clock pin, not for D or SLEEP.
- Only the tt and ss corners of the specification are characterised; ff and sf wait for
  `make corners`.
