# altr_central: the first block

altr_central holds the central cells in real rows, placed and routed by OpenROAD, in both
templates. It has nine data bits behind two always-on buffers:

| instance | cell | inputs |
|---|---|---|
| clk_buf, sleep_buf | altr_aobuf_2 | CLK, SLEEP |
| bit0 to bit3 | altr_srdfxtp_wpms_1 | buffered CLK and SLEEP, D[0] to D[3] |
| bit4 to bit7 | altr_srdfxtp_tgms_1 | buffered CLK and SLEEP, D[4] to D[7] |
| bit8 | altr_dfxtp_wpms_1 | buffered CLK, D[8] |
| switch_c0_r*, one per row | altr_hdrsw_4 | buffered SLEEP |
| tap_c*_r* | altr_tap_1 | |

`block/altr_central.toml` lists the cells, and `python -m altrow.cli block` (`make block`) writes
the Verilog and the floorplan and runs the flow in `build/block/<template>/`. The flow comes in two
halves, `block/place.tcl` and `block/route.tcl`, with altrow's row check between them.
`block/def2gds.py` then writes the GDS with KLayout from the DEF and the cells' own GDS, in the kit's
1 nm unit.

## Supplies

| net | drawn by | carried on |
|---|---|---|
| VVDD | pdngen | the cells' VPWR rails (met1 followpins), tied across rows by met4 straps 1.6 um wide |
| VGND | pdngen | the VGND rails and met4 straps, as VVDD |
| KAPWR | route.tcl | a met3 rail 0.4 um wide along each row at the height of the KAPWR pins, an M2M3_PR via inside every KAPWR pin, a met4 strap 1.6 um wide over each switch column with an M3M4_PR via at every row |

Rows alternate R0 and MX, so the VVDD rails of neighbouring row pairs are separate pieces until the
met4 straps tie them. A pair of VVDD and VGND straps stands in the middle of each tap segment, clear
of the switch column's KAPWR strap. The n-wells are on KAPWR through altr_tap_1, and global_connect
puts every VPB pin on KAPWR and every VNB pin on VGND.

OpenROAD routes no KAPWR net here. As a signal net the detailed router stops with DRT-0307, as a power
net with DRT-0305, and as a special net it reaches no pin. So route.tcl draws KAPWR itself before
routing, and the router treats it as an obstruction. Each KAPWR pin is 0.32 um wide in src and
0.28 um in hv, so the via's met2 (0.28 by 0.37) lies inside it. The rail's y follows the row's
orientation, and route.tcl stops if a pin is under no rail.

## Floorplan

Every row is cut into tap segments. A tap column stands every 63 sites in src (28.98 um) and every
60 sites in hv (28.8 um), so every point of a row lies within the kit's 15 um of a tap. Each segment
holds the widest flop. The switch column stands at the left, beside the first tap. Each row has
its own switch, which feeds the row's VVDD rail; the straps join all the rails into one net.

The switch pitch follows the switch's rating (the current at a 5% drop in its worst corner, on the
schematic: src 0.10 mA, hv 0.36 mA, *altr_hdrsw_4: switch and bleeder sizing*). It is set against
the cells' active current (*Active VVDD current of the row cells*, the greatest of tt, ss and ff). As
a bound, each switch is taken to feed its whole reach of row filled with the block's densest cell,
whose current per um the floorplan takes from the committed LEF width. Today that is
altr_dfxtp_wpms_1, at 0.36 uA/um in src (4.996 uA over 13.80 um) and 0.75 uA/um in hv (15.08 uA
over 20.16 um), so one column serves up to 276 um of row in src and 481 um in hv, and one column is
enough for a core two segments wide. `make block` at b8e3c8b reports the same density as a switch
current bound of 20.98 uA in src and 43.09 uA in hv over two segments.

This reach counts the cells' average current only. It does not hold in src for
altr_srdfxtp_wpms_1 whose masters are written together: their writers' fight with the keepers
pulls VVDD below what the write needs, and such a row on one switch fails to capture, and fails to
wake when D changed during the sleep. The switch study that would set a pitch for it is open.

## Results

From `make block` at commit 1a63d36 on 8 cores. The sign-off figures come from
`signoff run signoff/altr_<template>.toml -D set=ci` on a clean clone at the same commit.

| | src | hv |
|---|---|---|
| rows | 7 | 9 |
| core (um) | 58.42 x 19.04 | 58.08 x 36.63 |
| die (um) | 68.54 x 29.92 | 68.64 x 52.91 |
| cell area over core area | 57% | 67% |
| instances (of which filler) | 419 (380) | 411 (364) |
| switches, in one column | 7 | 9 |
| switch current, bound (uA) | 17.5 | 40.2 |
| switch current, cells of the busiest row (uA) | 7.7 | 15.1 |
| KAPWR pins, and M2M3_PR vias in them | 38, 38 | 46, 46 |
| KAPWR met3 rails, met4 straps, M3M4_PR vias | 7, 1, 7 | 9, 1, 9 |
| signal wire (um) | 575 | 893 |
| detailed router violations | 0 | 0 |
| time of both halves (s) | 3 | 4 |
| routed drc, Magic and KLayout | no violation | no violation |
| routed lvs | 355 devices match | 473 devices match |

`make block` for both templates took 9 s from a clean build folder, building the cells included,
with a peak resident memory of 0.55 GB. The blocks' own checks (`build/block/<template>/report.txt`)
find KAPWR, VVDD and VGND one piece each, with every KAPWR pin's met2 and every VPWR and VGND rail on
it.

## Faults

| fault | what it plants | caught by |
|---|---|---|
| kapwr_on_rail | a met1 strip from every KAPWR via pad up into the VPWR rail, in the layout step only | the cells' lvs ("the ports KAPWR and VPWR are shorted"), both templates, until bc2d506; since then the build refuses each such cell for the short ("nets KAPWR and VPWR meet") before lvs sees it |
| well_on_vvdd | altr_tap_1's n-tap tied to VPWR, its KAPWR pin left on nothing | the block's routed lvs (every PMOS body on VVDD instead of KAPWR), both templates |

## What OpenROAD's own tools did

pdngen's own switch insertion was tried once (`block/pdngen_switches.tcl`, run in each block's run
folder). It asked for a switch at every met4 strap in every row, 14 in src and 18 in hv. It placed
none, each with PDN-0223 ("Unable to insert power switch ... due to lack of available rows"),
because it places switch cells two rows high. It also drew no KAPWR shape (PDN-0213). So the flow
places the one-row altr_hdrsw_4 itself.

tapcell with altr_tap_1 and `-distance 14` was tried once on an early src floorplan, a core of
34.96 um. It placed taps in a checkerboard, 13.8 um from the left end of even rows and 27.6 um of
odd ones. The even rows were left in pieces of 13.8 and 20.7 um, too narrow for altr_srdfxtp_wpms_1
(21.16 um). We did not place cells after it. The flow places the tap columns itself, at the tap
pitch above, so that every segment holds the widest flop.

## Rules the flow keeps

- No row whose n-well joins a KAPWR well holds a kit tap (a cell matching `kit_taps`). Rows share
  an n-well in pairs (0 and 1, 2 and 3, ...). After placement the flow refuses such a placement and
  names the row. altr_central holds no kit cell, so the rule guards the src block with kit cells
  that comes later.
- A block is built again only when a cell it uses (its GDS, LEF or CDL), the flow's scripts, the
  block's table, the template or the rule table has changed. A digest of them is kept in
  `build/block/<template>/inputs.sha256`. Cell GDS carries a fixed date, so an unchanged cell is
  the same file.
