# Routing a full src channel

The src channel has six met1 tracks, from y = 0.51 to 2.21 at a pitch of 0.34, and KAPWR keeps
the top one (2.21) wherever it runs. li1 is taken by the contact straps and poly pads over most of
the cell height. A cell whose channel needs a seventh track therefore did not build in src. The
planted fault master_port_open was one such cell, and the TGMS flops carry both clock phases
through both latches. We now have three levers, tried in this order.

## Placement by the router's need

The placer runs two searches over column orders and flips. One looks for the least density
(nets over one column pair, an estimate made while the search runs), and the other for the least
width and breaks, as before. For every placement found, the layout computes what the router will
need before it routes anything. That figure is the channel's density (KAPWR included) or the
tracks that its longest vertical constraint chain takes once doglegs have broken the cycles,
whichever is greater. Placements are routed in the order of that need, then of their width, up to
12 of them, before the first is widened by an empty column.

## li1 bars over the P straps

The only li1 left free in src runs above the P straps of narrow fingers. A bar there is 0.17 wide
(li.1) and sits li.3 under the li1 strip of the VPWR rail, from y = 2.215 to 2.385. It may join
two P straps of one net where every column between them is free at that level. A diffusion column
is free when its P strap ends li.3 below the bar (at 2.045 or lower) and is not on VPWR or KAPWR,
whose straps run to the rail or to KAPWR's track. Gate columns are free because their poly pads
sit low. A via on the top met1 track carries its li1 up to 2.295, so no other net may end on the
top track under a bar. Bars are used only where met1 alone does not route.

## met2 pieces

A met2 piece runs on src's only met2 track in the channel, y = 1.15, and joins two terminal
columns of one net. At each end a via stack climbs from li1 to met2 on the nearest met1 track
(1.19), and the router treats that stack as a via of the net. So no other net passes there on
track 1.19, and no net's via stands a track or less from it. The piece and its via pads keep
0.29 um in x from every signal pin's column and from KAPWR's pin, because a block's via1 landing
on a pin at 0.85 or 1.19 would otherwise break met2.2. Compaction can move columns closer, so the
compactor sees a met2 sliver at each pin column, 0.15 wide each side, and keeps m2.2 from it.
After compaction the clearance is checked again and a cell that breaks it is refused. The LEF
lists the piece as met2 OBS. The router tries one piece, then pairs of pieces, and, where the
template has a met2 level, it also tries KAPWR's pin at each of KAPWR's columns in turn, nearest
the middle first. hv has nine met1 tracks and no met2 level.

A piece's stacks first stood on the met2 level itself. There the met1 pad covered tracks 0.85
and 1.19 at both ends, so a piece could not end anywhere dense, and master_port_open still did
not route. With the stack on track 1.19 the end costs one track, as any via does.

## Results

The per-cell figures are in *Channel table* (`python -m altrow.cli channels --before 38595a6` at
4b49627). None of the library's drawn cells needs a bar or a met2 piece. Their routes are those of
met1 alone, as before. The placement by need changed one cell:

| template | cell | density before | density after | tracks used before | tracks used after | sites before | sites after |
|---|---|---|---|---|---|---|---|
| src | altr_dfxtp_wpms_1 | 5 | 4 | 5 | 4 | 35 | 36 |
| hv | altr_dfxtp_wpms_1 | 7 | 4 | 7 | 6 | 44 | 45 |

Its placement of least need is one site wider in both templates. Every other drawn cell kept its
width and its LEF. *Compaction table* at 4b49627 still gives 5 of 12 cell views within one site of
their bound.

The master_port_open variant of altr_srdfxtp_wpms_1 now builds in src. Its route uses an li1 bar
for KAPWR over columns 0 to 8, a met2 piece for CKM over columns 17 to 23 (x 8.165 to 11.1), and
KAPWR's pin in column 8 (x 4.37) instead of column 20. It is 46 sites wide, as the unpatched cell
is. On a patched copy of the project at the sources of 4b49627, `signoff run signoff/altr_src.toml
--only drawn` passed its drc, lvs, pex, lef, original and abutment items. The fault is now caught
in src by spec:retention_wpms_sleep (see *altr_srdfxtp_wpms_1: retention through a one-second
sleep* for the figures).

## Cost of a met2 piece to a block

`block/met2_cost.py` places 8 copies of a cell among 60 sky130_fd_sc_hd cells (a seeded random
netlist, 52.9% utilisation), and routes the block in OpenROAD 26Q2 with 16 detailed-routing
iterations at most. It counts the pins the router could not reach, the violations its checker
leaves, and the access points of each signal pin of the cell under test. We ran it at 5d4744c with seed 1 on
three LEFs of altr_srdfxtp_wpms_1: the committed one, the master_port_open variant with its met2
piece, and that variant with the three met2 OBS rectangles of the piece deleted (a control, not
a valid cell, kept outside the project).

| figure | committed cell | variant with the met2 piece | variant, piece deleted |
|---|---|---|---|
| met2 OBS shapes | 0 | 3 | 0 |
| pins without an access point | 0 | 0 | 0 |
| violations after routing | 0 | 0 | 0 |
| violations after the first iteration | 0 | 6 | 6 |
| iterations | 1 | 4 | 4 |
| access points of CLK, D, Q, SLEEP | 8, 6, 6, 4 | 6, 6, 10, 3 | 6, 6, 10, 3 |

The piece costs nothing measurable in this block: the variant with and without it route alike.
The variant's first-iteration violations are met2 spacing against the KAPWR pin and met1 spacing
against met1 obstructions, none on the piece, and come from the rest of its layout (its columns
and KAPWR's pin moved). Seeds 2 and 3 also ended with no violation and no pin without access.
The router's checker skips the LEF58 enclosure rules of the vias (DRT-0349), and the block has no
tap, filler or Magic DRC, so this is a mild test.

The same run answers the pin access question for D of the committed cell. OpenROAD finds six
access points for it, all on its li1 strip at x 13.11 and four of them on met1 tracks (0.85, 1.19,
1.53 and 1.87). At 2472d62 an OpenROAD run had found none on that strip.

## Open

The TGMS flops are not drawn yet, so whether these levers give them room in src is still open.
A TGMS flop's two phases cross both latches, and a met2 piece relieves the channel only between
its two stacks.
