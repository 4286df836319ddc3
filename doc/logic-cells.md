# The other five cells

The plan's last five cells (architecture, section 1) are drawn in both templates:
altr_dfxtp_tgms_1, the clock-gated TGMS reference; altr_inv_1, altr_inv_4 and altr_buf_2, logic on
the gated rail; and altr_conb_1, tie high and low. Each is one source in `cells/`, built by the
same generator as the central cells. None of them is in altr_central, whose list is the central
cells, tap and filler; the 8-bit bank that uses every row cell is not routed yet.

## The sources

| cell | devices (src) | why |
|---|---|---|
| altr_inv_1 | P1 pfet_01v8 0.65/0.15, N1 nfet_01v8_lvt 0.42/0.15 | one finger of each src band (the svt P band holds 0.675, the lvt N band 0.42) |
| altr_inv_4 | P1 2.60/0.15 (four fingers), N1 1.68/0.15 (four) | four times altr_inv_1 |
| altr_buf_2 | P1, N1 0.42/0.15; P2 1.30/0.15, N2 0.84/0.15 (two fingers each) | an input inverter of the least width, an output twice altr_inv_1 |
| altr_conb_1 | P1 pfet_01v8 0.42/0.15 (HI, gate LO), N1 nfet_01v8 0.42/0.15 (LO, gate HI) | no gate on a rail; N1 is on no gated path, so it takes the standard threshold |
| altr_dfxtp_tgms_1 | altr_srdfxtp_tgms_1's master, slave and output, with its CKB and CKI stages as the clock generator | the same sizes, on VPWR: the data devices take the gated types, the slave's feedback keepers keep theirs |

Each output of the tie cell is driven through a device whose gate is the other output. The pair
has one state that holds (HI = 1, LO = 0), and each device's leakage pulls its output toward its
own rail, which turns the other device on. Signoff's logic check runs the extracted cell in
ngspice and holds it to HI = 1 and LO = 0.

altr_dfxtp_tgms_1 gives its P and N orders. Without SLEEP's NOR the P row loses the break that the
VPWR and KAPWR split gave altr_srdfxtp_tgms_1's order, and the placer's own search keeps seven
placements in src, none of which routes in six met1 tracks. The given order is that flop's with
its SLEEP devices left out and the CKSB-to-CKS inverter moved into the master; it was found by
trying small moves of that order.

A pin of an output with no column joined straight through the channel (the tie cell's HI and LO)
stands at the gate it drives, as an input does.

## Widths

From `python -m altrow.cli compaction --before e1d25a0` at 5d7c355 (*Compaction table*,
`doc/compaction-table.md`), in sites; the kit's widths are its LEF's.

| cell | kit's cell, sites | asked in src | src | hv | what binds src (the bound's path) |
|---|---|---|---|---|---|
| altr_inv_1 | sky130_fd_sc_hd__inv_1, 3 | at most 4 | 3 | 7 | the diffusion strip, lvtn.9 and m1.2, one step each |
| altr_inv_4 | sky130_fd_sc_hd__inv_4, 5 | at most 6 | 8 | 17 | lvtn.9 at both sides (0.635 from each side to the first gate), licon.11 (4), li.3 (2) |
| altr_buf_2 | sky130_fd_sc_hd__buf_2, 4 | at most 5 | 6 | 14 | lvtn.9 at both sides, li.3 (2), licon.11 (2) |
| altr_conb_1 | sky130_fd_sc_hd__conb_1, 3 | at most 4 | 5 | 8 | m1.2 between the two nets' via pads (2), li.3, the diffusion strips |
| altr_dfxtp_tgms_1 | sky130_fd_sc_hd__dfxtp_1, 16 | at most 20 | 31 | 34 | m1.2 (12), li.3 (9), difftap.3 (6) |

Four of the five src widths asked for are not reached:

- altr_inv_4 and altr_buf_2: the gated rail's N devices are low-Vt (the supply rule), and their
  lvtn must keep lvtn.9 (0.38) from the kit neighbour's hvtp edge strip, which reaches down to
  y = 1.25 at the side. The first and last gates then stand 0.635 from the sides, where the
  kit's inverters, on nfet_01v8, need half a diffusion spacing. Their bounds alone are 6.11 and
  5.17 sites.
- altr_conb_1: P1's gate (LO) and N1's gate (HI) are two nets, so the gates cannot share a
  column, and the two nets cross on met1 inside the cell. The kit's conb_1 ties through
  resistors and has no gate at all.
- altr_dfxtp_tgms_1: its 24 devices take 42 columns on the loose grid, and m1.2 between via
  pads of two nets on neighbouring tracks binds most of the path. Its area is 1.9 times the kit's
  dfxtp_1 (38.79 against 20.02 um2).

## Beside the kit's cells

From *Our src cells beside the kit's* (`doc/kit-side-by-side.md`), written at 5acc23e from the
committed tt Liberty (`make lib` on commit eda6e5d), at a 0.2 ns slew and an 8 fF load:

| cell | area, ours / kit's (um2) | delay rising / falling, ours (ns) | the kit's (ns) | leakage, ours / kit's (nW) |
|---|---|---|---|---|
| altr_inv_1 | 3.75 / 3.75 | 0.162 / 0.098 | 0.141 / 0.096 | 0.117 / 0.0053 |
| altr_inv_4 | 10.01 / 6.26 | 0.092 / 0.043 | 0.100 / 0.046 | 0.469 / 0.0045 |
| altr_buf_2 | 7.51 / 5.01 | 0.125 / 0.200 | 0.160 / 0.197 | 0.249 / 0.0039 |
| altr_conb_1 | 6.26 / 3.75 | - | - | 2.5e-8 / 0.0032 |
| altr_dfxtp_tgms_1 (CLK to Q) | 38.79 / 20.02 | 0.430 / 0.493 | 0.386 / 0.364 | 0.184 / 0.0084 |

The logic cells are within 15% of the kit's delays, faster in places, and leak 20 to 100 times as much: their N devices are
low-Vt, as the gated rail's supply rule asks, and the gated rail is off in sleep. altr_conb_1's
leakage is that small because both its devices are on: no channel between the rails is off, and
each drain sits at its own well's potential.

## Liberty and Verilog

`make lib` characterises them with the others (*Liberty and Verilog of the cells*). The inverters'
arcs are negative unate, measured with Y's rise on A's falling edge; the tie cell has no arcs and
one leakage state. The side-by-side with the kit's cells is *Our src cells beside the kit's*
(`doc/kit-side-by-side.md`), read from the committed Liberty by
`python -m altrow.characterise.sidebyside`.
