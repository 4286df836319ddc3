# The x-compactor (Part 4)

Every cell is first drawn on a loose grid: each diffusion or gate column stands on a site centre,
with a spare site at each end, and the channel is routed there. The compactor then pulls the
columns to the left as far as the rule table allows, keeping the placement, the route and every
shape's height. The cell is drawn again at the new columns, so the views, the extraction and the
benches all see the compacted layout.

## How it works

The loose cell is drawn a second time, raw: each device keeps its own lvtn, hvtp or hvntm box,
and each signal pin gets the two met1 landings that a router will drop on it. Every vertical edge
of every shape hangs on a column (or on a cell side) at a fixed offset, so the graph is kept on
the columns. An edge x[v] >= x[u] + w stands for the strongest rule between any two shapes of the
two columns:

* a spacing rule between two shapes that are apart, when their vertical gap is under the rule.
  The whole rule holds in x at any such gap, because Magic checks a square round each corner;
* an enclosure or extension rule where one shape reaches past the other in x (the diffusion past
  a gate, lvtn round a gate), by the rule or by what the loose cell has where that is less;
* shapes of one layer that touch keep touching, and a width rule holds where a shape spans two
  columns;
* the worst neighbour beyond each side (the template's `compactor.neighbour`), and every shape
  inside the cell.

The derived layer gate (poly over diffusion) carries licon.11, hvtp.3, hvtp.4, lvtn.3a and lvtn.4b.
hvtp.4 and lvtn.3a hold only against gates that their implant does not cover. A diffusion edge
that lies inside another diffusion (a narrower device across a shared contact) is no edge of the
merged layer, so poly.4 does not see it. Implants of one kind closer than their spacing are merged
after compaction, as before, so lvtn.2, hvtp.2 and hvntm.2 are kept only to the neighbour.

The longest path from the left side (Bellman-Ford on integer nm) gives each column its least x and
the cell its bound, with the KAPWR column on its next met2 track. A positive cycle stops the
cell's build, and the error names the rules in the cycle.

The cell is also its own neighbour: a shape of a strip's layer keeps the strip's distance from
both sides, since that distance is what every cell is taken to keep. Without this an hv diffusion
kept only hvdifftap.15a less 0.215 (0.085) from its side, and altr_hdrsw_4 beside itself broke
diff/tap.15a once its pins no longer rounded its width up.

## Pins drawn as the kit draws them

A pin no longer moves its column onto an li1 track. Its li1 reaches a track from wherever the
compactor put the column, as the kit's pins do (`layout.Reach`): a strip over the pin's two
access tracks at the li1 track to the column's left or right, joined to the pin's own li1 by a bar
at its poly pad (an input) or on an access track (an output), or a bar on one access track across
both neighbouring li1 tracks. A strip nearer the column than li.3 past its own width is drawn as
one shape with its bar, since a bar beside it would leave a notch under li.3.

The pins are placed left to right. For each, every reach shape is tried: its track ends stand at a
fixed x (they hang on the left side on purpose), the graph takes its li1, its two met1 landings
and, where the cell has met2 pieces, its met2 keep-out as fixed shapes, and the cell is compacted
again. A reach may meet a shape where the cell stands at that moment; the columns give the order
instead (a shape of a column right of the pin's stays right of the reach, and so on), and a shape
across the pin's own column is a rule the reach breaks. A reach is kept only if every pin reached
so far still has two access points after the compaction; of those kept, the one that leaves the
cell least wide is taken. A pin that no reach serves goes back on its track (listed in the
table's "on a track"); where even that breaks a rule once other pins have reached, the pass starts
again with that pin on its track first. Each pin costs at most three compactions.

An access point is a crossing of an li1 track and a met1 track inside the pin's li1 whose cut
keeps ct.2 from every mcon of the cell (or is one of them) and whose landing keeps m1.2 from every
other net's met1 (`access.access_points`). The build refuses a pin with fewer than two, and a cell
where two nets' metal meet (`layout.short_errors`). Every mcon is in the LEF's OBS, so a block's
router keeps ct.2 from them too.

## Contacts drawn as the kit draws them

Each diffusion contact's li1 strap is one contact wide (licon.1), with li.5 past the row at both
ends, as the kit's straps. The build refuses a strap that breaks li.1 or li.5
(`primitives.strap_errors`). Where its diffusion holds a contact there, the row stands li.3 clear
of the poly contacts' li1, so that a strap which runs to its rail does not face the channel's
pads. Some wide fingers lose a contact to this (an N finger 0.65 tall in src keeps one of two).
A met1 pad over an mcon on a trunk or a bar is the kit's L1M1_PR: m1.5 along the trunk and m1.4
across, 0.29 by 0.23; a pad that stands alone is still stretched along x to m1.6.

Neighbouring gate columns of one net share a poly bar in the channel, and only the group's
middle column, its terminal, holds a poly contact (since 88e7098); the straps between the
group's gates then face poly, not a pad's li1, and keep licon.11 rather than li.3 from them.

The Magic deck's lvtn.3b (0.415 along a diffusion from a gate that is not low-Vt to a low-Vt gate)
came into reach once the straps narrowed. The rule table holds it as lvtn to such a gate, 0.235,
which with lvtn.4b makes the deck's 0.415, and src's compactor keeps it.

| template | neighbour strips (distance from the side, um) |
|---|---|
| src | diff 0.135, altr_tap_1's tap 0.145, poly 0.105, li1 0.085, met1 0.07; the kit's hvtp edge strip (y 1.25 to 2.72) at the side |
| hv | diff 0.215 (altr_tap_1's p+ tap is 0.155 from its side, hvdifftap.15b is 0.37), poly 0.105, li1 0.085, met1 0.07, hvntm 0.35 |

## The src bands for low-Vt devices

An lvt N finger now fits under hvtp. The lvt N band is 0.37 to 0.79, so lvtn (0.18 round the gate)
ends at 0.97 and keeps 0.19 off the VGND edge. The hvtp band starts at 1.35, lvtn.9 (0.38) over
that. An hvt P finger that fits the hvt band (1.53 to 2.465, 0.935 wide) stands there, with its
hvtp starting at 1.35. A wider one (altr_aobuf_2's P2, altr_hdrsw_4's header) starts at 1.485 and
its own hvtp piece reaches down to 1.305, where the compactor keeps lvtn off it in x. Note that
the low-Vt gate then sits exactly 0.74 below an hvt gate, which is the Magic deck's
gate-to-gate rule.

## Results

The widths come from `python -m altrow.cli compaction --before 0fe133c` at bc2d506, which also
built each cell at 0fe133c by that commit's own sources (*Compaction table*,
`doc/compaction-table.md`). Sites are 0.46 um in src and 0.48 um in hv.

| cell | src at 0fe133c | src bound | src now | hv at 0fe133c | hv bound | hv now |
|---|---|---|---|---|---|---|
| altr_aobuf_2 | 8 | 5.49 | 7 | 18 | 15.88 | 18 |
| altr_hdrsw_4 | 12 | 9.64 | 11 | 29 | 28.08 | 29 |
| altr_dfxtp_wpms_1 | 36 | 30.15 | 32 | 45 | 41.69 | 42 |
| altr_srdfxtp_wpms_1 | 46 | 36.82 | 39 | 49 | 43.94 | 46 |
| altr_srdfxtp_tgms_1 | 42 | 33.59 | 36 | 40 | 36.38 | 38 |

Six of the fourteen cell views (43%) are within one site of their bound, against the
specification's target of 90%. The widths asked for were not reached:

| cell | asked | now | what binds it now (same run) |
|---|---|---|---|
| src altr_dfxtp_wpms_1 | 28 sites | 32 | li.3 (16 steps of the bound's path), m1.2 (6), licon.11 (5) |
| src altr_srdfxtp_tgms_1 | 33 sites | 36 | m1.2 (16), li.3 (14), difftap.3 (4) |
| src altr_srdfxtp_wpms_1 | 36 sites | 39 | li.3 (13), m1.2 (12), licon.11 (8); CLK and SLEEP on their tracks |
| hv altr_dfxtp_wpms_1 | 38 (15% under 45) | 42 | licon.11 (31), poly.4 (9) |
| hv altr_srdfxtp_wpms_1 | 41 (15% under 49) | 46 | licon.11 (30), poly.4 (6), m1.2 (4) |
| hv altr_srdfxtp_tgms_1 | 34 (15% under 40) | 38 | licon.11 (30), hvdifftap.15a (4), m1.2 (3) |

What is left of li.3 in src is a gate's poly pad against a strap that crosses the channel (a net
joined straight through, or a strap running to a met1 track there): 0.34 from column to column,
where licon.11 alone would allow 0.215. m1.2 binds between via pads of two nets on neighbouring
tracks in neighbouring columns (0.43 from column to column). In hv the bound is now licon.11 at
nearly every step: the thick-oxide gate (L 0.5) and its contacts, not li1, set the width, so no
li1 change can make an hv flop 15% narrower. That needs fewer columns: diffusion shared across
more of each row, or a poly contact per poly group only.

| src cell | area at 0fe133c (um2) | area now (um2) | sky130_fd_sc_hd__dfxtp_1 (um2) | now over the kit's |
|---|---|---|---|---|
| altr_dfxtp_wpms_1 | 45.04 | 40.04 | 20.02 | 2.00 |
| altr_srdfxtp_tgms_1 | 52.55 | 45.04 | 20.02 | 2.25 |
| altr_srdfxtp_wpms_1 | 57.56 | 48.80 | 20.02 | 2.44 |

## Sign-off

The sign-off runs `signoff run signoff/altr_src.toml -D set=ci` and `signoff run
signoff/altr_hv.toml -D set=ci` on the layout sources of bc2d506, with its LEFs and the Liberty
that `make lib` made from them: every drawn cell passes drc, lvs, pex, lef, original and abutment
in both templates, the routed altr_central passes drc and lvs in both, and logic, liberty and arcs
pass for every drawn cell. The locked rows after extraction (least or greatest over tt and ss at
-40, 27 and 125 C):

| row | src | hv | limit |
|---|---|---|---|
| retention_wpms_q, least | 99.998% | 99.9999% | >= 90% |
| retention_wpms_collapse, greatest | 0.00022% | 0.00004% | <= 10% |
| retention_wpms_sleep, greatest | 0.296 nA | 0.908 nA | <= 500 nA |
| retention_tgms_q, least | 99.999% | 99.9999% | >= 90% |
| retention_tgms_sleep, greatest | 0.283 nA | 1.16 nA | <= 500 nA |
| wpms_write_margin, least | 34.70% | 40.05% | >= 20% |

Every planted fault is caught in both templates, router_swaps_nets and kapwr_on_rail now by the
build's refusal of a short (*Design review*, D6); keeper_length_dropped in hv stays the listed
open item it was.
